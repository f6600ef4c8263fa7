* guts table check testbench: {{cell}} {{related}} to {{output}}
* The check's own testbench for the written tables. The cell comes from the
* kit's SPICE file as the kit ships it, and ngspice's meas statements measure
* each run, so no template, netlist copy or measurement code is shared with
* characterisation.
.lib {{model_library}} {{process}}
.include {{kit_spice}}
.options reltol=1e-4
vsupply vpwr 0 {{supply}}
{{sources}}
xdut {{connections}} {{cell}}
cload {{output}} 0 1e-15
.end
