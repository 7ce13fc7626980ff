meta {sessions 1}
record {quantity capacitance method constant_current edge rise value 1.62e-14 unit F current 2e-06 slew 1.22474e-10 load 2.27538e-14 run hand}
