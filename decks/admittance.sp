* twinpin input admittance by AC analysis, @CELL@, @CORNER@
.lib "@MODELS@" @SECTION@
.include "@NETLIST@"
.temp @TEMP@
* 1000 iterations before ngspice falls back to gmin or source stepping, which drops the
* nodesets of a flip-flop (hd dfrtp_1 stepped at two biases with the default 100, and a
* stored 1 came out as 0)
.option reltol=1e-6 abstol=1e-16 vntol=1e-9 itl1=1000

@SUPPLIES@

* one instance a DC input state: the pin is biased by vpin_N with an AC magnitude of 1 V,
* every other input sits at its level, and each output carries the load, and the hold
* through 1 ohm as well where the state holds it
@INSTANCES@

@NODESETS@

.control
@VECTORS@
let k = 0
while k < length(bias)
  let level = bias[k]
@BIAS_ALTERS@
  op
  write @OP_RAW@ @LEVELS@
  ac dec @PER_DECADE@ @START@ @STOP@
  write @RAW@ @SAVES@
  set appendwrite
  destroy all
  let k = k + 1
end
.endc
.end
