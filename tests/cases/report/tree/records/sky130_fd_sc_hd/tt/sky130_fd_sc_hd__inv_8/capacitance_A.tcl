meta {sessions 1 transients 4 seconds 0.0}
record {kind switching method output side {} pin A output Y edge rise slew 1.22474e-10 quantity capacitance window ramp value 1.60e-14 unit F run hand}
record {kind switching method output side {} pin A output Y edge rise slew 5.31329e-11 quantity capacitance window ramp value 1.55e-14 unit F run hand}
record {kind held method source side {} pin A output Y edge rise slew 1.22474e-10 quantity capacitance window ramp value 1.39e-14 unit F run hand}
record {kind switching method output side {} pin A output Y edge rise slew 1.22474e-10 quantity capacitance window settled value 1.70e-14 unit F run hand}
record {kind held method source side {} pin A output Y edge rise slew 1.22474e-10 quantity capacitance window settled value 1.45e-14 unit F run hand}
record {kind switching method output side {} pin A output Y edge fall slew 1.22474e-10 quantity capacitance window ramp value 1.50e-14 unit F run hand}
record {kind switching method output side {} pin A output Y edge fall slew 5.31329e-11 quantity capacitance window ramp value 1.48e-14 unit F run hand}
record {kind held method source side {} pin A output Y edge fall slew 1.22474e-10 quantity capacitance window ramp value 1.34e-14 unit F run hand}
record {kind switching method output side {} pin A output Y edge fall slew 1.22474e-10 quantity capacitance window settled value 1.62e-14 unit F run hand}
record {kind held method source side {} pin A output Y edge fall slew 1.22474e-10 quantity capacitance window settled value 1.40e-14 unit F run hand}
record {kind switching method output side {} pin A output Y edge rise slew 1.22474e-10 quantity capacitance window delay value 1.60e-14 unit F run hand index 0}
record {kind switching method output side {} pin A output Y edge fall slew 1.22474e-10 quantity capacitance window delay value 1.50e-14 unit F run hand index 1}
record {kind switching method output side {} pin A output Y edge rise slew 1.22474e-10 quantity capacitance window slew value 1.60e-14 unit F run hand index 0}
record {kind switching method output side {} pin A output Y edge fall slew 1.22474e-10 quantity capacitance window slew value 1.50e-14 unit F run hand index 1}
