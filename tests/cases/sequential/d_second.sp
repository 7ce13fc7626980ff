* second simulation of dfrtp_1 D: clock low and clear released by dc sources, no preamble
.lib "@MODELS@" @SECTION@
.include "@NETLIST@"
.temp @TEMP@
.option method=gear reltol=1e-4 abstol=1e-13 vntol=1e-7 chgtol=1e-18

@SUPPLIES@
vclk CLK 0 dc 0
vreset RESET_B 0 dc @VDD@
vd D 0 pwl(0 0 @RISE_START@ 0 @RISE_END@ @VDD@ @FALL_START@ @VDD@ @FALL_END@ 0)
xdut @PORTS@ @SUBCKT@
cload Q 0 @LOAD@

.control
tran 1e-12 @STOP@ 0 @STEP@
meas tran charge_rise integ i(vd) from=@RISE_START@ to=@RISE_END@
meas tran charge_fall integ i(vd) from=@FALL_START@ to=@FALL_END@
.endc
.end
