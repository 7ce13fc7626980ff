* constant-current charge of a three-state output with its driver off, for tristate.test
.lib "@MODELS@" @SECTION@
.include "@NETLIST@"
.temp @TEMP@
.option method=gear reltol=1e-4 abstol=1e-13 vntol=1e-7 chgtol=1e-18

@SUPPLIES@
vside_A A 0 dc @A@
vside_TE TE 0 dc @TE@
xdut @PORTS@ @SUBCKT@

* the output is clamped at its start level until t0, then charged by a constant current
vstart start 0 dc @START@
vcontrol control 0 pwl(0 1 @T0@ 1 @T0_END@ 0 1 0)
sclamp Z start control 0 clamp
.model clamp sw vt=0.5 vh=0.1 ron=1 roff=1e15
ipin 0 Z pwl(0 0 @T0@ 0 @T0_END@ @CURRENT@ 1 @CURRENT@)

.control
tran 1e-13 @STOP@ 0 @STEP@
meas tran far when v(Z)=@FAR@ @EDGE@=1
echo "far_time $&far" > far.txt
.endc
.end
