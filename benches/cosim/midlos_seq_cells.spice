* midlos test sequencer's pins for co-simulation

* Bridge the pins of midlos_seq to d_cosim through kit cells
* The digital ports follow the inputs and outputs of rtl/midlos_seq_cosim.sv in order, so that a
* bench lists them for d_cosim as they are given here.
.subckt midlos_seq_cells vddd vss clk en rdy test hyst0 hyst1 code_pin0 code_pin1 code_pin2 code_pin3 code_pin4 sd
+ code0 code1 code2 code3 code4 so
+ clk_d en_d rdy_d test_d hyst1_d hyst0_d code_pin4_d code_pin3_d code_pin2_d code_pin1_d code_pin0_d sd_d
+ code4_d code3_d code2_d code1_d code0_d so_d

* Load each input pin with a kit cell
* The pin carries a gate load, and the bridge sees kit edges.
xin_clk clk_buf clk vddd vss sg13g2_buf_1
xin_en en_buf en vddd vss sg13g2_buf_1
xin_rdy rdy_buf rdy vddd vss sg13g2_buf_1
xin_test test_buf test vddd vss sg13g2_buf_1
xin_hyst0 hyst0_buf hyst0 vddd vss sg13g2_buf_1
xin_hyst1 hyst1_buf hyst1 vddd vss sg13g2_buf_1
xin_code_pin0 code_pin0_buf code_pin0 vddd vss sg13g2_buf_1
xin_code_pin1 code_pin1_buf code_pin1 vddd vss sg13g2_buf_1
xin_code_pin2 code_pin2_buf code_pin2 vddd vss sg13g2_buf_1
xin_code_pin3 code_pin3_buf code_pin3 vddd vss sg13g2_buf_1
xin_code_pin4 code_pin4_buf code_pin4 vddd vss sg13g2_buf_1
xin_sd sd_buf sd vddd vss sg13g2_buf_1

* Read the input cells
* Both thresholds sit at half the supply. Between two thresholds the bridge reports an unknown
* state, and Icarus would see every rising clock edge twice. The input cell already gives the
* pin its delay on transistors, so the bridge adds the least that XSPICE allows.
ain [clk_buf en_buf rdy_buf test_buf hyst1_buf hyst0_buf
+ code_pin4_buf code_pin3_buf code_pin2_buf code_pin1_buf code_pin0_buf sd_buf]
+ [clk_d en_d rdy_d test_d hyst1_d hyst0_d code_pin4_d code_pin3_d code_pin2_d code_pin1_d code_pin0_d sd_d]
+ pin_in
.model pin_in adc_bridge in_low={vddd / 2} in_high={vddd / 2} rise_delay=1p fall_delay=1p

* Drive the output cells
* The ramps are the output edges of sg13g2_o21ai_1, which drives code1, code2 and code4 in the
* synthesised netlist, into a sg13g2_buf_1 at tt: 111 ps rising and 63 ps falling from 10% to
* 90%, stretched to the bridge's full-swing ramps.
aout [code0_d code1_d code2_d code3_d code4_d so_d] [code0_ramp code1_ramp code2_ramp code3_ramp code4_ramp so_ramp]
+ pin_out
.model pin_out dac_bridge out_low=0 out_high={vddd} out_undef={vddd / 2} t_rise=140p t_fall=80p

* Drive the output pins from kit cells
xout_code0 code0 code0_ramp vddd vss sg13g2_buf_1
xout_code1 code1 code1_ramp vddd vss sg13g2_buf_1
xout_code2 code2 code2_ramp vddd vss sg13g2_buf_1
xout_code3 code3 code3_ramp vddd vss sg13g2_buf_1
xout_code4 code4 code4_ramp vddd vss sg13g2_buf_1
xout_so so so_ramp vddd vss sg13g2_buf_1

.ends midlos_seq_cells
