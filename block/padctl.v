// ----------------------------------------------------------------------------
// padctl.v: ten predriver channels, six of them driving output drivers
// ----------------------------------------------------------------------------

module padctl (a, oe, pg, ng, pad_s4, pad_t4, pad_s16, pad_t16, pad_s30, pad_t30);
  input  [9:0] a;
  input        oe;
  output [9:6] pg;
  output [9:6] ng;
  inout        pad_s4;
  inout        pad_t4;
  inout        pad_s16;
  inout        pad_t16;
  inout        pad_s30;
  inout        pad_t30;

  wire oe_n, en_low, en_high;
  wire pg_s4,  ng_s4,  pg_t4,  ng_t4;
  wire pg_s16, ng_s16, pg_t16, ng_t16;
  wire pg_s30, ng_s30, pg_t30, ng_t30;

  // enable buffer, one branch for each half of the channels
  INV_X4 u_oe      (.A(oe),   .Y(oe_n));
  INV_X4 u_en_low  (.A(oe_n), .Y(en_low));
  INV_X4 u_en_high (.A(oe_n), .Y(en_high));

  // channels 0 to 5 drive the drivers, PREDRV for 4 and 16 mA, PREDRV_X2 for 30 mA
  PREDRV    u_channel0 (.A(a[0]), .EN(en_low ), .PG(pg_s4 ), .NG(ng_s4 ));
  PREDRV    u_channel1 (.A(a[1]), .EN(en_low ), .PG(pg_t4 ), .NG(ng_t4 ));
  PREDRV    u_channel2 (.A(a[2]), .EN(en_low ), .PG(pg_s16), .NG(ng_s16));
  PREDRV    u_channel3 (.A(a[3]), .EN(en_low ), .PG(pg_t16), .NG(ng_t16));
  PREDRV_X2 u_channel4 (.A(a[4]), .EN(en_low ), .PG(pg_s30), .NG(ng_s30));
  PREDRV_X2 u_channel5 (.A(a[5]), .EN(en_high), .PG(pg_t30), .NG(ng_t30));

  // channels 6 to 9 drive ports
  PREDRV    u_channel6 (.A(a[6]), .EN(en_high), .PG(pg[6]), .NG(ng[6]));
  PREDRV    u_channel7 (.A(a[7]), .EN(en_high), .PG(pg[7]), .NG(ng[7]));
  PREDRV    u_channel8 (.A(a[8]), .EN(en_high), .PG(pg[8]), .NG(ng[8]));
  PREDRV    u_channel9 (.A(a[9]), .EN(en_high), .PG(pg[9]), .NG(ng[9]));

  // output drivers, placed as fixed macros
  OUTDRV_S_4MA  u_drv_s4  (.PG(pg_s4 ), .NG(ng_s4 ), .PAD(pad_s4 ));
  OUTDRV_T_4MA  u_drv_t4  (.PG(pg_t4 ), .NG(ng_t4 ), .PAD(pad_t4 ));
  OUTDRV_S_16MA u_drv_s16 (.PG(pg_s16), .NG(ng_s16), .PAD(pad_s16));
  OUTDRV_T_16MA u_drv_t16 (.PG(pg_t16), .NG(ng_t16), .PAD(pad_t16));
  OUTDRV_S_30MA u_drv_s30 (.PG(pg_s30), .NG(ng_s30), .PAD(pad_s30));
  OUTDRV_T_30MA u_drv_t30 (.PG(pg_t30), .NG(ng_t30), .PAD(pad_t30));
endmodule
