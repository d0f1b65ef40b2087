* bias start-up from a supply ramp
.param mode=0
.param tramp_us=10
.param tsettle_us=5
.csparam tramp_us={tramp_us}
.csparam tsettle_us={tsettle_us}
.csparam mode={mode}
.csparam vsupply={vdd}
.options klu method=gear reltol=1e-4
.include ../spice/flash1.spice
.include ../spice/flash2.spice

* supply and mode pin ramp together
vdd vdd 0 dc {vdd} pwl(0 0 {tramp_us*1u} {vdd})
vmode mode 0 dc {mode*vdd} pwl(0 0 {tramp_us*1u} {mode*vdd})

xbias vdd 0 mode ib_ota ib_gm ib_cmp ib_ref bias
xiref vdd 0 ib_ref iref1 iref3 iref
xvcm vdd 0 vcm vcmo1 vcmo2 vcm

* held levels of the loads' inputs, ramped with the supply
vvg vg 0 dc {0.3*vdd} pwl(0 0 {tramp_us*1u} {0.3*vdd})
vv1 v1 0 dc {0.65*vdd} pwl(0 0 {tramp_us*1u} {0.65*vdd})
vvs vs 0 dc {0.55*vdd} pwl(0 0 {tramp_us*1u} {0.55*vdd})

* V2 held where the stage-2 loop keeps it on average
vv2p v2p 0 dc {0.55*vdd} pwl(0 0 {tramp_us*1u} {0.55*vdd})
vv2n v2n 0 dc {0.55*vdd} pwl(0 0 {tramp_us*1u} {0.55*vdd})
vckb ckb 0 dc 0

* OTA and Gm2 as the loads of their bias pins
vota ota_b ib_ota dc 0
xota vdd 0 vg vg oap oan oap oan vcmo1 ota_b mode ota
vgm gm_b ib_gm dc 0
vgmgnd gm_gnd 0 dc 0
xgm vdd gm_gnd v1 v1 v2p v2n xp xn vcmo2 gm_b mode iref3 gm2

* DAC1 and DAC3 at mid code on their references
vref1 dac1_r iref1 dc 0
xdac1 vdd 0 vg vg vdd vdd 0 0 0 vdd dac1_r dac1
vref3 dac3_r iref3 dc 0
xdac3 vdd xp xn vdd vdd vdd vdd 0 0 0 0 0 0 0 vdd vdd vdd dac3_r dac3

* both flashes, the ten comparator tails on IB_CMP
vcmp vdd cmp_s dc 0
xflash1 cmp_s 0 vs vs ckb ib_cmp q10 q11 q12 qb10 qb11 qb12 flash1
xflash2 cmp_s 0 v2p v2n ckb ib_cmp q20 q21 q22 q23 q24 q25 q26 qb20 qb21 qb22 qb23 qb24 qb25 qb26 flash2

* one tail replica, its drain near the preamplifier tail level, for the design check
vtail tail 0 dc {0.35*vdd} pwl(0 0 {tramp_us*1u} {0.35*vdd})
vprobe tail probe_d dc 0
xlprobe probe_d ib_cmp 0 0 sg13_lv_nmos w=2u l=1u ng=1 m=1

* R_ref replica, so the design DAC reference follows the corner's rppd
vrref rref_top 0 dc {vdd} pwl(0 0 {tramp_us*1u} {vdd})
xrref rref_top 0 0 rppd w=1u l=258.75u m=1 b=0

* input driver load on VCM
rvcm vcm 0 600k

* Start the live operating point from the running core. The nodesets only
* steer the first Newton steps of the separate operating point, so a circuit
* with no live state still converges to its dead one and fails the check below.
.nodeset v(xbias.nb)=0.35 v(xbias.pb)={vdd-0.55} v(ib_cmp)=0.4


.control
set num_threads=1
save vrref#branch vota#branch vgm#branch vref1#branch vref3#branch vprobe#branch vcmp#branch vgmgnd#branch vdd#branch

* live operating point
op
let live = vector(6)
let live[0] = vota#branch
let live[1] = vgm#branch
let live[2] = vref1#branch
let live[3] = vref3#branch
let live[4] = vprobe#branch
let live[5] = vgmgnd#branch
let idd_live = -vdd#branch

* design currents and the band the live state must fall in
let design = vector(5)
let design[0] = 20e-6 / (1 + mode)
let design[1] = 10e-6
let design[2] = -0.75 * vrref#branch
let design[3] = -0.75 * vrref#branch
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
let live_ok = 1
let k = 0
while k < 5
  let ratio = live[k] / design[k]
  if ratio < lower[k]
    let live_ok = 0
  end
  if ratio > upper[k]
    let live_ok = 0
  end
  let k = k + 1
end
let ib_ota_ua = live[0] * 1e6
let ib_gm_ua = live[1] * 1e6
let iref1_ua = live[2] * 1e6
let iref3_ua = live[3] * 1e6
let ib_cmp_ua = live[4] * 1e6
let gm2_ua = live[5] * 1e6
let idd_ua = idd_live * 1e6
echo "ib_ota_ua = $&ib_ota_ua"
echo "ib_gm_ua = $&ib_gm_ua"
echo "iref1_ua = $&iref1_ua"
echo "iref3_ua = $&iref3_ua"
echo "ib_cmp_ua = $&ib_cmp_ua"
echo "gm2_ground_ua = $&gm2_ua"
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

* last time each load current is outside 1 % of its live value
let bad = (abs(vota#branch / live[0] - 1) gt 0.01) + (abs(vgm#branch / live[1] - 1) gt 0.01)
let bad = bad + (abs(vref1#branch / live[2] - 1) gt 0.01) + (abs(vref3#branch / live[3] - 1) gt 0.01)
let bad = bad + (abs(vprobe#branch / live[4] - 1) gt 0.01)

* The operating point leaves the comparators' SR latches metastable, with a
* crowbar current that a running flash never draws, so the flash supply is
* judged against its own value at the end of the ramp.
let flash_end = vcmp#branch[length(time) - 1]
let bad = bad + (abs(vcmp#branch / flash_end - 1) gt 0.01)
let gm2_bad = abs(vgmgnd#branch / live[5] - 1) gt 0.01
let last_bad = vecmax(((bad + gm2_bad) gt 0) * time)
let settle = (last_bad - tramp) * 1e6
if settle < 0
  let settle = 0
end
let gm2_settle = (vecmax(gm2_bad * time) - tramp) * 1e6
if gm2_settle < 0
  let gm2_settle = 0
end
if live_ok = 0
  echo "live state outside its design band, settle time replaced by the simulated time"
  let settle = tstop * 1e6
  let gm2_settle = tstop * 1e6
end
let flash_end_ua = flash_end * 1e6
echo "flash_supply_ua = $&flash_end_ua"
echo "gm2_tail_settle_us = $&gm2_settle"
echo "settle_us = $&settle"
.endc
.end
