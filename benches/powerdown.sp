midlos power-down current by block, entered from running
.include ../ip/midlos_core.spice
.include ../ip/midlos_string.spice
.include ../ip/midlos_phase.spice
.include ../ip/midlos_bias.spice
.include ../ip/midlos_out.spice

* Maximum time step, which the step record halves
.param tmax = 0.1n
.csparam tmax = {tmax}

* One supply source for each block
vdd_string vdd_string 0 {vdd}
vdd_bias vdd_bias 0 {vdd}
vdd_phase vdd_phase 0 {vdd}
vdd_core vdd_core 0 {vdd}
vdd_out vdd_out 0 {vdd}

* References
vrefh refh_src 0 0.764
rrefh refh_src refh 50
vrefl refl_src 0 0.700
rrefl refl_src refl 50

* Clock running throughout, enable high from 20 ns to 420 ns
vclk clk_src 0 pulse(0 {vdd} 10n 0.5n 0.5n 24.5n 50n)
rclk clk_src clk 100
ven en_src 0 pwl(0 0 20n 0 20.5n {vdd} 420n {vdd} 420.5n 0)
ren en_src en 100
vnocal nocal_src 0 0
rnocal nocal_src nocal 100
vhigh code_src 0 {vdd}
rcode0 code_src code0 100
rcode1 code_src code1 100
rcode2 code_src code2 100
rcode3 code_src code3 100
vlow code4_src 0 0
rcode4 code4_src code4 100

* Input at the top of its range
vin vin_src 0 1.0
rin vin_src vin 5k

* The blocks and wire estimates of midlos_slicer, each block on its own supply source
xstring vdd_string 0 refh refl en code0 code1 code2 code3 code4 tap midlos_string
xbias vdd_bias 0 en ibias vcml rdy midlos_bias
xphase vdd_phase 0 clk en nocal phi_l phi_lb phi_a phi_ab phi_c2 phi_c2b phi_c1 phi_c1b phi_e phi_eb midlos_phase
xcore vdd_core 0 vin tap ibias vcml phi_l phi_a phi_ab phi_c2 phi_c2b phi_c1 phi_c1b phi_e phi_eb outp outn midlos_core
xout vdd_out 0 outp outn phi_l en rdy sd midlos_out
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

* Output load, a kit flip-flop on its own supply and 20 fF
vddload vdd_load 0 {vdd}
xload load_q load_qn clk sd vdd_load vdd_load 0 sg13g2_dfrbp_1
cload sd 0 20f

.control
option num_threads=1
option reltol=1e-4
save i(vdd_string) i(vdd_bias) i(vdd_phase) i(vdd_core) i(vdd_out) i(vrefh) i(vrefl) i(vin) v(sd) v(rdy)
tran $&tmax 2420n 0 $&tmax

* Check that the macro ran before power-down and is off after it
meas tran rdy_running find v(rdy) at=400n
meas tran rdy_level max v(rdy) from=1420n to=2420n
meas tran sd_level max v(sd) from=1420n to=2420n
print rdy_running
print rdy_level
print sd_level

* Average each source over ten cycles, 1.5 us after enable falls
meas tran string_avg avg i(vdd_string) from=1920n to=2420n
meas tran bias_avg avg i(vdd_bias) from=1920n to=2420n
meas tran phase_avg avg i(vdd_phase) from=1920n to=2420n
meas tran core_avg avg i(vdd_core) from=1920n to=2420n
meas tran out_avg avg i(vdd_out) from=1920n to=2420n
meas tran refh_avg avg i(vrefh) from=1920n to=2420n
meas tran refl_avg avg i(vrefl) from=1920n to=2420n
meas tran vin_avg avg i(vin) from=1920n to=2420n

* Count what each source delivers, so a path from refh to refl counts once
* The string takes the reference currents and the core the input current.
let refh_ua = -refh_avg * 1e6
let refl_ua = -refl_avg * 1e6
let vin_ua = -vin_avg * 1e6
let string_ua = -string_avg * 1e6 + refh_ua * (refh_ua gt 0) + refl_ua * (refl_ua gt 0)
let bias_ua = -bias_avg * 1e6
let phase_ua = -phase_avg * 1e6
let core_ua = -core_avg * 1e6 + vin_ua * (vin_ua gt 0)
let out_ua = -out_avg * 1e6
let i_ua = string_ua + bias_ua + phase_ua + core_ua + out_ua
print string_ua
print bias_ua
print phase_ua
print core_ua
print out_ua
print refh_ua
print refl_ua
print vin_ua
print i_ua

* The same total over the ten cycles before, to show that the decay has settled
meas tran string_early avg i(vdd_string) from=1420n to=1920n
meas tran bias_early avg i(vdd_bias) from=1420n to=1920n
meas tran phase_early avg i(vdd_phase) from=1420n to=1920n
meas tran core_early avg i(vdd_core) from=1420n to=1920n
meas tran out_early avg i(vdd_out) from=1420n to=1920n
meas tran refh_early avg i(vrefh) from=1420n to=1920n
meas tran refl_early avg i(vrefl) from=1420n to=1920n
meas tran vin_early avg i(vin) from=1420n to=1920n
let refh_early_ua = -refh_early * 1e6
let refl_early_ua = -refl_early * 1e6
let vin_early_ua = -vin_early * 1e6
let early_ua = -(string_early + bias_early + phase_early + core_early + out_early) * 1e6 + refh_early_ua * (refh_early_ua gt 0) + refl_early_ua * (refl_early_ua gt 0) + vin_early_ua * (vin_early_ua gt 0)
let settle_pct = (early_ua - i_ua) / i_ua * 100
print early_ua
print settle_pct
* Report this ngspice process's own CPU time
shell awk -f $ROOT/benches/cpu_time.awk
.endc
.end
