* seven_drivers.sp   seven kit cells on one ramp, hand-built second simulation
*
* Written for the model-lines test. One input ramps 0 to 1.5 V in 100 ps at
* 20 ps and back down at 2.02 ns. inv_2, buf_8, nand3_1 (all inputs tied),
* a21oi_2 (B1 low), mux2i_1 (S and A1 low), ebufn_2 (TE_B low, enabled) and
* xor2_1 (B low) each drive 5 fF. Every output's 50% delay and 20% to 80%
* slew are measured on both edges. The test fills in the kit's cell netlist
* and the model lines, the whole tt section in one run and the kept lines
* without the legacy discrete models in the other.

@MODEL_LINES@
.include "@CELLS@"
.temp 85

vvpwr VPWR 0 1.5
vvpb  VPB  0 1.5
vvgnd VGND 0 0
vvnb  VNB  0 0

vin in 0 pwl(0 0 20p 0 120p 1.5 2.02n 1.5 2.12n 0)

xinv   in VGND VNB VPB VPWR y_inv sky130_fd_sc_hd__inv_2
c_inv y_inv 0 5f
xbuf   in VGND VNB VPB VPWR x_buf sky130_fd_sc_hd__buf_8
c_buf x_buf 0 5f
xnand  in in in VGND VNB VPB VPWR y_nand sky130_fd_sc_hd__nand3_1
c_nand y_nand 0 5f
xa21oi in in VGND VGND VNB VPB VPWR y_a21oi sky130_fd_sc_hd__a21oi_2
c_a21oi y_a21oi 0 5f
xmux   in VGND VGND VGND VNB VPB VPWR y_mux sky130_fd_sc_hd__mux2i_1
c_mux y_mux 0 5f
xebufn in VGND VGND VNB VPB VPWR z_ebufn sky130_fd_sc_hd__ebufn_2
c_ebufn z_ebufn 0 5f
xxor   in VGND VGND VNB VPB VPWR x_xor sky130_fd_sc_hd__xor2_1
c_xor x_xor 0 5f

.tran 1p 3.5n 0 1p
.meas tran d_inv_1 trig v(in) val=0.75 rise=1 targ v(y_inv) val=0.75 fall=1
.meas tran s_inv_1 trig v(y_inv) val=1.2 fall=1 targ v(y_inv) val=0.3 fall=1
.meas tran d_inv_2 trig v(in) val=0.75 fall=1 targ v(y_inv) val=0.75 rise=1
.meas tran s_inv_2 trig v(y_inv) val=0.3 rise=1 targ v(y_inv) val=1.2 rise=1
.meas tran d_buf_1 trig v(in) val=0.75 rise=1 targ v(x_buf) val=0.75 rise=1
.meas tran s_buf_1 trig v(x_buf) val=0.3 rise=1 targ v(x_buf) val=1.2 rise=1
.meas tran d_buf_2 trig v(in) val=0.75 fall=1 targ v(x_buf) val=0.75 fall=1
.meas tran s_buf_2 trig v(x_buf) val=1.2 fall=1 targ v(x_buf) val=0.3 fall=1
.meas tran d_nand_1 trig v(in) val=0.75 rise=1 targ v(y_nand) val=0.75 fall=1
.meas tran s_nand_1 trig v(y_nand) val=1.2 fall=1 targ v(y_nand) val=0.3 fall=1
.meas tran d_nand_2 trig v(in) val=0.75 fall=1 targ v(y_nand) val=0.75 rise=1
.meas tran s_nand_2 trig v(y_nand) val=0.3 rise=1 targ v(y_nand) val=1.2 rise=1
.meas tran d_a21oi_1 trig v(in) val=0.75 rise=1 targ v(y_a21oi) val=0.75 fall=1
.meas tran s_a21oi_1 trig v(y_a21oi) val=1.2 fall=1 targ v(y_a21oi) val=0.3 fall=1
.meas tran d_a21oi_2 trig v(in) val=0.75 fall=1 targ v(y_a21oi) val=0.75 rise=1
.meas tran s_a21oi_2 trig v(y_a21oi) val=0.3 rise=1 targ v(y_a21oi) val=1.2 rise=1
.meas tran d_mux_1 trig v(in) val=0.75 rise=1 targ v(y_mux) val=0.75 fall=1
.meas tran s_mux_1 trig v(y_mux) val=1.2 fall=1 targ v(y_mux) val=0.3 fall=1
.meas tran d_mux_2 trig v(in) val=0.75 fall=1 targ v(y_mux) val=0.75 rise=1
.meas tran s_mux_2 trig v(y_mux) val=0.3 rise=1 targ v(y_mux) val=1.2 rise=1
.meas tran d_ebufn_1 trig v(in) val=0.75 rise=1 targ v(z_ebufn) val=0.75 rise=1
.meas tran s_ebufn_1 trig v(z_ebufn) val=0.3 rise=1 targ v(z_ebufn) val=1.2 rise=1
.meas tran d_ebufn_2 trig v(in) val=0.75 fall=1 targ v(z_ebufn) val=0.75 fall=1
.meas tran s_ebufn_2 trig v(z_ebufn) val=1.2 fall=1 targ v(z_ebufn) val=0.3 fall=1
.meas tran d_xor_1 trig v(in) val=0.75 rise=1 targ v(x_xor) val=0.75 rise=1
.meas tran s_xor_1 trig v(x_xor) val=0.3 rise=1 targ v(x_xor) val=1.2 rise=1
.meas tran d_xor_2 trig v(in) val=0.75 fall=1 targ v(x_xor) val=0.75 fall=1
.meas tran s_xor_2 trig v(x_xor) val=1.2 fall=1 targ v(x_xor) val=0.3 fall=1
.end
