* static supply current by block
.param mode=0
.csparam vsupply={vdd}
.options method=gear reltol=1e-4
.include ../spice/flash1.spice
.include ../spice/flash2.spice

* one supply per block group
vref vdd_ref 0 dc {vdd}
vota vdd_ota 0 dc {vdd}
vdac1 vdd_dac1 0 dc {vdd}
vgm vdd_gm 0 dc {vdd}
vcmp vdd_cmp 0 dc {vdd}
vdig vdd_dig 0 dc {vdd}
vmode mode 0 dc {mode*vdd}

* bias, DAC reference and common-mode levels
xbias vdd_ref 0 mode ib_ota ib_gm ib_cmp ib_ref bias
xiref vdd_ref 0 ib_ref iref1 iref3 iref
xvcm vdd_ref 0 vcm vcmo1 vcmo2 vcm
rvcm vcm 0 600k

* held levels of VG, V1, VS and V2
vvg vg 0 dc {0.3*vdd}
vvs vs 0 dc {0.55*vdd}
vv2p v2p 0 dc {0.55*vdd}
vv2n v2n 0 dc {0.55*vdd}

* OTA sensing its own outputs, inputs at the VG level
xota vdd_ota 0 vg vg oap oan oap oan vcmo1 ib_ota mode ota

* DAC1 at count 2 with its common-mode sinks
xdac1 vdd_dac1 0 vg vg vdd_dig vdd_dig 0 0 0 vdd_dig iref1 dac1

* Gm2 at the V1 level with DAC3 at count 4
xgm vdd_gm 0 vcmo1 vcmo1 v2p v2n xp xn vcmo2 ib_gm mode iref3 gm2
xdac3 vdd_gm xp xn vdd_dig vdd_dig vdd_dig vdd_dig 0 0 0 0 0 0 0 vdd_dig vdd_dig vdd_dig iref3 dac3

* both flashes with the clock held, preamplifiers and ladders only
xflash1 vdd_cmp 0 vs vs ckb ib_cmp q10 q11 q12 qb10 qb11 qb12 flash1
xflash2 vdd_cmp 0 v2p v2n ckb ib_cmp q20 q21 q22 q23 q24 q25 q26 qb20 qb21 qb22 qb23 qb24 qb25 qb26 flash2

* clock buffers, latches and DAC drivers, static; CLK high holds the
* StrongARMs in reset, because a balanced one evaluating at DC draws a
* crowbar current that the running circuit never sees
vclk clk 0 dc {vdd}
xclock vdd_dig 0 clk ck ckb clkgen
xl0 vdd_dig 0 q10 ck ckb l0 lb0 latch_pg
xl1 vdd_dig 0 q11 ck ckb l1 lb1 latch_pg
xl2 vdd_dig 0 q12 ck ckb l2 lb2 latch_pg
xdac2 vdd_dig 0 vs vs l0 l1 l2 lb0 lb1 lb2 mode dac2
xcdac3 vdd_dig 0 v2p v2n vdd_dig vdd_dig vdd_dig vdd_dig 0 0 0 0 0 0 0 vdd_dig vdd_dig vdd_dig mode cdac3

.nodeset v(xbias.nb)=0.35 v(xbias.pb)={vdd-0.55} v(ib_cmp)=0.4

.control
set num_threads=1
op
let ref_mw = -vref#branch * vsupply * 1e3
let ota_mw = -vota#branch * vsupply * 1e3
let dac1_mw = -vdac1#branch * vsupply * 1e3
let gm2_mw = -vgm#branch * vsupply * 1e3
let comparators_mw = -vcmp#branch * vsupply * 1e3
let digital_mw = -vdig#branch * vsupply * 1e3
let static_mw = ref_mw + ota_mw + dac1_mw + gm2_mw + comparators_mw + digital_mw
echo "ref_mw = $&ref_mw"
echo "ota_mw = $&ota_mw"
echo "dac1_mw = $&dac1_mw"
echo "gm2_mw = $&gm2_mw"
echo "comparators_mw = $&comparators_mw"
echo "digital_mw = $&digital_mw"
echo "static_mw = $&static_mw"
.endc
.end
