* bias start-up from a supply ramp
.param mode=0
.param tramp_us=10
.param tsettle_us=5
.csparam tramp_us={tramp_us}
.csparam tsettle_us={tsettle_us}
.csparam mode={mode}
.csparam vsupply={vdd}
.options method=gear reltol=1e-4

* supply and mode pin ramp together
vdd vdd 0 dc {vdd} pwl(0 0 {tramp_us*1u} {vdd})
vmode mode 0 dc {mode*vdd} pwl(0 0 {tramp_us*1u} {mode*vdd})

xbias vdd 0 mode ib_ota ib_gm ib_cmp bias
xiref vdd 0 ib_cmp iref1 iref3 iref
xvcm vdd 0 vcm vcmo1 vcmo2 vcm

* OTA and Gm-stage bias diodes
vota vdd ota_s dc 0
xlota ib_ota ib_ota ota_s vdd sg13_lv_pmos w=4u l=1u ng=1 m=1
vgm vdd gm_s dc 0
xlgm ib_gm ib_gm gm_s vdd sg13_lv_pmos w=2u l=1u ng=1 m=1

* DAC1 and DAC3 reference diodes
vref1 vdd dac1_s dc 0
xldac1 iref1 iref1 dac1_s vdd sg13_lv_pmos w=4u l=2u ng=1 m=1
vref3 vdd dac3_s dc 0
xldac3 iref3 iref3 dac3_s vdd sg13_lv_pmos w=4u l=2u ng=1 m=1

* ten comparator tails, drains held near the preamplifier tail level
vtail tail 0 dc {0.35*vdd} pwl(0 0 {tramp_us*1u} {0.35*vdd})
vcmp tail cmp_d dc 0
xlcmp0 cmp_d ib_cmp 0 0 sg13_lv_nmos w=2u l=1u ng=1 m=1
xlcmp1 cmp_d ib_cmp 0 0 sg13_lv_nmos w=2u l=1u ng=1 m=1
xlcmp2 cmp_d ib_cmp 0 0 sg13_lv_nmos w=2u l=1u ng=1 m=1
xlcmp3 cmp_d ib_cmp 0 0 sg13_lv_nmos w=2u l=1u ng=1 m=1
xlcmp4 cmp_d ib_cmp 0 0 sg13_lv_nmos w=2u l=1u ng=1 m=1
xlcmp5 cmp_d ib_cmp 0 0 sg13_lv_nmos w=2u l=1u ng=1 m=1
xlcmp6 cmp_d ib_cmp 0 0 sg13_lv_nmos w=2u l=1u ng=1 m=1
xlcmp7 cmp_d ib_cmp 0 0 sg13_lv_nmos w=2u l=1u ng=1 m=1
xlcmp8 cmp_d ib_cmp 0 0 sg13_lv_nmos w=2u l=1u ng=1 m=1
xlcmp9 cmp_d ib_cmp 0 0 sg13_lv_nmos w=2u l=1u ng=1 m=1

* input driver and CMFB reference loads
rvcm vcm 0 600k
xlcmo1 0 vcmo1 0 0 sg13_lv_nmos w=2u l=1u ng=1 m=1
xlcmo2 0 vcmo2 0 0 sg13_lv_nmos w=2u l=1u ng=1 m=1

* Start the live operating point from the running core. The nodesets only
* steer the first Newton steps of the separate operating point, so a circuit
* with no live state still converges to its dead one and fails the check below.
.nodeset v(xbias.nb)=0.35 v(xbias.pb)={vdd-0.55} v(ib_cmp)=0.4

.control
set num_threads=1
save vota#branch vgm#branch vref1#branch vref3#branch vcmp#branch vdd#branch

* live operating point
op
let live = vector(5)
let live[0] = vota#branch
let live[1] = vgm#branch
let live[2] = vref1#branch
let live[3] = vref3#branch
let live[4] = vcmp#branch / 10
let idd_live = -vdd#branch

* design currents and the band the live state must fall in
let design = vector(5)
let design[0] = 20e-6 / (1 + mode)
let design[1] = 10e-6
let design[2] = vsupply / 90e3
let design[3] = vsupply / 90e3
let design[4] = 10e-6 / (1 + mode)
let lower = vector(5)
let upper = vector(5)
let lower[0] = 0.5
let upper[0] = 2
let lower[1] = 0.5
let upper[1] = 2
let lower[2] = 0.8
let upper[2] = 1.2
let lower[3] = 0.8
let upper[3] = 1.2
let lower[4] = 0.5
let upper[4] = 2
let ratio = live / design
let live_ok = 1
let k = 0
while k < 5
  if ratio[k] < lower[k]
    let live_ok = 0
  end
  if ratio[k] > upper[k]
    let live_ok = 0
  end
  let k = k + 1
end
let ib_ota_ua = live[0] * 1e6
let ib_gm_ua = live[1] * 1e6
let iref1_ua = live[2] * 1e6
let iref3_ua = live[3] * 1e6
let ib_cmp_ua = live[4] * 1e6
let idd_ua = idd_live * 1e6
echo "ib_ota_ua = $&ib_ota_ua"
echo "ib_gm_ua = $&ib_gm_ua"
echo "iref1_ua = $&iref1_ua"
echo "iref3_ua = $&iref3_ua"
echo "ib_cmp_ua = $&ib_cmp_ua"
echo "idd_ua = $&idd_ua"
echo "live_ok = $&live_ok"

* keep the live state for the transient plot
setplot const
let live = op1.live
let live_ok = op1.live_ok

* supply ramp from zero
let tramp = tramp_us * 1e-6
let tstop = tramp + tsettle_us * 1e-6
let tmax = tramp / 200
if tmax > 5e-9
  let tmax = 5e-9
end
tran 1n $&tstop 0 $&tmax uic
let tend = time[length(time) - 1]
if tend < tstop * 0.9999
  echo "error: transient stopped at $&tend s"
  quit 1
end

* last time any current is outside 1 % of its live value
let ota = vota#branch
let gm = vgm#branch
let dac1 = vref1#branch
let dac3 = vref3#branch
let cmp = vcmp#branch / 10
let bad = (abs(ota / live[0] - 1) gt 0.01) + (abs(gm / live[1] - 1) gt 0.01)
let bad = bad + (abs(dac1 / live[2] - 1) gt 0.01) + (abs(dac3 / live[3] - 1) gt 0.01)
let bad = bad + (abs(cmp / live[4] - 1) gt 0.01)
let last_bad = vecmax((bad gt 0) * time)
let settle = (last_bad - tramp) * 1e6
if settle < 0
  let settle = 0
end
if live_ok = 0
  echo "live state outside its design band, settle time replaced by the simulated time"
  let settle = tstop * 1e6
end
echo "settle_us = $&settle"
.endc
.end
