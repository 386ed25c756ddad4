* bay-miller three-state disable testbench {{cell}} pin {{output}} at {{corner}}
*
* The output is held by an ideal source, at half the supply for the disable
* arcs, so the driver's current into it is timed as the enable pin turns the
* driver off. The same source ramps the output for its capacitance with the
* driver off. Each point sets the source, the inputs and the load with alter
* and sends its own meas commands; the circuit is never reset.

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
* Holding source
vhold {{output}} 0 pwl(0 0 1n 0)

* Cell and load
xdut {{ports}} {{cell}}
cload {{output}} 0 1f

.end
