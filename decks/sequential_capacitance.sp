* twinpin pin capacitance by charge of a flip-flop, @CELL@ pin @PIN@, @CORNER@
.lib "@MODELS@" @SECTION@
.include "@NETLIST@"
.temp @TEMP@
.option method=gear reltol=1e-4 abstol=1e-13 vntol=1e-7 chgtol=1e-18

@SUPPLIES@
@SOURCES@
xdut @PORTS@ @SUBCKT@
cload @OUTPUT@ 0 @LOAD@

.control
set appendwrite
save v(@PIN@) v(@OUTPUT@) i(vpin)
@VECTORS@

let k = 0
while k < length(run_t0)
  * preamble that sets the stored state, then the measured edge at t0
@WAVEFORMS@

  * extend the tail until the pin current after t0 has settled
  let tail = @TAIL@
  let tries = 0
  let done = 0
  while done = 0
    let tstop = t1 + tail
    let tmax = run_ramp[k] / 50
    tran 1e-12 $&tstop 0 $&tmax
    let edge_current = abs(i(vpin)) * (time ge t0)
    let ipeak = vecmax(edge_current)
    let ilast = abs(i(vpin)[length(i(vpin)) - 1])
    let tries = tries + 1
    if ilast <= @SETTLE@ * ipeak
      let done = 1
    end
    if tries > @EXTENSIONS@
      let done = 1
    end
    if done = 0
      destroy
      let tail = tail * 2
    end
  end

  write @RAW@ v(@PIN@) v(@OUTPUT@) i(vpin)
  destroy
  let k = k + 1
end
.endc
.end
