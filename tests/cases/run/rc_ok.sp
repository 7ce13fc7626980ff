* rc testbench for the run stage
vin in 0 pwl(0 0 1n 1 10n 1)
r1 in out 1k
c1 out 0 1p
.control
set appendwrite
save v(in) v(out)
tran 10p 5n
write out.raw v(in) v(out)
.endc
.end
