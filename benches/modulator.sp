* coarsemash whole modulator with its noise-cancellation logic

* paths and levels, filled in by the sndr bench
.include ${header}
.include ${netlist}
${levels}
${options}

* corner, tone and run length
.param supply=${vdd} mode_pin=${mode} period=${period} amplitude=${amplitude}
.param frequency=${frequency} tstop=${stop} trim_code=${trim_code}

* supply, mode and trim
vdd vdd 0 {supply}
vmode mode 0 {supply * mode_pin}
vtrim0 trim0 0 {supply * (trim_code - 2 * floor(trim_code / 2))}
vtrim1 trim1 0 {supply * (floor(trim_code / 2) - 2 * floor(trim_code / 4))}
vtrim2 trim2 0 {supply * (floor(trim_code / 4) - 2 * floor(trim_code / 8))}

* Input driver. Its output common mode comes from its own mid-supply
* reference, and the VCM pin carries the 1 uA that the driver may draw. An ideal
* copy of the VCM pin here stopped mismatch runs with 'timestep too small'.
vcmdrv cm 0 {supply / 2}
rvcmload vcm 0 {supply / 2 / 1e-6}
vinp srcp cm dc 0 sin(0 {amplitude / 2} {frequency})
vinn srcn cm dc 0 sin(0 {-amplitude / 2} {frequency})
rsp srcp inp 50
rsn srcn inn 50

* Clock through a bench buffer of the kit's devices, on its own supply, and
* 50 Ohm. Its falling edge reaches CLK 0.1 ns after each sample time nT. A
* pulse source on the pin itself stopped the tt 50 MS/s run with 'timestep too
* small' where its slope jumps at the start of a falling edge.
.include ${clock_driver}
vclkdd clkdd 0 {supply}
vclk clkin 0 pulse({supply} 0 0 100p 100p {period / 2 - 100p} {period})
xclkdrv clkdd 0 clkin clksrc clock_driver
rclk clksrc clk 50

* Output capacitance of the input driver at each pin. Without it the inputs
* are sub-picosecond nodes behind 50 Ohm, and gear integration stopped on them.
* The same capacitance on CLK stopped a run at a clock edge, so CLK has none.
cpinp inp 0 0.5p
cpinn inn 0 0.5p

xdut vdd 0 inp inn vcm clk mode trim0 trim1 trim2
+ d1_0 d1_1 d1_2 d2_0 d2_1 d2_2 d2_3 d2_4 d2_5 d2_6 coarsemash

* Each D output drives one sg13g2_buf_1 input of the logic, whose A pin is
* 2.45 fF in the platform Liberty at fast_1p32V_m40C (2.26 fF at typ_1p20V_25C),
* and about 50 um of signal routing at the platform's 0.173 fF/um (8.7 fF).
cload_d1_0 d1_0 0 11f
cload_d1_1 d1_1 0 11f
cload_d1_2 d1_2 0 11f
cload_d2_0 d2_0 0 11f
cload_d2_1 d2_1 0 11f
cload_d2_2 d2_2 0 11f
cload_d2_3 d2_3 0 11f
cload_d2_4 d2_4 0 11f
cload_d2_5 d2_5 0 11f
cload_d2_6 d2_6 0 11f

* Logic inputs switch where CLK and the D outputs cross VDD/2. The bridges'
* own delay is set to 10 ps, because the XSPICE default of 1 ns would shift
* every edge the logic sees.
aclock [clk] [logic_clk] threshold
adecisions [d1_2 d1_1 d1_0 d2_6 d2_5 d2_4 d2_3 d2_2 d2_1 d2_0]
+ [logic_d1_2 logic_d1_1 logic_d1_0
+ logic_d2_6 logic_d2_5 logic_d2_4 logic_d2_3 logic_d2_2 logic_d2_1 logic_d2_0] threshold
.model threshold adc_bridge in_low={supply / 2} in_high={supply / 2}
+ rise_delay=10p fall_delay=10p

* reset and coefficient writes
aregisters [logic_rst_n logic_write logic_address2 logic_address1 logic_address0
+ logic_data11 logic_data10 logic_data9 logic_data8 logic_data7 logic_data6
+ logic_data5 logic_data4 logic_data3 logic_data2 logic_data1 logic_data0] registers
.model registers d_source input_file="${registers}"

* Icarus runs the compiled ncf module. Ports map in the module's order, inputs
* then outputs, and each bus enters with its most significant bit first.
alogic [logic_clk logic_rst_n
+ logic_d1_2 logic_d1_1 logic_d1_0
+ logic_d2_6 logic_d2_5 logic_d2_4 logic_d2_3 logic_d2_2 logic_d2_1 logic_d2_0
+ logic_write logic_address2 logic_address1 logic_address0
+ logic_data11 logic_data10 logic_data9 logic_data8 logic_data7 logic_data6
+ logic_data5 logic_data4 logic_data3 logic_data2 logic_data1 logic_data0]
+ [logic_out15 logic_out14 logic_out13 logic_out12 logic_out11 logic_out10
+ logic_out9 logic_out8 logic_out7 logic_out6 logic_out5 logic_out4
+ logic_out3 logic_out2 logic_out1 logic_out0] ncf
.model ncf d_cosim simulation="ivlng" sim_args=["${logic}"] delay=10p

.save v(clk) d1_0 d1_1 d1_2 d2_0 d2_1 d2_2 d2_3 d2_4 d2_5 d2_6 i(vdd)
+ v(xdut.v1p) v(xdut.v1n) v(xdut.xstage1.vsp) v(xdut.xstage1.vsn) v(inp) v(inn)
.tran {period / 10} {tstop} ${start}
.control
* With any XSPICE device in the circuit ngspice cuts trtol from 7 to 1 for the
* whole transient, which nearly doubled the time points. The bridges, the
* register source and the logic hold no analog state, so the run keeps the
* default of the other benches.
set xtrtol=7
run
rusage traniter accept rejected
wrdata ${record} v(clk) d1_0 d1_1 d1_2 d2_0 d2_1 d2_2 d2_3 d2_4 d2_5 d2_6 i(vdd)
+ v(xdut.v1p) v(xdut.v1n) v(xdut.xstage1.vsp) v(xdut.xstage1.vsn) v(inp) v(inn)
eprvcd logic_out15 logic_out14 logic_out13 logic_out12 logic_out11 logic_out10
+ logic_out9 logic_out8 logic_out7 logic_out6 logic_out5 logic_out4
+ logic_out3 logic_out2 logic_out1 logic_out0 > ${logic_record}
.endc
.end
