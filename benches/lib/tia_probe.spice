* Saturation probe: a schematic copy of the TIA held at the TIA's own port voltages
* The drawn TIA's devices are renumbered by extraction, so their vds and vdss are read from this
* copy. Buffered through unity VCVSs, it draws nothing from the channel or the bench supply.
.include $ROOT/build/netlist/tia_probe.spice
eprobe_in probe_in 0 in 0 1
eprobe_out probe_out 0 xdut.out 0 1
eprobe_vbp probe_vbp 0 xdut.vbp 0 1
eprobe_vdd probe_vdd 0 vdd 0 1
xprobe probe_in probe_out probe_vbp probe_vdd 0 tia_probe
