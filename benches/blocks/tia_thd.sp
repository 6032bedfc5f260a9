TIA distortion bench: 50 MHz 400 uA pp sine on 200 uA, vc where the loop holds it

.param vdd=1.2
.lib /opt/pdk/ihp-sg13g2/libs.tech/ngspice/models/cornerMOSlv.lib mos_tt
.lib /opt/pdk/ihp-sg13g2/libs.tech/ngspice/models/cornerRES.lib res_typ
.lib /opt/pdk/ihp-sg13g2/libs.tech/ngspice/models/cornerCAP.lib cap_typ
.include ../../benches/lib/photodiode.spice
.include ../../build/netlist/bias.spice
.include ../../build/netlist/tia.spice
.include ../../build/netlist/shunt.spice
.options method=gear reltol=1e-4

vdd vdd 0 {vdd}
ibias vdd nb 100u
rbias vdd nb 1meg
xbias nb vbn vbp vdd 0 bias

vlight light 0 dc 200u sin(200u 200u 50meg)
rpd vdd vpd 10
xpd vpd in light photodiode

xtia in out vbp vdd 0 tia
xshunt in out vc g vbn vdd 0 shunt
vvc vcs 0 1.0
rvc vcs vc 10k

xeq vdd out 0 0 sg13_lv_nmos w=20u l=0.13u ng=2
xpk vdd out 0 0 sg13_lv_nmos w=12u l=0.13u ng=1

.control
set num_threads=1
set bench_error = 0
save v(out) v(vcs) @n.xshunt.xms.nsg13_lv_nmos[ids]

* dark level
alter vlight dc = 0
op
let vout0 = v(out)
set vdark = "$&vout0"

* The loop holds the negative peak of out 300 mV below the dark level. At 50 MHz the tail
* is flat, so the peak current into in is 200 uA + 0.6 x 200 uA = 320 uA, and vc is found
* from a DC sweep at that current.
alter vlight dc = 320u
dc vvc 1.0 0.0 -0.001
let excursion = (v(out) - $vdark)*1e3
let vcval = -999
if excursion[0] > -300
  let vcval = 1.0
else
  meas dc vcval find v(vcs) when excursion=-300 rise=1
end
if vcval < 0
  set bench_error = 1
end
set vcv = "$&vcval"
echo "vc_thd = $vcv"
alter vvc dc = $vcv
alter vlight dc = 200u

tran 10p 200n 0 10p
let ims = @n.xshunt.xms.nsg13_lv_nmos[ids]
meas tran ims_mean avg ims from=40n to=200n
meas tran out_mean avg v(out) from=40n to=200n
meas tran out_min min v(out) from=40n to=200n
meas tran out_max max v(out) from=40n to=200n
let ims_mean_ua = ims_mean*1e6
let out_mean_mv = (out_mean - $vdark)*1e3
let out_pp_mv = (out_max - out_min)*1e3
let out_peak_mv = (out_min - $vdark)*1e3
set msmean = "$&ims_mean_ua"
set outmean = "$&out_mean_mv"
set outpeak = "$&out_peak_mv"
set outpp = "$&out_pp_mv"

* harmonics over eight whole periods
linearize v(out)
let window = time gt 40e-9
let w0 = 2*pi*50e6
let vo = v(out) - mean(v(out))
let a1 = mean(vo*cos(w0*time)*window)
let b1 = mean(vo*sin(w0*time)*window)
let a2 = mean(vo*cos(2*w0*time)*window)
let b2 = mean(vo*sin(2*w0*time)*window)
let a3 = mean(vo*cos(3*w0*time)*window)
let b3 = mean(vo*sin(3*w0*time)*window)
let a4 = mean(vo*cos(4*w0*time)*window)
let b4 = mean(vo*sin(4*w0*time)*window)
let a5 = mean(vo*cos(5*w0*time)*window)
let b5 = mean(vo*sin(5*w0*time)*window)
let fund = sqrt(a1^2 + b1^2)
let harm = sqrt(a2^2 + b2^2 + a3^2 + b3^2 + a4^2 + b4^2 + a5^2 + b5^2)
let thd_dbc = 20*log10(harm/fund)
let hd2_dbc = 20*log10(sqrt(a2^2 + b2^2)/fund)
let hd3_dbc = 20*log10(sqrt(a3^2 + b3^2)/fund)
if fund < 1e-4
  set bench_error = 1
end

echo "ms_mean_ua = $msmean"
echo "out_mean_mv = $outmean"
echo "out_peak_mv = $outpeak"
echo "out_pp_mv = $outpp"
echo "hd2_dbc = $&hd2_dbc"
echo "hd3_dbc = $&hd3_dbc"
echo "thd_dbc = $&thd_dbc"
echo "bench_error = $bench_error"
.endc
.end
