* rc testbench that writes a vector that does not exist
vin in 0 pwl(0 0 1n 1 10n 1)
r1 in out 1k
c1 out 0 1p
.control
tran 10p 5n
write out.raw v(nowhere)
.endc
.end
