* BDRV: a behavioural driver whose PAD current follows its gates in a straight line.
* The PMOS part sources IHELD * (1 - PG / 3.3 V) into PAD and the NMOS part sinks
* IHELD * NG / 3.3 V, each at full strength once 0.1 V lies across it and none with
* PAD at its own rail, so a ramp on a gate ramps the current down over the same time
* and a held PAD sits at IHELD times the pull.
.subckt BDRV PG NG PAD VDD VSS
BP VDD PAD I = 3m * max(0, min(1, 1 - v(PG, VSS) / 3.3)) * max(0, min(1, v(VDD, PAD) / 0.1))
BN PAD VSS I = 3m * max(0, min(1, v(NG, VSS) / 3.3)) * max(0, min(1, v(PAD, VSS) / 0.1))
.ends BDRV

* BDRVC: BDRV with 0.2 pF from each gate to PAD, whose displacement current during
* a ramp is a sixth of the held current at 1 ns and would end the current's fall at
* the end of the ramp
.subckt BDRVC PG NG PAD VDD VSS
BP VDD PAD I = 3m * max(0, min(1, 1 - v(PG, VSS) / 3.3)) * max(0, min(1, v(VDD, PAD) / 0.1))
BN PAD VSS I = 3m * max(0, min(1, v(NG, VSS) / 3.3)) * max(0, min(1, v(PAD, VSS) / 0.1))
CPG PG PAD 0.2p
CNG NG PAD 0.2p
.ends BDRVC
