midlos bias start-up on supply ramps with enable high
.include ../ip/midlos_slicer.spice
.param ramp = 10n
.param clock_at = 10n
.param tip_at = 1n
* Integrate with Gear at its default tolerance
* reltol=1e-4 took 450 s of CPU at tt against 257 s, with the same tail currents and rdy times.
.option method=gear

* Maximum time step, which the step record halves
* The 10 us ramp runs at ramp_tmax, and the source vstep holds the step at tmax from
* 50 ns before the clock starts, because ngspice puts a time point on each of its corners.
.param tmax = 0.2n
.csparam tmax = {tmax}
.param ramp_tmax = 2n
.csparam ramp_tmax = {ramp_tmax}
.param hold_step = {tmax}

* Supply ramp, enable and code pins follow it
vdd vdd 0 pwl(0 0 {ramp} {vdd})
ven en_src 0 pwl(0 0 {ramp} {vdd})
ren en_src en 100
* The enable route, as the 20 fF on sd
* Without it the 10 us ramp at ff_hot stopped with a time step too small at en, 0.33 us after
* the clock started.
cen en 0 20f
vcode code_src 0 pwl(0 0 {ramp} {vdd})
rcode0 code_src code0 100
rcode1 code_src code1 100
rcode2 code_src code2 100
rcode3 code_src code3 100
vlow low_src 0 0
rcode4 low_src code4 100
rnocal low_src nocal 100

* References
vrefh refh_src 0 0.764
rrefh refh_src refh 50
vrefl refl_src 0 0.700
rrefl refl_src refl 50

* Clock from clock_at
vclk clk_src 0 pulse(0 {vdd} {clock_at} 0.5n 0.5n 24.5n 50n)
rclk clk_src clk 100
vstep step_src 0 pulse(0 1 {max(clock_at - 50n, 0)} {hold_step} {hold_step} 0 {2 * hold_step})
rstep step_src 0 1meg

* Input far below the tap, so any time sd spends high is a release fault
vin vin_src 0 0.65
rin vin_src vin 5k

xslicer vdd 0 vin refh refl clk en nocal code0 code1 code2 code3 code4 sd rdy midlos_slicer

* Output load, a kit flip-flop and 20 fF
xload load_q load_qn clk sd vdd vdd 0 sg13g2_dfrbp_1
cload sd 0 20f

* Tip both ready flip-flops and the SR latch towards 1 early in the ramp
* These bench currents stand in for a random power-up state.
* sd is counted high once vdd is within 10% of its final value (sd_high), and logged
* from 0.6 V up (sd_ramp), where a short glitch while the supply rises can still show.
itip1 0 xslicer.xout.xff1.net5 pwl(0 0 {tip_at} 0 {tip_at + 0.2n} 40u {tip_at + 2n} 40u {tip_at + 2.2n} 0)
itip2 0 xslicer.xout.xff2.net5 pwl(0 0 {tip_at} 0 {tip_at + 0.2n} 40u {tip_at + 2n} 40u {tip_at + 2.2n} 0)
itip3 0 xslicer.xout.latch pwl(0 0 {tip_at} 0 {tip_at + 0.2n} 40u {tip_at + 2n} 40u {tip_at + 2.2n} 0)

.control
option num_threads=1

* Tail current, four times the bias output
* The core mirrors ibias 1:4, and the bias output device (XM5 of midlos_bias) stays a
* schematic when the core is extracted, so its current is probed instead of the tail's.
save v(vdd) v(sd) v(rdy) v(xslicer.xout.ready1) v(xslicer.xout.release) v(xslicer.xout.latch)
save @n.xslicer.xbias.xm5.nsg13_lv_pmos[ids]

* Run the 10 ns ramp with the clock running
tran $&tmax 800n 0 $&tmax
let tail = 4 * abs(@n.xslicer.xbias.xm5.nsg13_lv_pmos[ids])
meas tran tail_fast find tail at=790n
meas tran rdy_fast when v(rdy)=0.5 rise=1
meas tran vdd_fast find v(vdd) at=790n
let sd_up = (v(sd) gt 0.5 * v(vdd)) * (v(vdd) gt 0.9 * vdd_fast)
meas tran sd_fast integ sd_up from=0 to=800n
let sd_low_supply = (v(sd) gt 0.5 * v(vdd)) * (v(vdd) gt 0.6)
meas tran ramp_fast integ sd_low_supply from=0 to=800n
meas tran ready1_fast max v(xslicer.xout.ready1) from=0 to=$&rdy_fast
meas tran release_fast max v(xslicer.xout.release) from=0 to=$&rdy_fast
meas tran release_at_rdy_fast find v(xslicer.xout.release) at=$&rdy_fast
let tail_fast_ua = tail_fast * 1e6
let rdy_fast_ns = rdy_fast * 1e9
let sd_fast_ns = sd_fast * 1e9
let sd_ramp_fast_ns = ramp_fast * 1e9
print rdy_fast_ns
print ready1_fast
print release_fast
print release_at_rdy_fast
print sd_ramp_fast_ns
print sd_fast_ns
print tail_fast_ua
set tail_fast_value = $&tail_fast_ua
set sd_fast_value = $&sd_fast_ns
wrdata startup_fast.txt v(vdd) v(sd) v(rdy) v(xslicer.xout.release)

* Run the 10 us ramp with the clock starting 1 us after it
alterparam ramp = 10u
alterparam clock_at = 11u
alterparam tip_at = 1u
reset
save v(vdd) v(sd) v(rdy) v(xslicer.xout.ready1) v(xslicer.xout.release) v(xslicer.xout.latch)
save @n.xslicer.xbias.xm5.nsg13_lv_pmos[ids]
tran $&tmax 11.8u 0 $&ramp_tmax
let tail = 4 * abs(@n.xslicer.xbias.xm5.nsg13_lv_pmos[ids])
meas tran tail_slow find tail at=11.79u
meas tran rdy_slow when v(rdy)=0.5 rise=1
meas tran vdd_slow find v(vdd) at=11.79u
let sd_up = (v(sd) gt 0.5 * v(vdd)) * (v(vdd) gt 0.9 * vdd_slow)
meas tran sd_slow integ sd_up from=0 to=11.8u
let sd_low_supply = (v(sd) gt 0.5 * v(vdd)) * (v(vdd) gt 0.6)
meas tran ramp_slow integ sd_low_supply from=0 to=11.8u
meas tran ready1_slow max v(xslicer.xout.ready1) from=0 to=11u
meas tran release_slow max v(xslicer.xout.release) from=0 to=11u
meas tran release_at_rdy_slow find v(xslicer.xout.release) at=$&rdy_slow
let tail_slow_ua = tail_slow * 1e6
let rdy_slow_ns = rdy_slow * 1e9
let sd_slow_ns = sd_slow * 1e9
let sd_ramp_slow_ns = ramp_slow * 1e9
print rdy_slow_ns
print ready1_slow
print release_slow
print release_at_rdy_slow
print sd_ramp_slow_ns
print sd_slow_ns
print tail_slow_ua
wrdata startup_slow.txt v(vdd) v(sd) v(rdy) v(xslicer.xout.release)

* Report the lower tail current
let both = vector(2)
let both[0] = $tail_fast_value
let both[1] = tail_slow_ua
let tail_ua = vecmin(both)
print tail_ua
let sd_high_ns = $sd_fast_value + sd_slow_ns
print sd_high_ns
* Report this ngspice process's own CPU time
shell awk -f $ROOT/benches/cpu_time.awk
.endc
.end
