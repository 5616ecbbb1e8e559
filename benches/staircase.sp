midlos whole slicer, the hysteresis staircase after wake-up
.include ../ip/midlos_slicer.spice

* Maximum time step, which the step record halves
.param tmax = 0.2n
.csparam tmax = {tmax}

* Supplies and references
vdd vdd 0 {vdd}
vddd vddd 0 {vddd}
vrefh refh_src 0 0.764
rrefh refh_src refh 50
vrefl refl_src 0 0.700
rrefl refl_src refl 50

* Clock, rising at 10 ns + 50 ns * k
* The clock record sets duty (high time at mid-rail over the period) and edge.
.param duty = 0.5
.param edge = 0.5n
.param clock_duty = {duty}
.param clock_edge = {edge}
vclk clk_src 0 pulse(0 {vdd} 10n {clock_edge} {clock_edge} {clock_duty * 50n - clock_edge} 50n)
rclk clk_src clk 100

* Enable after 20 ns, nocal low, test high from 770 ns to 820 ns
ven en_src 0 pwl(0 0 20n 0 20.5n {vdd})
ren en_src en 100
vnocal nocal_src 0 0
rnocal nocal_src nocal 100
vtest test_src 0 pwl(0 0 770n 0 770.5n {vdd} 820n {vdd} 820.5n 0)
rtest test_src test 100

* No hysteresis at wake-up, then 4 mV (10) from 220 ns and 3 dB (11) from 520 ns, each set while sd is low
vhyst0 hyst0_src 0 pwl(0 0 520n 0 520.5n {vdd})
rhyst0 hyst0_src hyst0 100
vhyst1 hyst1_src 0 pwl(0 0 220n 0 220.5n {vdd})
rhyst1 hyst1_src hyst1 100

* Code 31 at code_pin through the wake-up, then 15 from 220 ns and 31 from 520 ns
vcode0 code0_src 0 {vdd}
vcode1 code1_src 0 {vdd}
vcode2 code2_src 0 {vdd}
vcode3 code3_src 0 {vdd}
vcode4 code4_src 0 pwl(0 {vdd} 220n {vdd} 220.5n 0 520n 0 520.5n {vdd})
rcode0 code0_src code_pin0 100
rcode1 code1_src code_pin1 100
rcode2 code2_src code_pin2 100
rcode3 code3_src code_pin3 100
rcode4 code4_src code_pin4 100

* Input through the TIA's 5 kOhm
* The staircase follows the wake-up and a cycle at 0.65 V, one decision a level, at code 15
* with 10 (taps 15 and 13) and then at code 31 with 11 (taps 31 and 22). Its last level
* (0.752 V) lies inside the 3 dB band while test is high for one decision at code 0.
vin vin_src 0 pwl(0n 0.7 165n 0.7 165.5n 0.65 215n 0.65
+ 215.5n 0.732 265n 0.732 265.5n 0.728 315n 0.728 315.5n 0.724 365n 0.724
+ 365.5n 0.728 415n 0.728 415.5n 0.732 465n 0.732 465.5n 0.65 515n 0.65
+ 515.5n 0.764 565n 0.764 565.5n 0.746 615n 0.746 615.5n 0.742 665n 0.742
+ 665.5n 0.76 715n 0.76 715.5n 0.764 765n 0.764 765.5n 0.752)
rin vin_src vin 5k

* Test sequencer on vddd, passing code_pin to the slicer
xseq vddd 0 clk en rdy test hyst0 hyst1 code_pin0 code_pin1 code_pin2 code_pin3 code_pin4 sd
+ code0 code1 code2 code3 code4 so midlos_seq
cso so 0 20f

xslicer vdd 0 vin refh refl clk en nocal code0 code1 code2 code3 code4 sd rdy midlos_slicer

* Output load, a kit flip-flop and 20 fF
xload load_q load_qn clk sd vdd vdd 0 sg13g2_dfrbp_1
cload sd 0 20f

* Solve with KLU
* With the sequencer's standard cells in the matrix, Sparse 1.3 ran ten times slower.
.options klu

.control
option num_threads=1
save v(sd) v(vdd)
tran $&tmax 935n 0 $&tmax

* Read sd 20 ns after each step of the hysteresis staircase
meas tran supply find v(vdd) at=100n
let half = supply / 2
meas tran hyst1 find v(sd) at=280n
meas tran hyst2 find v(sd) at=330n
meas tran hyst3 find v(sd) at=380n
meas tran hyst4 find v(sd) at=430n
meas tran hyst5 find v(sd) at=480n
meas tran hyst6 find v(sd) at=580n
meas tran hyst7 find v(sd) at=630n
meas tran hyst8 find v(sd) at=680n
meas tran hyst9 find v(sd) at=730n
meas tran hyst10 find v(sd) at=780n
meas tran hyst11 find v(sd) at=830n
meas tran hyst12 find v(sd) at=880n
meas tran hyst13 find v(sd) at=930n
let hyst_steps = 13
let hyst_correct = (hyst1 gt half) + (hyst2 gt half) + (hyst3 lt half) + (hyst4 lt half) + (hyst5 gt half)
let hyst_correct = hyst_correct + (hyst6 gt half) + (hyst7 gt half) + (hyst8 lt half) + (hyst9 lt half) + (hyst10 gt half)
let hyst_correct = hyst_correct + (hyst11 gt half) + (hyst12 lt half) + (hyst13 lt half)
print hyst_correct
print hyst_steps

* Report this ngspice process's own CPU time
shell awk -f $ROOT/benches/cpu_time.awk
.endc
.end
