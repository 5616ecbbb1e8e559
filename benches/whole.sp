midlos whole slicer, 12 decisions after wake-up
.include ../ip/midlos_slicer.spice

* Maximum time step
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

* Enable after 20 ns, nocal, test and hyst low
ven en_src 0 pwl(0 0 20n 0 20.5n {vdd})
ren en_src en 100
vlow low_src 0 0
rnocal low_src nocal 100
rtest low_src test 100
rhyst0 low_src hyst0 100
rhyst1 low_src hyst1 100

* Code 0 at code_pin, then 15 from 565 ns and 31 from 965 ns
vcode0 code0_src 0 pwl(0 0 565n 0 565.5n {vdd})
vcode1 code1_src 0 pwl(0 0 565n 0 565.5n {vdd})
vcode2 code2_src 0 pwl(0 0 565n 0 565.5n {vdd})
vcode3 code3_src 0 pwl(0 0 565n 0 565.5n {vdd})
vcode4 code4_src 0 pwl(0 0 965n 0 965.5n {vdd})
rcode0 code0_src code_pin0 100
rcode1 code1_src code_pin1 100
rcode2 code2_src code_pin2 100
rcode3 code3_src code_pin3 100
rcode4 code4_src code_pin4 100

* Input through the TIA's 5 kOhm
* Each counted level (tap -/+ 2 mV) follows a cycle at 1.0 V or 0.65 V.
vin vin_src 0 pwl(0n 0.7 165n 0.7 165.5n 1 215n 1 215.5n 0.698 265n 0.698 265.5n 0.65 315n 0.65
+ 315.5n 0.702 365n 0.702 365.5n 1 415n 1 415.5n 0.698 465n 0.698 465.5n 0.65 515n 0.65
+ 515.5n 0.702 565n 0.702 565.5n 1 615n 1 615.5n 0.728 665n 0.728 665.5n 0.65 715n 0.65
+ 715.5n 0.732 765n 0.732 765.5n 1 815n 1 815.5n 0.728 865n 0.728 865.5n 0.65 915n 0.65
+ 915.5n 0.732 965n 0.732 965.5n 1 1015n 1 1015.5n 0.76 1065n 0.76 1065.5n 0.65 1115n 0.65
+ 1115.5n 0.764 1165n 0.764 1165.5n 1 1215n 1 1215.5n 0.76 1265n 0.76 1265.5n 0.65 1315n 0.65
+ 1315.5n 0.764 1365n 0.764 1365.5n 0.65)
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
* A netlist option, because reset drops one set in .control.
.options klu

.control
option num_threads=1
save v(sd) v(xslicer.tap) v(vdd)
tran $&tmax 1385n 0 $&tmax

* Read sd 20 ns after each counted strobe
meas tran supply find v(vdd) at=100n
let half = supply / 2
meas tran sd1 find v(sd) at=280n
meas tran sd2 find v(sd) at=380n
meas tran sd3 find v(sd) at=480n
meas tran sd4 find v(sd) at=580n
meas tran sd5 find v(sd) at=680n
meas tran sd6 find v(sd) at=780n
meas tran sd7 find v(sd) at=880n
meas tran sd8 find v(sd) at=980n
meas tran sd9 find v(sd) at=1080n
meas tran sd10 find v(sd) at=1180n
meas tran sd11 find v(sd) at=1280n
meas tran sd12 find v(sd) at=1380n
let correct = (sd1 lt half) + (sd2 gt half) + (sd3 lt half) + (sd4 gt half) + (sd5 lt half) + (sd6 gt half)
let correct = correct + (sd7 lt half) + (sd8 gt half) + (sd9 lt half) + (sd10 gt half) + (sd11 lt half) + (sd12 gt half)

* Read the tap just before each counted strobe
meas tran tap1 find v(xslicer.tap) at=259.8n
meas tran tap2 find v(xslicer.tap) at=359.8n
meas tran tap3 find v(xslicer.tap) at=459.8n
meas tran tap4 find v(xslicer.tap) at=559.8n
meas tran tap5 find v(xslicer.tap) at=659.8n
meas tran tap6 find v(xslicer.tap) at=759.8n
meas tran tap7 find v(xslicer.tap) at=859.8n
meas tran tap8 find v(xslicer.tap) at=959.8n
meas tran tap9 find v(xslicer.tap) at=1059.8n
meas tran tap10 find v(xslicer.tap) at=1159.8n
meas tran tap11 find v(xslicer.tap) at=1259.8n
meas tran tap12 find v(xslicer.tap) at=1359.8n
let tap_error = vector(12)
let tap_error[0] = abs(tap1 - 0.700)
let tap_error[1] = abs(tap2 - 0.700)
let tap_error[2] = abs(tap3 - 0.700)
let tap_error[3] = abs(tap4 - 0.700)
let tap_error[4] = abs(tap5 - 0.730)
let tap_error[5] = abs(tap6 - 0.730)
let tap_error[6] = abs(tap7 - 0.730)
let tap_error[7] = abs(tap8 - 0.730)
let tap_error[8] = abs(tap9 - 0.762)
let tap_error[9] = abs(tap10 - 0.762)
let tap_error[10] = abs(tap11 - 0.762)
let tap_error[11] = abs(tap12 - 0.762)
let tap_err_mv = vecmax(tap_error) * 1000
print tap_err_mv
print correct
* Report this ngspice process's own CPU time
shell awk -f $ROOT/benches/cpu_time.awk
.endc
.end
