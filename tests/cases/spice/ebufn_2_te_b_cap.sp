* ebufn_2_te_b_cap.sp   ebufn_2 TE_B charge on both edges, hand-built
*
* Written for the enable-pin capacitance test at tt_1v50_085C, at the first
* grid point. TE_B ramps in 16.6667 ps (the grid slew 10 ps at 20% to 80%)
* from 1.02 ns, and Z carries the index load 3.2303 fF. A 10 ohm switch ties
* Z to vz and opens at 20 ps. For the falling (enabling) edge vz holds the
* rail opposite to A, and for the rising (disabling) edge it holds A's level,
* which the driver then keeps. One transient runs for each state of A and
* each edge, from its own operating point. The charge through vte_b from
* 1.02 ns to 2.0366667 ns, divided by 1.5 V, is the pin's capacitance. The
* test fills in the model lines and the cell netlist.

@MODEL_LINES@
.include "@CELLS@"
.temp 85

vvpwr VPWR 0 1.5
vvpb  VPB  0 1.5
vvgnd VGND 0 0
vvnb  VNB  0 0

va    A    0 pwl(0 0 1n 0)
vte_b TE_B 0 pwl(0 1.5 1.02n 1.5 1.0366667n 0)

xdut A TE_B VGND VNB VPB VPWR Z sky130_fd_sc_hd__ebufn_2
cload Z 0 3.2303f

* Z preset, switch open from 20 ps
vz    zset 0 pwl(0 1.5 1n 1.5)
vzctl zctl 0 pwl(0 1 20p 1 21p 0)
sz    Z zset zctl 0 zswitch
.model zswitch sw vt=0.5 vh=0.1 ron=10 roff=1e12

.control
* A low
tran 0.5p 2.1n 0 0.5p
meas tran q_fall_a0 integ i(vte_b) from=1.02n to=2.0366667n
alter @vte_b[pwl] = [ 0 0 1.02n 0 1.0366667n 1.5 ]
alter @vz[pwl] = [ 0 0 1n 0 ]
tran 0.5p 2.1n 0 0.5p
meas tran q_rise_a0 integ i(vte_b) from=1.02n to=2.0366667n

* A high
alter @va[pwl] = [ 0 1.5 1n 1.5 ]
alter @vz[pwl] = [ 0 1.5 1n 1.5 ]
tran 0.5p 2.1n 0 0.5p
meas tran q_rise_a1 integ i(vte_b) from=1.02n to=2.0366667n
alter @vte_b[pwl] = [ 0 1.5 1.02n 1.5 1.0366667n 0 ]
alter @vz[pwl] = [ 0 0 1n 0 ]
tran 0.5p 2.1n 0 0.5p
meas tran q_fall_a1 integ i(vte_b) from=1.02n to=2.0366667n
.endc
.end
