* guts enable testbench: {{cell}} {{related}} to {{output}}
* Switches hold the output at the rail opposite to its coming edge while the
* driver is off, and open before the enable edge.
.lib {{model_library}} {{process}}
* The step control follows the charge on femtofarad nodes only with chgtol
* far below its default, so the step need not be capped at 1 ps.
.options trtol=1 reltol=1e-5 chgtol=1e-16
{{subcircuit}}
vsupply vpwr 0 {{supply}}
{{sources}}
xdut {{connections}} {{cell}}
cload {{output_node}} 0 1e-15
shold_low {{output_node}} 0 hold_low 0 hold
shold_high {{output_node}} vpwr hold_high 0 hold
vhold_low hold_low 0 pwl(0 0 1e-9 0)
vhold_high hold_high 0 pwl(0 0 1e-9 0)
.model hold sw vt=0.5 vh=0.1 ron=10 roff=1e15
.end
