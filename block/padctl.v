// ----------------------------------------------------------------------------
// padctl.v: eight PREDRV channels and a PREDRV_X2 channel with a shared
// output enable, two of them driving an OUTDRV_S_16MA and an OUTDRV_T_16MA
// ----------------------------------------------------------------------------

module padctl (a, oe, pg, ng, pad_s, pad_t);
  input  [8:0] a;
  input        oe;
  output [8:2] pg;
  output [8:2] ng;
  inout        pad_s;
  inout        pad_t;

  wire oe_n, en_low, en_high;
  wire pg_s, ng_s, pg_t, ng_t;

  // enable buffer, one branch for each half of the channels
  INV_X4 u_oe      (.A(oe),   .Y(oe_n));
  INV_X4 u_en_low  (.A(oe_n), .Y(en_low));
  INV_X4 u_en_high (.A(oe_n), .Y(en_high));

  // channels 0 to 3 on one enable branch, 4 to 7 on the other
  PREDRV u_channel0 (.A(a[0]), .EN(en_low ), .PG(pg_s ), .NG(ng_s ));
  PREDRV u_channel1 (.A(a[1]), .EN(en_low ), .PG(pg_t ), .NG(ng_t ));
  PREDRV u_channel2 (.A(a[2]), .EN(en_low ), .PG(pg[2]), .NG(ng[2]));
  PREDRV u_channel3 (.A(a[3]), .EN(en_low ), .PG(pg[3]), .NG(ng[3]));
  PREDRV u_channel4 (.A(a[4]), .EN(en_high), .PG(pg[4]), .NG(ng[4]));
  PREDRV u_channel5 (.A(a[5]), .EN(en_high), .PG(pg[5]), .NG(ng[5]));
  PREDRV u_channel6 (.A(a[6]), .EN(en_high), .PG(pg[6]), .NG(ng[6]));
  PREDRV u_channel7 (.A(a[7]), .EN(en_high), .PG(pg[7]), .NG(ng[7]));

  // the gate load of the 30 mA class, which has no driver yet
  PREDRV_X2 u_channel8 (.A(a[8]), .EN(en_high), .PG(pg[8]), .NG(ng[8]));

  // output drivers of channels 0 and 1, placed as fixed macros
  OUTDRV_S_16MA u_drv_s (.PG(pg_s), .NG(ng_s), .PAD(pad_s));
  OUTDRV_T_16MA u_drv_t (.PG(pg_t), .NG(ng_t), .PAD(pad_t));
endmodule
