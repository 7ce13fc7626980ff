meta {sessions 1}
record {quantity capacitance value NaN unit F run case}
