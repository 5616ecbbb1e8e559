* The cells of bench string_dc
* midlos_string
