* rc testbench that runs for many seconds, to be stopped
vin in 0 sin(0 1 1g)
r1 in out 1k
c1 out 0 1p
.control
tran 1p 100u
.endc
.end
