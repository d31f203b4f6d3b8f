library ("tiny_tt_025C_1v50") {
    /* two cells of the hd library, cut down, with a unit and supply unlike the kit's */
    time_unit : "1ns";
    voltage_unit : "1V";
    leakage_power_unit : "1pW";
    default_cell_leakage_power : 99.0;
    nom_voltage : 1.5000000000;
    operating_conditions ("tiny_tt_025C_1v50") {
        voltage : 1.5000000000;
        temperature : 25.000000000;
    }
    cell ("sky130_fd_sc_hd__inv_1") {
        leakage_power () {
            value : 450.0;
            when : "A";
        }
        leakage_power () {
            value : 150.0;
            when : "!A";
        }
        area : 3.7536000000;
        cell_leakage_power : 300.0;
        pin ("A") {
            capacitance : 0.0023;
            direction : "input";
        }
        pin ("Y") {
            direction : "output";
            function : "(!A)";
        }
    }
    cell ("sky130_fd_sc_hd__dfrtp_1") {
        ff ("IQ","IQ_N") {
            clear : "(!RESET_B)";
            clocked_on : "(CLK)";
            next_state : "(D)";
        }
        cell_leakage_power : 1.5e3;
        pin ("Q") {
            direction : "output";
        }
    }
    cell ("sky130_fd_sc_hd__conb_1") {
        area : 3.7536000000;
        pin ("HI") {
            direction : "output";
        }
    }
}
