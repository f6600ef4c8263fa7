* guts capacitance testbench: {{cell}} pin {{pin}}
* A ramp source drives the pin across the swing and back; the charge that it
* delivers over each ramp, over the swing, is the pin capacitance.
.lib {{model_library}} {{process}}
* The step control follows the charge on femtofarad nodes only with chgtol
* far below its default, so the step need not be capped at 1 ps.
.options trtol=1 reltol=1e-5 chgtol=1e-16
{{subcircuit}}
vsupply vpwr 0 {{supply}}
{{sources}}
xdut {{connections}} {{cell}}
.end
