* guts arc testbench: {{cell}} {{related}} to {{output}}
* Each run alters the supply, the side inputs, the input edge, the load and
* the temperature, so the model library is read once a session.
.lib {{model_library}} tt
{{subcircuit}}
vsupply vpwr 0 {{supply}}
{{sources}}
xdut {{connections}} {{cell}}
cload {{output_node}} 0 1e-15
.end
