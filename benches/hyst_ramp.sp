midlos hysteresis ramp at code 15 with hyst 10
.include ../ip/midlos_slicer.spice

* Maximum time step
.param tmax = 0.1n
.csparam tmax = {tmax}

* Supplies and references
vdd vdd 0 {vdd}
vddd vddd 0 {vddd}
vrefh refh_src 0 0.764
rrefh refh_src refh 50
vrefl refl_src 0 0.700
rrefl refl_src refl 50

* Clock, rising at 10 ns + 50 ns * k
vclk clk_src 0 pulse(0 {vdd} 10n 0.5n 0.5n 24.5n 50n)
rclk clk_src clk 100

* Enable after 20 ns, nocal and test low
ven en_src 0 pwl(0 0 20n 0 20.5n {vdd})
ren en_src en 100
vnocal nocal_src 0 0
rnocal nocal_src nocal 100
vtest test_src 0 0
rtest test_src test 100

* Code 15 with 4 mV of hysteresis (hyst 10)
vhigh high_src 0 {vdd}
vlow low_src 0 0
rcode0 high_src code_pin0 100
rcode1 high_src code_pin1 100
rcode2 high_src code_pin2 100
rcode3 high_src code_pin3 100
rcode4 low_src code_pin4 100
rhyst0 low_src hyst0 100
rhyst1 high_src hyst1 100

* Input through the TIA's 5 kOhm
* 0.5 mV a cycle from 0.722 V up to 0.734 V and back, decided at the 49 strobes from 360 ns
vin vin_src 0 pwl(0 0.722 360n 0.722 1560n 0.734 2760n 0.722)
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
save v(clk) v(vin_src) v(sd) v(vdd)
tran $&tmax 2785n 0 $&tmax
wrdata hyst_ramp.txt v(clk) v(vin_src) v(sd)

* Input at the edges of sd, as a check of the decisions read from the waveform
meas tran supply find v(vdd) at=100n
let half = supply / 2
meas tran rise_at when v(sd)=$&half rise=1 td=360n
meas tran fall_at when v(sd)=$&half fall=1 td=1560n
meas tran sd_rise_vin find v(vin_src) at=$&rise_at
meas tran sd_fall_vin find v(vin_src) at=$&fall_at
print sd_rise_vin
print sd_fall_vin
* Report this ngspice process's own CPU time
shell awk -f $ROOT/benches/cpu_time.awk
.endc
.end
