midlos wake-up with mismatch, 5 mV from the tap, counting the released decisions that are wrong
.include ../ip/midlos_slicer.spice

* Hold the input 5 mV above the tap (side 1) or below it (side -1)
.param side = 1
.param tap = 0.730
.csparam tap = {tap}

* Enable 25 ns after the clock's rising edge at 0 ns
.param en_at = 25n

* Maximum time step, which the step record halves
.param tmax = 0.2n
.csparam tmax = {tmax}

* Stop 260 ns after enable
* That reads every decision up to 250 ns after enable, the wake row's limit.
.param stop_at = 285n
.csparam stop_at = {stop_at}

* Drive the supply and references
* The digital pins follow vdd, as the sequencer's supply does.
vdd vdd 0 {vdd}
vrefh refh_src 0 0.764
rrefh refh_src refh 50
vrefl refl_src 0 0.700
rrefl refl_src refl 50

* Drive every digital pin from a kit buffer
* The clock rises at 50 ns * k at the buffer's input.
vclk clk_src 0 pulse(0 {vdd} 0 0.5n 0.5n 24.5n 50n)
ven en_src 0 pwl(0 0 {en_at} 0 {en_at + 0.5n} {vdd})
vhigh high_src 0 {vdd}
vlow low_src 0 0
xbuf_clk clk clk_src vdd 0 sg13g2_buf_1
xbuf_en en en_src vdd 0 sg13g2_buf_1
xbuf_nocal nocal low_src vdd 0 sg13g2_buf_1
xbuf_code0 code0 high_src vdd 0 sg13g2_buf_1
xbuf_code1 code1 high_src vdd 0 sg13g2_buf_1
xbuf_code2 code2 high_src vdd 0 sg13g2_buf_1
xbuf_code3 code3 high_src vdd 0 sg13g2_buf_1
xbuf_code4 code4 low_src vdd 0 sg13g2_buf_1

* Drive the input through the source's 5 kOhm, with 50 fF at the pin
vin vin_src 0 {tap + side * 5m}
rin vin_src vin 5k
cin vin 0 50f

xslicer vdd 0 vin refh refl clk en nocal code0 code1 code2 code3 code4 sd rdy midlos_slicer

* Load sd with a kit flip-flop and 20 fF, and rdy with a kit buffer
xload load_q load_qn clk sd vdd vdd 0 sg13g2_dfrbp_1
cload sd 0 20f
xrdy rdy_load rdy vdd 0 sg13g2_buf_1

* Solve with KLU
.options klu
.control
option num_threads=1
* The tail current is four times the drain current of the bias output device (XM5 of
* midlos_bias), the core's 1:4 mirror, because probes inside the core stop working once it is
* extracted.
save v(vdd) v(en) v(clk) v(sd) v(rdy) v(xslicer.phi_l) v(xslicer.xout.release) v(vin_src)
save @n.xslicer.xbias.xm5.nsg13_lv_pmos[ids]
tran $&tmax $&stop_at 0 $&tmax

* Write the waveforms with the tail current, and the input and tap that judge each decision
let tail = 4 * abs(@n.xslicer.xbias.xm5.nsg13_lv_pmos[ids])
let tap_v = v(vin_src) * 0 + tap
wrdata wake_mismatch.txt v(en) v(clk) v(sd) v(rdy) v(xslicer.phi_l) v(xslicer.xout.release)
+ tail v(vin_src) tap_v

* Report the rdy delay
let half = v(vdd)[0] / 2
meas tran en_rise when v(en)=$&half rise=1
meas tran rdy_rise when v(rdy)=$&half rise=1
let rdy_delay_ns = (rdy_rise - en_rise) * 1e9
print rdy_delay_ns

* Report this ngspice process's own CPU time
shell awk -f $ROOT/benches/cpu_time.awk
.endc
.end
