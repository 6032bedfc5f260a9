* eq_adapt: detector difference, transconductor current into a held vq, slew, droop and supply
* on today's eq with the la as its load, PRBS7 at four levels behind three fibres, open loop
.lib /opt/pdk/ihp-sg13g2/libs.tech/ngspice/models/cornerMOSlv.lib mos_tt
.lib /opt/pdk/ihp-sg13g2/libs.tech/ngspice/models/cornerRES.lib res_typ
.lib /opt/pdk/ihp-sg13g2/libs.tech/ngspice/models/cornerCAP.lib cap_typ
.include ../../build/netlist/bias.spice
.include ../../build/netlist/eq.spice
.include ../../build/netlist/la_stage.spice
.include ../../build/netlist/la_dcoc.spice
.include ../../spice/la.spice
.include ../../build/netlist/eq_adapt.spice
.include ../../build/stimulus/eye_unit.spice
.param vdd=1.2 amp=0.123 cfib=1e-18 rhold=1
.options method=gear reltol=1e-4

vdd vdd 0 {vdd}
ibias vdd nb 100u
rbias vdd nb 1meg
xbias nb vbn vbp vdd 0 bias

* dark level of the TIA, as in eq_ac.sp
idk vdd dk 80u
xdk dk dk 0 0 sg13_lv_nmos w=1u l=0.13u ng=1
rdkf dk dkf 1meg
cdkf dkf 0 1n
edk s0 0 dkf 0 1

* PRBS7 from 30 ns about the dark level, so that its mean does not step at light-on
bsig s1 s0 v={amp}*(v(unit)-0.5)*min(max((time-29.85n)/150p,0),1)

* the TIA's roll-off as one pole at 1.3 GHz, which balances the detectors as the fixed channel does
rtia s1 s2 1k
ctia s2 0 122.4f
etia s3 0 s2 0 1

* fibre: a first-order RC at 345 MHz moves the ratio as the 400 MHz Gaussian does, 735 MHz as the 700 MHz one
rfib s3 s4 1k
cfib s4 0 {cfib}
efib s5 0 s4 0 1
rsrc s5 inn 200

* the equaliser in its fixed mode, vq at vss, whatever the detectors ask
xeq inn eqp eqn 0 vbn vdd 0 eq
xla eqp eqn outp outn vbn vbp vdd 0 la
cload outp outn 50f

* adapt rises at 150 ns, after the detectors' filters have settled
vadapt adapt 0 pwl(0 0 150n 0 150.1n {vdd})
vsup vdd vdda 0
xdut eqp eqn adapt vq vbn vbp vdda 0 eq_adapt

* vq held at 0.7 V through 1 Ohm, or left on its hold capacitor through 1 TOhm
vmeas vq vqm 0
rhold vqm vqs {rhold}
vqs vqs 0 0.7

.control
set num_threads=1
let fail = 0
save v(xdut.vh) v(xdut.vw) v(xdut.vr) v(xdut.pres) v(vq) i(vmeas) i(vsup) v(eqp) v(eqn) v(vdd)

* held vq: detector difference and output current, four levels behind each fibre
foreach fibre 1e-18 216.5e-15 461e-15
  foreach level 0.008 0.041 0.123 0.4
    alterparam amp = $level
    alterparam cfib = $fibre
    alterparam rhold = 1
    reset
    tran 10p 460n 0 100p
    let d = 1000*(v(xdut.vh)-v(xdut.vw))
    let rise = 1000*(v(xdut.vw)-v(xdut.vw)[0])
    let margin = 1000*(v(xdut.vr)-v(xdut.vw))
    let guard = 1e30
    let dmean = guard
    let wrise = guard
    let pmargin = guard
    let dmax = guard
    let dmin = guard
    let iout = guard
    let pmean = guard
    let isup = guard
    let eqpp = guard
    meas tran dmean avg d from=200n to=454n
    meas tran wrise avg rise from=200n to=454n
    meas tran pmargin avg margin from=200n to=454n
    meas tran dmax max d from=200n to=454n
    meas tran dmin min d from=200n to=454n
    meas tran iout avg i(vmeas) from=200n to=454n
    meas tran pmean avg v(xdut.pres) from=200n to=454n
    meas tran isup avg i(vsup) from=200n to=454n
    let eqd = v(eqp)-v(eqn)
    meas tran eqmax max eqd from=200n to=454n
    meas tran eqmin min eqd from=200n to=454n
    if wrise > 1e29 or pmargin > 1e29
      let fail = 1
    end
    if dmean > 1e29 or dmax > 1e29 or dmin > 1e29 or iout > 1e29 or pmean > 1e29 or isup > 1e29
      let fail = 1
    end
    let diff_mv = dmean
    let ripple_mv = dmax - dmin
    let iout_na = 1e9*iout
    let pres_v = pmean
    let power_uw = 1e6*v(vdd)[0]*isup
    let eq_pp_mv = 1000*(eqmax - eqmin)
    echo "held amp $level cfib $fibre: diff_mv $&diff_mv ripple_mv $&ripple_mv vw_rise_mv $&wrise vr_minus_vw_mv $&pmargin iout_na $&iout_na pres_v $&pres_v power_uw $&power_uw eq_pp_mv $&eq_pp_mv"
  end
end

* free vq: slew without fibre at 150 uA and 1.5 mA pp, droop at 10 uA pp
foreach case 1 2 3
  if $case = 1
    alterparam amp = 0.4
    alterparam cfib = 1e-18
  end
  if $case = 2
    alterparam amp = 0.123
    alterparam cfib = 1e-18
  end
  if $case = 3
    alterparam amp = 0.008
    alterparam cfib = 1e-18
  end
  alterparam rhold = 1e12
  reset
  tran 10p 460n 0 100p
  let v0 = 1e30
  let v1 = 1e30
  let v2 = 1e30
  meas tran v0 find v(vq) at=250n
  meas tran v1 find v(vq) at=377n
  meas tran v2 find v(vq) at=450n
  if v0 > 1e29 or v1 > 1e29 or v2 > 1e29
    let fail = 1
  end
  let slew_v_per_us = (v2 - v0)/0.2
  let droop_mv_per_pattern = 1000*(v1 - v0)
  let vq_start = v0
  echo "free case $case: vq_start $&vq_start slew_v_per_us $&slew_v_per_us droop_mv_per_pattern $&droop_mv_per_pattern"
end

if fail > 0
  echo "bench_error = 1"
end
.endc
.end
