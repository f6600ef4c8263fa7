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
* node scaled_rise (0 to Z) or scaled_fall (1 to Z) is its current divided by
* the share of that edge's criterion, which crosses the current held before
* the edge when the current has fallen to that share.
vheld {{output}} 0 0
hscaled_rise scaled_rise 0 vheld {{gain_rise}}
hscaled_fall scaled_fall 0 vheld {{gain_fall}}
.end
