# Table I without the conductance of the port 2 shunt
dict create \
    single {Rdc 2.2397 Ldc 1.3968e-9 Rs1 29470 Ls1 1e-6 M1 14.857e-9} \
    double {Rdc 2.0027 Ldc 1.5113e-9 Rs1 42427 Ls1 1e-6 M1 14.140e-9 Rs2 2080.3 Ls2 1e-6 M2 12.328e-9} \
    shunt {Cox1 35.781e-15 Csub1 191.59e-15 Gsub1 6.647e-3 Cox2 30.999e-15 Csub2 132.36e-15}
