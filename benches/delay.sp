midlos strobe to output delay, 10 mV overdrive
.include ../ip/midlos_slicer.spice

* Maximum time step, which the step record halves
.param tmax = 0.05n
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

* Input below the tap by the overdrive, above it for the strobe at 410 ns
* The sign-off row takes the default of 10 mV, and make delay-sweep sets others with --at.
* signoff accepts a swept parameter only where the deck reads it as {overdrive} alone,
* so it is copied once before the arithmetic.
.param overdrive = 10m
.param step = {overdrive}
.param vin_low = {0.730 - step}
.param vin_high = {0.730 + step}
vin vin_src 0 pwl(0 {vin_low} 365n {vin_low} 365.5n {vin_high} 415n {vin_high} 415.5n {vin_low})
rin vin_src vin 5k

xslicer vdd 0 vin refh refl clk en nocal code0 code1 code2 code3 code4 sd rdy midlos_slicer

* Output load, a kit flip-flop and 20 fF
xload load_q load_qn clk sd vdd vdd 0 sg13g2_dfrbp_1
cload sd 0 20f

.control
option num_threads=1
save v(sd) v(clk) v(vdd)
tran $&tmax 480n 0 $&tmax

* Time clock to sd at mid-rail on the strobes at 410 ns and 460 ns
meas tran supply find v(vdd) at=100n
let half = supply / 2
meas tran sd_before find v(sd) at=405n
meas tran t_rise trig v(clk) val=$&half td=405n rise=1 targ v(sd) val=$&half td=405n rise=1
meas tran t_fall trig v(clk) val=$&half td=455n rise=1 targ v(sd) val=$&half td=455n fall=1
let t_rise_ns = t_rise * 1e9
let t_fall_ns = t_fall * 1e9
let edges = vector(2)
let edges[0] = t_rise_ns
let edges[1] = t_fall_ns
let t_ns = vecmax(edges)
print sd_before
print t_rise_ns
print t_fall_ns
print t_ns
* Report this ngspice process's own CPU time
shell awk -f $ROOT/benches/cpu_time.awk
.endc
.end
