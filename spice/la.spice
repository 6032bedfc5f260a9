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

* bias level for stage 1, a self-biased sixth of one half stage
* gate tied to drain, so vcm is the fixed point of the chain
XMRN vcm vcm rt vss sg13_lv_nmos w=4u l=0.3u ng=1 m=1
XMRT rt vbn vss vss sg13_lv_nmos w=5u l=0.5u ng=1 m=1
XMRP vcm vcm vdd vdd sg13_lv_pmos w=6u l=0.13u ng=3 m=1
XCVCM vcm vss cap_cmim w=40e-6 l=40e-6 m=1

* gain stages
X1 lp ln a1p a1n vbn vbp vdd vss la_stage
X2 a1p a1n a2p a2n vbn vbp vdd vss la_stage
X3 a2p a2n a3p a3n vbn vbp vdd vss la_stage
X4 a3p a3n outp outn vbn vbp vdd vss la_stage

* offset loop, senses the output and corrects at the stage 1 inputs
XDC outp outn lp ln vbn vdd vss la_dcoc
.ends la
