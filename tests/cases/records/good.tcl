meta {sessions 1 transients 1 seconds 0.5}
record {quantity capacitance value 1e-15 unit F run case}
