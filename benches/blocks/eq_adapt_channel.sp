* eq_adapt on the whole channel at its fixed response: detector difference for PRBS7 light, no fibre
.lib /opt/pdk/ihp-sg13g2/libs.tech/ngspice/models/cornerMOSlv.lib mos_tt
.lib /opt/pdk/ihp-sg13g2/libs.tech/ngspice/models/cornerRES.lib res_typ
.lib /opt/pdk/ihp-sg13g2/libs.tech/ngspice/models/cornerCAP.lib cap_typ
.include ../../build/netlist/bias.spice
.include ../../build/netlist/tia.spice
.include ../../build/netlist/shunt.spice
.include ../../build/netlist/tia_rep.spice
.include ../../build/netlist/peakdet.spice
.include ../../build/netlist/ota5t.spice
.include ../../build/netlist/eq.spice
.include ../../build/netlist/la_stage.spice
.include ../../build/netlist/la_dcoc.spice
.include ../../build/netlist/eq_adapt.spice
.include ../../spice/agc.spice
.include ../../spice/la.spice
.include ../../benches/lib/photodiode.spice
.include ../../benches/lib/references.spice
.include ../../build/stimulus/eye_unit.spice
.param vdd=1.2 level=100u
.options method=gear reltol=1e-4

vsupply vdd 0 {vdd}
vphoto vphoto 0 {vdd}
rpd vphoto vpd 10
cpd vpd 0 1n
xpd vpd in light photodiode
elight light 0 unit 0 {level}

* dauro_rx with the equaliser outputs brought out
xbias ibias vbn vbp vdd 0 bias
xtia in out vbp vdd 0 tia
xshunt in out vc g vbn vdd 0 shunt
xrep ref vc vbp vdd 0 tia_rep
xagc out ref vc ith vbn vbp vdd 0 agc
xeq out eqp eqn 0 vbn vdd 0 eq
xla eqp eqn outp outn vbn vbp vdd 0 la
cload outp outn 50f

* detectors on the equaliser outputs, their vq held at 0.7 V apart from the equaliser's, which
* stays at vss (the fixed response)
vadapt adapt 0 {vdd}
xad eqp eqn adapt vq vbn vbp vdd 0 eq_adapt
vmeas vq vqs 0
vqs vqs 0 0.7

.control
set num_threads=1
let fail = 0
save v(xad.vh) v(xad.vw) v(xad.vr) v(eqp) v(eqn) i(vmeas)
foreach lev 50u 150u
  alterparam level = $lev
  reset
  tran 10p 500n 0 100p
  let d = 1000*(v(xad.vh)-v(xad.vw))
  let rise = 1000*(v(xad.vw)-v(xad.vw)[0])
  let eqd = v(eqp)-v(eqn)
  let dmean = 1e30
  let wrise = 1e30
  let eqmax = 1e30
  let eqmin = 1e30
  meas tran dmean avg d from=246n to=500n
  meas tran wrise avg rise from=246n to=500n
  meas tran eqmax max eqd from=246n to=500n
  meas tran eqmin min eqd from=246n to=500n
  if dmean > 1e29 or wrise > 1e29 or eqmax > 1e29 or eqmin > 1e29
    let fail = 1
  end
  let eq_pp_mv = 1000*(eqmax-eqmin)
  echo "light $lev A pp: diff_mv $&dmean vw_rise_mv $&wrise eq_pp_mv $&eq_pp_mv"
end
if fail > 0
  echo "bench_error = 1"
end
.endc
.end
