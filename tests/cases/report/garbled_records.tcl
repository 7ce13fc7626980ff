meta {sessions 1 transients 4 seconds 0.0}
record {kind switching method output side {} pin A output Y edge rise slew 1.22474e-10 quantity capacitance window ramp value 1.60e-14 unit F run hand}
record {kind switching method output side {} pin A output Y edge rise slew 5.31329e-11 quantity capacitance window ramp value 1.55e-14 unit F run hand}
record {kind switching method output side {} pin A edge fall value
