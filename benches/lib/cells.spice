* Leaf cells as schematics, for configurations that supply only some of them
.include $ROOT/build/netlist/bias.spice
.include $ROOT/build/netlist/tia.spice
.include $ROOT/build/netlist/shunt.spice
.include $ROOT/build/netlist/tia_rep.spice
.include $ROOT/build/netlist/peakdet.spice
.include $ROOT/build/netlist/ota5t.spice
.include $ROOT/build/netlist/eq.spice
.include $ROOT/build/netlist/eq_adapt.spice
.include $ROOT/build/netlist/la_stage.spice
.include $ROOT/build/netlist/la_dcoc.spice
