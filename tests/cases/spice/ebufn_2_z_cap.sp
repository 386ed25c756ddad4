* ebufn_2_z_cap.sp   ebufn_2 Z capacitance with the driver off, hand-built
*
* Written for the output-capacitance test at tt_1v50_085C. TE_B is held high
* and A at @A@ V. An ideal source ramps Z from 0 to 1.5 V in 16.6667 ps (the
* first grid slew) at 20 ps, with no other load, and a second transient
* ramps it down from 1.5 V. Each starts from its own operating point, since
* the driver's internal nodes behind Z are left at other voltages after a
* rising edge. The charge through vz over the ramp and the nanosecond after
* it, divided by 1.5 V, is the rise and fall capacitance. The test replaces
* @A@ and fills in the model lines and the cell netlist.

@MODEL_LINES@
.include "@CELLS@"
.temp 85

vvpwr VPWR 0 1.5
vvpb  VPB  0 1.5
vvgnd VGND 0 0
vvnb  VNB  0 0

vte_b TE_B 0 1.5
va    A    0 @A@
vz    Z    0 pwl(0 0 20p 0 36.6667p 1.5)

xdut A TE_B VGND VNB VPB VPWR Z sky130_fd_sc_hd__ebufn_2

.control
tran 0.1p 1.1n 0 0.1p
meas tran q_rise integ i(vz) from=20p to=1.0366667n
alter @vz[pwl] = [ 0 1.5 20p 1.5 36.6667p 0 ]
tran 0.1p 1.1n 0 0.1p
meas tran q_fall integ i(vz) from=20p to=1.0366667n
.endc
.end
