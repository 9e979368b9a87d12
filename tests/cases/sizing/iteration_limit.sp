Junction sweep whose 5 V point needs 165 Newton iterations
* ----------------------------------------------------------------------------
* iteration_limit.sp: sweep with one op past its itl1
* ----------------------------------------------------------------------------

* The behavioural junction has no voltage limiting, so Newton jumps to the
* supply and walks back about one thermal voltage per iteration. The 5 V
* point needs 165 iterations, the 3 V point 88.
.options itl1=164 gminsteps=0 srcsteps=0

.param vsupply = 5

VSUPPLY supply 0 {vsupply}
RSERIES supply junction 1
BJUNCTION junction 0 I=1e-14*exp(V(junction)/0.02585)

* The 3 V point comes last and converges, as a sweep would go on after a
* failed point, so ngspice exits with 0 either way.
.control
set num_threads = 1
optran 1 0 0 0 1u 0
foreach volts 5 3
  alterparam vsupply = $volts
  reset
  op
  echo "junction $volts $&v(junction)"
end
.endc

.end
