library (case) {
    cell ("inv") {
        pin ("A") { direction : input ; }
        pin ("Y") {
            direction : output ;
            function : "(!A)" ;
            timing () { related_pin : "A" ; timing_sense : negative_unate ; }
        }
    }
    cell ("einvp_bare") {
        pin ("A") { direction : input ; }
        pin ("TE") { direction : input ; }
        pin ("Z") {
            direction : output ;
            function : "(!A)" ;
            three_state : "(TE')" ;
            timing () { related_pin : "A" ; timing_sense : negative_unate ; }
        }
    }
    cell ("einvp_loaded") {
        pin ("A") { direction : input ; }
        pin ("TE") { direction : input ; }
        pin ("Z") {
            direction : output ;
            function : "(!A)" ;
            three_state : "(TE')" ;
            capacitance : 0.0015 ;
            timing () { related_pin : "A" ; timing_sense : negative_unate ; }
        }
    }
    cell ("flop") {
        ff ("IQ", "IQN") { clocked_on : "CLK" ; next_state : "D" ; }
        pin ("D") { direction : input ; }
        pin ("CLK") { direction : input ; clock : true ; }
        pin ("Q") { direction : output ; function : "IQ" ; }
    }
    cell ("untimed") {
        pin ("A") { direction : input ; }
        pin ("Y") { direction : output ; function : "(!A)" ; }
    }
}
