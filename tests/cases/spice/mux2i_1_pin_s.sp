* mux2i_1_pin_s.sp   mux2i_1 pin S charge, hand-built second simulation
*
* Written for the pin-capacitance test. A0 and A1 are held at the levels
* that the test puts for @A0@ and @A1@ (one high, one low, so that S
* switches Y). S ramps 0 to 1.5 V in 16.6667 ps (the first grid slew, 10 ps
* at 20% to 80%) with 0.5 fF on Y, then ramps back down at 2.02 ns. The
* charge through vs over each ramp and the nanosecond after it, divided by
* 1.5 V, is the pin's rise and fall capacitance. The test also fills
* in the model lines and the cell netlist.

@MODEL_LINES@
.include "@CELLS@"
.temp 85

vvpwr VPWR 0 1.5
vvpb  VPB  0 1.5
vvgnd VGND 0 0
vvnb  VNB  0 0

va0 A0 0 @A0@
va1 A1 0 @A1@
vs  S  0 pwl(0 0 20p 0 36.6667p 1.5 2.02n 1.5 2.0366667n 0)

xdut A0 A1 S VGND VNB VPB VPWR Y sky130_fd_sc_hd__mux2i_1
cload Y 0 0.5f

.tran 0.1p 3.1n 0 0.1p
.meas tran q_rise integ i(vs) from=20p to=1.0366667n
.meas tran q_fall integ i(vs) from=2.02n to=3.0366667n
.end
