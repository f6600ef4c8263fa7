* guts AC capacitance testbench: {{cell}} pin {{pin}}
* A DC bias with a unit AC excitation sits on the pin; the imaginary part of
* its current at 1 MHz gives the capacitance at that bias.
.lib {{model_library}} {{process}}
{{subcircuit}}
vsupply vpwr 0 {{supply}}
{{sources}}
xdut {{connections}} {{cell}}
.end
