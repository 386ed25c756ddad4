* ebufn_2_a_to_z.sp   ebufn_2 A to Z at one grid point, hand-built
*
* Written for the load-rule test at tt_1v50_085C. TE_B is held low, A ramps
* up at 20 ps and down at 3.02 ns in 88.5548 ps (the grid slew 53.1329 ps at
* 20% to 80%), and Z carries the index value 10.8496 fF itself. Delay runs
* from A at 50% (64.2774 ps and 3.0642774 ns) to Z at 50%, and slew from Z
* at 20% to 80%. The test fills in the
* model lines and the cell netlist.

@MODEL_LINES@
.include "@CELLS@"
.temp 85

vvpwr VPWR 0 1.5
vvpb  VPB  0 1.5
vvgnd VGND 0 0
vvnb  VNB  0 0

vte_b TE_B 0 0
va    A    0 pwl(0 0 20p 0 108.5548p 1.5 3.02n 1.5 3.1085548n 0)

xdut A TE_B VGND VNB VPB VPWR Z sky130_fd_sc_hd__ebufn_2
cload Z 0 10.8496f

.tran 0.05p 6n 0 0.05p
.meas tran t_rise when v(Z)=0.75 rise=1
.meas tran t_rise_lo when v(Z)=0.3 rise=1
.meas tran t_rise_hi when v(Z)=1.2 rise=1
.meas tran t_fall when v(Z)=0.75 fall=1
.meas tran t_fall_hi when v(Z)=1.2 fall=1
.meas tran t_fall_lo when v(Z)=0.3 fall=1
.end
