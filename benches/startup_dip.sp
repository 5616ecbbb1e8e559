midlos bias restart after a supply dip with enable high
.include ../ip/midlos_slicer.spice
* The run with the flip-flops and SR latch tipped (stopped = 0) and the run with the bias loop
* stopped (stopped = 1) are separate runs of this deck, selected by the rows.
* The dip starts 15 ns after a falling clock edge, 365 ns after the supply ramp.
.param dip_at = 400n
.param dip_length = 1u
.param stopped = 0
.csparam stopped = {stopped}
.csparam t_before = {dip_at - 10n}
.csparam t_dip = {dip_at + 900n}
.csparam t_end = {dip_at + 2.5u}
.csparam t_read = {dip_at + 2.49u}
* Gear at the default reltol gave the figures of reltol=1e-4 at ss_cold in half the time
.option method=gear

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

* Tip both ready flip-flops and the SR latch towards 1 late in the dip, with stopped = 0
* These bench currents stand in for a state lost while the supply was low.
itip1 0 xslicer.xout.xff1.net5 pwl(0 0 {dip_at + 800n} 0 {dip_at + 800.2n} {40u * (1 - stopped)} {dip_at + 802n} {40u * (1 - stopped)} {dip_at + 802.2n} 0)
itip2 0 xslicer.xout.xff2.net5 pwl(0 0 {dip_at + 800n} 0 {dip_at + 800.2n} {40u * (1 - stopped)} {dip_at + 802n} {40u * (1 - stopped)} {dip_at + 802.2n} 0)
itip3 0 xslicer.xout.latch pwl(0 0 {dip_at + 800n} 0 {dip_at + 800.2n} {40u * (1 - stopped)} {dip_at + 802n} {40u * (1 - stopped)} {dip_at + 802.2n} 0)

* Stop the bias loop late in the dip and charge detect, with stopped = 1
* The natural dip leaves some loop current at every corner, so these bench currents set up
* the zero-current state in which rdy must still read not ready.
istop_n xslicer.xbias.gaten 0 pwl(0 0 {dip_at + 600n} 0 {dip_at + 601n} {5u * stopped} {dip_at + dip_length} {5u * stopped} {dip_at + dip_length + 1n} 0)
istop_p 0 xslicer.xbias.gatep pwl(0 0 {dip_at + 600n} 0 {dip_at + 601n} {5u * stopped} {dip_at + dip_length} {5u * stopped} {dip_at + dip_length + 1n} 0)
icharge 0 xslicer.xbias.detect pwl(0 0 {dip_at + 600n} 0 {dip_at + 601n} {1u * stopped} {dip_at + dip_length} {1u * stopped} {dip_at + dip_length + 1n} 0)

.control
option num_threads=1

* Tail current, four times the bias output
* The core mirrors ibias 1:4, and the bias output device (XM5 of midlos_bias) stays a
* schematic when the core is extracted, so its current is probed instead of the tail's.
* The run counts rdy high on less than half the settled tail, and sd high at all, from the
* dip on, once vdd is within 10% of its final value.
save v(vdd) v(sd) v(rdy) v(xslicer.xout.release) @n.xslicer.xbias.xm5.nsg13_lv_pmos[ids]
tran $&tmax $&t_end 0 $&tmax
let tail = 4 * abs(@n.xslicer.xbias.xm5.nsg13_lv_pmos[ids])
meas tran tail_before find tail at=$&t_before
meas tran tail_dip find tail at=$&t_dip
meas tran tail_after find tail at=$&t_read
meas tran vdd_final find v(vdd) at=$&t_read
let half = vdd_final / 2
meas tran rdy_final find v(rdy) at=$&t_read
meas tran release_final find v(xslicer.xout.release) at=$&t_read
let supply_up = v(vdd) gt 0.9 * vdd_final
let rdy_early = (v(rdy) gt 0.5 * v(vdd)) * (tail lt 0.5 * tail_after) * supply_up
meas tran rdy_early_s integ rdy_early from=$&t_before to=$&t_end
let sd_up = (v(sd) gt 0.5 * v(vdd)) * supply_up
meas tran sd_s integ sd_up from=$&t_before to=$&t_end
let tail_before_ua = tail_before * 1e6
let tail_dip_ua = tail_dip * 1e6
let tail_after_ua = tail_after * 1e6
let sd_dip_ns = sd_s * 1e9
let rdy_follows = (rdy_final gt half) * (release_final gt half)
print tail_before_ua tail_dip_ua tail_after_ua sd_dip_ns rdy_follows

* Name rdy's early time by the run
* It must be zero with the flip-flops tipped, and short with the loop stopped.
if stopped = 0
  let rdy_early_ns = rdy_early_s * 1e9
  print rdy_early_ns
else
  let rdy_stopped_ns = rdy_early_s * 1e9
  print rdy_stopped_ns
end
* Report this ngspice process's own CPU time
shell awk -f $ROOT/benches/cpu_time.awk
.endc
.end
