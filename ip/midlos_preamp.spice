* midlos preamplifier

.subckt midlos_preamp vdd vss vin tap ibias vcml phi_a phi_ab phi_c2 phi_c2b phi_c1 phi_c1b phi_e phi_eb lp ln

* Select the positive input
XMAN vin phi_a gate_p vss sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMAP vin phi_ab gate_p vdd sg13_lv_pmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u ; 7.4 kOhm at 0.70 V ss_cold, where the NMOS half is off
XMCN tap phi_c2 gate_p vss sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMCP tap phi_c2b gate_p vdd sg13_lv_pmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u

* Tie the negative input to the tap
XMRN tap vdd gate_n vss sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u ; always on, same size as the positive side
XMRP tap vss gate_n vdd sg13_lv_pmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u

* Couple vin to the negative input as the input switch couples it to the positive one
* A vin step late in the store then reaches both gates alike and is not stored.
XMAND vin vss gate_n vss sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u ; off copy of XMAN, drawn beside XMRN as XMAN is beside XMCN
XMAPD vin vdd gate_n vdd sg13_lv_pmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u ; off copy of XMAP

* Mirror the bias 1:4
XMD ibias ibias vss vss sg13_lv_nmos w=10u l=2u ng=2 as=2.65p ad=2.65p ps=16.06u pd=16.06u ; 0.58 uA/um, gm/ID 18 at tt, and L 2 um keeps the power-down leakage at ff_hot low
XMT1 tail ibias vss vss sg13_lv_nmos w=10u l=2u ng=2 as=2.65p ad=2.65p ps=16.06u pd=16.06u
XMT2 tail ibias vss vss sg13_lv_nmos w=10u l=2u ng=2 as=2.65p ad=2.65p ps=16.06u pd=16.06u
XMT3 tail ibias vss vss sg13_lv_nmos w=10u l=2u ng=2 as=2.65p ad=2.65p ps=16.06u pd=16.06u
XMT4 tail ibias vss vss sg13_lv_nmos w=10u l=2u ng=2 as=2.65p ad=2.65p ps=16.06u pd=16.06u

* Amplify with the input pair
XM1A amp_n gate_p tail vss sg13_lv_nmos w=5u l=0.5u ng=2 as=1.325p ad=1.325p ps=8.56u pd=8.56u ; 1.1 uA/um, gm/ID 21 at tt
XM1B amp_n gate_p tail vss sg13_lv_nmos w=5u l=0.5u ng=2 as=1.325p ad=1.325p ps=8.56u pd=8.56u
XM2A amp_p gate_n tail vss sg13_lv_nmos w=5u l=0.5u ng=2 as=1.325p ad=1.325p ps=8.56u pd=8.56u
XM2B amp_p gate_n tail vss sg13_lv_nmos w=5u l=0.5u ng=2 as=1.325p ad=1.325p ps=8.56u pd=8.56u

* Load with rppd
XR1A vdd load_n vss rppd w=1u l=64u ; two 16.3 kOhm halves at res_typ
XR1B load_n amp_n vss rppd w=1u l=64u
XR2A vdd load_p vss rppd w=1u l=64u
XR2B load_p amp_p vss rppd w=1u l=64u

* Equalize the outputs
XMEN amp_p phi_e amp_n vss sg13_lv_nmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMEP amp_p phi_eb amp_n vdd sg13_lv_pmos w=4u l=0.13u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u ; 3 kOhm at 0.72 V ss_cold, takes 0.56 V to 3 mV within the 3 ns pulse

* Store the output offset
XC1A lp amp_p cap_cmim w=5.72u l=5.72u ; 50 fF units, two a side for the common centroid
XC1B lp amp_p cap_cmim w=5.72u l=5.72u
XC2A ln amp_n cap_cmim w=5.72u l=5.72u
XC2B ln amp_n cap_cmim w=5.72u l=5.72u

* Hold the plates at vcml
XMPN lp phi_c1 vcml vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XMPP lp phi_c1b vcml vdd sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u ; 7 kOhm at 0.78 V ss_cold, small for low charge injection
XMNN ln phi_c1 vcml vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XMNP ln phi_c1b vcml vdd sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
.ends midlos_preamp
