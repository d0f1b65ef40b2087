* input branch current of the stage-1 core
.param mode=0
.csparam halfrate={mode}
.options method=gear reltol=1e-4

vdd vdd 0 {vdd}
vmode mode 0 {mode*vdd}

* bias currents as the bias cell and the 1/R reference deliver them at typical
iota ibias 0 {20u*(1-mode/2)}
iref iref 0 14u
vcmo vcmo 0 {0.63*vdd}

* latches transparent, flash decisions held at count 2, trim at code 4
vck ck 0 {vdd}
vckb ckb 0 0
vq0 q0 0 {vdd}
vq1 q1 0 {vdd}
vq2 q2 0 0
vtrim0 trim0 0 0
vtrim1 trim1 0 0
vtrim2 trim2 0 {vdd}

* differential input through the driver's 50 Ohm
vsp srcp 0 dc {vdd/2} ac 0.5
vsn srcn 0 dc {vdd/2} ac 0.5 180
rsp srcp inp 50
rsn srcn inn 50

* Both virtual grounds are held at their level through ammeters, and V1 at its
* level, so the ammeters read the input branch current alone.
vgbias g 0 {0.3*vdd}
vmp vgp g 0
vmn vgn g 0
vv1 v1 0 {0.63*vdd}

xcore vdd 0 inp inn vgp vgn v1 v1 v1 v1 vsp vsn q0 q1 q2 ck ckb d0 d1 d2 db0 db1 db2
+ trim0 trim1 trim2 mode ibias iref vcmo s1_core

.control
ac dec 40 10k 100meg
let y = i(vmp) / v(inp)
let r_kohm = 1e-3 / abs(y)
let phase = cph(y)
let deviation = abs(db(abs(y) / abs(y[0])))
meas ac r_low find r_kohm at=100e3
meas ac phase_1m find phase at=1e6
let band = 5e6 / (1 + halfrate)
let fs = 100e6 / (1 + halfrate)
meas ac flat max deviation from=10e3 to=$&band
let tau = tan(-phase_1m / 2) / (2 * pi * 1e6)
let delay = 2 * tau * fs
echo "r_kohm = $&r_low"
echo "flatness_db = $&flat"
echo "delay_periods = $&delay"
.endc
.end
