rc low-pass, transient and small signal in one file
* run here with: ngspice -b rc_append.sp
v1 in 0 pwl(0 0 0.2n 0 0.3n 1.8) ac 1
r1 in out 2k
c1 out 0 0.25p
.control
set numdgt=15
tran 0.2n 1n
write rc_append.raw v(out) i(v1)
print v(out) i(v1) > rc_append_tran.print
ac dec 2 1e7 1e9
set appendwrite
write rc_append.raw v(out)
print v(out) > rc_append_ac.print
.endc
.end
