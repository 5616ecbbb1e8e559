* The cells of bench startup
* midlos_core, extracted by Magic
* midlos_phase
