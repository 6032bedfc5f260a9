* eq_adapt: detector difference, transconductor current into a held vq, slew, droop and supply
* on today's eq with the la as its load, PRBS7 at four levels with and without the 400 MHz fibre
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
.param vdd=1.2 amp=0.123 cfib=1e-18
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

* The dark op at ss_cold does not converge without a guess at the la's outputs, and the failed op
* leaves the eq unbalanced (eqp 1.06 V, eqn 0.79 V) for the whole transient.
.nodeset v(outp)=0.8 v(outn)=0.8

* adapt rises at 150 ns, with vq still held
vadapt adapt 0 pwl(0 0 150n 0 150.1n {vdd})
vsup vdd vdda 0
xdut eqp eqn adapt vq vbn vbp vdda 0 eq_adapt

* vq held at 1.0 V, then at 0.7 V from 460 ns, then released at 590 ns onto its hold capacitor. The
* detectors' filters take until about 330 ns to settle, so nothing is read before then.
vmeas vq vqm 0
shold vqm vqs release 0 bench_switch
.model bench_switch sw(vt=0.5 vh=0.1 ron=1 roff=1e13)
vrelease release 0 pwl(0 1 590n 1 590.1n 0)
vqs vqs 0 pwl(0 1.0 460n 1.0 460.1n 0.7)

.control
set num_threads=1
let fail = 0
save v(xdut.vh) v(xdut.vw) v(xdut.vr) v(xdut.pres) v(vq) i(vmeas) i(vsup) v(eqp) v(eqn)

* levels and fibres
foreach case 1 2 3 4 5 6 7
  if $case = 1
    set level = 0.008
    set fibre = 1e-18
  end
  if $case = 2
    set level = 0.041
    set fibre = 461e-15
  end
  if $case = 3
    set level = 0.123
    set fibre = 461e-15
  end
  if $case = 4
    set level = 0.4
    set fibre = 461e-15
  end
  if $case = 5
    set level = 0.041
    set fibre = 1e-18
  end
  if $case = 6
    set level = 0.123
    set fibre = 1e-18
  end
  if $case = 7
    set level = 0.4
    set fibre = 1e-18
  end
  alterparam amp = $level
  alterparam cfib = $fibre
  reset
  tran 10p 730n 0 100p

  let d = 1000*(v(xdut.vh)-v(xdut.vw))
  let rise = 1000*(v(xdut.vw)-v(xdut.vw)[0])
  let margin = 1000*(v(xdut.vr)-v(xdut.vw))
  let eqd = v(eqp)-v(eqn)
  let guard = 1e30
  let dmean = guard
  let d10 = guard
  let d07 = guard
  let dfree = guard
  let dmax = guard
  let dmin = guard
  let wrise = guard
  let pmargin = guard
  let pmean = guard
  let i10 = guard
  let i07 = guard
  let isup = guard
  let eqmax = guard
  let eqmin = guard
  let v0 = guard
  let v1 = guard
  let v2 = guard
  let v3 = guard
  meas tran dmean avg d from=333n to=587n
  meas tran d10 avg d from=333n to=460n
  meas tran d07 avg d from=463n to=590n
  meas tran dfree avg d from=600n to=720n
  meas tran dmax max d from=333n to=587n
  meas tran dmin min d from=333n to=587n
  meas tran wrise avg rise from=333n to=587n
  meas tran pmargin avg margin from=333n to=587n
  meas tran pmean avg v(xdut.pres) from=333n to=717n
  meas tran i10 avg i(vmeas) from=333n to=460n
  meas tran i07 avg i(vmeas) from=463n to=590n
  meas tran isup avg i(vsup) from=333n to=587n
  meas tran eqmax max eqd from=333n to=587n
  meas tran eqmin min eqd from=333n to=587n
  meas tran v0 find v(vq) at=590.2n
  meas tran v1 find v(vq) at=600n
  meas tran v2 find v(vq) at=717.2n
  meas tran v3 find v(vq) at=720n
  if d10 > 1e29 or d07 > 1e29 or dfree > 1e29
    let fail = 1
  end
  if dmean > 1e29 or dmax > 1e29 or dmin > 1e29 or wrise > 1e29 or pmargin > 1e29 or pmean > 1e29
    let fail = 1
  end
  if i10 > 1e29 or i07 > 1e29 or isup > 1e29 or eqmax > 1e29 or eqmin > 1e29
    let fail = 1
  end
  if v0 > 1e29 or v1 > 1e29 or v2 > 1e29 or v3 > 1e29
    let fail = 1
  end

  let diff_mv = dmean
  let diff_1v0_mv = d10
  let diff_0v7_mv = d07
  let diff_free_mv = dfree
  let ripple_mv = dmax - dmin
  let pres_v = pmean
  let iout_1v0_na = 1e9*i10
  let iout_0v7_na = 1e9*i07
  let slew_v_per_us = (v3 - v1)/0.12
  let droop_mv_per_pattern = 1000*(v2 - v0)
  let supply_ua = 1e6*isup
  let eq_pp_mv = 1000*(eqmax - eqmin)
  echo "amp $level cfib $fibre: diff_mv $&diff_mv ripple_mv $&ripple_mv vw_rise_mv $&wrise vr_minus_vw_mv $&pmargin pres_v $&pres_v diff_1v0_mv $&diff_1v0_mv iout_1v0_na $&iout_1v0_na diff_0v7_mv $&diff_0v7_mv iout_0v7_na $&iout_0v7_na diff_free_mv $&diff_free_mv slew_v_per_us $&slew_v_per_us droop_mv_per_pattern $&droop_mv_per_pattern supply_ua $&supply_ua eq_pp_mv $&eq_pp_mv"
end

if fail > 0
  echo "bench_error = 1"
end
.endc
.end
