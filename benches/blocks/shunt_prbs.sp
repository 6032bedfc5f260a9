Shunt PRBS bench: 1.5 mA pp PRBS7 with the tail at its mean, vc fixed where the loop would hold it

.param vdd=1.2
.lib /opt/pdk/ihp-sg13g2/libs.tech/ngspice/models/cornerMOSlv.lib mos_tt
.lib /opt/pdk/ihp-sg13g2/libs.tech/ngspice/models/cornerRES.lib res_typ
.lib /opt/pdk/ihp-sg13g2/libs.tech/ngspice/models/cornerCAP.lib cap_typ
.include ../../benches/lib/photodiode.spice
.include ../../build/netlist/bias.spice
.include ../../build/netlist/tia.spice
.include ../../build/netlist/shunt.spice
.include ../../build/netlist/tia_rep.spice
.include ../../build/stimulus/prbs_1p5ma.spice
.options method=gear reltol=1e-4

vdd vdd 0 {vdd}
ibias vdd nb 100u
rbias vdd nb 1meg
xbias nb vbn vbp vdd 0 bias

* photodiode with its tail started near the pattern's mean
rpd vdd vpd 10
vextra lightsum light 0
xpd vpd in lightsum photodiode
.ic v(xpd.slow)=0.91m

xtia in out vbp vdd 0 tia
xshunt in out vc g vbn vdd 0 shunt
xrep ref vc vbp vdd 0 tia_rep
vvc vcs 0 1.0
rvc vcs vc 10k
cvc vc 0 10p

* equaliser input and detector stand-ins
xeq vdd out 0 0 sg13_lv_nmos w=20u l=0.13u ng=2
xpk vdd out 0 0 sg13_lv_nmos w=12u l=0.13u ng=1

.control
set num_threads=1
set bench_error = 0
save v(out) v(ref) v(g) v(vcs) @n.xshunt.xms.nsg13_lv_nmos[ids]
save @n.xtia.xm1.nsg13_lv_nmos[vds] @n.xtia.xm1.nsg13_lv_nmos[vdss]
save @n.xtia.xmp.nsg13_lv_pmos[vds] @n.xtia.xmp.nsg13_lv_pmos[vdss]

* vc that puts out 200 mV below ref with the current of a long run of ones (0.9 mA fast, 0.3 mA tail)
alter vextra dc = 1.2m
dc vvc 1.0 0.0 -0.002
let excursion = (v(out) - v(ref))*1e3
let vcval = -999
meas dc vcval find v(vcs) when excursion=-200 cross=1
if vcval lt 0
  set bench_error = 1
end
set vcv = "$&vcval"
echo "vc_hold = $vcv"

* operating point at that vc in the dark, and with the long-run current
alter vvc dc = $vcv
op
let m1_dark_ma = @n.xtia.xm1.nsg13_lv_nmos[ids]*1e3
let ml_dark_ma = @n.xshunt.xml.nsg13_lv_nmos[ids]*1e3
let gm1_dark_ms = @n.xtia.xm1.nsg13_lv_nmos[gm]*1e3
echo "m1_ma = $&m1_dark_ma"
echo "ml_ma = $&ml_dark_ma"
echo "gm1_ms = $&gm1_dark_ms"
destroy all
alter vvc dc = $vcv
alter vextra dc = 0
tran 10p 400n 0 10p

let start = 100n
let m1m = @n.xtia.xm1.nsg13_lv_nmos[vds] - @n.xtia.xm1.nsg13_lv_nmos[vdss]
let mpm = abs(@n.xtia.xmp.nsg13_lv_pmos[vds]) - abs(@n.xtia.xmp.nsg13_lv_pmos[vdss])
let ex = v(out) - v(ref)
let ims = @n.xshunt.xms.nsg13_lv_nmos[ids]
meas tran exmin min ex from=100n to=400n
meas tran exmax max ex from=100n to=400n
meas tran gmin min v(g) from=100n to=400n
meas tran gmax max v(g) from=100n to=400n
meas tran imsmin min ims from=100n to=400n
meas tran imsmax max ims from=100n to=400n
meas tran imsavg avg ims from=100n to=400n
meas tran m1min min m1m from=100n to=400n
meas tran mpmin min mpm from=100n to=400n
meas tran refavg avg v(ref) from=100n to=400n
echo "out_below_v = $&exmin"
echo "out_above_v = $&exmax"
let gpp = (gmax - gmin)*1e3
let imspp = (imsmax - imsmin)*1e6
let imsmean = imsavg*1e6
echo "g_pp_mv = $&gpp"
echo "g_max_v = $&gmax"
echo "ms_pp_ua = $&imspp"
echo "ms_mean_ua = $&imsmean"
echo "m1_margin_v = $&m1min"
echo "mp_margin_v = $&mpmin"
echo "ref = $&refavg"
echo "bench_error = $bench_error"
wrdata shunt_prbs.txt v(out) v(ref) v(g) ims
.endc
.end
