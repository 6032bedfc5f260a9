TIA small-signal bench: transimpedance, bandwidth, peaking, noise, supply current

.param vdd=1.2
.lib /opt/pdk/ihp-sg13g2/libs.tech/ngspice/models/cornerMOSlv.lib mos_tt
.lib /opt/pdk/ihp-sg13g2/libs.tech/ngspice/models/cornerRES.lib res_typ
.lib /opt/pdk/ihp-sg13g2/libs.tech/ngspice/models/cornerCAP.lib cap_typ
.include ../../benches/lib/photodiode.spice
.include ../../build/netlist/bias.spice
.include ../../build/netlist/tia.spice
.include ../../build/netlist/shunt.spice

* supplies, split so the TIA and drive currents can be read
vdd vdd 0 {vdd}
vtia vdd vdd_tia 0
vdrv vdd vdd_drv 0
ibias vdd nb 100u
rbias vdd nb 1meg
xbias nb vbn vbp vdd 0 bias

* photodiode, 1 A per volt at light
vlight light 0 dc 0 ac 1
* bench supply resistance kept silent: a real cathode supply is decoupled
rpd vdd vpd 10 noisy=0
xpd vpd in light photodiode

xtia in out vbp vdd_tia 0 tia
xshunt in out vc g vbn vdd_drv 0 shunt

* vc held at rest through the loop's output resistance
vvc vcset 0 1.0
rvc vcset vc 10k

* next stages: EQ pre-stage and peak detector inputs
xeq vdd out 0 0 sg13_lv_nmos w=20u l=0.13u ng=2
xpk vdd out 0 0 sg13_lv_nmos w=12u l=0.13u ng=1

.control
set num_threads=1
option noinit
save all @n.xshunt.xms.nsg13_lv_nmos[ids]

* vc rests 50 mV above MS turn-on, as the loop's rest clamp holds it
dc vvc 1.0 0.0 -0.002
let ims = @n.xshunt.xms.nsg13_lv_nmos[ids]
let vc_on = -999
meas dc vc_on find v(vcset) when ims=1e-6
let vc_rest = vc_on + 0.05
set dcplot = $curplot
set vcr = "$&vc_rest"
alter vvc dc = $vcr
echo "vc_rest = $vcr"

op
let itia_ma = i(vtia)*1e3
let idrv_ma = i(vdrv)*1e3
set itia = "$&itia_ma"
set idrv = "$&idrv_ma"

ac dec 100 1meg 10g
set acplot = $curplot
let zt = mag(v(out))
let ztmax = -1
let f3 = -1
meas ac zt100 find zt at=100meg
meas ac ztmax max zt from=100meg to=10g
let zt_norm = zt/zt100
meas ac f3 when zt_norm=0.7071 fall=1
let zt_dbohm = 20*log10(zt100)
let bw_mhz = f3/1e6
let peaking_db = 20*log10(ztmax/zt100)

noise v(out) vlight dec 50 10k 1g 1
setplot noise2
let vout_rms = onoise_total
setplot $acplot
let pd_noise_na = noise2.vout_rms/zt100*1e9
* the photodiode passes 60 % of its current fast, so a current at in sees zt100/0.6
let in_noise_na = pd_noise_na*0.6

let bench_error = 0
if zt100 < 1 or f3 < 1e6 or ztmax < 0 or {$dcplot}.vc_on < 0
  let bench_error = 1
end
echo "zt_dbohm = $&zt_dbohm"
echo "bw_mhz = $&bw_mhz"
echo "peaking_db = $&peaking_db"
echo "pd_noise_na = $&pd_noise_na"
echo "in_noise_na = $&in_noise_na"
echo "itia_ma = $itia"
echo "idrv_ma = $idrv"
echo "bench_error = $&bench_error"
.endc
.end
