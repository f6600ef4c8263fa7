* guts disable check testbench: {{cell}} {{related}} to {{output}}
* The check's own testbench for the written three_state_disable tables. The
* cell comes from the kit's SPICE file as the kit ships it, and ngspice's meas
* statements measure each run.
.lib {{model_library}} {{process}}
.include {{kit_spice}}
.options reltol=1e-4
vsupply vpwr 0 {{supply}}
{{sources}}
xdut {{connections}} {{cell}}
* An ideal source holds the output, so no load is placed. Each run sets its
* level to the header's output threshold of the table's edge. The voltage of
* node scaled is its current divided by the disable fraction, which crosses
* the current held before the edge when the current has fallen to that
* fraction.
vheld {{output}} 0 0
hscaled scaled 0 vheld {{gain}}
.end
