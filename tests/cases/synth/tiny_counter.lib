/* functions and areas only, a library that abc -liberty can map onto */
library (tiny_counter) {
    delay_model : table_lookup ;
    time_unit : "1ns" ;
    voltage_unit : "1V" ;
    current_unit : "1mA" ;
    capacitive_load_unit (1, pf) ;
    cell (tiny_inv) {
        area : 1 ;
        pin (A) {
            direction : input ;
            capacitance : 0.002 ;
        }
        pin (Y) {
            direction : output ;
            function : "!A" ;
        }
    }
    cell (tiny_buf) {
        area : 2 ;
        pin (A) {
            direction : input ;
            capacitance : 0.002 ;
        }
        pin (X) {
            direction : output ;
            function : "A" ;
        }
    }
    cell (tiny_nand2) {
        area : 2 ;
        pin (A) {
            direction : input ;
            capacitance : 0.002 ;
        }
        pin (B) {
            direction : input ;
            capacitance : 0.002 ;
        }
        pin (Y) {
            direction : output ;
            function : "!(A&B)" ;
        }
    }
    cell (tiny_einvp) {
        area : 3 ;
        pin (A) {
            direction : input ;
            capacitance : 0.002 ;
        }
        pin (TE) {
            direction : input ;
            capacitance : 0.002 ;
        }
        pin (Z) {
            direction : output ;
            function : "(!A)" ;
            three_state : "(TE')" ;
        }
    }
    cell (tiny_dfrtp) {
        area : 10 ;
        ff (IQ, IQ_N) {
            clear : "!RESET_B" ;
            clocked_on : "CLK" ;
            next_state : "D" ;
        }
        pin (CLK) {
            direction : input ;
            clock : true ;
            capacitance : 0.002 ;
        }
        pin (D) {
            direction : input ;
            capacitance : 0.002 ;
        }
        pin (RESET_B) {
            direction : input ;
            capacitance : 0.002 ;
        }
        pin (Q) {
            direction : output ;
            function : "IQ" ;
        }
    }
}
