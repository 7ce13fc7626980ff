meta {sessions 1 transients 4 seconds 0.0}
record {kind switching method output side {} pin A output Y edge rise slew 1.22474e-10 quantity capacitance window ramp value 2.2e-15 unit F run hand}
record {kind switching method output side {} pin A output Y edge rise slew 5.31329e-11 quantity capacitance window ramp value 2.1e-15 unit F run hand}
record {kind held method source side {} pin A output Y edge rise slew 1.22474e-10 quantity capacitance window ramp value 1.9e-15 unit F run hand}
record {kind switching method output side {} pin A output Y edge rise slew 1.22474e-10 quantity capacitance window settled value 2.4e-15 unit F run hand}
record {kind held method source side {} pin A output Y edge rise slew 1.22474e-10 quantity capacitance window settled value 2.0e-15 unit F run hand}
record {kind switching method output side {} pin A output Y edge fall slew 1.22474e-10 quantity capacitance window ramp value 2.0e-15 unit F run hand}
record {kind switching method output side {} pin A output Y edge fall slew 5.31329e-11 quantity capacitance window ramp value 1.9e-15 unit F run hand}
record {kind held method source side {} pin A output Y edge fall slew 1.22474e-10 quantity capacitance window ramp value 1.8e-15 unit F run hand}
record {kind switching method output side {} pin A output Y edge fall slew 1.22474e-10 quantity capacitance window settled value 2.3e-15 unit F run hand}
record {kind held method source side {} pin A output Y edge fall slew 1.22474e-10 quantity capacitance window settled value 1.9e-15 unit F run hand}
record {kind switching method output side {} pin A output Y edge rise slew 1.22474e-10 quantity capacitance window delay value 2.2e-15 unit F run hand index 0}
record {kind switching method output side {} pin A output Y edge fall slew 1.22474e-10 quantity capacitance window delay value 2.0e-15 unit F run hand index 1}
record {kind switching method output side {} pin A output Y edge rise slew 1.22474e-10 quantity capacitance window slew value 2.2e-15 unit F run hand index 0}
record {kind switching method output side {} pin A output Y edge fall slew 1.22474e-10 quantity capacitance window slew value 2.0e-15 unit F run hand index 1}
