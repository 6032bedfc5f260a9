* ota5t: open-loop gain, unity-gain frequency into C_LOOP, slew and output range
.param vdd=1.2
.lib /opt/pdk/ihp-sg13g2/libs.tech/ngspice/models/cornerMOSlv.lib mos_tt
.lib /opt/pdk/ihp-sg13g2/libs.tech/ngspice/models/cornerRES.lib res_typ
.lib /opt/pdk/ihp-sg13g2/libs.tech/ngspice/models/cornerCAP.lib cap_typ
.include ../../build/netlist/bias.spice
.include ../../build/netlist/ota5t.spice
.options method=gear reltol=1e-4

vdd vdd 0 {vdd}
ibias vdd nb 100u
rbias vdd nb 1meg
xbias nb vbn vbp vdd 0 bias

* inputs at the detector output level, 10 kOhm sources
vinn sn 0 0.6
rinn sn inn 10k
vinp sp 0 dc 0.6 ac 1 pulse(0.45 0.75 200n 150p 150p 400n 2u)
rinp sp inp 10k

xota inp inn out vbn vdd 0 ota5t
* C_LOOP, 53 pF
xcl out 0 cap_cmim w=188e-6 l=188e-6 m=1

.control
set num_threads=1

* large step: +-150 mV of input swings the output across its range
tran 10p 1000n 0 10p
let out_max = -1
let out_min = -1
let t1 = -1
let t2 = -1
let t3 = -1
let t4 = -1
meas tran out_max avg v(out) from=550n to=600n
meas tran out_min avg v(out) from=950n to=1000n
meas tran t1 when v(out)=0.45 rise=1 from=200n
meas tran t2 when v(out)=0.65 rise=1 from=200n
meas tran t3 when v(out)=0.65 fall=1 from=600n
meas tran t4 when v(out)=0.45 fall=1 from=600n
let slew_up_v_us = 0.2/(t2 - t1)/1e6
let slew_down_v_us = 0.2/(t4 - t3)/1e6
let bad = (out_max lt 0) + (out_min lt 0) + (t1 lt 0) + (t2 lt 0) + (t3 lt 0) + (t4 lt 0)
set bad_tran = $&bad
print out_max out_min slew_up_v_us slew_down_v_us

* small signal at out = 0.55 V
dc vinp 0.5 0.7 0.00005
let vin_bal = -1
meas dc vin_bal when v(out)=0.55
set vin_bal_s = $&vin_bal
let bad = (vin_bal lt 0)
set bad_dc = $&bad
alter vinp dc=$vin_bal_s
ac dec 20 1 100meg
let mag = abs(v(out))
let phase = 180/pi*cph(v(out))
let gain_db = -1
let f_unity = -1
meas ac gain_db find vdb(out) at=10
meas ac f_unity when mag=1
set f_unity_s = $&f_unity
meas ac phase_unity_deg find phase at=$f_unity_s
let f_unity_mhz = f_unity/1e6
let gm_us = 2*pi*f_unity*53e-12*1e6
let offset_mv = ($vin_bal_s - 0.6)*1e3
let bad = $bad_tran + $bad_dc + (gain_db lt 0) + (f_unity lt 0)
if bad gt 0
  echo bench_error = 1
else
  echo bench_error = 0
end
print gain_db f_unity_mhz phase_unity_deg gm_us offset_mv
.endc

.end
