* twinpin history check of @CELL@, @NAME@, @CORNER@
.lib "@MODELS@" @SECTION@
.include "@NETLIST@"
.temp @TEMP@
.option method=gear reltol=1e-4 abstol=1e-13 vntol=1e-7 chgtol=1e-18

@SUPPLIES@
vclock @CLOCK@ 0 @CLOCK_PWL@
vdata @DATA@ 0 @DATA_PWL@
vclear @CLEAR@ 0 @CLEAR_PWL@
xdut @PORTS@ @SUBCKT@
cload @OUTPUT@ 0 @LOAD@

.control
set appendwrite
save v(@OUTPUT@)

* one transient a trial, the clear's waveform the only difference; each writes one plot
@TRIALS@
.endc
.end
