flash1 timing with a 1 mV overdrive at each threshold

.include ../spice/flash1.spice

.param per = {10n*(1+mode)}
.param td = {per/2}
.param tchg = {per+0.3n}
.param large = 0.1
.param small = 1m
.param ibias = {10u/(1+mode)}

* supplies, separate for the flash so its current can be read
vdd vdd 0 {vdd}
vddf vddf 0 {vdd}
vddr vddr 0 {vdd}

* bias line fixture
ib vdd ib {ibias}
xmb ib ib 0 0 sg13_lv_nmos w=2u l=1u ng=1 m=1

* clock through 50 Ohm with 100 ps edges
vclk clksrc 0 pulse({vdd} 0 {td} 100p 100p {per/2-100p} {per})
rclk clksrc clk 50
xclk vdd 0 clk ck ckb clkgen

* clock pin load of the other seven comparators and latches
cck ck 0 85f
cckb ckb 0 265f

* reference ladder, only for the thresholds and its own current
xref vddr 0 r0 r1 r2 ladder1

* threshold select and overdrive, both changed just after each rising edge
vsel sel 0 pwl(0 -1 {tchg+3*per} -1 {tchg+3*per+100p} 0 {tchg+7*per} 0 {tchg+7*per+100p} 1)
vod od 0 pwl(0 {-large}
+ {tchg} {-large} {tchg+100p} {small}
+ {tchg+per} {small} {tchg+per+100p} {large}
+ {tchg+2*per} {large} {tchg+2*per+100p} {-small}
+ {tchg+3*per} {-small} {tchg+3*per+100p} {-large}
+ {tchg+4*per} {-large} {tchg+4*per+100p} {small}
+ {tchg+5*per} {small} {tchg+5*per+100p} {large}
+ {tchg+6*per} {large} {tchg+6*per+100p} {-small}
+ {tchg+7*per} {-small} {tchg+7*per+100p} {-large}
+ {tchg+8*per} {-large} {tchg+8*per+100p} {small}
+ {tchg+9*per} {small} {tchg+9*per+100p} {large}
+ {tchg+10*per} {large} {tchg+10*per+100p} {-small})

* input through 7 kOhm per side at 0.55 VDD common mode
bsp srcp 0 v = {0.55*vdd} + 0.5*(v(sel)*(v(r2)-v(r0)) + v(od))
bsn srcn 0 v = {0.55*vdd} - 0.5*(v(sel)*(v(r2)-v(r0)) + v(od))
rsp srcp inp 7k
rsn srcn inn 7k

xflash vddf 0 inp inn ckb ib q0 q1 q2 qb0 qb1 qb2 flash1

* next stage, three latches with DAC and pin load
xl0 vdd 0 q0 ck ckb dq0 dqb0 latch_pg
xl1 vdd 0 q1 ck ckb dq1 dqb1 latch_pg
xl2 vdd 0 q2 ck ckb dq2 dqb2 latch_pg
cq0 dq0 0 60f
cqb0 dqb0 0 60f
cq1 dq1 0 60f
cqb1 dqb1 0 60f
cq2 dq2 0 60f
cqb2 dqb2 0 60f

.options klu method=gear reltol=1e-4
.tran 10p {td+12*per} 0 50p
.save v(ck) v(ckb) v(q0) v(q1) v(q2) v(dq0) v(dq1) v(dq2) v(inp) v(inn) v(srcp) v(srcn) i(vddf) i(vddr) v(vdd)
.save v(xflash.t0) v(xflash.t2)

.control
set num_threads=1
run
echo "flash_timing: transient done"

meas tran vsup avg v(vdd) from=0 to=1n
let half = 0.5*vsup
let high = 0.9*vsup
let low = 0.1*vsup

* resolve and spare for samples 1, 5, 9 (rising) and 3, 7, 11 (falling)
* preset every crossing so that a missed one reads as a negative spare
let tq1 = 1
let tq3 = 1
let tq5 = 1
let tq7 = 1
let tq9 = 1
let tq11 = 1
meas tran ts1 when v(ck)=$&half fall=2
meas tran tq1 when v(q0)=$&high rise=1 from=$&ts1
meas tran tr1 when v(ck)=$&half rise=1 from=$&ts1
meas tran ts3 when v(ck)=$&half fall=4
meas tran tq3 when v(q0)=$&low fall=1 from=$&ts3
meas tran tr3 when v(ck)=$&half rise=1 from=$&ts3
meas tran ts5 when v(ck)=$&half fall=6
meas tran tq5 when v(q1)=$&high rise=1 from=$&ts5
meas tran tr5 when v(ck)=$&half rise=1 from=$&ts5
meas tran ts7 when v(ck)=$&half fall=8
meas tran tq7 when v(q1)=$&low fall=1 from=$&ts7
meas tran tr7 when v(ck)=$&half rise=1 from=$&ts7
meas tran ts9 when v(ck)=$&half fall=10
meas tran tq9 when v(q2)=$&high rise=1 from=$&ts9
meas tran tr9 when v(ck)=$&half rise=1 from=$&ts9
meas tran ts11 when v(ck)=$&half fall=12
meas tran tq11 when v(q2)=$&low fall=1 from=$&ts11
meas tran tr11 when v(ck)=$&half rise=1 from=$&ts11

let resolve = vector(6)
let spare = vector(6)
let resolve[0] = tq1 - ts1
let resolve[1] = tq3 - ts3
let resolve[2] = tq5 - ts5
let resolve[3] = tq7 - ts7
let resolve[4] = tq9 - ts9
let resolve[5] = tq11 - ts11
let spare[0] = tr1 - tq1
let spare[1] = tr3 - tq3
let spare[2] = tr5 - tq5
let spare[3] = tr7 - tq7
let spare[4] = tr9 - tq9
let spare[5] = tr11 - tq11
print resolve spare

* check each decision 2 ns before the rising edge
let c1 = tr1 - 2n
let c3 = tr3 - 2n
let c5 = tr5 - 2n
let c7 = tr7 - 2n
let c9 = tr9 - 2n
let c11 = tr11 - 2n
meas tran d1 find v(q0) at=$&c1
meas tran d3 find v(q0) at=$&c3
meas tran d5 find v(q1) at=$&c5
meas tran d7 find v(q1) at=$&c7
meas tran d9 find v(q2) at=$&c9
meas tran d11 find v(q2) at=$&c11
let decision_errors = (d1 lt high) + (d3 gt low) + (d5 lt high) + (d7 gt low) + (d9 lt high) + (d11 gt low)

* check that each latch passed the decision on
let t1 = tr1 + 1n
let t3 = tr3 + 1n
let t5 = tr5 + 1n
let t7 = tr7 + 1n
let t9 = tr9 + 1n
let t11 = tr11 + 1n
meas tran l1 find v(dq0) at=$&t1
meas tran l3 find v(dq0) at=$&t3
meas tran l5 find v(dq1) at=$&t5
meas tran l7 find v(dq1) at=$&t7
meas tran l9 find v(dq2) at=$&t9
meas tran l11 find v(dq2) at=$&t11
let wrong = (l1 lt high) + (l3 gt low) + (l5 lt high) + (l7 gt low) + (l9 lt high) + (l11 gt low)

* kickback on the input in the 4 ns after a sampling edge, and on the threshold span
let kickv = abs(v(inp) - v(inn) - v(srcp) + v(srcn))
let tk = ts5 + 4n
meas tran kick max kickv from=$&ts5 to=$&tk
let span = v(xflash.t2) - v(xflash.t0)
meas tran spanmax max span from=$&ts1 to=$&tr11
meas tran spanmin min span from=$&ts1 to=$&tr11

* supply current over whole periods
let tfrom = ts1
let tto = ts11
meas tran iflash avg i(vddf) from=$&tfrom to=$&tto
meas tran iladder avg i(vddr) from=$&tfrom to=$&tto

let resolve_ns = vecmax(resolve)*1e9
let spare_ns = vecmin(spare)*1e9
let comparator_ua = -(iflash - iladder)/3*1e6
let ladder_ua = -iladder*1e6
echo "resolve_ns = $&resolve_ns"
echo "spare_ns = $&spare_ns"
echo "decision_errors = $&decision_errors"
echo "latch_errors = $&wrong"
let kick_mv = kick*1e3
let tap_drift_mv = (spanmax - spanmin)*1e3
echo "kick_mv = $&kick_mv"
echo "tap_drift_mv = $&tap_drift_mv"
echo "comparator_ua = $&comparator_ua"
echo "ladder_ua = $&ladder_ua"
.endc

.end
