/* two cells of a made-up library, in nW */
library ("tiny_tt") {

    time_unit : "1ns";
    voltage_map ("VPWR", 2.0000000000);
    voltage_map ("VGND", 0.0000000000);
    cell ("tiny_inv") {
        leakage_power () {
            value : 0.0300000000;
            when : "A";
        }
        leakage_power () {
            value : 0.0100000000;
            when : "!A";
        }
        area : 3.75;
        cell_leakage_power : 0.0200000000;
        pin ("A") {
            direction : "input";
            capacitance : 0.0020;
        }
        pin ("Y") {
            direction : "output";
            function : "(!A)";
            timing () {
                related_pin : "A";
                cell_rise ("del_1_7_7") {
                    values ("0.1, 0.2", \
                        "0.3, 0.4");
                }
            }
        }
    }
    cell ("tiny_dff") {
        area : 20.0;
        cell_leakage_power : 0.5000000000;
    }
}
