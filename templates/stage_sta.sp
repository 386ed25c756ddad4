* bay-miller stage testbench sky130_fd_sc_hd__ebufn_2 case {{case}} at {{corner}}
* ============================================================================
* stage_sta.sp   one ebufn_2 stage beside OpenSTA
* ============================================================================
* Z is preset through an ideal switch to the rail that it leaves, and the
* switch opens 1 ns before the input ramps. The enable arc needs this because
* Z floats while TE_B is high. On the A arc the driver holds the same level.

.include "{{header}}"
.include "{{netlist}}"

* Rails
vvpwr VPWR 0 {{vdd}}
vvpb  VPB  0 {{vdd}}
vvgnd VGND 0 0
vvnb  VNB  0 0

* Inputs
va    A    0 {{a_source}}
vte_b TE_B 0 {{te_b_source}}

* Preset switch
vpreset         preset         0 {{preset}}
vpreset_control preset_control 0 pwl(0 1 {{preset_open}} 1 {{preset_done}} 0)
spreset Z preset preset_control 0 preset_switch
.model preset_switch sw vt=0.5 vh=0.1 ron=10 roff=1e12

* Cell and load
xdut A TE_B VGND VNB VPB VPWR Z sky130_fd_sc_hd__ebufn_2
cload Z 0 {{load}}

.tran {{step}} {{stop}} 0 {{step}}

* Measures
.meas tran delay   trig v({{input}}) val={{input_level}} {{input_edge}}=1 targ v(Z) val={{output_level}} {{output_edge}}=1
.meas tran slew    trig v(Z) val={{slew_first}} {{output_edge}}=1 targ v(Z) val={{slew_last}} {{output_edge}}=1
.meas tran z_start find v(Z) at={{ramp_start}}
.meas tran z_end   find v(Z) at={{end}}

.end
