* Bench parts around the channel: photodiode and its bias, output load
* VPD is its own supply at vdd so that the photocurrent is not counted as the receiver's power.
* It reaches the cathode through a bond wire and is decoupled there.
vphoto vphoto 0 {vdd}
rpd vphoto vpd 10
cpd vpd 0 1n
xpd vpd in light photodiode

xdut in outp outn ibias ith vdd 0 dauro_rx

* clock recovery input, 50 fF differential
cload outp outn 50f
