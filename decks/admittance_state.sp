* twinpin storage state for the admittance nodesets, @CELL@, @CORNER@
.lib "@MODELS@" @SECTION@
.include "@NETLIST@"
.temp @TEMP@
.option method=gear reltol=1e-4 abstol=1e-13 vntol=1e-7

@SUPPLIES@

* one instance a stored bit and clock level; the inputs end at the same levels in every
* instance, so only the nodes that hold the stored bit differ between them
@INSTANCES@

.control
tran @STEP@ @STOP@
write @RAW@
.endc
.end
