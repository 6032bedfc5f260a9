* TIA netlist for the model's size reader
.subckt tia in out vbp vdd vss
*.PININFO in:B out:B vbp:B vdd:B vss:B
XM1 out in vss vss sg13_lv_nmos w=160u l=0.13u ng=16 m=1
XMP out vbp vdd vdd sg13_lv_pmos w=1600u l=0.5u ng=80 m=1
XRF in out vss rppd w=1e-6
+ l=5e-6 m=1 b=0
.ends
