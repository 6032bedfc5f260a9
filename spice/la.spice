* Limiting amplifier: input coupling, four gain stages, offset loop
.subckt la inp inn outp outn vbn vbp vdd vss

* input coupling, corner 1.0 MHz (40 kOhm, 4 pF)
* A small cap keeps its bottom plate from loading the EQ's 700 Ohm loads.
* The bottom plate faces the EQ side, where the node is driven hard.
XCCP inp lp cap_cmim w=51.6e-6 l=51.6e-6 m=1
XCCN inn ln cap_cmim w=51.6e-6 l=51.6e-6 m=1
XRBP lp vcm vss rppd w=0.5e-6 l=77.6e-6 m=1 b=0
XRBN ln vcm vss rppd w=0.5e-6 l=77.6e-6 m=1 b=0
XCPP inp vss cparasitic C=80f
XCPN inn vss cparasitic C=80f

* stage 1 bias from the output mean
* Every stage has the same output level, so the LA's own output mean is the right input level
* for stage 1. 10 kOhm keeps the injector's 2.8 uA from pulling vcm more than 14 mV low.
XRVP outp vcm vss rppd w=0.5e-6 l=19.46e-6 m=1 b=0
XRVN outn vcm vss rppd w=0.5e-6 l=19.46e-6 m=1 b=0
XCVCM vcm vss cap_cmim w=40e-6 l=40e-6 m=1

* gain stages
X1 lp ln a1p a1n vbn vbp vdd vss la_stage
X2 a1p a1n a2p a2n vbn vbp vdd vss la_stage
X3 a2p a2n a3p a3n vbn vbp vdd vss la_stage
X4 a3p a3n outp outn vbn vbp vdd vss la_stage

* offset loop, senses the output and corrects at the stage 1 inputs
XDC outp outn lp ln vbn vdd vss la_dcoc
.ends la
