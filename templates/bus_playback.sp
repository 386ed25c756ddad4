* bay-miller decoupled playback {{name}}: {{copies}} copies of one victim's chain, {{segments}} pi segments
*
* Each copy is the victim alone: its driver cell, a chain whose segment
* resistances and grounded loop capacitances a run sets with alter, and its
* load cell. The copies share no node, so one run plays back one model each.
* Chain nodes are named pC_k, k = 0 at the join.

{{models}}
.include "{{cell_netlist}}"
.temp {{temp}}

* Rails
vvpwr VPWR 0 {{vdd}}
vvgnd VGND 0 0

{{copies_text}}
.end
