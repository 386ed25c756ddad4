* bus_skewed.sp   three coupled nets with Thevenin neighbours, hand-built
*
* Written as a second simulation beside the coupled bus bench, at
* tt_1v50_085C. Each net is two pi segments of 400 ohm, 10, 20 and 10 fF to
* ground, and 30, 60 and 30 fF to each neighbour at the same nodes. The
* victim b1 is driven by buf_8, whose input is @VIN1@; b0 and b2 are ideal
* ramps (@V0@, @V2@) behind @R0@ and @R2@ ohm. Every far end drives pin A of
* a nand3_1 with B and C high, 2 fF on its output. The near-end 20% to 80%
* times of b1 and b0 are measured at node 0 for the skew rule. The test
* replaces the tokens and fills in the model lines and the cell netlist.

@MODEL_LINES@
.include "@CELLS@"
.temp 85

vvpwr VPWR 0 1.5
vvgnd VGND 0 0

* Drives
vin1 in1 0 pwl(@VIN1@)
xd1 in1 VGND VGND VPWR VPWR x1 sky130_fd_sc_hd__buf_8
rjoin1 x1 b1_0 1m
vs0 s0 0 pwl(@V0@)
rs0 s0 b0_0 @R0@
vs2 s2 0 pwl(@V2@)
rs2 s2 b2_0 @R2@

* Wires
rb0_1 b0_0 b0_1 400
rb0_2 b0_1 b0_2 400
rb1_1 b1_0 b1_1 400
rb1_2 b1_1 b1_2 400
rb2_1 b2_0 b2_1 400
rb2_2 b2_1 b2_2 400
cb0_0 b0_0 0 10f
cb0_1 b0_1 0 20f
cb0_2 b0_2 0 10f
cb1_0 b1_0 0 10f
cb1_1 b1_1 0 20f
cb1_2 b1_2 0 10f
cb2_0 b2_0 0 10f
cb2_1 b2_1 0 20f
cb2_2 b2_2 0 10f
cc01_0 b0_0 b1_0 30f
cc01_1 b0_1 b1_1 60f
cc01_2 b0_2 b1_2 30f
cc12_0 b1_0 b2_0 30f
cc12_1 b1_1 b2_1 60f
cc12_2 b1_2 b2_2 30f

* Loads
xl0 b0_2 VPWR VPWR VGND VGND VPWR VPWR y0 sky130_fd_sc_hd__nand3_1
xl1 b1_2 VPWR VPWR VGND VGND VPWR VPWR y1 sky130_fd_sc_hd__nand3_1
xl2 b2_2 VPWR VPWR VGND VGND VPWR VPWR y2 sky130_fd_sc_hd__nand3_1
cy0 y0 0 2f
cy1 y1 0 2f
cy2 y2 0 2f

.control
tran 0.5p 4n 0 0.5p
meas tran t_far when v(b1_2)=0.75 cross=last
meas tran t_out when v(y1)=0.75 cross=last
meas tran v_max max v(b1_2)
meas tran n1_lo when v(b1_0)=0.3 cross=last
meas tran n1_hi when v(b1_0)=1.2 cross=last
meas tran n0_lo when v(b0_0)=0.3 cross=last
meas tran n0_hi when v(b0_0)=1.2 cross=last
.endc
.end
