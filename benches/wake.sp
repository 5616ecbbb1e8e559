midlos wake-up at the worst enable phases
.include ../ip/midlos_slicer.spice
.param en_at = 21n

* Maximum time step, which the step record halves
.param tmax = 0.2n
.csparam tmax = {tmax}

* Stop each run 210 ns after enable
* That is two decisions after a wake-up of 100 ns, so that sd is seen to stay high.
.param window = 210n
.csparam window = {window}
.csparam en_first = {en_at}

* Drive the supply and references
vdd vdd 0 {vdd}
vddd vddd 0 {vddd}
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

* Select code 15 at code_pin, with nocal and test low
vnocal nocal_src 0 0
rnocal nocal_src nocal 100
vtest test_src 0 0
rtest test_src test 100
vhigh code_src 0 {vdd}
rcode0 code_src code_pin0 100
rcode1 code_src code_pin1 100
rcode2 code_src code_pin2 100
rcode3 code_src code_pin3 100
vlow code4_src 0 0
rcode4 code4_src code_pin4 100

* Hold hyst low
vhyst hyst_src 0 0
rhyst0 hyst_src hyst0 100
rhyst1 hyst_src hyst1 100

* Hold the input 2 mV above the tap (0.730 V)
vin vin_src 0 0.732
rin vin_src vin 5k

* Test sequencer on vddd, passing code_pin to the slicer
xseq vddd 0 clk en rdy test hyst0 hyst1 code_pin0 code_pin1 code_pin2 code_pin3 code_pin4 sd
+ code0 code1 code2 code3 code4 so midlos_seq
cso so 0 20f

xslicer vdd 0 vin refh refl clk en nocal code0 code1 code2 code3 code4 sd rdy midlos_slicer

* Load sd with a kit flip-flop and 20 fF
xload load_q load_qn clk sd vdd vdd 0 sg13g2_dfrbp_1
cload sd 0 20f

* Solve with KLU
* With the sequencer's standard cells in the matrix, Sparse 1.3 ran ten times slower.
* A netlist option, because reset drops one set in .control.
.options klu

.control
option num_threads=1

* Run a first phase for the rdy delay and the next strobe
* Every run is trapezoidal with the step limit of whole. At a 0.5 ns step the rdy edge can
* ring and set a ready flip-flop with no clock edge. Gear at 0.5 ns needed reltol=1e-4
* to finish and took longer.
let stop_at = en_first + window
save v(vdd) v(en) v(clk) v(sd) v(rdy) v(xslicer.phi_l) v(xslicer.xout.release)
tran $&tmax $&stop_at 0 $&tmax
wrdata wake_above_ref.txt v(en) v(clk) v(sd) v(rdy) v(xslicer.phi_l) v(xslicer.xout.release)
let half = v(vdd)[0] / 2
meas tran en_rise when v(en)=$&half rise=1
meas tran rdy_rise when v(rdy)=$&half rise=1
meas tran strobe when v(xslicer.phi_l)=$&half rise=1 td=$&rdy_rise
let rdy_delay_ns = (rdy_rise - en_rise) * 1e9
print rdy_delay_ns
let shift = strobe - rdy_rise
set shift = "$&shift"

* Move enable so that rdy lands 0.3 ns before a strobe, then 0.5, 2 and 5 ns after one
* A rdy that just misses a strobe waits a whole extra cycle, so the longest wake-up
* lies among these phases.
* Keep the first enable time in a variable, because reset evaluates en_first again.
set en_base = "$&en_first"
set run = 1
foreach offset -0.3n 0.5n 2n 5n
  let en_next = $en_base + $shift + $offset
  set en_next = "$&en_next"
  echo run $run, rdy $offset from a strobe, enable at $en_next
  alterparam en_at = $en_next
  reset
  let stop_at = $en_next + window
  save v(en) v(clk) v(sd) v(rdy) v(xslicer.phi_l) v(xslicer.xout.release)
  tran $&tmax $&stop_at 0 $&tmax
  wrdata wake_above_{$run}.txt v(en) v(clk) v(sd) v(rdy) v(xslicer.phi_l) v(xslicer.xout.release)
  let run = $run + 1
  set run = "$&run"
end

* Report this ngspice process's own CPU time
shell awk -f $ROOT/benches/cpu_time.awk
.endc
.end
