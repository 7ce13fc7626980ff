meta {sessions 1 transients 4}
record {quantity capacitance pin Z kind driver_off method driver_off side {A 0 TE 0} edge rise window ramp slew 1.22474e-10 value 1.5e-15 unit F run case index 0}
record {quantity capacitance pin Z kind driver_off method driver_off side {A 0 TE 0} edge fall window ramp slew 1.22474e-10 value 1.3e-15 unit F run case index 1}
record {quantity capacitance pin Z kind driver_off method driver_off side {A 1 TE 0} edge rise window ramp slew 1.22474e-10 value 1.2e-15 unit F run case index 2}
record {quantity capacitance pin Z kind driver_off method driver_off side {A 1 TE 0} edge fall window ramp slew 1.22474e-10 value 1.4e-15 unit F run case index 3}
record {quantity capacitance pin Z kind driver_off method driver_off side {A 1 TE 0} edge fall window ramp slew 1e-11 value 9e-16 unit F run case index 4}
