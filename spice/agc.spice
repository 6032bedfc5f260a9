* Compression loop: two equal minimum detectors, OTA integrator and the VC rest clamp
.subckt agc out ref vc ith vbn vbp vdd vss

* threshold below the dark level
* R_TH 10 kOhm: 10 uA sets 100 mV, and the detectors' error under PRBS adds about 120 mV.
* 15 kOhm left MS carrying too little mean at the THD level, so it cut off in the zeros of
* the sine in some mismatch samples; 10 kOhm still keeps MP saturated at ss_hot under PRBS.
XRTH ref ith vss rppd w=1e-6 l=38.5e-6 m=1 b=0
* RD matches R_TH, so the divider current drops the same on both sides
XRD out sigo vss rppd w=1e-6 l=38.5e-6 m=1 b=0
* CD keeps the out path flat: RD CD = 100 kOhm x 94 fF in peakdet
XCD out sigo cap_cmim w=25e-6 l=25e-6 m=1

* detectors
xpdo sigo pko vbn vbp vdd vss peakdet
xpdt ith pkt vbn vbp vdd vss peakdet

* integrator
* vc falls when pko is below pkt
xota pko pkt vc vbn vdd vss ota5t
* 53 pF keeps the PRBS pattern ripple on vc inside the 2% settling band.
* Returned to vdd so that vc starts at the supply with MU off during a supply ramp, because
* from vc = 0 the loop can come up with the shunt open and out near 0.2 V.
XCL vc vdd cap_cmim w=188e-6 l=188e-6 m=1
XC1 vc vss cparasitic C=20f

* replica of the shunt drive at the dark level
* Md/8 with 8 x its source resistor
XMDR dr ref sdr vss sg13_lv_nmos w=2u l=0.5u ng=1 m=1
XRDR sdr vss vss rppd w=1e-6 l=10e-6 m=1 b=0
* Mu/8 made 25% wider (60u/8 x 1.25): at V(dr) Mu gives at most Md's dark current over the
* corners, so MD and RG in the shunt hold its gate below MS turn-on at rest
XMUR dr dr vdd vdd sg13_lv_pmos w=9.4u l=0.3u ng=1 m=1

* rest clamp
* MCV against MCR: z rises when vc passes V(dr), and MSK sinks the OTA current.
* No compensation cap: C_LOOP dominates, and a Miller cap from z to vc only slowed the return to rest.
* equal pair, compares vc with V(dr)
XMCR z dr vdd vdd sg13_lv_pmos w=1u l=1u ng=1 m=1
XMCV y vc vdd vdd sg13_lv_pmos w=1u l=1u ng=1 m=1
* short mirror, pulls z within 0.1 V of vss below the clamp
XMNY y y vss vss sg13_lv_nmos w=2u l=0.5u ng=1 m=1
XMNZ z y vss vss sg13_lv_nmos w=2u l=0.5u ng=1 m=1
* sinks the full 75 uA OTA current at the clamp
XMSK vc z vss vss sg13_lv_nmos w=20u l=0.5u ng=4 m=1
XC2 z vss cparasitic C=5f

.ends agc
