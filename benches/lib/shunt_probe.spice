* Dark-state probe: a schematic copy of the shunt held at the shunt's own port voltages
* The drawn shunt's devices are renumbered by extraction, so MS, ML and MA are read from this
* copy. Its g is left to its own drive, and the dc bench's post script checks it against the
* cell's g. Buffered through unity VCVSs, it draws nothing from the channel or the bench supply.
.include $ROOT/build/netlist/shunt_probe.spice
eshunt_probe_in shunt_probe_in 0 in 0 1
eshunt_probe_out shunt_probe_out 0 xdut.out 0 1
eshunt_probe_vc shunt_probe_vc 0 xdut.vc 0 1
eshunt_probe_vbn shunt_probe_vbn 0 xdut.vbn 0 1
eshunt_probe_vdd shunt_probe_vdd 0 vdd 0 1
xshunt_probe shunt_probe_in shunt_probe_out shunt_probe_vc shunt_probe_g shunt_probe_vbn shunt_probe_vdd 0 shunt_probe
