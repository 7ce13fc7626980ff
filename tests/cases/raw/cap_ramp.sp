ideal 10 fF capacitor on a 0 to 1.8 V ramp
* run here with: ngspice -b cap_ramp.sp
v1 top 0 pwl(0 0 0.1n 0 0.6n 1.8)
c1 top 0 10f
.control
tran 20p 1n
write cap_ramp.raw v(top) i(v1)
.endc
.end
