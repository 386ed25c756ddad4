* bay-miller three-state release testbench {{cell}} pin {{output}} at {{corner}}
*
* Z is released into the load through one pull to the rail opposite its
* driven level while the enable pin turns the driver off. For the pull's own
* move, the driver stays disabled and an ideal switch from a source at Z's
* driven level opens at the enable pin's threshold. Each point sets the
* sources, the pull and the switch with alter; the switch is open unless a
* point closes it.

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
* Pull to the opposite rail
rpull {{output}} pull {{pull}}
vpull pull 0 pwl(0 0 1n 0)

* Ideal switch from the driven level
vlevel level 0 pwl(0 0 1n 0)
vclose close 0 pwl(0 0 1n 0)
sideal level {{output}} close 0 ideal_switch
.model ideal_switch sw vt=0.5 vh=0 ron=0.01 roff=1e15

* Cell and load
xdut {{ports}} {{cell}}
cload {{output}} 0 1f

.end
