* The cells of bench delay
* midlos_core, extracted by Magic
* midlos_string
* midlos_phase
.subckt midlos_core vdd vss
.ends
