* bay-miller chain testbench sky130_fd_sc_hd__ebufn_2 and sky130_fd_sc_hd__inv_2 case {{case}} at {{corner}}
* ============================================================================
* stage_chain.sp   ebufn_2 and inv_2 paths beside OpenSTA
* ============================================================================
* Every net is driven, so the chain starts from its operating point and needs
* no preset.

.include "{{header}}"
.include "{{netlist}}"

* Rails
vvpwr VPWR 0 {{vdd}}
vvpb  VPB  0 {{vdd}}
vvgnd VGND 0 0
vvnb  VNB  0 0

* Inputs
va    a    0 {{a_source}}
vte_b te_b 0 0

* Cells
{{cells}}

* Net capacitors
{{capacitors}}

.tran {{step}} {{stop}} 0 {{step}}

* Measures
{{measures}}
.meas tran z_start find v(z) at={{ramp_start}}
.meas tran z_end   find v(z) at={{end}}

.end
