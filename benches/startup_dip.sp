midlos bias restart after a supply dip with enable high
.include ../ip/midlos_slicer.spice
.param dip_at = 700n
.param dip_length = 1u
.param tip = 1
.param stop = 0
.option method=gear reltol=1e-4

* Maximum time step, which the step record halves
.param tmax = 0.2n
.csparam tmax = {tmax}

* Supply ramp, then a dip to 0.4 V with 10 ns edges; enable and code pins follow it
vdd vdd 0 pwl(0 0 10n {vdd} {dip_at} {vdd} {dip_at + 10n} 0.4 {dip_at + dip_length} 0.4 {dip_at + dip_length + 10n} {vdd})
ven en_src 0 pwl(0 0 10n {vdd} {dip_at} {vdd} {dip_at + 10n} 0.4 {dip_at + dip_length} 0.4 {dip_at + dip_length + 10n} {vdd})
ren en_src en 100
vcode code_src 0 pwl(0 0 10n {vdd} {dip_at} {vdd} {dip_at + 10n} 0.4 {dip_at + dip_length} 0.4 {dip_at + dip_length + 10n} {vdd})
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

* Clock running throughout
vclk clk_src 0 pulse(0 {vdd} 10n 0.5n 0.5n 24.5n 50n)
rclk clk_src clk 100

* Input far below the tap, so any time sd spends high is a release fault
vin vin_src 0 0.65
rin vin_src vin 5k

xslicer vdd 0 vin refh refl clk en nocal code0 code1 code2 code3 code4 sd rdy midlos_slicer

* Output load, a kit flip-flop and 20 fF
xload load_q load_qn clk sd vdd vdd 0 sg13g2_dfrbp_1
cload sd 0 20f

* Tip both ready flip-flops and the SR latch towards 1 late in the dip
* These bench currents stand in for a state lost while the supply was low.
itip1 0 xslicer.xout.xff1.net5 pwl(0 0 {dip_at + 800n} 0 {dip_at + 800.2n} {40u * tip} {dip_at + 802n} {40u * tip} {dip_at + 802.2n} 0)
itip2 0 xslicer.xout.xff2.net5 pwl(0 0 {dip_at + 800n} 0 {dip_at + 800.2n} {40u * tip} {dip_at + 802n} {40u * tip} {dip_at + 802.2n} 0)
itip3 0 xslicer.xout.latch pwl(0 0 {dip_at + 800n} 0 {dip_at + 800.2n} {40u * tip} {dip_at + 802n} {40u * tip} {dip_at + 802.2n} 0)

* Stop the bias loop late in the dip and charge detect, in the second run only
* The natural dip leaves some loop current at every corner, so these bench currents set up
* the zero-current state in which rdy must still read not ready.
istop_n xslicer.xbias.gaten 0 pwl(0 0 {dip_at + 600n} 0 {dip_at + 601n} {5u * stop} {dip_at + dip_length} {5u * stop} {dip_at + dip_length + 1n} 0)
istop_p 0 xslicer.xbias.gatep pwl(0 0 {dip_at + 600n} 0 {dip_at + 601n} {5u * stop} {dip_at + dip_length} {5u * stop} {dip_at + dip_length + 1n} 0)
icharge 0 xslicer.xbias.detect pwl(0 0 {dip_at + 600n} 0 {dip_at + 601n} {1u * stop} {dip_at + dip_length} {1u * stop} {dip_at + dip_length + 1n} 0)

.control
option num_threads=1

* Tail current, four times the bias output
* The core mirrors ibias 1:4, and the bias output device (XM5 of midlos_bias) stays a
* schematic when the core is extracted, so its current is probed instead of the tail's.
* Each run counts rdy high on less than half the settled tail, and sd high at all, from the
* dip on, once vdd is within 10% of its final value.

* Run the dip with the flip-flops and the SR latch tipped
save v(vdd) v(sd) v(rdy) v(xslicer.xout.release) @n.xslicer.xbias.xm5.nsg13_lv_pmos[ids]
tran $&tmax 3.2u 0 $&tmax
let tail = 4 * abs(@n.xslicer.xbias.xm5.nsg13_lv_pmos[ids])
meas tran tail_before find tail at=690n
meas tran tail_dip find tail at=1.6u
meas tran tail_tipped find tail at=3.19u
meas tran vdd_final find v(vdd) at=3.19u
let half = vdd_final / 2
meas tran rdy_tipped find v(rdy) at=3.19u
meas tran release_tipped find v(xslicer.xout.release) at=3.19u
let supply_up = v(vdd) gt 0.9 * vdd_final
let rdy_early = (v(rdy) gt 0.5 * v(vdd)) * (tail lt 0.5 * tail_tipped) * supply_up
meas tran rdy_early_tipped integ rdy_early from=690n to=3.2u
let sd_up = (v(sd) gt 0.5 * v(vdd)) * supply_up
meas tran sd_tipped integ sd_up from=690n to=3.2u
let tail_before_ua = tail_before * 1e6
let tail_dip_ua = tail_dip * 1e6
let tail_tipped_ua = tail_tipped * 1e6
let rdy_early_tipped_ns = rdy_early_tipped * 1e9
let sd_tipped_ns = sd_tipped * 1e9
let follows_tipped = (rdy_tipped gt half) * (release_tipped gt half)
print tail_before_ua tail_dip_ua tail_tipped_ua rdy_early_tipped_ns sd_tipped_ns follows_tipped
set tail_tipped = "$&tail_tipped_ua"
set rdy_early_tipped = "$&rdy_early_tipped_ns"
set sd_tipped = "$&sd_tipped_ns"
set follows_tipped = "$&follows_tipped"

* Run the dip again with the loop stopped and detect charged
alterparam tip = 0
alterparam stop = 1
reset
save v(vdd) v(sd) v(rdy) v(xslicer.xout.release) @n.xslicer.xbias.xm5.nsg13_lv_pmos[ids]
tran $&tmax 3.2u 0 $&tmax
let tail = 4 * abs(@n.xslicer.xbias.xm5.nsg13_lv_pmos[ids])
meas tran tail_stopped find tail at=3.19u
meas tran vdd_final find v(vdd) at=3.19u
let half = vdd_final / 2
meas tran rdy_stopped find v(rdy) at=3.19u
meas tran release_stopped find v(xslicer.xout.release) at=3.19u
let supply_up = v(vdd) gt 0.9 * vdd_final
let rdy_early = (v(rdy) gt 0.5 * v(vdd)) * (tail lt 0.5 * tail_stopped) * supply_up
meas tran rdy_early_stopped integ rdy_early from=690n to=3.2u
let sd_up = (v(sd) gt 0.5 * v(vdd)) * supply_up
meas tran sd_stopped integ sd_up from=690n to=3.2u
let tail_stopped_ua = tail_stopped * 1e6
let rdy_stopped_ns = rdy_early_stopped * 1e9
let sd_stopped_ns = sd_stopped * 1e9
let follows_stopped = (rdy_stopped gt half) * (release_stopped gt half)
print tail_stopped_ua rdy_stopped_ns sd_stopped_ns follows_stopped

* Report the worse of both runs
let both = vector(2)
let both[0] = $tail_tipped
let both[1] = tail_stopped_ua
let tail_after_ua = vecmin(both)
let sd_dip_ns = $sd_tipped + sd_stopped_ns
let rdy_follows = $follows_tipped * follows_stopped
let rdy_early_ns = $rdy_early_tipped
print tail_after_ua sd_dip_ns rdy_follows rdy_early_ns
* Report this ngspice process's own CPU time
shell awk -f $ROOT/benches/cpu_time.awk
.endc
.end
