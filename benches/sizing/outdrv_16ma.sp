OUTDRV_S_16MA 16 mA output device sizing at tt and ss
* ----------------------------------------------------------------------------
* outdrv_16ma.sp: OUTDRV_S_16MA sink and source current sweep
* ----------------------------------------------------------------------------

.lib cornerMOShv.lib mos_tt
.temp 25

* iteration bound of each operating point
* ngspice raises an itl1 below 100 to 100. Gmin and source stepping are off,
* so a point that does not converge within itl1 fails instead of stepping on.
.options itl1=100 gminsteps=0 srcsteps=0

* drawn slice geometry, um
.param length     = 0.6
.param drain_gap  = 1.0
.param source_gap = 0.11
.param contact    = 0.16
.param enclosure  = 0.07

* swept sizes, finger width in um and finger count
.param wn = 3.5 nn = 2
.param wp = 5   np = 2
.param vsupply = 3.3

* diffusion area (m2) and perimeter (m) of N fingers of width w
* Sources lie at both outer ends, so there are N/2 drains shared by two gates,
* N/2 - 1 inner sources and two outer sources. Perimeters include gate edges.
.func drain_area(w, n)  {w*n*(drain_gap + contact/2)*1e-12}
.func drain_perim(w, n) {(w*n + 2*n*(drain_gap + contact/2))*1e-6}
.func source_area(w, n) {w*((n/2 - 1)*(2*source_gap + contact) + 2*(source_gap + contact + enclosure))*1e-12}
.func source_perim(w, n) {(2*(n/2 + 1)*w + 2*(n/2 - 1)*(2*source_gap + contact)
+                         + 4*(source_gap + contact + enclosure))*1e-6}

* supply
VDD vdd 0 {vsupply}

* sink: NMOS on, pad held at VDD
XMN padn vdd 0 0 sg13_hv_nmos w={wn*nn*1e-6} l={length*1e-6} ng={nn}
+ ad={drain_area(wn, nn)} pd={drain_perim(wn, nn)}
+ as={source_area(wn, nn)} ps={source_perim(wn, nn)}
VSINK padn 0 {vsupply}

* source: PMOS on, pad held at 0 V
XMP padp 0 vdd vdd sg13_hv_pmos w={wp*np*1e-6} l={length*1e-6} ng={np}
+ ad={drain_area(wp, np)} pd={drain_perim(wp, np)}
+ as={source_area(wp, np)} ps={source_perim(wp, np)}
VSOURCE padp 0 0

.control
set num_threads = 1

* Transient op is the last op fallback and runs on time steps outside itl1.
* A zero step size turns it off for the session, the slow circuit included.
optran 1 0 0 0 1u 0

* chosen sizes, finger width in um and finger count
set nmos_w = 3.5
set nmos_n = 12
set pmos_w = 5.25
set pmos_n = 24

* ----------------------------------------------------------------------------
* typical sweep
* ----------------------------------------------------------------------------

* Each row is "sweep tt device w N W current_mA".
foreach w 3.5 4 4.2 5 6 7
  foreach n 2 4 6 8 10 12 14 16 18 20 22 24 26 28 30 32
    alterparam wn = $w
    alterparam nn = $n
    reset
    op
    let width = $w*$n
    let current = -i(vsink)*1e3
    echo "sweep tt nmos $w $n $&width $&current"
  end
end

foreach w 5 5.25 6 6.3 7 8 10.5 15.75
  foreach n 2 4 6 8 10 12 14 16 18 20 22 24 26 28 30 32
    alterparam wp = $w
    alterparam np = $n
    reset
    op
    let width = $w*$n
    let current = i(vsource)*1e3
    echo "sweep tt pmos $w $n $&width $&current"
  end
end

* ----------------------------------------------------------------------------
* every finger count of the class width, which the shape search takes
* ----------------------------------------------------------------------------

* Each row is "shape tt device w N W current_mA".
foreach n 2 4 6 8 10 12 14 16 20 24 28 30 40 42 48 50 56 60 70 80 84 100 112 120 140
  let finger = 42/$n
  set finger = "$&finger"
  alterparam wn = $finger
  alterparam nn = $n
  reset
  op
  let current = -i(vsink)*1e3
  echo "shape tt nmos $finger $n 42 $&current"
end

foreach n 2 4 6 8 10 12 14 16 18 20 24 28 30 36 40 42 48 50 56 60 70 72 80 84 90 100 112 120 126 140 144 150 168 180 200 210 240 252 280 300 336 350 360 400 420
  let finger = 126/$n
  set finger = "$&finger"
  alterparam wp = $finger
  alterparam np = $n
  reset
  op
  let current = i(vsource)*1e3
  echo "shape tt pmos $finger $n 126 $&current"
end

* ----------------------------------------------------------------------------
* chosen sizes
* ----------------------------------------------------------------------------

alterparam wn = $nmos_w
alterparam nn = $nmos_n
alterparam wp = $pmos_w
alterparam np = $pmos_n
reset
op
let sink = -i(vsink)*1e3
let source = i(vsource)*1e3
let nmos_width = $nmos_w*$nmos_n
let pmos_width = $pmos_w*$pmos_n
echo "chosen tt nmos $nmos_w $nmos_n $&nmos_width $&sink"
echo "chosen tt pmos $pmos_w $pmos_n $&pmos_width $&source"

* The slow corner needs the mos_ss library section, which cannot be swapped
* in a loaded circuit. A second circuit is written and sourced instead. Its
* device geometry is copied from the typical circuit, so the formulas above
* stay the only ones. Braces would be expanded by the echo command. Options
* belong to a circuit, so the second one repeats the iteration bound.
set nmos_total = "$&nmos_width"
set pmos_total = "$&pmos_width"
let nmos_channel = @n.xmn.nsg13_hv_nmos[w]
let nmos_length = @n.xmn.nsg13_hv_nmos[l]
let nmos_ad = @n.xmn.nsg13_hv_nmos[ad]
let nmos_pd = @n.xmn.nsg13_hv_nmos[pd]
let nmos_as = @n.xmn.nsg13_hv_nmos[as]
let nmos_ps = @n.xmn.nsg13_hv_nmos[ps]
let pmos_channel = @n.xmp.nsg13_hv_pmos[w]
let pmos_length = @n.xmp.nsg13_hv_pmos[l]
let pmos_ad = @n.xmp.nsg13_hv_pmos[ad]
let pmos_pd = @n.xmp.nsg13_hv_pmos[pd]
let pmos_as = @n.xmp.nsg13_hv_pmos[as]
let pmos_ps = @n.xmp.nsg13_hv_pmos[ps]
echo "* OUTDRV_S_16MA chosen sizes at the slow corner" > slow.cir
echo ".lib cornerMOShv.lib mos_ss" >> slow.cir
echo ".temp 125" >> slow.cir
echo ".options itl1=100 gminsteps=0 srcsteps=0" >> slow.cir
echo "VDD vdd 0 3.0" >> slow.cir
echo "XMN padn vdd 0 0 sg13_hv_nmos w=$&nmos_channel l=$&nmos_length ng=$nmos_n ad=$&nmos_ad pd=$&nmos_pd as=$&nmos_as ps=$&nmos_ps" >> slow.cir
echo "VSINK padn 0 3.0" >> slow.cir
echo "XMP padp 0 vdd vdd sg13_hv_pmos w=$&pmos_channel l=$&pmos_length ng=$pmos_n ad=$&pmos_ad pd=$&pmos_pd as=$&pmos_as ps=$&pmos_ps" >> slow.cir
echo "VSOURCE padp 0 0" >> slow.cir
echo ".end" >> slow.cir
source slow.cir
op
let sink = -i(vsink)*1e3
let source = i(vsource)*1e3
echo "chosen ss nmos $nmos_w $nmos_n $nmos_total $&sink"
echo "chosen ss pmos $pmos_w $pmos_n $pmos_total $&source"
.endc

.end
