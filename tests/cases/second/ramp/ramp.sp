two ideal ramps of a 1.5 ns hdll table slew (1.875 ns rail to rail at derate 0.75), rise then fall
* run here with: ngspice -b ramp.sp (writes capacitance.raw, the name a capacitance run writes)
va a 0 pwl(0 0 0.1n 0 1.975n 1.8)
c1 a 0 10f
.control
set appendwrite
tran 10p 3n
write capacitance.raw v(a)
alter @va[pwl] = [ 0 1.8 0.1n 1.8 1.975n 0 3n 0 ]
tran 10p 3n
write capacitance.raw v(a)
.endc
.end
