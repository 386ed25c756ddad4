* bay-miller cell testbench {{cell}} pin {{output}} at {{corner}}
*
* Every input is an ideal PWL source and the output an ideal capacitor. Each
* point sets them with alter and sends its own meas commands, so one loaded
* circuit serves every arc, side state, edge and pin-capacitance point of the
* cell and is never reset. The input crossing time is known from the ramp.

{{models}}
.include "{{cell_netlist}}"
.temp {{temp}}

* Rails
vvpwr VPWR 0 {{vdd}}
vvpb  VPB  0 {{vdd}}
vvgnd VGND 0 0
vvnb  VNB  0 0

* Inputs
{{input_sources}}
* Cell and load
xdut {{ports}} {{cell}}
cload {{output}} 0 1f

.end
