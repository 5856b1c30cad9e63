library ("map_inv_only") {
    delay_model : "table_lookup";
    time_unit : "1ns";
    voltage_unit : "1V";
    current_unit : "1mA";
    capacitive_load_unit (1.0, "pf");
    cell ("sky130_fd_sc_hd__clkinv_8") {
        area : 13.76;
        pin ("A") {
            direction : "input";
            capacitance : 0.0139;
        }
        pin ("Y") {
            direction : "output";
            function : "(!A)";
        }
    }
}
