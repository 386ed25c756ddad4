* bay-miller cell testbench {{cell}} pin {{output}} at {{corner}}
*
* Every input is an ideal ramp between its own two levels, so one loaded
* circuit serves every arc, side state, edge and pin-capacitance point of the
* cell. The input crossing time is known from the ramp and is not measured.

.lib "{{model_library}}" {{process}}
.include "{{cell_netlist}}"
.temp {{temp}}

* Point parameters
.param vdd = {{vdd}}
.param t0 = 20p
.param tramp = 10p
.param cload = 1f
.param tstop = 1n
.param vout_th = {0.5*vdd}
.param vout_lo = {0.2*vdd}
.param vout_hi = {0.8*vdd}
{{input_params}}

* Rails
vvpwr VPWR 0 {vdd}
vvpb  VPB  0 {vdd}
vvgnd VGND 0 0
vvnb  VNB  0 0

* Inputs
{{input_sources}}

* Cell and load
xdut {{ports}} {{cell}}
cload {{output}} 0 {cload}

* Measures
.measure tran t_out      when v({{output}})={vout_th} cross=1
.measure tran t_out_last when v({{output}})={vout_th} cross=last
.measure tran t_lo       when v({{output}})={vout_lo} cross=1
.measure tran t_hi       when v({{output}})={vout_hi} cross=1
.measure tran v_end      find v({{output}}) at={0.999*tstop}
{{charge_measures}}

.end
