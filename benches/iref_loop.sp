* DAC reference loop gain
.param mode=0
.csparam mode={mode}
.options method=gear reltol=1e-4

vdd vdd 0 dc {vdd}
vmode mode 0 dc {mode*vdd}

xbias vdd 0 mode ib_ota ib_gm ib_cmp ib_ref bias
xiref vdd 0 ib_ref iref1 iref3 iref

* DAC reference diodes and the other loads of the bias lines
xldac1 iref1 iref1 vdd vdd sg13_lv_pmos w=4u l=2u ng=1 m=1
xldac3 iref3 iref3 vdd vdd sg13_lv_pmos w=4u l=2u ng=1 m=1
xlota ib_ota ib_ota vdd vdd sg13_lv_pmos w=4u l=1u ng=1 m=1
xlgm ib_gm ib_gm vdd vdd sg13_lv_pmos w=2u l=1u ng=1 m=1
xlcmp0 tail ib_cmp 0 0 sg13_lv_nmos w=2u l=1u ng=1 m=10
vtail tail 0 dc {0.35*vdd}

* Open the loop at the sense node and at the pass gate in turn. Each node is
* held by 1 F from an AC source, which leaves the operating point and every
* load in place, and the loop gain is the product of the two halves. The
* holding capacitor of the other node is shrunk to 1 aF in each run.
vsense fsense 0 dc 0 ac 0
csense fsense xiref.x 1e-18
vgate fgate 0 dc 0 ac 0
cgate fgate xiref.g 1e-18

.control
set num_threads=1
op
let offset_mv = (v(xiref.x) - v(xiref.vref)) * 1e3
echo "sense_offset_mv = $&offset_mv"

* amplifier half: pass gate against the sense node
alter csense = 1
alter @vsense[acmag] = 1
ac dec 40 1k 1g
let amp = v(xiref.g) / v(xiref.x)

* pass half: sense node against the pass gate
alter csense = 1e-18
alter cgate = 1
alter @vsense[acmag] = 0
alter @vgate[acmag] = 1
ac dec 40 1k 1g
let pass = v(xiref.x) / v(xiref.g)
let loop = -ac1.amp * pass
let loop_db = db(loop)
let loop_deg = 180 / pi * cph(loop)

meas ac dc_gain_db find loop_db at=1k
meas ac f_unity when loop_db = 0 cross=1
meas ac phase_unity find loop_deg when loop_db = 0 cross=1
if f_unity > 0
  let pm = 180 + phase_unity
  let f_mhz = f_unity / 1e6
  echo "loop_gain_db = $&dc_gain_db"
  echo "f_unity_mhz = $&f_mhz"
  echo "pm_ref_deg = $&pm"
else
  echo "error: loop gain never crosses 0 dB"
end
.endc
.end
