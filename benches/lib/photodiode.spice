* Bench photodiode of the specification: 1 pF junction, 40% of the current through a 1 MHz pole
* V(light) is the photocurrent in amperes. Current leaves the anode, so it flows into the TIA input.
.subckt photodiode cathode anode light
* fast carriers, 60%
gfast cathode anode light 0 0.6
* diffusion tail, 40% behind one pole at 1 MHz
rtail light slow 1k noisy=0
ctail slow 0 159.155p
gslow cathode anode slow 0 0.4
* junction and leakage
cj cathode anode 1p
rsh cathode anode 1g noisy=0
.ends photodiode
