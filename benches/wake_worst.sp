midlos wake-up above the tap at the worst enable phase, for the model's wake parameters
.include ../ip/midlos_slicer.spice
.param en_at = 61n

* Maximum time step, which the step record halves
.param tmax = 0.1n
.csparam tmax = {tmax}

* Drive the supply and references
vdd vdd 0 {vdd}
vrefh refh_src 0 0.764
rrefh refh_src refh 50
vrefl refl_src 0 0.700
rrefl refl_src refl 50

* Run the clock, rising at 10 ns + 50 ns * k
vclk clk_src 0 pulse(0 {vdd} 10n 0.5n 0.5n 24.5n 50n)
rclk clk_src clk 100

* Enable at en_at
ven en_src 0 pwl(0 0 {en_at} 0 {en_at + 0.5n} {vdd})
ren en_src en 100

* Select code 15 with nocal low
vnocal nocal_src 0 0
rnocal nocal_src nocal 100
vhigh code_src 0 {vdd}
rcode0 code_src code0 100
rcode1 code_src code1 100
rcode2 code_src code2 100
rcode3 code_src code3 100
vlow code4_src 0 0
rcode4 code4_src code4 100

* Hold the input 2 mV above the tap (0.730 V)
vin vin_src 0 0.732
rin vin_src vin 5k

xslicer vdd 0 vin refh refl clk en nocal code0 code1 code2 code3 code4 sd rdy midlos_slicer

* Load sd with a kit flip-flop and 20 fF
xload load_q load_qn clk sd vdd vdd 0 sg13g2_dfrbp_1
cload sd 0 20f

* Solve with KLU
* At ss_cold with en low, Sparse 1.3 turned the operating point to NaN at refh.
.options klu
.control
option num_threads=1

* Run a first phase for the rdy delay and the next strobe
* Every run is trapezoidal with a 0.1 ns step limit. At a 0.5 ns step the rdy edge can
* ring and set a ready flip-flop with no clock edge, and at 0.2 ns bench wake_below stopped at
* ss_cold with rdy 0.3 ns before a strobe (time step too small at clk). Gear at 0.5 ns needed
* reltol=1e-4 to finish and took longer.
save v(vdd) v(en) v(clk) v(sd) v(rdy) v(xslicer.phi_l) v(xslicer.xout.release)
tran $&tmax 320n 0 $&tmax
wrdata wake_worst_ref.txt v(en) v(clk) v(sd) v(rdy) v(xslicer.phi_l) v(xslicer.xout.release)
let half = v(vdd)[0] / 2
meas tran en_rise when v(en)=$&half rise=1
meas tran rdy_rise when v(rdy)=$&half rise=1
meas tran strobe when v(xslicer.phi_l)=$&half rise=1 td=$&rdy_rise
let rdy_delay_ns = (rdy_rise - en_rise) * 1e9
print rdy_delay_ns
let shift = strobe - rdy_rise
set shift = "$&shift"

* Move enable so that rdy lands 0.3 ns before a strobe
* The ready flip-flop misses that strobe, so the wake-up waits a whole extra cycle: the worst
* enable phase, which the wake bench's phases 6 ns apart reach to within 6 ns.
set run = 1
foreach offset -0.3n
  let en_next = 61n + $shift + $offset
  set en_next = "$&en_next"
  echo run $run, rdy $offset from a strobe, enable at $en_next
  alterparam en_at = $en_next
  reset
  save v(en) v(clk) v(sd) v(rdy) v(xslicer.phi_l) v(xslicer.xout.release)
  tran $&tmax 320n 0 $&tmax
  wrdata wake_worst_{$run}.txt v(en) v(clk) v(sd) v(rdy) v(xslicer.phi_l) v(xslicer.xout.release)
  let run = $run + 1
  set run = "$&run"
end
* Report this ngspice process's own CPU time
shell awk -f $ROOT/benches/cpu_time.awk
.endc
.end
