/* ============================================================================
   garbled_line.lib   header with a broken attribute line
   ============================================================================ */
library ("garbled") {
    time_unit : "1ns";
    voltage_unit "1V";
    current_unit : "1mA";
}
