* nand3_1_pin_b.sp   nand3_1 pin B charge, hand-built second simulation
*
* Written for the pin-capacitance test. B ramps 0 to 1.5 V in 16.6667 ps
* (the first grid slew, 10 ps at 20% to 80%) with A and C high and 0.5 fF
* on Y, then ramps back down at 2.02 ns. The charge through vb over each
* ramp and the nanosecond after it, divided by 1.5 V, is the pin's rise and
* fall capacitance. The test fills in the model
* lines and the cell netlist.

@MODEL_LINES@
.include "@CELLS@"
.temp 85

vvpwr VPWR 0 1.5
vvpb  VPB  0 1.5
vvgnd VGND 0 0
vvnb  VNB  0 0

va A 0 1.5
vc C 0 1.5
vb B 0 pwl(0 0 20p 0 36.6667p 1.5 2.02n 1.5 2.0366667n 0)

xdut A B C VGND VNB VPB VPWR Y sky130_fd_sc_hd__nand3_1
cload Y 0 0.5f

.tran 0.1p 3.1n 0 0.1p
.meas tran q_rise integ i(vb) from=20p to=1.0366667n
.meas tran q_fall integ i(vb) from=2.02n to=3.0366667n
.end
