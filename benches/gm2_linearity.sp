* Gm2 transconductance linearity
.options method=gear reltol=1e-4

vdd vdd 0 dc {vdd}
vmode mode 0 dc 0
vcmo vcmo 0 dc {0.55*vdd}
ibias ibias 0 dc 10u

* V1 around 0.65 VDD
vcmi cmi 0 dc {0.65*vdd}
vdiff vdiff 0 dc 0
einp inp cmi vdiff 0 0.5
einn inn cmi vdiff 0 -0.5

xgm vdd 0 inp inn v2p v2n xp xn vcmo ibias mode gm2

* CDAC3 units and flash-2 input on each side
cdacp v2p 0 336f
cdacn v2n 0 336f
cflp v2p 0 30f
cfln v2n 0 30f

* Hold V2d at zero with a short and leave the common mode to the CMFB.
* DAC3 stands in as 20 uA per fold node plus a current that nulls the short,
* so the cascodes carry a steady current as they do in the closed loop and
* the signal current returns through the fold nodes.
vshort v2p v2n dc 0
vdac vdac 0 dc {vdd}
idacp vdac xp dc 20u
idacn vdac xn dc 20u
fnullp vdac xp vshort -1000
fnulln vdac xn vshort 1000

.control
set num_threads=1

* sweep V1d, 181 points with the centre at index 90
dc vdiff -0.45 0.45 0.005
let iout = 2 * 1001 * i(vshort)
let gm = deriv(iout)
let gm0 = gm[90]
let gm_us = gm0 * 1e6

* large-signal Gm, Iout/V1d, against the small-signal value
let chord = iout / v(vdiff)
let chord_error = abs(chord / gm0 - 1) * 100
let gm_error_pct = vecmax(chord_error[0,86])
let high = vecmax(chord_error[94,180])
if high > gm_error_pct
  let gm_error_pct = high
end

* incremental Gm, end points of deriv left out
let incr_error = abs(gm / gm0 - 1) * 100
let gm_incr_error_pct = vecmax(incr_error[2,178])

let cm_offset_mv = (v(v2p)[90] - v(vcmo)[90]) * 1e3
echo "gm_us = $&gm_us"
echo "gm_error_pct = $&gm_error_pct"
echo "gm_incr_error_pct = $&gm_incr_error_pct"
echo "cm_offset_mv = $&cm_offset_mv"

* supply current at V1d = 0, cell alone and with the DAC3 units
op
let idd_ua = -i(vdd) * 1e6
let budget_ua = idd_ua - i(vdac) * 1e6
echo "idd_ua = $&idd_ua"
echo "budget_ua = $&budget_ua"
.endc
.end
