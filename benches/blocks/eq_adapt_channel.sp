* eq_adapt on the whole channel at its fixed response: detector difference for PRBS7 light through each fibre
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
.param vdd=1.2 level=150u fibre=700
.options method=gear reltol=1e-4

vsupply vdd 0 {vdd}
vphoto vphoto 0 {vdd}
rpd vphoto vpd 10
cpd vpd 0 1n
xpd vpd in light photodiode

* the pattern from its mean through each fibre, as benches/adapt.sp reads it
anone %v([unit_none]) light_none
af400 %v([unit_f400]) light_f400
af700 %v([unit_f700]) light_f700
.model light_none filesource (file="../../build/stimulus/adapt_none.txt" amploffset=[0] amplscale=[1]
+ timeoffset=0 timescale=1 timerelative=false amplstep=false)
.model light_f400 filesource (file="../../build/stimulus/adapt_f400.txt" amploffset=[0] amplscale=[1]
+ timeoffset=0 timescale=1 timerelative=false amplstep=false)
.model light_f700 filesource (file="../../build/stimulus/adapt_f700.txt" amploffset=[0] amplscale=[1]
+ timeoffset=0 timescale=1 timerelative=false amplstep=false)
elight light l1 unit_f400 0 {level * (fibre == 400)}
el1 l1 l2 unit_f700 0 {level * (fibre == 700)}
el2 l2 0 unit_none 0 {level * (fibre == 0)}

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
foreach case 1 2 3 4
  if $case = 1
    set lev = 150u
    set fib = 700
  end
  if $case = 2
    set lev = 150u
    set fib = 0
  end
  if $case = 3
    set lev = 150u
    set fib = 400
  end
  if $case = 4
    set lev = 50u
    set fib = 700
  end
  alterparam level = $lev
  alterparam fibre = $fib
  reset
  tran 10p 600n 0 100p
  let d = 1000*(v(xad.vh)-v(xad.vw))
  let rise = 1000*(v(xad.vw)-v(xad.vw)[0])
  let eqd = v(eqp)-v(eqn)
  let dmean = 1e30
  let wrise = 1e30
  let iout = 1e30
  let eqmax = 1e30
  let eqmin = 1e30
  meas tran dmean avg d from=346n to=600n
  meas tran wrise avg rise from=346n to=600n
  meas tran iout avg i(vmeas) from=346n to=600n
  meas tran eqmax max eqd from=346n to=600n
  meas tran eqmin min eqd from=346n to=600n
  if dmean > 1e29 or wrise > 1e29 or iout > 1e29 or eqmax > 1e29 or eqmin > 1e29
    let fail = 1
  end
  let iout_na = 1e9*iout
  let eq_pp_mv = 1000*(eqmax-eqmin)
  echo "light $lev A pp fibre $fib MHz: diff_mv $&dmean vw_rise_mv $&wrise iout_na $&iout_na eq_pp_mv $&eq_pp_mv"
end
if fail > 0
  echo "bench_error = 1"
end
.endc
.end
