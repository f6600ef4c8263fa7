* guts enable check testbench: {{cell}} {{related}} to {{output}}
* The check's own testbench for the written three_state_enable tables. The
* cell comes from the kit's SPICE file as the kit ships it, and ngspice's meas
* statements measure each run.
.lib {{model_library}} {{process}}
.include {{kit_spice}}
.options reltol=1e-4
vsupply vpwr 0 {{supply}}
{{sources}}
xdut {{connections}} {{cell}}
cload {{output}} 0 1e-15
* A switch ties the output to the rail opposite to its coming edge and opens
* before the enable edge, so the output starts there and floats.
vstart start 0 0
shold {{output}} start release 0 check_release
vrelease release 0 pwl(0 1 {{release_start}} 1 {{release_end}} 0)
.model check_release sw vt=0.5 vh=0.2 ron=1 roff=1e12
.end
