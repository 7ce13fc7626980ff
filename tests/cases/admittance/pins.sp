* admittance raw case: vpin_0 drives 2 fF in series with 50 kohm || 3 fF, vpin_1 an open node
* run here with: ngspice -b pins.sp (writes pins.raw, one AC plot laid out as the admittance deck writes it)
vpin_0 s0_a 0 dc 0 ac 1
c0 s0_a s0_b 2f
r0 s0_b 0 50k
c1 s0_b 0 3f
vpin_1 s1_a 0 dc 0 ac 1

.control
ac dec 10 1e6 1e11
write pins.raw i(vpin_0) i(vpin_1)
.endc
.end
