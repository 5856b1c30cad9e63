library ("map_fa_maj3") {
    delay_model : "table_lookup";
    time_unit : "1ns";
    voltage_unit : "1V";
    current_unit : "1mA";
    capacitive_load_unit (1.0, "pf");
    cell ("sky130_fd_sc_hd__fa_1") {
        area : 20.0192;
        pin ("A") {
            direction : "input";
        }
        pin ("B") {
            direction : "input";
        }
        pin ("CIN") {
            direction : "input";
        }
        pin ("COUT") {
            direction : "output";
            function : "(A&B) | (A&CIN) | (B&CIN)";
        }
        pin ("SUM") {
            direction : "output";
            function : "(!A&!B&CIN) | (!A&B&!CIN) | (A&!B&!CIN) | (A&B&CIN)";
        }
    }
    cell ("sky130_fd_sc_hd__maj3_1") {
        area : 10.0096;
        pin ("A") {
            direction : "input";
        }
        pin ("B") {
            direction : "input";
        }
        pin ("C") {
            direction : "input";
        }
        pin ("X") {
            direction : "output";
            function : "(A&B) | (A&C) | (B&C)";
        }
    }
}
