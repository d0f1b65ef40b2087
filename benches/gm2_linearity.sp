* Gm2 transconductance linearity
.options method=gear reltol=1e-4

vdd vdd 0 dc {vdd}
vmode mode 0 dc 0

* bias, reference currents and common-mode levels from their own cells
xbias vdd 0 mode ib_ota ib_gm ib_cmp ib_ref bias
xiref vdd 0 ib_ref iref1 iref3 iref
xvcm vdd 0 vcm vcmo1 vcmo2 vcm

* V1 around the OTA's common-mode reference
vdiff vdiff 0 dc 0
einp inp vcmo1 vdiff 0 0.5
einn inn vcmo1 vdiff 0 -0.5

* Gm2 and DAC3 on their own supply for the current budget
vddg vddg 0 dc {vdd}
vddd vddd 0 dc {vdd}
xgm vddg 0 inp inn v2p v2n xp xn vcmo2 ib_gm mode iref3 gm2

* DAC3 held at count 4 as the fold-node load
vh0 h0 0 {vdd}
vh1 h1 0 {vdd}
vh2 h2 0 {vdd}
vh3 h3 0 {vdd}
vh4 h4 0 0
vh5 h5 0 0
vh6 h6 0 0
vhb0 hb0 0 0
vhb1 hb1 0 0
vhb2 hb2 0 0
vhb3 hb3 0 0
vhb4 hb4 0 {vdd}
vhb5 hb5 0 {vdd}
vhb6 hb6 0 {vdd}
xdac3 vddd xp xn h0 h1 h2 h3 h4 h5 h6 hb0 hb1 hb2 hb3 hb4 hb5 hb6 iref3 dac3

* CDAC3 units and flash-2 input on each side
cdacp v2p 0 336f
cdacn v2n 0 336f
cflp v2p 0 30f
cfln v2n 0 30f

* Hold V2d at zero with a short and leave the common mode to the CMFB. A
* bench-side null returns the short's current into the fold nodes, as DAC3
* does in the closed loop, so the cascodes carry a steady current.
vshort v2p v2n dc 0
vnull vnull 0 dc {vdd}
fnullp vnull xp vshort -1000
fnulln vnull xn vshort 1000

.control
set num_threads=1

* sweep V1d over +-0.8 V, 321 points with the centre at index 160
dc vdiff -0.8 0.8 0.005
let iout = 2 * 1001 * i(vshort)
let gm = deriv(iout)
let gm0 = gm[160]
let gm_us = gm0 * 1e6

* large-signal Gm, Iout/V1d, against the small-signal value over +-0.45 V
let chord = (iout - iout[160]) / v(vdiff)
let chord_error = abs(chord / gm0 - 1) * 100
let gm_error_pct = vecmax(chord_error[70,156])
let high = vecmax(chord_error[164,250])
if high > gm_error_pct
  let gm_error_pct = high
end

* widest V1d, both signs, with the chord within 2 %
let index = 1
let inside = 1
while inside > 0
  if index > 159
    let inside = 0
  else
    let upper = chord_error[160 + index]
    let lower = chord_error[160 - index]
    if upper > 2
      let inside = 0
    else
      if lower > 2
        let inside = 0
      else
        let index = index + 1
      end
    end
  end
end
let linear_range_v = (index - 1) * 0.005

* incremental Gm, end points of deriv left out
let incr_error = abs(gm / gm0 - 1) * 100
let gm_incr_error_pct = vecmax(incr_error[72,248])

* widest V1d, both signs, with the incremental Gm within 2 %
let index = 1
let inside = 1
while inside > 0
  if index > 157
    let inside = 0
  else
    let upper = incr_error[160 + index]
    let lower = incr_error[160 - index]
    if upper > 2
      let inside = 0
    else
      if lower > 2
        let inside = 0
      else
        let index = index + 1
      end
    end
  end
end
let incremental_range_v = (index - 1) * 0.005

let cm_offset_mv = (v(v2p)[160] - v(vcmo2)[160]) * 1e3
let v1_cm_v = v(vcmo1)[160]
echo "gm_us = $&gm_us"
echo "gm_error_pct = $&gm_error_pct"
echo "linear_range_v = $&linear_range_v"
echo "incremental_range_v = $&incremental_range_v"
echo "gm_incr_error_pct = $&gm_incr_error_pct"
echo "cm_offset_mv = $&cm_offset_mv"
echo "v1_cm_v = $&v1_cm_v"

* supply current at V1d = 0, cell alone and with the DAC3 units
op
let idd_ua = -i(vddg) * 1e6
let budget_ua = idd_ua - i(vddd) * 1e6
echo "idd_ua = $&idd_ua"
echo "budget_ua = $&budget_ua"
.endc
.end
