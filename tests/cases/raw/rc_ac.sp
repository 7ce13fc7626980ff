rc low-pass, small signal
* run here with: ngspice -b rc_ac.sp
v1 in 0 dc 0 ac 1
r1 in out 1k
c1 out 0 0.5p
.control
set numdgt=15
ac dec 4 1e6 1e10
write rc_ac.raw v(in) v(out)
print v(out) > rc_ac.print
.endc
.end
