* midlos core
.include midlos_preamp.spice
.include midlos_latch.spice

.subckt midlos_core vdd vss vin tap ibias vcml phi_l phi_a phi_ab phi_c2 phi_c2b phi_c1 phi_c1b phi_e phi_eb outp outn

XPRE vdd vss vin tap ibias vcml phi_a phi_ab phi_c2 phi_c2b phi_c1 phi_c1b phi_e phi_eb lp ln midlos_preamp
XLAT vdd vss phi_l lp ln outp outn midlos_latch
.ends midlos_core
