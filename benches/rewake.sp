midlos re-wake below the tap after 200 ns of power-down
.include ../ip/midlos_slicer.spice

* Maximum time step, which the step record halves
.param tmax = 0.1n
.csparam tmax = {tmax}

* Drive the supply and references
vdd vdd 0 {vdd}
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

* Select code 15 with nocal low
vnocal nocal_src 0 0
rnocal nocal_src nocal 100
vhigh code_src 0 {vdd}
rcode0 code_src code0 100
rcode1 code_src code1 100
rcode2 code_src code2 100
rcode3 code_src code3 100
vlow code4_src 0 0
rcode4 code4_src code4 100

* Hold the input 2 mV below the tap (0.730 V), where sd must stay low
vin vin_src 0 0.728
rin vin_src vin 5k

xslicer vdd 0 vin refh refl clk en nocal code0 code1 code2 code3 code4 sd rdy midlos_slicer

* Load sd with a kit flip-flop and 20 fF
xload load_q load_qn clk sd vdd vdd 0 sg13g2_dfrbp_1
cload sd 0 20f

* Solve with KLU
* At ss_cold with en low, Sparse 1.3 turned the operating point to NaN at refh.
.options klu
.control
option num_threads=1

* Run both wake-ups
* The run is trapezoidal with a 0.1 ns step limit, because at a 0.5 ns step the rdy edge
* can ring and set a ready flip-flop with no clock edge.
save v(en) v(clk) v(sd) v(rdy) v(xslicer.phi_l) v(xslicer.xout.release)
tran $&tmax 580n 0 $&tmax
wrdata wake_below_rewake.txt v(en) v(clk) v(sd) v(rdy) v(xslicer.phi_l) v(xslicer.xout.release)
* Report this ngspice process's own CPU time
shell awk -f $ROOT/benches/cpu_time.awk
.endc
.end
