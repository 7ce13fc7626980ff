rc low-pass, transient and small signal in one ascii file
* the circuit and analyses match rc_append.sp, so both files hold the same values
* run here with: ngspice -b rc_ascii.sp
v1 in 0 pwl(0 0 0.2n 0 0.3n 1.8) ac 1
r1 in out 2k
c1 out 0 0.25p
.control
set filetype=ascii
tran 0.2n 1n
write rc_ascii.raw v(out) i(v1)
ac dec 2 1e7 1e9
set appendwrite
write rc_ascii.raw v(out)
.endc
.end
