* midlos slicer
.include midlos_core.spice
.include midlos_string.spice
.include midlos_phase.spice
.include midlos_bias.spice
.include midlos_out.spice

.subckt midlos_slicer vdd vss vin refh refl clk en nocal code0 code1 code2 code3 code4 sd rdy

* Threshold and bias
xstring vdd vss refh refl en code0 code1 code2 code3 code4 tap midlos_string
xbias vdd vss en ibias vcml rdy midlos_bias

* Phases
xphase vdd vss clk en nocal phi_l phi_lb phi_a phi_ab phi_c2 phi_c2b phi_c1 phi_c1b phi_e phi_eb midlos_phase

* Core
xcore vdd vss vin tap ibias vcml phi_l phi_a phi_ab phi_c2 phi_c2b phi_c1 phi_c1b phi_e phi_eb outp outn midlos_core

* Output latch
xout vdd vss outp outn phi_l en rdy sd midlos_out

* Wire estimates between blocks
* The tap and vcml routes run about 60 um from the string and bias to the core.
cw_tap tap vss 8f
cw_ibias ibias vss 6f
cw_vcml vcml vss 8f
cw_phi_l phi_l vss 6f
cw_phi_a phi_a vss 5f
cw_phi_ab phi_ab vss 5f
cw_phi_c2 phi_c2 vss 5f
cw_phi_c2b phi_c2b vss 5f
cw_phi_c1 phi_c1 vss 5f
cw_phi_c1b phi_c1b vss 5f
cw_phi_e phi_e vss 5f
cw_phi_eb phi_eb vss 5f
cw_outp outp vss 3f
cw_outn outn vss 3f
cw_rdy rdy vss 4f
.ends midlos_slicer
