* guts disable testbench: {{cell}} {{related}} to {{output}}
* An ideal source holds the output at the output threshold, so the load plays
* no part. The run measures the driver's current into it as the enable input
* releases the output, once from each level.
.lib {{model_library}} {{process}}
* The step control follows the charge on femtofarad nodes only with chgtol
* far below its default. With it, a 10 ps cap on the step gives the delays of
* a 1 ps cap within 0.2 % or 0.08 ps.
.options trtol=1 reltol=1e-5 chgtol=1e-16
{{subcircuit}}
vsupply vpwr 0 {{supply}}
{{sources}}
xdut {{connections}} {{cell}}
v_hold {{output_node}} 0 0
.end
