midlos input-referred noise, an estimate from .noise
* The 5 kOhm source belongs to the TIA model, so it is noiseless for the row's figure.
* A last pass repeats the amplify and store phases with its thermal noise switched on.
* Phases are held by bench sources in the amplify state, then the store state.

* Supply and references
vdd vdd 0 {vdd}
vrefh refh_src 0 0.764
rrefh refh_src refh 50
vrefl refl_src 0 0.700
rrefl refl_src refl 50

* Enable, code 15
ven en 0 {vdd}
vhigh code_high 0 {vdd}
vlow code_low 0 0

* Input at the tap, noiseless source resistance
vin vin_src 0 dc 0.730 ac 1
rin vin_src vin 5k noisy=0

* Phases in the amplify state
vphi_l phi_l 0 0
vphi_a phi_a 0 {vdd}
vphi_ab phi_ab 0 0
vphi_c2 phi_c2 0 0
vphi_c2b phi_c2b 0 {vdd}
vphi_c1 phi_c1 0 0
vphi_c1b phi_c1b 0 {vdd}
vphi_e phi_e 0 0
vphi_eb phi_eb 0 {vdd}

xstring vdd 0 refh refl en code_high code_high code_high code_high code_low tap midlos_string
xbias vdd 0 en ibias vcml rdy midlos_bias
xcore vdd 0 vin tap ibias vcml phi_l phi_a phi_ab phi_c2 phi_c2b phi_c1 phi_c1b phi_e phi_eb outp outn midlos_core
cload_p outp 0 3f
cload_n outn 0 3f

* Give the floating plates their stored level for the operating point
* 1 GOhm on 100 fF puts the corner at 1.6 kHz, far below the 1 MHz start of the sweeps.
rplate_p xcore.lp vcml 1g noisy=0
rplate_n xcore.ln vcml 1g noisy=0

* Stored error on the plates, the plate voltage less its share of the preamplifier output
.param share = 0.82
bstore stored 0 v = v(xcore.lp) - v(xcore.ln) - share * (v(xcore.xpre.amp_p) - v(xcore.xpre.amp_n))

.include ../ip/midlos_latch.spice

* Latch alone at the start of its evaluation, inputs at the latch common mode
* Bench sources hold its precharged internal nodes at 0.9 vdd, so the input pair
* is biased as it is while it integrates, and its drain current difference is the output.
vlatch_p latch_p 0 dc {0.72 * vdd} ac 1
vlatch_n latch_n 0 {0.72 * vdd}
xlatch vdd 0 vdd latch_p latch_n latch_outp latch_outn midlos_latch
vhold_p xlatch.mid_p 0 {0.9 * vdd}
vhold_n xlatch.mid_n 0 {0.9 * vdd}
bintegrate latch_diff 0 v = 1e4 * (i(vhold_p) - i(vhold_n))
clatch_p latch_outp 0 3f
clatch_n latch_outn 0 3f

.control
option num_threads=1
op
let vdd_level = v(vdd)
set vdd_value = $&vdd_level

* Gain from vin to the latch input and to the preamplifier output at 1 MHz
ac lin 1 1e6 1e6
let a_plate = abs(v(xcore.lp) - v(xcore.ln))
let a_amp = abs(v(xcore.xpre.amp_p) - v(xcore.xpre.amp_n))
let plate_share = a_plate / a_amp
print a_plate > gain.txt
print a_amp >> gain.txt
print plate_share
set share_value = $&plate_share

* Amplify phase at the preamplifier outputs, referred to the latch input by the plate share
* The plates float in this phase, so their own leakage noise is left to the store.
noise v(xcore.xpre.amp_p, xcore.xpre.amp_n) vin dec 20 1e6 1e10 1
print all > amplify.txt

* Tap line and whole input network at the preamplifier gates, not band-limited by the preamplifier
noise v(tap) vin dec 20 1e6 1e10 1
print all > tap.txt
noise v(xcore.xpre.gate_p, xcore.xpre.gate_n) vin dec 20 1e6 1e10 1
print all > inputs.txt

* Store phase, stored error with the measured plate share
alterparam share = $share_value
reset
alter vphi_a dc = 0
alter vphi_ab dc = $vdd_value
alter vphi_c2 dc = $vdd_value
alter vphi_c2b dc = 0
alter vphi_c1 dc = $vdd_value
alter vphi_c1b dc = 0
noise v(stored) vin dec 20 1e6 1e10 1
print all > store.txt

* Latch over an equivalent bandwidth of 1 GHz, one over twice its 0.5 ns integration time
noise v(latch_diff) vlatch_p dec 20 1e6 1e9 1
print all > latch.txt

* Store phase again with the source's thermal noise
alter rin noisy = 1
noise v(stored) vin dec 20 1e6 1e10 1
print all > store_source.txt

* Amplify phase again with the source's thermal noise
alter vphi_a dc = $vdd_value
alter vphi_ab dc = 0
alter vphi_c2 dc = 0
alter vphi_c2b dc = $vdd_value
alter vphi_c1 dc = 0
alter vphi_c1b dc = $vdd_value
noise v(xcore.xpre.amp_p, xcore.xpre.amp_n) vin dec 20 1e6 1e10 1
print all > amplify_source.txt
* Report this ngspice process's own CPU time
shell awk -f $ROOT/benches/cpu_time.awk
.endc
.end
