library ("lib") {
    cell ("lib__inv") {
        pg_pin ("VPWR") {
            pg_type : "primary_power";
        }
        pin ("A") {
            capacitance : 0.0023;
            direction : "input";
        }
        pin ("Y") {
            direction : "output";
            function : "(!A)";
            timing () {
                related_pin : "A";
            }
        }
    }
    cell ("lib__nand2") {
        pin ("A") {
            direction : "input";
        }
        pin ("B") {
            direction : "input";
        }
        pin ("Y") {
            direction : "output";
        }
    }
    cell ("lib__dff") {
        ff ("IQ", "IQ_N") {
            next_state : "D";
        }
        pin ("CLK") {
            direction : "input";
            clock : "true";
        }
        pin ("D") {
            direction : "input";
        }
        pin ("Q") {
            direction : "output";
        }
    }
    cell ("lib__tie") {
        pin ("HI") {
            direction : "output";
        }
        pin ("LO") {
            direction : "output";
        }
    }
}
