* Bench parts around the channel: photodiode and its bias, output load
* VPD is its own supply at vdd so that the photocurrent is not counted as the receiver's power.
* It reaches the cathode through a bond wire and is decoupled there.
vphoto vphoto 0 {vdd}
rpd vphoto vpd 10
cpd vpd 0 1n
xpd vpd in light photodiode

xdut in outp outn ibias ith adapt vdd 0 dauro_rx

* Mode pin, driven like a logic input through 1 kOhm. A bench that sets adapt_on raises it at
* adapt_at and pulses it low for adapt_pulse at adapt_pulse_at, which knocks vq toward vss.
.param adapt_on=0 adapt_at=20n adapt_pulse_at=1 adapt_pulse=0.5n adapt_edge=0.1n
vadapt adrive 0 pwl(0 0 {adapt_at} 0 {adapt_at + adapt_edge} {adapt_on * vdd}
+ {adapt_pulse_at} {adapt_on * vdd} {adapt_pulse_at + adapt_edge} 0
+ {adapt_pulse_at + adapt_edge + adapt_pulse} 0 {adapt_pulse_at + 2 * adapt_edge + adapt_pulse} {adapt_on * vdd})
radapt adrive adapt 1k

* clock recovery input, 50 fF differential
cload outp outn 50f
