rc low-pass, transient
* run here with: ngspice -b rc_tran.sp
v1 in 0 pwl(0 0 0.2n 0 0.3n 1.8)
r1 in out 1k
c1 out 0 0.5p
.control
set numdgt=15
tran 0.1n 2n
write rc_tran.raw v(in) v(out) i(v1)
print v(in) v(out) i(v1) > rc_tran.print
.endc
.end
