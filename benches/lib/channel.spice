* Whole-channel bench: the parts, the bench fixture and steady supplies
.include $ROOT/benches/lib/parts.spice
.include $ROOT/benches/lib/fixture.spice
.include $ROOT/benches/lib/references.spice
.param vdd=1.2

vsupply vdd 0 {vdd}
