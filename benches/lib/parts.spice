* Levels above the leaf cells, and the bench photodiode
.include $ROOT/benches/lib/cells.spice
.include $ROOT/benches/lib/photodiode.spice
.include $ROOT/spice/agc.spice
.include $ROOT/spice/la.spice
.include $ROOT/spice/dauro_rx.spice
