* bay-miller coupled bus {{name}}: {{bits}} wires of {{layer}}, {{length}} um, {{segments}} pi segments a wire
*
* Each bit's wire is joined to its driver cell and to a Thevenin source (an
* ideal ramp behind a linear resistance), each through a resistance that a
* run sets with alter: 1 mohm or the source's resistance for the path in use,
* 1 Gohm for the one that is off. The far end drives the load cell, whose
* other inputs are tied high so that the bus input sets its output. Every
* ramp is a PWL source set by alter for each run; the circuit is never reset.
* Wire nodes are named NET_k, k = 0 at the joins.

{{models}}
.include "{{cell_netlist}}"
.temp {{temp}}

* Rails
vvpwr VPWR 0 {{vdd}}
vvgnd VGND 0 0

* Drivers, sources, joins and loads
{{bits_text}}
* Wires
{{wires}}
.end
