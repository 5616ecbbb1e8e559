* The cells of bench phase
* midlos_phase
