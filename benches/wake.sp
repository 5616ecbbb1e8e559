midlos wake-up over the enable phase
.include ../ip/midlos_slicer.spice

* Enable at a phase after the clock's rising edge at 10 ns, set for each run below
.param en_at = 10n

* Maximum time step, which the step record halves
.param tmax = 0.2n
.csparam tmax = {tmax}

* Drive the supply and references
vdd vdd 0 {vdd}
vrefh refh_src 0 0.764
rrefh refh_src refh 50
vrefl refl_src 0 0.700
rrefl refl_src refl 50

* Drive every digital pin from a kit buffer on vddd
* With test low and hyst 00 the sequencer passes code_pin to code through gates alone, so the
* code is driven here as the sequencer's output cells drive it, and the sequencer is left out.
* The clock rises at 10 ns + 50 ns * k at the buffer's input.
vddd vddd 0 {vddd}
vclk clk_src 0 pulse(0 {vddd} 10n 0.5n 0.5n 24.5n 50n)
ven en_src 0 pwl(0 0 {en_at} 0 {en_at + 0.5n} {vddd})
vhigh high_src 0 {vddd}
vlow low_src 0 0
xbuf_clk clk clk_src vddd 0 sg13g2_buf_1
xbuf_en en en_src vddd 0 sg13g2_buf_1
xbuf_nocal nocal low_src vddd 0 sg13g2_buf_1
xbuf_code0 code0 high_src vddd 0 sg13g2_buf_1
xbuf_code1 code1 high_src vddd 0 sg13g2_buf_1
xbuf_code2 code2 high_src vddd 0 sg13g2_buf_1
xbuf_code3 code3 high_src vddd 0 sg13g2_buf_1
xbuf_code4 code4 low_src vddd 0 sg13g2_buf_1

* Hold the input 2 mV above tap 15 (0.730 V)
vin vin_src 0 0.732
rin vin_src vin 5k

xslicer vdd 0 vin refh refl clk en nocal code0 code1 code2 code3 code4 sd rdy midlos_slicer

* Load sd with a kit flip-flop and 20 fF, and rdy with a kit buffer
xload load_q load_qn clk sd vddd vddd 0 sg13g2_dfrbp_1
cload sd 0 20f
xrdy rdy_load rdy vddd 0 sg13g2_buf_1

* Solve with KLU
.options klu
.control
option num_threads=1

* Wake up at nine phases, 0 to 48 ns after a rising clock edge, 6 ns apart
* Each run stops 240 ns after its enable: a decision after a wake-up of 185 ns, so that sd is
* seen to stay high. Every run is trapezoidal with the step limit of whole. At a 0.5 ns
* step the rdy edge can ring and set a ready flip-flop with no clock edge.
* The tail current is four times the drain current of the bias output device (XM5 of
* midlos_bias), the core's 1:4 mirror, because probes inside the core stop working once it is
* extracted.
foreach phase 00 06 12 18 24 30 36 42 48
  let en_next = 10n + $phase * 1n
  set en_next = "$&en_next"
  alterparam en_at = $en_next
  reset
  let stop_at = $en_next + 240n
  save v(vdd) v(en) v(clk) v(sd) v(rdy) v(xslicer.phi_l) v(xslicer.xout.release)
  save @n.xslicer.xbias.xm5.nsg13_lv_pmos[ids]
  tran $&tmax $&stop_at 0 $&tmax
  let tail = 4 * abs(@n.xslicer.xbias.xm5.nsg13_lv_pmos[ids])
  wrdata wake_above_p{$phase}.txt v(en) v(clk) v(sd) v(rdy) v(xslicer.phi_l) v(xslicer.xout.release) tail
end

* Report this ngspice process's own CPU time
shell awk -f $ROOT/benches/cpu_time.awk
.endc
.end
