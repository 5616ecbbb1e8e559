midlos wake-up at the worst enable phases
.include ../ip/midlos_slicer.spice
.include cosim/midlos_seq_cells.spice

* Enable the reference run at 21 ns and the phase runs where the timing run puts them
.param en_at = 21n
.param en_phase1 = 0
.param en_phase2 = 0
.param en_phase3 = 0
.param en_phase4 = 0
.csparam en_first = {en_at}

* Run the timing run (stage 0), then all five wake-ups in one transient (stage 1)
* Icarus runs once in an ngspice process and refuses a second run after reset, so the five
* co-simulated sequencers share one analysis, each wake-up on a copy of the circuit.
.param stage = 0

* Maximum time step, which the step record halves
.param tmax = 0.2n
.csparam tmax = {tmax}

* Stop 210 ns after the last enable
* That is two decisions after a wake-up of 100 ns, so that sd is seen to stay high.
.param window = 210n
.csparam window = {window}

* Drive the supply and references
vdd vdd 0 {vdd}
vddd vddd 0 {vddd}
vrefh refh_src 0 0.764
vrefl refl_src 0 0.700

* Run the clock, rising at 10 ns + 50 ns * k
vclk clk_src 0 pulse(0 {vdd} 10n 0.5n 0.5n 24.5n 50n)

* Select code 15 at code_pin, with nocal, test and hyst low
vhigh high_src 0 {vdd}
vlow low_src 0 0

* Hold the input 2 mV above the tap (0.730 V)
vin vin_src 0 0.732

* Build one wake-up
* Every copy has its own source resistors, so that the copies do not load each other.
.subckt wake_run vdd vddd clk_src en_src refh_src refl_src vin_src high_src low_src
+ clk_d en_d rdy_d test_d hyst1_d hyst0_d code_pin4_d code_pin3_d code_pin2_d code_pin1_d code_pin0_d sd_d
+ code4_d code3_d code2_d code1_d code0_d so_d
rrefh refh_src refh 50
rrefl refl_src refl 50
rclk clk_src clk 100
ren en_src en 100
rnocal low_src nocal 100
rtest low_src test 100
rcode0 high_src code_pin0 100
rcode1 high_src code_pin1 100
rcode2 high_src code_pin2 100
rcode3 high_src code_pin3 100
rcode4 low_src code_pin4 100
rhyst0 low_src hyst0 100
rhyst1 low_src hyst1 100
rin vin_src vin 5k

* Test sequencer on vddd, passing code_pin to the slicer
* Its RTL runs in Icarus behind kit cells, because its 2582 transistors cost six times the
* slicer's own. Bench whole keeps the synthesised netlist.
xseq vddd 0 clk en rdy test hyst0 hyst1 code_pin0 code_pin1 code_pin2 code_pin3 code_pin4 sd
+ code0 code1 code2 code3 code4 so
+ clk_d en_d rdy_d test_d hyst1_d hyst0_d code_pin4_d code_pin3_d code_pin2_d code_pin1_d code_pin0_d sd_d
+ code4_d code3_d code2_d code1_d code0_d so_d midlos_seq_cells
cso so 0 20f

xslicer vdd 0 vin refh refl clk en nocal code0 code1 code2 code3 code4 sd rdy midlos_slicer

* Load sd with a kit flip-flop and 20 fF
xload load_q load_qn clk sd vdd vdd 0 sg13g2_dfrbp_1
cload sd 0 20f
.ends wake_run

* Enable the reference run
ven en_src 0 pwl(0 0 {en_at} 0 {en_at + 0.5n} {vdd})
xreference vdd vddd clk_src en_src refh_src refl_src vin_src high_src low_src
+ reference_clk reference_en reference_rdy reference_test reference_hyst1 reference_hyst0
+ reference_code_pin4 reference_code_pin3 reference_code_pin2 reference_code_pin1 reference_code_pin0 reference_sd
+ reference_code4 reference_code3 reference_code2 reference_code1 reference_code0 reference_so wake_run

.if (stage == 0)

* Pass code_pin to code in the timing run
* With hyst 00 and test low the sequencer does no more, and this run only finds rdy and the
* next strobe. The delay is that of the RTL below.
apass4 reference_code_pin4 reference_code4 pass
apass3 reference_code_pin3 reference_code3 pass
apass2 reference_code_pin2 reference_code2 pass
apass1 reference_code_pin1 reference_code1 pass
apass0 reference_code_pin0 reference_code0 pass
.model pass d_buffer rise_delay=160p fall_delay=160p
aso reference_so low
.model low d_pulldown

.else

* Enable the four phase runs
ven1 en1_src 0 pwl(0 0 {en_phase1} 0 {en_phase1 + 0.5n} {vdd})
ven2 en2_src 0 pwl(0 0 {en_phase2} 0 {en_phase2 + 0.5n} {vdd})
ven3 en3_src 0 pwl(0 0 {en_phase3} 0 {en_phase3 + 0.5n} {vdd})
ven4 en4_src 0 pwl(0 0 {en_phase4} 0 {en_phase4 + 0.5n} {vdd})
xphase1 vdd vddd clk_src en1_src refh_src refl_src vin_src high_src low_src
+ phase1_clk phase1_en phase1_rdy phase1_test phase1_hyst1 phase1_hyst0
+ phase1_code_pin4 phase1_code_pin3 phase1_code_pin2 phase1_code_pin1 phase1_code_pin0 phase1_sd
+ phase1_code4 phase1_code3 phase1_code2 phase1_code1 phase1_code0 phase1_so wake_run
xphase2 vdd vddd clk_src en2_src refh_src refl_src vin_src high_src low_src
+ phase2_clk phase2_en phase2_rdy phase2_test phase2_hyst1 phase2_hyst0
+ phase2_code_pin4 phase2_code_pin3 phase2_code_pin2 phase2_code_pin1 phase2_code_pin0 phase2_sd
+ phase2_code4 phase2_code3 phase2_code2 phase2_code1 phase2_code0 phase2_so wake_run
xphase3 vdd vddd clk_src en3_src refh_src refl_src vin_src high_src low_src
+ phase3_clk phase3_en phase3_rdy phase3_test phase3_hyst1 phase3_hyst0
+ phase3_code_pin4 phase3_code_pin3 phase3_code_pin2 phase3_code_pin1 phase3_code_pin0 phase3_sd
+ phase3_code4 phase3_code3 phase3_code2 phase3_code1 phase3_code0 phase3_so wake_run
xphase4 vdd vddd clk_src en4_src refh_src refl_src vin_src high_src low_src
+ phase4_clk phase4_en phase4_rdy phase4_test phase4_hyst1 phase4_hyst0
+ phase4_code_pin4 phase4_code_pin3 phase4_code_pin2 phase4_code_pin1 phase4_code_pin0 phase4_sd
+ phase4_code4 phase4_code3 phase4_code2 phase4_code1 phase4_code0 phase4_so wake_run

* Run the five sequencers' RTL
* The output delay is the clock-to-output time of sg13g2_dfrbpq_1 into a sg13g2_buf_1 at tt
* (160 ps rising, 154 ps falling).
aseq [reference_clk reference_en reference_rdy reference_test reference_hyst1 reference_hyst0
+ reference_code_pin4 reference_code_pin3 reference_code_pin2 reference_code_pin1 reference_code_pin0 reference_sd
+ phase1_clk phase1_en phase1_rdy phase1_test phase1_hyst1 phase1_hyst0
+ phase1_code_pin4 phase1_code_pin3 phase1_code_pin2 phase1_code_pin1 phase1_code_pin0 phase1_sd
+ phase2_clk phase2_en phase2_rdy phase2_test phase2_hyst1 phase2_hyst0
+ phase2_code_pin4 phase2_code_pin3 phase2_code_pin2 phase2_code_pin1 phase2_code_pin0 phase2_sd
+ phase3_clk phase3_en phase3_rdy phase3_test phase3_hyst1 phase3_hyst0
+ phase3_code_pin4 phase3_code_pin3 phase3_code_pin2 phase3_code_pin1 phase3_code_pin0 phase3_sd
+ phase4_clk phase4_en phase4_rdy phase4_test phase4_hyst1 phase4_hyst0
+ phase4_code_pin4 phase4_code_pin3 phase4_code_pin2 phase4_code_pin1 phase4_code_pin0 phase4_sd]
+ [reference_code4 reference_code3 reference_code2 reference_code1 reference_code0 reference_so
+ phase1_code4 phase1_code3 phase1_code2 phase1_code1 phase1_code0 phase1_so
+ phase2_code4 phase2_code3 phase2_code2 phase2_code1 phase2_code0 phase2_so
+ phase3_code4 phase3_code3 phase3_code2 phase3_code1 phase3_code0 phase3_so
+ phase4_code4 phase4_code3 phase4_code2 phase4_code1 phase4_code0 phase4_so] seq_rtl
.model seq_rtl d_cosim simulation="ivlng" sim_args=["$ROOT/build/seq/midlos_seq_cosim_wake.vvp"] delay=160p

.endif

* Solve with KLU
* A netlist option, because reset drops one set in .control.
.options klu

.control
option num_threads=1

* Find rdy and the next strobe in the timing run
* rdy comes about 20 ns after enable and the strobe at most one cycle later.
* Every run is trapezoidal with the step limit of whole. At a 0.5 ns step the rdy edge can
* ring and set a ready flip-flop with no clock edge. Gear at 0.5 ns needed reltol=1e-4
* to finish and took longer.
let stop_at = en_first + 100n
save v(vdd) v(xreference.rdy) v(xreference.xslicer.phi_l)
tran $&tmax $&stop_at 0 $&tmax
let half = v(vdd)[0] / 2
meas tran timing_rdy when v(xreference.rdy)=$&half rise=1
meas tran timing_strobe when v(xreference.xslicer.phi_l)=$&half rise=1 td=$&timing_rdy
let shift = timing_strobe - timing_rdy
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
  alterparam en_phase$run = $en_next
  let run = $run + 1
  set run = "$&run"
end
alterparam stage = 1
reset

* Run the reference and the four phases
let stop_at = $en_next + window
save v(vdd)
save v(xreference.en) v(xreference.clk) v(xreference.sd) v(xreference.rdy)
save v(xreference.xslicer.phi_l) v(xreference.xslicer.xout.release)
save v(xphase1.en) v(xphase1.clk) v(xphase1.sd) v(xphase1.rdy)
save v(xphase1.xslicer.phi_l) v(xphase1.xslicer.xout.release)
save v(xphase2.en) v(xphase2.clk) v(xphase2.sd) v(xphase2.rdy)
save v(xphase2.xslicer.phi_l) v(xphase2.xslicer.xout.release)
save v(xphase3.en) v(xphase3.clk) v(xphase3.sd) v(xphase3.rdy)
save v(xphase3.xslicer.phi_l) v(xphase3.xslicer.xout.release)
save v(xphase4.en) v(xphase4.clk) v(xphase4.sd) v(xphase4.rdy)
save v(xphase4.xslicer.phi_l) v(xphase4.xslicer.xout.release)
tran $&tmax $&stop_at 0 $&tmax
wrdata wake_above_ref.txt v(xreference.en) v(xreference.clk) v(xreference.sd) v(xreference.rdy)
+ v(xreference.xslicer.phi_l) v(xreference.xslicer.xout.release)
wrdata wake_above_1.txt v(xphase1.en) v(xphase1.clk) v(xphase1.sd) v(xphase1.rdy)
+ v(xphase1.xslicer.phi_l) v(xphase1.xslicer.xout.release)
wrdata wake_above_2.txt v(xphase2.en) v(xphase2.clk) v(xphase2.sd) v(xphase2.rdy)
+ v(xphase2.xslicer.phi_l) v(xphase2.xslicer.xout.release)
wrdata wake_above_3.txt v(xphase3.en) v(xphase3.clk) v(xphase3.sd) v(xphase3.rdy)
+ v(xphase3.xslicer.phi_l) v(xphase3.xslicer.xout.release)
wrdata wake_above_4.txt v(xphase4.en) v(xphase4.clk) v(xphase4.sd) v(xphase4.rdy)
+ v(xphase4.xslicer.phi_l) v(xphase4.xslicer.xout.release)

* Report the rdy delay of the reference run
let half = v(vdd)[0] / 2
meas tran en_rise when v(xreference.en)=$&half rise=1
meas tran rdy_rise when v(xreference.rdy)=$&half rise=1
meas tran strobe when v(xreference.xslicer.phi_l)=$&half rise=1 td=$&rdy_rise
let rdy_delay_ns = (rdy_rise - en_rise) * 1e9
print rdy_delay_ns

* Report this ngspice process's own CPU time
shell awk -f $ROOT/benches/cpu_time.awk
.endc
.end
