/* ---------------------------------------------------------------------------
 * map_cells.lib: pins and functions of the five mapping cells
 * ---------------------------------------------------------------------------
 * Hand-written for tests/test_mapping.py. It holds no timing, since Yosys maps
 * and proves from pins and functions alone.
 */

library ("map_cells") {
    delay_model     : "table_lookup";
    time_unit       : "1ns";
    voltage_unit    : "1V";
    current_unit    : "1mA";
    capacitive_load_unit (1, "pf");
    nom_voltage     : 1.8;
    nom_temperature : 25.0;
    nom_process     : 1.0;

    cell ("sky130_fd_sc_hd__a21oi_2") {
        area : 4.0;
        pin ("A1") { direction : "input"; }
        pin ("A2") { direction : "input"; }
        pin ("B1") { direction : "input"; }
        pin ("Y") {
            direction : "output";
            function  : "!((A1&A2) | B1)";
        }
    }

    cell ("sky130_fd_sc_hd__buf_8") {
        area : 6.0;
        pin ("A") { direction : "input"; }
        pin ("X") {
            direction : "output";
            function  : "A";
        }
    }

    cell ("sky130_fd_sc_hd__inv_1") {
        area : 2.0;
        pin ("A") { direction : "input"; }
        pin ("Y") {
            direction : "output";
            function  : "!A";
        }
    }

    cell ("sky130_fd_sc_hd__mux2_4") {
        area : 8.0;
        pin ("A0") { direction : "input"; }
        pin ("A1") { direction : "input"; }
        pin ("S")  { direction : "input"; }
        pin ("X") {
            direction : "output";
            function  : "(A0&!S) | (A1&S)";
        }
    }

    cell ("sky130_fd_sc_hd__nor3_1") {
        area : 3.0;
        pin ("A") { direction : "input"; }
        pin ("B") { direction : "input"; }
        pin ("C") { direction : "input"; }
        pin ("Y") {
            direction : "output";
            function  : "!(A | B | C)";
        }
    }
}
