meta {sessions 1}
record {quantity capacitance unit F run case}
