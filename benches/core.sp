midlos core alone, 8 decisions at a 0.73 V tap with 2 mV overdrive
.include ../ip/midlos_phase.spice
.include ../ip/midlos_bias.spice
.include ../ip/midlos_out.spice

* Maximum time step, which the step record halves
.param tmax = 0.1n
.csparam tmax = {tmax}

* Supply
vdd vdd 0 {vdd}

* Clock, rising at 10 ns + 50 ns * k
vclk clk_src 0 pulse(0 {vdd} 10n 0.5n 0.5n 24.5n 50n)
rclk clk_src clk 100

* Enable after 20 ns, nocal low
ven en_src 0 pwl(0 0 20n 0 20.5n {vdd})
ren en_src en 100
vnocal nocal_src 0 0
rnocal nocal_src nocal 100

* Tap through an rppd resistor like the tap path, with the 0.5 pF tap capacitor
vtap tap_src 0 0.73
xrtap tap_src tap 0 rppd w=0.5u l=15u
xctap tap 0 cap_cmim w=18.25u l=18.25u

* Input through the TIA's 5 kOhm
* Each counted level (tap -/+ 2 mV) follows a cycle at 1.0 V or 0.65 V.
vin vin_src 0 pwl(0n 0.73 365n 0.73 365.5n 1 415n 1 415.5n 0.728 465n 0.728 465.5n 0.65 515n 0.65
+ 515.5n 0.732 565n 0.732 565.5n 1 615n 1 615.5n 0.728 665n 0.728 665.5n 0.65 715n 0.65
+ 715.5n 0.732 765n 0.732 765.5n 1 815n 1 815.5n 0.728 865n 0.728 865.5n 0.65 915n 0.65
+ 915.5n 0.732 965n 0.732 965.5n 1 1015n 1 1015.5n 0.728 1065n 0.728 1065.5n 0.65 1115n 0.65
+ 1115.5n 0.732)
rin vin_src vin 5k

* Phases and tail bias, as in the slicer
xphase vdd 0 clk en nocal phi_l phi_lb phi_a phi_ab phi_c2 phi_c2b phi_c1 phi_c1b phi_e phi_eb midlos_phase
xbias vdd 0 en ibias vcml rdy midlos_bias

* Core under test, drawn and extracted
xcore vdd 0 vin tap ibias vcml phi_l phi_a phi_ab phi_c2 phi_c2b phi_c1 phi_c1b phi_e phi_eb outp outn midlos_core

* Output latch as the core's load, with its own output load
xout vdd 0 outp outn phi_l en rdy sd midlos_out
cload sd 0 20f

* Routes between the blocks, as estimated in the slicer
cw_tap tap 0 8f
cw_ibias ibias 0 6f
cw_vcml vcml 0 8f
cw_phi_l phi_l 0 6f
cw_phi_a phi_a 0 5f
cw_phi_ab phi_ab 0 5f
cw_phi_c2 phi_c2 0 5f
cw_phi_c2b phi_c2b 0 5f
cw_phi_c1 phi_c1 0 5f
cw_phi_c1b phi_c1b 0 5f
cw_phi_e phi_e 0 5f
cw_phi_eb phi_eb 0 5f
cw_outp outp 0 3f
cw_outn outn 0 3f
cw_rdy rdy 0 4f

.control
option num_threads=1
save v(outp) v(outn) v(vdd) v(tap)
tran $&tmax 1170n 0 $&tmax

* Read both outputs 5 ns after each counted strobe
meas tran supply find v(vdd) at=100n
let half = supply / 2
meas tran p1 find v(outp) at=465n
meas tran n1 find v(outn) at=465n
meas tran p2 find v(outp) at=565n
meas tran n2 find v(outn) at=565n
meas tran p3 find v(outp) at=665n
meas tran n3 find v(outn) at=665n
meas tran p4 find v(outp) at=765n
meas tran n4 find v(outn) at=765n
meas tran p5 find v(outp) at=865n
meas tran n5 find v(outn) at=865n
meas tran p6 find v(outp) at=965n
meas tran n6 find v(outn) at=965n
meas tran p7 find v(outp) at=1065n
meas tran n7 find v(outn) at=1065n
meas tran p8 find v(outp) at=1165n
meas tran n8 find v(outn) at=1165n

* Count a decision only when the outputs are apart by more than half the supply
let low1 = (n1 - p1) gt half
let high2 = (p2 - n2) gt half
let low3 = (n3 - p3) gt half
let high4 = (p4 - n4) gt half
let low5 = (n5 - p5) gt half
let high6 = (p6 - n6) gt half
let low7 = (n7 - p7) gt half
let high8 = (p8 - n8) gt half
let correct = low1 + high2 + low3 + high4 + low5 + high6 + low7 + high8

* Read the tap just before the first and last counted strobes
meas tran tap_first find v(tap) at=459.8n
meas tran tap_last find v(tap) at=1159.8n
let tap_error_mv = max(abs(tap_first - 0.73), abs(tap_last - 0.73)) * 1000
print tap_error_mv
print correct
* Report this ngspice process's own CPU time
shell awk -f $ROOT/benches/cpu_time.awk
.endc
.end
