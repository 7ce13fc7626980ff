* rc testbench with an unknown model, so ngspice reports an error
vin in 0 pwl(0 0 1n 1 10n 1)
r1 in out 1k
x1 out 0 nosuchcell
.control
tran 10p 5n
write out.raw v(out)
.endc
.end
