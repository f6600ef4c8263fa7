* guts capacitance testbench: {{cell}} pin {{pin}}
* A ramp source drives the pin from one rail to the other and holds it there.
* Each ramp is its own run from the operating point of its start level, and
* the charge that it delivers, less the current of the final state's operating
* point, over the swing is the pin capacitance.
.lib {{model_library}} {{process}}
* The step control follows the charge on femtofarad nodes only with chgtol
* far below its default, so the step need not be capped at 1 ps. Every step
* is backward Euler (maxord=1), because its charge is exactly the current
* times the step. The trapezoidal rule moved the charge by up to 0.5 % with
* the step cap.
.options trtol=1 reltol=1e-5 chgtol=1e-16 maxord=1
{{subcircuit}}
vsupply vpwr 0 {{supply}}
{{sources}}
xdut {{connections}} {{cell}}
.end
