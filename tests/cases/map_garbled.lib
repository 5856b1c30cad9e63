library ("map_garbled") {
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
    cell ("sky130_fd_sc_hd__nor3_4") {
        area : 21.27;
        pin ("A") {
            direction : "input";
            capacitance : 0.0088;
        }
        pin ("B") {
            direction : "input";
            capacitance : 0.0089;
        }
        pin ("C") {
            direction : "input";
            capacitance : 0.0086;
        }
        pin ("Y") {
            direction : "output";
            function : "(!A&!B&&!C";
        }
    }
}
