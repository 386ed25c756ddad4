* bay-miller three-state enable testbench {{cell}} pin {{output}} at {{corner}}
*
* The output is preset to the rail opposite its enabled level through an
* ideal switch, which opens at 20 ps, 1 ns before the enable pin starts to
* ramp, so no DC path fights the driver during the edge. Each point sets the
* preset level, the inputs and the load with alter and sends its own meas
* commands; the circuit is never reset.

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
* Preset switch, closed until 20 ps
vpreset         preset         0 pwl(0 0 1n 0)
vpreset_control preset_control 0 pwl(0 1 20p 1 21p 0)
spreset {{output}} preset preset_control 0 preset_switch
.model preset_switch sw vt=0.5 vh=0.1 ron={{switch_resistance}} roff=1e12

* Cell and load
xdut {{ports}} {{cell}}
cload {{output}} 0 1f

.end
