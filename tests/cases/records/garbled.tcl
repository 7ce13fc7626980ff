meta {sessions 1}
record {quantity capacitance value 1e-15 unit F run case
