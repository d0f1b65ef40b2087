latch_pg clock-to-output delay and skew

.param per = 10n
.param td = {per/2}

vdd vdd 0 {vdd}

* clock through 50 Ohm with 100 ps edges
vclk clksrc 0 pulse({vdd} 0 {td} 100p 100p {per/2-100p} {per})
rclk clksrc clk 50
xclk vdd 0 clk ck ckb clkgen

* clock pin load of the ten comparators and the other eight latches
cck ck 0 100f
cckb ckb 0 310f

* data from a 5 kOhm source, changed 1 ns after each falling edge
vd0 d0src 0 pwl(0 0 {td+1n} 0 {td+1.1n} {vdd} {td+per+1n} {vdd} {td+per+1.1n} 0)
vd1 d1src 0 pwl(0 {vdd} {td+1n} {vdd} {td+1.1n} 0 {td+per+1n} 0 {td+per+1.1n} {vdd})
rd0 d0src d0 5k
rd1 d1src d1 5k

* two latches with opposite data and DAC plus pin load
xl0 vdd 0 d0 ck ckb q0 qb0 latch_pg
xl1 vdd 0 d1 ck ckb q1 qb1 latch_pg
cq0 q0 0 60f
cqb0 qb0 0 60f
cq1 q1 0 60f
cqb1 qb1 0 60f

.options klu method=gear reltol=1e-4
.tran 5p {td+2*per} 0 20p
.save v(ck) v(q0) v(qb0) v(q1) v(qb1) v(vdd)

.control
set num_threads=1
run
echo "latch_timing: transient done"

meas tran vsup avg v(vdd) from=0 to=1n
let half = 0.5*vsup

* first rising edge: q0 rises, q1 falls
meas tran tck1 when v(ck)=$&half rise=1
meas tran ta when v(q0)=$&half rise=1 from=$&tck1
meas tran tb when v(qb0)=$&half fall=1 from=$&tck1
meas tran tc when v(q1)=$&half fall=1 from=$&tck1
meas tran td1 when v(qb1)=$&half rise=1 from=$&tck1

* second rising edge: the opposite transitions
meas tran tck2 when v(ck)=$&half rise=2
meas tran te when v(q0)=$&half fall=1 from=$&tck2
meas tran tf when v(qb0)=$&half rise=1 from=$&tck2
meas tran tg when v(q1)=$&half rise=1 from=$&tck2
meas tran th when v(qb1)=$&half fall=1 from=$&tck2

let delay1 = vector(4)
let delay1[0] = ta - tck1
let delay1[1] = tb - tck1
let delay1[2] = tc - tck1
let delay1[3] = td1 - tck1
let delay2 = vector(4)
let delay2[0] = te - tck2
let delay2[1] = tf - tck2
let delay2[2] = tg - tck2
let delay2[3] = th - tck2
print delay1 delay2

let ck_to_q_ps = max(vecmax(delay1), vecmax(delay2))*1e12
let skew_q_qb_ps = max(max(abs(ta - tb), abs(tc - td1)), max(abs(te - tf), abs(tg - th)))*1e12
let skew_latch_ps = max(vecmax(delay1) - vecmin(delay1), vecmax(delay2) - vecmin(delay2))*1e12
echo "ck_to_q_ps = $&ck_to_q_ps"
echo "skew_q_qb_ps = $&skew_q_qb_ps"
echo "skew_latch_ps = $&skew_latch_ps"
.endc

.end
