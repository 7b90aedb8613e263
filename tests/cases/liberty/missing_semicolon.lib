/* Library with a simple attribute lacking its semicolon */
library ("missing") {
    time_unit : "1ns"
    voltage_unit : "1V";
}
