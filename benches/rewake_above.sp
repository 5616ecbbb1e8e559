midlos re-wake above the tap after 200 ns of power-down
.include ../ip/midlos_slicer.spice
.include cosim/midlos_seq_cells.spice

* Maximum time step, which the step record halves
.param tmax = 0.2n
.csparam tmax = {tmax}

* Drive the supply and references
vdd vdd 0 {vdd}
vddd vddd 0 {vddd}
vrefh refh_src 0 0.764
rrefh refh_src refh 50
vrefl refl_src 0 0.700
rrefl refl_src refl 50

* Run the clock, rising at 10 ns + 50 ns * k
vclk clk_src 0 pulse(0 {vdd} 10n 0.5n 0.5n 24.5n 50n)
rclk clk_src clk 100

* Enable at 15 ns, power down from 215 ns to 415 ns, 5 ns after clock edges
ven en_src 0 pwl(0 0 15n 0 15.5n {vdd} 215n {vdd} 215.5n 0 415n 0 415.5n {vdd})
ren en_src en 100

* Select code 15 at code_pin, with nocal and test low
vnocal nocal_src 0 0
rnocal nocal_src nocal 100
vtest test_src 0 0
rtest test_src test 100
vhigh code_src 0 {vdd}
rcode0 code_src code_pin0 100
rcode1 code_src code_pin1 100
rcode2 code_src code_pin2 100
rcode3 code_src code_pin3 100
vlow code4_src 0 0
rcode4 code4_src code_pin4 100

* Hold hyst low
vhyst hyst_src 0 0
rhyst0 hyst_src hyst0 100
rhyst1 hyst_src hyst1 100

* Hold the input 2 mV above the tap (0.730 V)
vin vin_src 0 0.732
rin vin_src vin 5k

* Test sequencer on vddd, passing code_pin to the slicer
* Its RTL runs in Icarus behind kit cells, because its 2582 transistors cost six times the
* slicer's own. Bench whole keeps the synthesised netlist.
xseq vddd 0 clk en rdy test hyst0 hyst1 code_pin0 code_pin1 code_pin2 code_pin3 code_pin4 sd
+ code0 code1 code2 code3 code4 so
+ seq_clk seq_en seq_rdy seq_test seq_hyst1 seq_hyst0
+ seq_code_pin4 seq_code_pin3 seq_code_pin2 seq_code_pin1 seq_code_pin0 seq_sd
+ seq_code4 seq_code3 seq_code2 seq_code1 seq_code0 seq_so midlos_seq_cells
cso so 0 20f

* Run the RTL
* The output delay is the clock-to-output time of sg13g2_dfrbpq_1 into a sg13g2_buf_1 at tt
* (160 ps rising, 154 ps falling).
aseq [seq_clk seq_en seq_rdy seq_test seq_hyst1 seq_hyst0
+ seq_code_pin4 seq_code_pin3 seq_code_pin2 seq_code_pin1 seq_code_pin0 seq_sd]
+ [seq_code4 seq_code3 seq_code2 seq_code1 seq_code0 seq_so] seq_rtl
.model seq_rtl d_cosim simulation="ivlng" sim_args=["$ROOT/build/seq/midlos_seq_cosim.vvp"] delay=160p

xslicer vdd 0 vin refh refl clk en nocal code0 code1 code2 code3 code4 sd rdy midlos_slicer

* Load sd with a kit flip-flop and 20 fF
xload load_q load_qn clk sd vdd vdd 0 sg13g2_dfrbp_1
cload sd 0 20f

* Solve with KLU
.options klu

.control
option num_threads=1

* Run both wake-ups above the tap
* The run is trapezoidal with the step limit of whole, because at a 0.5 ns step the rdy
* edge can ring and set a ready flip-flop with no clock edge.
save v(en) v(clk) v(sd) v(rdy) v(xslicer.phi_l) v(xslicer.xout.release)
tran $&tmax 580n 0 $&tmax
wrdata wake_above_rewake.txt v(en) v(clk) v(sd) v(rdy) v(xslicer.phi_l) v(xslicer.xout.release)
* Report this ngspice process's own CPU time
shell awk -f $ROOT/benches/cpu_time.awk
.endc
.end
