* la: small-signal gain, bandwidth and offset-loop margin into 50 fF
.lib /opt/pdk/ihp-sg13g2/libs.tech/ngspice/models/cornerMOSlv.lib mos_tt
.lib /opt/pdk/ihp-sg13g2/libs.tech/ngspice/models/cornerRES.lib res_typ
.lib /opt/pdk/ihp-sg13g2/libs.tech/ngspice/models/cornerCAP.lib cap_typ
.include ../../build/netlist/bias.spice
.include ../../build/netlist/la_stage.spice
.include ../../build/netlist/la_dcoc.spice
.include ../../spice/la.spice
.param vdd=1.2

vdd vdd 0 {vdd}
ibias vdd nb 100u
rbias vdd nb 1meg
xbias nb vbn vbp vdd 0 bias

* source with the EQ's output level and load resistance
vsp sp 0 dc 1.0 ac 0.5
vsn sn 0 dc 1.0 ac -0.5
rsp sp inp 700
rsn sn inn 700

xla inp inn outp outn vbn vbp vdd 0 la
cload outp outn 50f
xwp outp 0 cparasitic C=10f
xwn outn 0 cparasitic C=10f

.control
set num_threads=1
let fail = 0
op
* supply includes the bias cell
let la_idd_ma = -i(vdd)*1000
print la_idd_ma
print v(xla.vcm) v(xla.a1p) v(xla.a2p) v(outp) v(outn)

ac dec 40 1k 20g
let h = v(outp)-v(outn)
let hdb = db(h)
let s1 = db((v(xla.a1p)-v(xla.a1n))/(v(xla.lp)-v(xla.ln)))
let s2 = db((v(xla.a2p)-v(xla.a2n))/(v(xla.a1p)-v(xla.a1n)))
let s3 = db((v(xla.a3p)-v(xla.a3n))/(v(xla.a2p)-v(xla.a2n)))
let s4 = db((v(outp)-v(outn))/(v(xla.a3p)-v(xla.a3n)))
meas ac la_gain_db find hdb at=100meg
let ref3 = la_gain_db - 3
meas ac la_bw_mhz when hdb=ref3 fall=last
meas ac la_hp_khz when hdb=ref3 rise=1
meas ac s1_db find s1 at=100meg
meas ac s2_db find s2 at=100meg
meas ac s3_db find s3 at=100meg
meas ac s4_db find s4 at=100meg
let r1 = s1_db - 3
let r2 = s2_db - 3
let r3 = s3_db - 3
let r4 = s4_db - 3
meas ac s1_bw when s1=r1 fall=last
meas ac s2_bw when s2=r2 fall=last
meas ac s3_bw when s3=r3 fall=last
meas ac s4_bw when s4=r4 fall=last
if la_gain_db < 1 or la_bw_mhz < 1 or s4_bw < 1
  let fail = 1
end
let la_gain_db = la_gain_db
let la_bw_mhz = la_bw_mhz/1e6
let la_hp_khz = la_hp_khz/1e3
let s1_bw_mhz = s1_bw/1e6
let s2_bw_mhz = s2_bw/1e6
let s3_bw_mhz = s3_bw/1e6
let s4_bw_mhz = s4_bw/1e6
print la_gain_db la_bw_mhz la_hp_khz s1_db s2_db s3_db s4_db s1_bw_mhz s2_bw_mhz s3_bw_mhz s4_bw_mhz

if fail > 0
  echo "bench_error = 1"
end
.endc
.end
