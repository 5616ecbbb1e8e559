midlos phase generator timing with the core's switch loads

* Maximum time step, which the step record halves
.param tmax = 5p
.csparam tmax = {tmax}

* Supply
vdd vdd 0 {vdd}

* Clock, rising at 10 ns + 50 ns * k, enable high, nocal low
vclk clk_src 0 pulse(0 {vdd} 10n 0.5n 0.5n 24.5n 50n)
rclk clk_src clk 100
ven en_src 0 {vdd}
ren en_src en 100
vnocal nocal_src 0 0
rnocal nocal_src nocal 100

xphase vdd 0 clk en nocal phi_l phi_lb phi_a phi_ab phi_c2 phi_c2b phi_c1 phi_c1b phi_e phi_eb midlos_phase

* Levels at the switch terminals: tap and input (0.73 V), vcml (13/18 vdd), preamplifier outputs
vsignal signal 0 0.73
vcommon common 0 {vdd * 13 / 18}
vamp amp 0 {vdd - 0.33}

* Load phi_l with the latch tail and reset devices and the two ready flip-flops
xltail 0 phi_l 0 0 sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xlreset1 vdd phi_l vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xlreset2 vdd phi_l vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xlreset3 vdd phi_l vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xlreset4 vdd phi_l vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xready1 ready1 ready1_n phi_l vdd vdd vdd 0 sg13g2_dfrbp_1
xready2 ready2 ready2_n phi_l ready1 vdd vdd 0 sg13g2_dfrbp_1
cwire_l phi_l 0 9f

* Load the input and tap switches
xload_a signal phi_a signal 0 sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xload_ab signal phi_ab signal vdd sg13_lv_pmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
xload_c2 signal phi_c2 signal 0 sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xload_c2b signal phi_c2b signal vdd sg13_lv_pmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
cwire_a phi_a 0 5f
cwire_ab phi_ab 0 5f
cwire_c2 phi_c2 0 5f
cwire_c2b phi_c2b 0 5f

* Load the plate switches, two a phase
xload_c1p common phi_c1 common 0 sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
xload_c1n common phi_c1 common 0 sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
xload_c1bp common phi_c1b common vdd sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xload_c1bn common phi_c1b common vdd sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
cwire_c1 phi_c1 0 5f
cwire_c1b phi_c1b 0 5f

* Load the equalizing switch
xload_e amp phi_e amp 0 sg13_lv_nmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
xload_eb amp phi_eb amp vdd sg13_lv_pmos w=4u l=0.13u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
cwire_e phi_e 0 5f
cwire_eb phi_eb 0 5f

* Replica switches for the turn-on levels
* Each replica has the size and terminal level of a core switch. Its gate level is the one
* where it passes 0.1 uA times W/L at 50 mV across it (constant-current threshold), so the
* level holds the corner's |Vth| of sg13_lv with the body effect of that terminal level.
* The NMOS input halves are taken at 0.65 V and the PMOS halves at 1.0 V, the ends of the
* vin range where each conducts first.
vsweep sweep 0 0
vn_in_s n_in_s 0 0.65
vn_in_d n_in_d 0 0.70
xrep_n_in n_in_d sweep n_in_s 0 sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
vp_in_s p_in_s 0 1.0
vp_in_d p_in_d 0 0.95
xrep_p_in p_in_d sweep p_in_s vdd sg13_lv_pmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
vn_cm_s n_cm_s 0 {vdd * 13 / 18}
vn_cm_d n_cm_d 0 {vdd * 13 / 18 + 0.05}
xrep_n_cm n_cm_d sweep n_cm_s 0 sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
vp_cm_s p_cm_s 0 {vdd * 13 / 18}
vp_cm_d p_cm_d 0 {vdd * 13 / 18 - 0.05}
xrep_p_cm p_cm_d sweep p_cm_s vdd sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u

.control
option num_threads=1

* Find the turn-on levels
dc vsweep 0 2 1m
let i_n_in = -i(vn_in_d)
let i_p_in = i(vp_in_d)
let i_n_cm = -i(vn_cm_d)
let i_p_cm = i(vp_cm_d)
meas dc level_n_in when i_n_in=0.769u rise=1
meas dc level_p_in when i_p_in=1.538u fall=1
meas dc level_n_cm when i_n_cm=0.385u rise=1
meas dc level_p_cm when i_p_cm=0.769u fall=1
let vdd_level = v(vdd)[0]
let vthn_in = level_n_in - 0.65
let vthp_in = 1.0 - level_p_in
let vthn_cm = level_n_cm - vdd_level * 13 / 18
let vthp_cm = vdd_level * 13 / 18 - level_p_cm
print vthn_in vthp_in vthn_cm vthp_cm

* Keep the levels inside the swing, NMOS at 0.9 vdd at most and PMOS at 0.1 vdd at least
* A clamped level shortens the measured non-overlap and the plate margin, so the clamp is on
* the safe side. It acts where that half never conducts (the NMOS halves at ss_cold).
let edge_n = level_n_in
if edge_n gt 0.9 * vdd_level
  let edge_n = 0.9 * vdd_level
end
let edge_p = level_p_in
if edge_p lt 0.1 * vdd_level
  let edge_p = 0.1 * vdd_level
end
let plate_n = level_n_cm
if plate_n gt 0.9 * vdd_level
  let plate_n = 0.9 * vdd_level
end
let plate_p = level_p_cm
if plate_p lt 0.1 * vdd_level
  let plate_p = 0.1 * vdd_level
end
print edge_n edge_p plate_n plate_p
set supply = "$&vdd_level"
set edge_n = "$&edge_n"
set edge_p = "$&edge_p"
set plate_n = "$&plate_n"
set plate_p = "$&plate_p"

* Run three clock cycles
save v(phi_l) v(phi_a) v(phi_ab) v(phi_c2) v(phi_c2b) v(phi_c1) v(phi_c1b) v(phi_e)
tran $&tmax 110n 0 $&tmax

* Measure the store edge at 60 ns: phi_a opens before phi_c2 closes
meas tran a_open_n when v(phi_a)=$edge_n fall=1 td=55n
meas tran c2_close_n when v(phi_c2)=$edge_n rise=1 td=55n
meas tran ab_open_p when v(phi_ab)=$edge_p rise=1 td=55n
meas tran c2b_close_p when v(phi_c2b)=$edge_p fall=1 td=55n

* Measure the amplify edge at 85 ns: phi_c2 opens before phi_a closes
meas tran c2_open_n when v(phi_c2)=$edge_n fall=1 td=80n
meas tran a_close_n when v(phi_a)=$edge_n rise=1 td=80n
meas tran c2b_open_p when v(phi_c2b)=$edge_p rise=1 td=80n
meas tran ab_close_p when v(phi_ab)=$edge_p fall=1 td=80n

let store_n_ns = (c2_close_n - a_open_n) * 1e9
let store_p_ns = (c2b_close_p - ab_open_p) * 1e9
let amplify_n_ns = (a_close_n - c2_open_n) * 1e9
let amplify_p_ns = (ab_close_p - c2b_open_p) * 1e9
let gaps = vector(4)
let gaps[0] = store_n_ns
let gaps[1] = store_p_ns
let gaps[2] = amplify_n_ns
let gaps[3] = amplify_p_ns
let nonoverlap_ns = vecmin(gaps)
print store_n_ns store_p_ns amplify_n_ns amplify_p_ns
print nonoverlap_ns

* Measure the equalizing pulse at mid-rail
let half = $supply / 2
meas tran e_rise when v(phi_e)=$&half rise=1 td=55n
meas tran e_fall when v(phi_e)=$&half fall=1 td=55n
let phi_e_ns = (e_fall - e_rise) * 1e9
print phi_e_ns

* Measure phi_l falling to the later plate half turning off
meas tran l_fall when v(phi_l)=$&half fall=1 td=80n
meas tran c1_open_n when v(phi_c1)=$plate_n fall=1 td=80n
meas tran c1_open_p when v(phi_c1b)=$plate_p rise=1 td=80n
let plate_open = vector(2)
let plate_open[0] = c1_open_n
let plate_open[1] = c1_open_p
let c1_after_l_ns = (vecmax(plate_open) - l_fall) * 1e9
print c1_after_l_ns
* Report this ngspice process's own CPU time
shell awk -f $ROOT/benches/cpu_time.awk
.endc
.end
