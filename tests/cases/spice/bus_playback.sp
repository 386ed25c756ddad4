* bus_playback.sp   one decoupled victim chain, hand-built
*
* Written as a second simulation beside the playback deck, at
* tt_1v50_085C. buf_8 drives two pi segments of 400 ohm with @C0@, @C1@ and
* @C2@ to ground into pin A of a nand3_1 with B and C high, 2 fF on its
* output. The driver input is @VIN@. The test replaces the tokens and fills
* in the model lines and the cell netlist.

@MODEL_LINES@
.include "@CELLS@"
.temp 85

vvpwr VPWR 0 1.5
vvgnd VGND 0 0

vin in 0 pwl(@VIN@)
xd in VGND VGND VPWR VPWR x sky130_fd_sc_hd__buf_8
rjoin x p_0 1m
r1 p_0 p_1 400
r2 p_1 p_2 400
c0 p_0 0 @C0@
c1 p_1 0 @C1@
c2 p_2 0 @C2@
xl p_2 VPWR VPWR VGND VGND VPWR VPWR y sky130_fd_sc_hd__nand3_1
cy y 0 2f

.control
tran 0.5p 4n 0 0.5p
meas tran t_far when v(p_2)=0.75 cross=last
meas tran t_out when v(y)=0.75 cross=last
.endc
.end
