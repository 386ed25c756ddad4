* ebufn_2_switch_release.sp   Z released from a level by an ideal switch, hand-built
*
* Written for the disable comparison at tt_1v50_085C. The driver is off
* (TE_B high) with A at @A@ V. Z is tied to an ideal source at @LEVEL@ V
* by a behavioural conductance of 1000 S until 28.3333 ps, the TE_B
* threshold of the release deck, when its gate steps it to zero in 0.01 ps.
* Z then moves into the first index load 3.2303 fF and the driver's own
* capacitance through @PULL@ ohm to @TARGET@ V. The move is timed to
* @MOVE@ V (10% of the supply, towards the pull's rail). The test replaces
* @A@, @LEVEL@, @MOVE@, @PULL@ and @TARGET@, and fills in the model lines
* and the cell netlist.

@MODEL_LINES@
.include "@CELLS@"
.temp 85

vvpwr VPWR 0 1.5
vvpb  VPB  0 1.5
vvgnd VGND 0 0
vvnb  VNB  0 0

va    A    0 @A@
vte_b TE_B 0 1.5

xdut A TE_B VGND VNB VPB VPWR Z sky130_fd_sc_hd__ebufn_2
cload Z 0 3.2303f
rpull Z pull @PULL@
vpull pull 0 @TARGET@

vlevel level 0 @LEVEL@
vgate gate 0 pwl(0 0 28.33333p 0 28.34333p 1)
bswitch level Z i = (v(level) - v(Z)) * 1e3 * (1 - v(gate))

.control
tran 0.05p 400p 0 0.05p
meas tran z_held find v(Z) at=27p
let z_moved = z_held + @MOVE@
meas tran t_moved when v(Z)=z_moved cross=1
let switch_move = t_moved - 28.33333e-12
print z_held switch_move
.endc
.end
