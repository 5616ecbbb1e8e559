midlos supply current at 20 MHz
.include ../ip/midlos_slicer.spice

* Maximum time step, which the step record halves
.param tmax = 0.2n
.csparam tmax = {tmax}

* Supply and references
vdd vdd 0 {vdd}
vrefh refh_src 0 0.764
rrefh refh_src refh 50
vrefl refl_src 0 0.700
rrefl refl_src refl 50

* Clock, rising at 10 ns + 50 ns * k
vclk clk_src 0 pulse(0 {vdd} 10n 0.5n 0.5n 24.5n 50n)
rclk clk_src clk 100

* Enable after 20 ns, code 15, nocal low
ven en_src 0 pwl(0 0 20n 0 20.5n {vdd})
ren en_src en 100
vnocal nocal_src 0 0
rnocal nocal_src nocal 100
vhigh code_src 0 {vdd}
rcode0 code_src code0 100
rcode1 code_src code1 100
rcode2 code_src code2 100
rcode3 code_src code3 100
vlow code4_src 0 0
rcode4 code4_src code4 100

* Input 10 mV above and below the tap on alternate cycles
vin vin_src 0 pulse(0.740 0.720 15n 0.5n 0.5n 49.5n 100n)
rin vin_src vin 5k

xslicer vdd 0 vin refh refl clk en nocal code0 code1 code2 code3 code4 sd rdy midlos_slicer

* Output load, a kit flip-flop on its own supply and 20 fF
vddload vdd_load 0 {vdd}
xload load_q load_qn clk sd vdd_load vdd_load 0 sg13g2_dfrbp_1
cload sd 0 20f

.control
option num_threads=1
save i(vdd) i(vrefh) i(vrefl) v(sd)
tran $&tmax 920n 0 $&tmax

* Average over the ten cycles from 410 ns
meas tran supply_avg avg i(vdd) from=410n to=910n
meas tran ref_avg avg i(vrefh) from=410n to=910n
meas tran refl_avg avg i(vrefl) from=410n to=910n
let vdd_ua = -supply_avg * 1e6
let iref_ua = -ref_avg * 1e6
let refl_ua = -refl_avg * 1e6
let i_ua = vdd_ua + iref_ua
print vdd_ua
print iref_ua
print refl_ua
print i_ua
* Report this ngspice process's own CPU time
shell awk -f $ROOT/benches/cpu_time.awk
.endc
.end
