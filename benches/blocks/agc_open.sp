* agc open loop: vc rest and clamp, slew at light-on, out-to-vc transfer
.param vdd=1.2 dark=0.63
.lib /opt/pdk/ihp-sg13g2/libs.tech/ngspice/models/cornerMOSlv.lib mos_tt
.lib /opt/pdk/ihp-sg13g2/libs.tech/ngspice/models/cornerRES.lib res_typ
.lib /opt/pdk/ihp-sg13g2/libs.tech/ngspice/models/cornerCAP.lib cap_typ
.include ../../build/netlist/bias.spice
.include ../../build/netlist/peakdet.spice
.include ../../build/netlist/ota5t.spice
.include ../../build/netlist/shunt.spice
.include ../../spice/agc.spice
.options method=gear reltol=1e-4

vdd vdd 0 {vdd}
vdda vdda 0 {vdd}
ibias vdd nb 100u
rbias vdd nb 1meg
xbias nb vbn vbp vdd 0 bias

* out: dark, then PRBS7 of 500 mV from 200 ns, as the TIA swings before compression
vdark sd 0 {dark}
vexc se sd pwl(
+ 0n 0 206n 0 206.15n -0.5 207n -0.5 207.15n 0 212n 0
+ 212.15n -0.5 214n -0.5 214.15n 0 218n 0 218.15n -0.5 219n -0.5
+ 219.15n 0 220n 0 220.15n -0.5 221n -0.5 221.15n 0 224n 0
+ 224.15n -0.5 228n -0.5 228.15n 0 230n 0 230.15n -0.5 231n -0.5
+ 231.15n 0 234n 0 234.15n -0.5 235n -0.5 235.15n 0 236n 0
+ 236.15n -0.5 238n -0.5 238.15n 0 240n 0 240.15n -0.5 243n -0.5
+ 243.15n 0 244n 0 244.15n -0.5 245n -0.5 245.15n 0 246n 0
+ 246.15n -0.5 247n -0.5 247.15n 0 249n 0 249.15n -0.5 254n -0.5
+ 254.15n 0 255n 0 255.15n -0.5 256n -0.5 256.15n 0 260n 0
+ 260.15n -0.5 263n -0.5 263.15n 0 266n 0 266.15n -0.5 267n -0.5
+ 267.15n 0 269n 0 269.15n -0.5 270n -0.5 270.15n 0 272n 0
+ 272.15n -0.5 274n -0.5 274.15n 0 275n 0 275.15n -0.5 277n -0.5
+ 277.15n 0 278n 0 278.15n -0.5 279n -0.5 279.15n 0 280n 0
+ 280.15n -0.5 282n -0.5 282.15n 0 283n 0 283.15n -0.5 287n -0.5
+ 287.15n 0 288n 0 288.15n -0.5 290n -0.5 290.15n 0 293n 0
+ 293.15n -0.5 295n -0.5 295.15n 0 296n 0 296.15n -0.5 297n -0.5
+ 297.15n 0 299n 0 299.15n -0.5 300n -0.5 300.15n 0 301n 0
+ 301.15n -0.5 304n -0.5 304.15n 0 305n 0 305.15n -0.5 308n -0.5
+ 308.15n 0 310n 0 310.15n -0.5 312n -0.5 312.15n 0 314n 0
+ 314.15n -0.5 315n -0.5 315.15n 0 316n 0 316.15n -0.5 317n -0.5
+ 317.15n 0 318n 0 318.15n -0.5 319n -0.5 319.15n 0 320n 0
+ 320.15n -0.5 327n -0.5 327.15n 0 333n 0 333.15n -0.5 334n -0.5
+ 334.15n 0 339n 0 339.15n -0.5 341n -0.5 341.15n 0 345n 0
+ 345.15n -0.5 346n -0.5 346.15n 0 347n 0 347.15n -0.5 348n -0.5
+ 348.15n 0 351n 0 351.15n -0.5 355n -0.5 355.15n 0 357n 0
+ 357.15n -0.5 358n -0.5 358.15n 0 361n 0 361.15n -0.5 362n -0.5
+ 362.15n 0 363n 0 363.15n -0.5 365n -0.5 365.15n 0 367n 0
+ 367.15n -0.5 370n -0.5 370.15n 0 371n 0 371.15n -0.5 372n -0.5
+ 372.15n 0 373n 0 373.15n -0.5 374n -0.5 374.15n 0 376n 0
+ 376.15n -0.5 381n -0.5 381.15n 0 382n 0 382.15n -0.5 383n -0.5
+ 383.15n 0 387n 0 387.15n -0.5 390n -0.5 390.15n 0 393n 0
+ 393.15n -0.5 394n -0.5 394.15n 0 396n 0 396.15n -0.5 397n -0.5
+ 397.15n 0 399n 0 399.15n -0.5 401n -0.5 401.15n 0 402n 0
+ 402.15n -0.5 404n -0.5 404.15n 0 405n 0 405.15n -0.5 406n -0.5
+ 406.15n 0 407n 0 407.15n -0.5 409n -0.5 409.15n 0 410n 0
+ 410.15n -0.5 414n -0.5 414.15n 0 415n 0 415.15n -0.5 417n -0.5
+ 417.15n 0 420n 0 420.15n -0.5 422n -0.5 422.15n 0 423n 0
+ 423.15n -0.5 424n -0.5 424.15n 0 426n 0 426.15n -0.5 427n -0.5
+ 427.15n 0 428n 0 428.15n -0.5 431n -0.5 431.15n 0 432n 0
+ 432.15n -0.5 435n -0.5 435.15n 0 437n 0 437.15n -0.5 439n -0.5
+ 439.15n 0 441n 0 441.15n -0.5 442n -0.5 442.15n 0 443n 0
+ 443.15n -0.5 444n -0.5 444.15n 0 445n 0 445.15n -0.5 446n -0.5
+ 446.15n 0 447n 0 447.15n -0.5 454n -0.5 454.15n 0 460n 0
+ 460.15n -0.5 461n -0.5 461.15n 0 466n 0 466.15n -0.5 468n -0.5
+ 468.15n 0 472n 0 472.15n -0.5 473n -0.5 473.15n 0 474n 0
+ 474.15n -0.5 475n -0.5 475.15n 0 478n 0 478.15n -0.5 482n -0.5
+ 482.15n 0 484n 0 484.15n -0.5 485n -0.5 485.15n 0 488n 0
+ 488.15n -0.5 489n -0.5 489.15n 0 490n 0 490.15n -0.5 492n -0.5
+ 492.15n 0 494n 0 494.15n -0.5 497n -0.5 497.15n 0 498n 0
+ 498.15n -0.5 499n -0.5 499.15n 0 500n 0 500.15n -0.5 501n -0.5
+ 501.15n 0 503n 0 503.15n -0.5 508n -0.5 508.15n 0 509n 0
+ 509.15n -0.5 510n -0.5 510.15n 0 514n 0 514.15n -0.5 517n -0.5
+ 517.15n 0 520n 0 520.15n -0.5 521n -0.5 521.15n 0 523n 0
+ 523.15n -0.5 524n -0.5 524.15n 0 526n 0 526.15n -0.5 528n -0.5
+ 528.15n 0 529n 0 529.15n -0.5 531n -0.5 531.15n 0 532n 0
+ 532.15n -0.5 533n -0.5 533.15n 0 534n 0 534.15n -0.5 536n -0.5
+ 536.15n 0 537n 0 537.15n -0.5 541n -0.5 541.15n 0 542n 0
+ 542.15n -0.5 544n -0.5 544.15n 0 547n 0 547.15n -0.5 549n -0.5
+ 549.15n 0 550n 0 550.15n -0.5 551n -0.5 551.15n 0 553n 0
+ 553.15n -0.5 554n -0.5 554.15n 0 555n 0 555.15n -0.5 558n -0.5
+ 558.15n 0 559n 0 559.15n -0.5 562n -0.5 562.15n 0 564n 0
+ 564.15n -0.5 566n -0.5 566.15n 0 568n 0 568.15n -0.5 569n -0.5
+ 569.15n 0 570n 0 570.15n -0.5 571n -0.5 571.15n 0 572n 0
+ 572.15n -0.5 573n -0.5 573.15n 0 574n 0 574.15n -0.5 581n -0.5
+ 581.15n 0 587n 0 587.15n -0.5 588n -0.5 588.15n 0 593n 0
+ 593.15n -0.5 595n -0.5 595.15n 0 599n 0 599.15n -0.5
+ ) ac 1
rout se out 300

* replica output: dark level behind 1.5 kOhm
vref sr 0 {dark}
rref sr ref 1.5k

* threshold current
ith ith 0 10u
rith ith 0 1meg

xagc out ref vc ith vbn vbp vdda 0 agc

* shunt as the load of vc, its input and output held at the dark level.
* Its out pin stays off the agc's out, because the shunt's out pull-down would close the loop.
vin vin 0 {dark}
rin vin in 1k
vms vin ins 0
rload sd outl 300
xsh ins outl vc g vbn vdd 0 shunt

* second shunt with vc swept, to find VC_on at the dark level
vin2 vin2 0 {dark}
vms2 vin2 in2 0
xsh2 in2 sr vcs g2 vbn vdd 0 shunt
vvcs vcs 0 0.5

.control
set num_threads=1
save v(vc) v(out) v(ref) i(vdda) i(vms) i(vms2) v(xagc.dr)
tran 10p 600n 0 10p

let vc_rest = -1
let vdr = -1
let idd = 1
let ims = -1
let t1 = -1
let t2 = -1
let vc_min = -1
meas tran vc_rest avg v(vc) from=150n to=200n
meas tran vdr avg v(xagc.dr) from=150n to=200n
meas tran idd avg i(vdda) from=150n to=200n
meas tran ims avg i(vms) from=150n to=200n
let level_1 = vc_rest - 0.05
let level_2 = vc_rest - 0.15
meas tran t1 when v(vc)=level_1 fall=1 from=200n
meas tran t2 when v(vc)=level_2 fall=1 from=200n
meas tran vc_min min v(vc) from=550n to=600n
let slew_v_us = 0.1/(t2 - t1)/1e6
let idd_ua = -idd*1e6
let ms_dark_ua = ims*1e6
let bad = (vc_rest lt 0) + (vdr lt 0) + (idd gt 0) + (t1 lt 0) + (t2 lt 0) + (vc_min lt 0)
set bad_tran = $&bad
set vc_rest_s = $&vc_rest
print vc_rest vdr vc_min slew_v_us idd_ua ms_dark_ua

* VC_on: MS draws 10 uA from its input
dc vvcs 0 1 0.001
let vc_on = -1
meas dc vc_on when i(vms2)=10u fall=1
let clamp_mv = ($vc_rest_s - vc_on)*1e3
let bad = (vc_on lt 0)
set bad_dc = $&bad
set vc_on_s = $&vc_on
print vc_on clamp_mv

* small signal: out's dark level set where vc sits 50 mV below VC_on
let vc_target = $vc_on_s - 0.05
set vc_target_s = $&vc_target
dc vdark 0.3 0.8 0.0002
let out_bal = -1
meas dc out_bal when v(vc)=$vc_target_s
set out_bal_s = $&out_bal
let bad = (out_bal lt 0)
set bad_bal = $&bad
alter vdark dc=$out_bal_s
op
let vc_op = v(vc)
let thr_mv = (v(ref) - $out_bal_s)*1e3
print vc_op thr_mv
ac dec 20 10k 100meg
let mag = abs(v(vc))
let phase = 180/pi*cph(v(vc))
let g_1mhz = -1
let f_unity = -1
meas ac g_1mhz find mag at=1meg
meas ac phase_1mhz_deg find phase at=1meg
meas ac f_unity when mag=1
let f_unity_mhz = f_unity/1e6
let bad = $bad_tran + $bad_dc + $bad_bal + (g_1mhz lt 0) + (f_unity lt 0)
if bad gt 0
  echo bench_error = 1
else
  echo bench_error = 0
end
print g_1mhz phase_1mhz_deg f_unity_mhz
.endc

.end
