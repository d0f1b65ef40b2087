* noise-cancellation logic driven with known decisions

* clock: falling edge at each sample time nT
vclk clk 0 pulse(1.2 0 0 100p 100p 4.9n 10n)

* decisions as thermometer bits, changing 2 ns after each rising edge
${decisions}

aclock [clk] [logic_clk] threshold
adecisions [d1_2 d1_1 d1_0 d2_6 d2_5 d2_4 d2_3 d2_2 d2_1 d2_0]
+ [logic_d1_2 logic_d1_1 logic_d1_0
+ logic_d2_6 logic_d2_5 logic_d2_4 logic_d2_3 logic_d2_2 logic_d2_1 logic_d2_0] threshold
.model threshold adc_bridge in_low=0.6 in_high=0.6 rise_delay=10p fall_delay=10p

aregisters [logic_rst_n logic_write logic_address2 logic_address1 logic_address0
+ logic_data11 logic_data10 logic_data9 logic_data8 logic_data7 logic_data6
+ logic_data5 logic_data4 logic_data3 logic_data2 logic_data1 logic_data0] registers
.model registers d_source input_file="${registers}"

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

.tran 1n ${stop}
.control
run
eprvcd logic_out15 logic_out14 logic_out13 logic_out12 logic_out11 logic_out10
+ logic_out9 logic_out8 logic_out7 logic_out6 logic_out5 logic_out4
+ logic_out3 logic_out2 logic_out1 logic_out0 > ${logic_record}
.endc
.end
