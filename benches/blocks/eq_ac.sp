* eq: shelf, bandwidth, tail flatness and input noise in the fixed mode, and the boost over vq, loaded by the la
.lib /opt/pdk/ihp-sg13g2/libs.tech/ngspice/models/cornerMOSlv.lib mos_tt
.lib /opt/pdk/ihp-sg13g2/libs.tech/ngspice/models/cornerRES.lib res_typ
.lib /opt/pdk/ihp-sg13g2/libs.tech/ngspice/models/cornerCAP.lib cap_typ
.include ../../build/netlist/bias.spice
.include ../../build/netlist/eq.spice
.include ../../build/netlist/eq_adapt.spice
.include ../../build/netlist/la_stage.spice
.include ../../build/netlist/la_dcoc.spice
.include ../../spice/la.spice
.include ../../benches/lib/photodiode.spice
.param vdd=1.2

vdd vdd 0 {vdd}
ibias vdd nb 100u
rbias vdd nb 1meg
xbias nb vbn vbp vdd 0 bias

* dark level of the TIA, an NMOS diode at 80 uA/um, filtered so its noise stays out
idk vdd dk 80u
xdk dk dk 0 0 sg13_lv_nmos w=1u l=0.13u ng=1
rdkf dk dkf 1meg noisy=0
cdkf dkf 0 1n
edk s0 0 dkf 0 1
vac s1 s0 dc 0 ac 1
rsrc s1 inn 200 noisy=0

* own supplies so the currents can be read; eq_adapt in the fixed mode holds vq at vss
veq vdd vdde 0
vadp vdd vdda 0
xeq inn eqp eqn vfix vbn vdde 0 eq
xad eqp eqn 0 vfix vbn vbp vdda 0 eq_adapt
xla eqp eqn outp outn vbn vbp vdd 0 la
cload outp outn 50f

* a second equaliser with vq from a source, for the sweep, fed through its own 200 Ohm
rsrcs s1 ins 200 noisy=0
vq vqs 0 0
xeqs ins sqp sqn vqs vbn vdd 0 eq
xlas sqp sqn sop son vbn vbp vdd 0 la
cloads sop son 50f
xads sqp sqn 0 vqa vbn vbp vdd 0 eq_adapt

* photodiode shape alone, into 1 Ohm
vlight light 0 dc 0 ac 1
vpd pdc 0 0
xpd pdc pda light photodiode
rpd pda 0 1 noisy=0

.control
set num_threads=1
let fail = 0
op
let eq_idd_ma = 1000*i(veq)
let pre_gm_ms = @n.xeq.xmb.nsg13_lv_nmos[gm]*1000
let pre_gm_id = @n.xeq.xmb.nsg13_lv_nmos[gm]/@n.xeq.xmb.nsg13_lv_nmos[ids]
let pair_gm_ms = @n.xeq.xm2.nsg13_lv_nmos[gm]*1000
let pre_out_v = v(xeq.pb)
let pair_src_v = v(xeq.sb)
let vq_fix_v = v(vfix)
let adapt_idd_ua = 1e6*i(vadp)
print eq_idd_ma pre_gm_ms pre_gm_id pair_gm_ms pre_out_v pair_src_v
print vq_fix_v adapt_idd_ua
set vqfix = "$&vq_fix_v"
let vq_hi_v = v(vdd)
set vqhi = "$&vq_hi_v"

ac dec 40 10k 20g
let h = v(eqp)-v(eqn)
let hdb = db(h)
meas ac g100k find hdb at=100k
meas ac g1m find hdb at=1meg
meas ac g100m find hdb at=100meg
let shelf_db = g100m - g100k
let mid = (g100m + g100k)/2
meas ac f_zero when hdb=mid rise=1
let ref3 = g100m - 3
meas ac f3 when hdb=ref3 fall=last
* photodiode with the tail, through the eq
let t = db(h*i(vpd))
meas ac t1m find t at=1meg
meas ac tmax max t from=1meg to=500meg
meas ac tmin min t from=1meg to=500meg
let eq_bw_mhz = f3/1e6
let eq_fzero_mhz = f_zero/1e6
let flat_db = tmax - tmin
if f3 < 1 or f_zero < 1
  let fail = 1
end
print g100k g1m g100m shelf_db eq_fzero_mhz eq_bw_mhz flat_db

* the fixed mode's boost
meas ac g2m find hdb at=2meg
meas ac g500m find hdb at=500meg
let g2m_rel_db_fix = g2m - g100m
let g500m_rel_db_fix = g500m - g100m
set fix500 = "$&g500m_rel_db_fix"
print g2m_rel_db_fix g500m_rel_db_fix


* the sweep copy at vq = vss, vdd and the fixed value
let vq_lo_v = 0
print vq_lo_v
alter @vq[dc] = 0
ac dec 40 10k 20g
let hs = db(v(sqp)-v(sqn))
meas ac s2 find hs at=2meg
meas ac s100 find hs at=100meg
meas ac s500 find hs at=500meg
let g2m_rel_db_lo = s2 - s100
let g500m_rel_db_lo = s500 - s100
let boost_over_fix_db_lo = g500m_rel_db_lo - $fix500
print g2m_rel_db_lo g500m_rel_db_lo boost_over_fix_db_lo
alter @vq[dc] = $vqhi
ac dec 40 10k 20g
let hs = db(v(sqp)-v(sqn))
meas ac s2 find hs at=2meg
meas ac s100 find hs at=100meg
meas ac s500 find hs at=500meg
let g2m_rel_db_hi = s2 - s100
let g500m_rel_db_hi = s500 - s100
let boost_over_fix_db_hi = g500m_rel_db_hi - $fix500
print g2m_rel_db_hi g500m_rel_db_hi boost_over_fix_db_hi
set boosthi = "$&boost_over_fix_db_hi"
alter @vq[dc] = $vqfix
ac dec 40 10k 20g
let hs = db(v(sqp)-v(sqn))
meas ac s2 find hs at=2meg
meas ac s100 find hs at=100meg
meas ac s500 find hs at=500meg
let g2m_rel_db_fix = s2 - s100
let g500m_rel_db_fix = s500 - s100
let boost_over_fix_db_fix = g500m_rel_db_fix - $fix500
print g2m_rel_db_fix g500m_rel_db_fix boost_over_fix_db_fix
echo "vq_hi_v = $vqhi"

* the copy at vq_fix must give the fixed mode's figure
if abs(boost_over_fix_db_fix) > 0.01
  let fail = 1
  echo "the sweep copy at vq_fix does not agree with the fixed mode"
end

* the vq at which the boost first reaches half of boost_over_fix_db_hi. Each ac opens a new
* plot, so the sweep keeps its state in shell variables
let half_db = $boosthi/2
set halfdb = "$&half_db"
set vqhalf = -1
set vqprev = 0
set bprev = 0
foreach vqv 0.30 0.32 0.34 0.36 0.38 0.40 0.42 0.44 0.46 0.48 0.50 0.52 0.54 0.56 0.58 0.60 0.62 0.64 0.66 0.68 0.70 0.72 0.74 0.76 0.78 0.80 0.82 0.84 0.86 0.88 0.90 0.92 0.94 0.96 0.98 1.00 1.02 1.04 1.06 1.08 1.10 1.12 1.14 1.16 1.18 1.20 1.22 1.24 1.26 1.28 1.30 1.32
  if $vqv <= $vqhi
    alter @vq[dc] = $vqv
    ac lin 5 100meg 500meg
    let hq = db(v(sqp)-v(sqn))
    meas ac q100 find hq at=100meg
    meas ac q500 find hq at=500meg
    let boost_vq = q500 - q100 - ($fix500)
    echo "vq = $vqv boost_vq = $&boost_vq"
    if $vqhalf < 0
      if boost_vq >= $halfdb
        let vqh = $vqprev + ($vqv - $vqprev)*($halfdb - ($bprev))/(boost_vq - ($bprev))
        set vqhalf = "$&vqh"
      end
    end
    set vqprev = $vqv
    set bprev = "$&boost_vq"
  end
end
let vq_half_v = $vqhalf
print vq_half_v
if vq_half_v < 0
  let fail = 1
  echo "the boost never reached half its range"
end
alter @vq[dc] = $vqfix

noise v(eqp,eqn) vac dec 20 10k 1g 1000
let vn_uv = inoise_total*1e6
let na = "inoise_total_n.xeq.xmb.nsg13_lv_nmos "
let pre_uv = 1e6*na
let na = "inoise_total_n.xeq.xrb.nr1 "
let preload_uv = 1e6*na
let na = "inoise_total_n.xeq.xrgb.nr1 "
let bias_uv = 1e6*na
let na = "inoise_total_n.xeq.xma.nsg13_lv_nmos "
let nb = "inoise_total_n.xeq.xra.nr1 "
let nc = "inoise_total_n.xeq.xrfa.nr1 "
let ref_uv = 1e6*sqrt(na^2 + nb^2 + nc^2)
let na = "inoise_total_n.xeq.xm1.nsg13_lv_nmos "
let nb = "inoise_total_n.xeq.xm2.nsg13_lv_nmos "
let pair_uv = 1e6*sqrt(na^2 + nb^2)
let na = "inoise_total_n.xeq.xrda.nr1 "
let nb = "inoise_total_n.xeq.xrdb.nr1 "
let nc = "inoise_total_n.xeq.xmqa.nsg13_lv_nmos "
let nd = "inoise_total_n.xeq.xmqb.nsg13_lv_nmos "
let boost_uv = 1e6*sqrt(na^2 + nb^2 + nc^2 + nd^2)
let na = "inoise_total_n.xeq.xrlp.nr1 "
let nb = "inoise_total_n.xeq.xrln.nr1 "
let load_uv = 1e6*sqrt(na^2 + nb^2)
let na = "inoise_total_n.xeq.xmta.nsg13_lv_nmos "
let nb = "inoise_total_n.xeq.xmtb.nsg13_lv_nmos "
let nc = "inoise_total_n.xeq.xrs.nr1 "
let tail_uv = 1e6*sqrt(na^2 + nb^2 + nc^2)
* as photocurrent through 2 kOhm of Rf at the 0.6 fast share
let in_eq_na = inoise_total/1.2e3*1e9
print vn_uv pre_uv preload_uv bias_uv ref_uv pair_uv boost_uv load_uv tail_uv in_eq_na
if fail > 0
  echo "bench_error = 1"
end
.endc
.end
