* twinpin input admittance by AC analysis, @CELL@, @CORNER@
.lib "@MODELS@" @SECTION@
.include "@NETLIST@"
.temp @TEMP@
.option reltol=1e-6 abstol=1e-16 vntol=1e-9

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
