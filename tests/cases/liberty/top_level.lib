/* stray attribute ahead of the library */
delay_model : "table_lookup";
library ("twinpin_bad") {
    time_unit : "1ns";
}
