* guts arc testbench: {{cell}} {{related}} to {{output}}
* Each run alters the supply, the side inputs, the input edge, the load and
* the temperature, so the model library is read once a session.
.lib {{model_library}} {{process}}
* The step control follows the charge on femtofarad nodes only with chgtol
* far below its default, so the step need not be capped at 1 ps.
.options trtol=1 reltol=1e-5 chgtol=1e-16
{{subcircuit}}
vsupply vpwr 0 {{supply}}
{{sources}}
xdut {{connections}} {{cell}}
cload {{output_node}} 0 1e-15
.end
