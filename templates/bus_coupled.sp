* bay-miller coupled bus {{name}}: {{bits}} wires of {{layer}}, {{length}} um, {{segments}} pi segments a wire
*
* Each bit runs from its driver cell through a join resistance, which a run
* may change with alter, into its wire, and from the wire's far end into the
* load cell, whose other inputs are tied high so that the bus input sets its
* output. Every input is a PWL source set by alter for each run; the circuit
* is never reset. Wire nodes are named NET_k, k = 0 at the driver.

.lib "{{model_library}}" {{process}}
.include "{{cell_netlist}}"
.temp {{temp}}

* Rails
vvpwr VPWR 0 {{vdd}}
vvgnd VGND 0 0

* Drivers, joins and loads
{{bits_text}}
* Wires
{{wires}}
.end
