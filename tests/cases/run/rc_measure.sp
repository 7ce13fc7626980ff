* rc testbench whose measure never triggers
vin in 0 pwl(0 0 1n 1 10n 1)
r1 in out 1k
c1 out 0 1p
.control
tran 10p 5n
meas tran late when v(out)=5
write out.raw v(out)
.endc
.end
