* Equaliser copy whose vq a bench sweeps, for the boost against vq: its own bias cell, fed through
* 200 Ohm. Each output carries about what the LA's coupled input and the detectors' followers
* present, 65 fF, so the copy costs the transient little.
iprobe_bias vdd probe_nb 100u
rprobe_bias vdd probe_nb 10meg
xprobe_bias probe_nb probe_vbn probe_vbp vdd 0 bias
vprobe_in probe_s 0 dc 0.6 ac 1
rprobe_in probe_s probe_in 200
vprobe_vq probe_vq 0 0
xprobe_eq probe_in probe_p probe_n probe_vq probe_vbn vdd 0 eq
cprobe_p probe_p 0 65f
cprobe_n probe_n 0 65f
