* guts capacitance testbench: {{cell}} pin {{pin}}
* A ramp source drives the pin across the swing and back; the charge that it
* delivers over each ramp, over the swing, is the pin capacitance.
.lib {{model_library}} tt
{{subcircuit}}
vsupply vpwr 0 {{supply}}
{{sources}}
xdut {{connections}} {{cell}}
.end
