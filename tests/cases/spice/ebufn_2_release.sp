* ebufn_2_release.sp   ebufn_2 disable by releasing Z into a pull, hand-built
*
* Written for the disable comparison at tt_1v50_085C, as a second kind of
* simulation beside the holding-source bench. A is held at @A@ V, so the
* driver holds Z near that rail against a pull of @PULL@ ohm to the other
* rail (@TARGET@ V), with the first index load 3.2303 fF on Z. TE_B ramps up
* in 16.6667 ps (the first grid slew) from 20 ps, crossing 50% at
* 28.3333 ps. The release runs from there until Z has moved @MOVE@ V (10%
* of the supply, towards the pull's rail) from its driven level. The test
* replaces @A@, @MOVE@, @PULL@ and @TARGET@, and fills in the model lines
* and the cell netlist.

@MODEL_LINES@
.include "@CELLS@"
.temp 85

vvpwr VPWR 0 1.5
vvpb  VPB  0 1.5
vvgnd VGND 0 0
vvnb  VNB  0 0

va    A    0 @A@
vte_b TE_B 0 pwl(0 0 20p 0 36.6667p 1.5)

xdut A TE_B VGND VNB VPB VPWR Z sky130_fd_sc_hd__ebufn_2
cload Z 0 3.2303f
rpull Z pull @PULL@
vpull pull 0 @TARGET@

.control
tran 0.05p 1n 0 0.05p
meas tran z_driven find v(Z) at=20p
let z_moved = z_driven + @MOVE@
meas tran t_moved when v(Z)=z_moved cross=1
let release = t_moved - 28.33333e-12
print z_driven release
.endc
.end
