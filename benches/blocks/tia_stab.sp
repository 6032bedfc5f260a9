TIA stability bench: loop gain by Tian's method, dark and with MS conducting

.param vdd=1.2
.param vcset=1.0
.param ilight=0
.lib /opt/pdk/ihp-sg13g2/libs.tech/ngspice/models/cornerMOSlv.lib mos_tt
.lib /opt/pdk/ihp-sg13g2/libs.tech/ngspice/models/cornerRES.lib res_typ
.lib /opt/pdk/ihp-sg13g2/libs.tech/ngspice/models/cornerCAP.lib cap_typ
.include ../../benches/lib/photodiode.spice
.include ../../build/netlist/bias.spice
.include ../../build/netlist/tia.spice
.include ../../build/netlist/shunt.spice

* Copy of tia with the M1 gate on its own pin, so the probe can break the loop there.
* The bench checks below that it matches the drawn cell.
.subckt tia_open in gate out vbp vdd vss
XM1 out gate vss vss sg13_lv_nmos w=160u l=0.13u ng=16 m=1
XMP out vbp vdd vdd sg13_lv_pmos w=1600u l=0.5u ng=80 m=1
XRf out in vss rppd w=1u l=5u m=1 b=0
XC1 in vss cparasitic C=25f
XC2 out vss cparasitic C=25f
.ends

vdd vdd 0 {vdd}
ibias vdd nb 100u
rbias vdd nb 1meg
xbias nb vbn vbp vdd 0 bias
vvc vcs 0 {vcset}
vlight light 0 {ilight}

* loop under test
rpd vdd vpd 10
xpd vpd in light photodiode
xtia in x out vbp vdd 0 tia_open
vprobe x in dc 0 ac 0
iprobe 0 x dc 0 ac 0
xshunt in out vc g vbn vdd 0 shunt
rvc vcs vc 10k
xeq vdd out 0 0 sg13_lv_nmos w=20u l=0.13u ng=2
xpk vdd out 0 0 sg13_lv_nmos w=12u l=0.13u ng=1

* same circuit with the drawn cell, for the copy check
rpd2 vdd vpd2 10
xpd2 vpd2 in2 light photodiode
xtia2 in2 out2 vbp vdd 0 tia
xshunt2 in2 out2 vc2 g2 vbn vdd 0 shunt
rvc2 vcs vc2 10k
xeq2 vdd out2 0 0 sg13_lv_nmos w=20u l=0.13u ng=2
xpk2 vdd out2 0 0 sg13_lv_nmos w=12u l=0.13u ng=1

.control
set num_threads=1
set bench_error = 0
save all @n.xshunt.xms.nsg13_lv_nmos[ids]

* MS turn-on and dark level
dc vvc 1.0 0.0 -0.002
let ims = @n.xshunt.xms.nsg13_lv_nmos[ids]
let vc_on = -999
meas dc vc_on find v(vcs) when ims=1e-6
meas dc out_dark find v(out) at=1.0
if vc_on < 0
  set bench_error = 1
end
set vcon = "$&vc_on"
set vout0 = "$&out_dark"
echo "vc_on = $vcon"
set pmmin = 180
set t0min = 1000

* Each state is a light level with vc where the loop would hold it, out 250 mV below dark
* at the peak current, and the same vc at a quarter of it (the zeros of a PRBS, where only
* the tail flows). The first state is the dark TIA with vc at rest.
set peaks = ( 0 0.22m 0.25m 0.3m 0.4m 0.6m 0.9m 1.2m )
set case = 0
foreach peak $peaks
  if $peak = 0
    let vcval = $vcon + 0.05
    set lightlist = ( 0 )
  else
    alter vlight dc = $peak
    dc vvc 1.0 0.0 -0.002
    let excursion = (v(out) - $vout0)*1e3
    let vcval = -999
    if excursion[0] > -250
      let vcval = $vcon + 0.05
    else
      meas dc vcval find v(vcs) when excursion=-250 rise=1
    end
    if vcval < 0
      set bench_error = 1
      echo "no vc holds out at -250 mV with light $peak"
    end
    let zeros = $peak/4
    set zerov = "$&zeros"
    set lightlist = ( $peak $zerov )
  end
  set vcv = "$&vcval"
  alter vvc dc = $vcv

  foreach light $lightlist
    alter vlight dc = $light
    op
    let outdiff = abs(v(out) - v(out2))
    let ims_ua = @n.xshunt.xms.nsg13_lv_nmos[ids]*1e6
    let excursion_mv = (v(out) - $vout0)*1e3
    if outdiff > 1e-3
      set bench_error = 1
      echo "probe copy differs from the drawn cell by $&outdiff V"
    end
    set imsv = "$&ims_ua"
    set exv = "$&excursion_mv"

    alter vprobe ac = 1
    alter iprobe ac = 0
    ac dec 40 1meg 20g
    set vplot = $curplot
    alter vprobe ac = 0
    alter iprobe ac = 1
    ac dec 40 1meg 20g
    let tv = -{$vplot}.v(in)/{$vplot}.v(x)
    let ti = -i(vprobe)/(i(vprobe) - 1)
    let t = (tv*ti - 1)/(tv + ti + 2)
    let tmag = mag(t)
    let tph = 180/pi*cph(t)
    let t0 = tmag[0]
    let fc = -1
    let pm = -999
    meas ac fc when tmag=1 fall=1
    meas ac pm find tph when tmag=1 fall=1
    let pm = 180 + pm
    if fc < 0
      set bench_error = 1
    end
    let fc_mhz = fc/1e6
    echo "case$case = vc $vcv light $light ms_ua $imsv out_mv $exv"
    echo "loop_gain_lf_case$case = $&t0"
    echo "crossover_mhz_case$case = $&fc_mhz"
    echo "pm_deg_case$case = $&pm"
    let t0m = $t0min
    if t0 < t0m
      set t0min = "$&t0"
    end
    let pmm = $pmmin
    if pm < pmm
      set pmmin = "$&pm"
    end
    let next = $case + 1
    set case = "$&next"
  end
end
* a state with little loop gain left has a meaningless margin: M1 or MP has lost its bias
let t0check = $t0min
if t0check < 3
  set bench_error = 1
end
echo "loop_gain_lf_min = $t0min"
echo "tia_pm_deg = $pmmin"
echo "bench_error = $bench_error"
.endc
.end
