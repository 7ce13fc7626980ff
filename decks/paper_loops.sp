* twinpin self-check on Table I of the wide-band spiral-inductor paper

.subckt shunt_1 port
cox port sub @COX1@
csub sub 0 @CSUB1@
rsub sub 0 @RSUB1@
.ends

.subckt shunt_2 port
cox port sub @COX2@
csub sub 0 @CSUB2@
rsub sub 0 @RSUB2@
.ends

* each loop closes through ground, its one tie to the rest of the circuit, so it passes no
* current to the ports and still has a DC path for the operating point. The loops couple to
* ldc only, and ngspice notes the missing loop-to-loop coupling as implicitly zero.
.subckt double_loop p1 p2
rdc p1 mid @DOUBLE_RDC@
ldc mid p2 @DOUBLE_LDC@
ls1 loop1 0 @DOUBLE_LS1@
rs1 loop1 0 @DOUBLE_RS1@
ls2 loop2 0 @DOUBLE_LS2@
rs2 loop2 0 @DOUBLE_RS2@
k1 ldc ls1 @DOUBLE_K1@
k2 ldc ls2 @DOUBLE_K2@
xshunt1 p1 shunt_1
xshunt2 p2 shunt_2
.ends

.subckt single_loop p1 p2
rdc p1 mid @SINGLE_RDC@
ldc mid p2 @SINGLE_LDC@
ls1 loop1 0 @SINGLE_LS1@
rs1 loop1 0 @SINGLE_RS1@
k1 ldc ls1 @SINGLE_K1@
xshunt1 p1 shunt_1
xshunt2 p2 shunt_2
.ends

* series branch: port 1 driven, port 2 shorted by a 0 V source whose current is read
vdouble_series_1 double_series_1 0 dc 0 ac 1
vdouble_series_2 double_series_2 0 dc 0
xdouble_series double_series_1 double_series_2 double_loop
vsingle_series_1 single_series_1 0 dc 0 ac 1
vsingle_series_2 single_series_2 0 dc 0
xsingle_series single_series_1 single_series_2 single_loop

* shunt branches: both ports driven by equal sources, so the series branch carries nothing
vdouble_common_1 double_common_1 0 dc 0 ac 1
vdouble_common_2 double_common_2 0 dc 0 ac 1
xdouble_common double_common_1 double_common_2 double_loop
vsingle_common_1 single_common_1 0 dc 0 ac 1
vsingle_common_2 single_common_2 0 dc 0 ac 1
xsingle_common single_common_1 single_common_2 single_loop

.control
* 10 points a decade, the density of the pin admittance sweep, so that the fit is checked as
* it is used; the lowest decade lies a decade and a half below the 331 MHz pole
ac dec 10 1e6 1e11
write @RAW@ i(vdouble_series_2) i(vdouble_common_1) i(vdouble_common_2) i(vsingle_series_2) i(vsingle_common_1) i(vsingle_common_2)
.endc
.end
