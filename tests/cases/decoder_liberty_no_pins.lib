library (small) {
    capacitive_load_unit(1.0000000000, "pf");
    cell ("cell_c") {
        area : 1.0;
        pin ("A") {
            capacitance : 0.0025000000;
            direction : "input";
            fall_capacitance : 0.0020000000;
        }
        pin ("B") {
            direction : "input";
            capacitance : 0.0040000000;
        }
        pin ("Y") {
            direction : "output";
            function : "(A&B)";
            timing () {
                related_pin : "A";
                cell_rise ("scalar") {
                    values("0.1");
                }
            }
        }
    }
    cell ("cell_b") {
        pin ("A") {
            capacitance : 0.0990000000;
            direction : "input";
        }
    }
}
