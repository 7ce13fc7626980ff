* twinpin nldm sweep of a flip-flop, @CELL@ @PIN@ to @OUTPUT@ (@TYPE@) from @SIDE_TEXT@, @CORNER@
.lib "@MODELS@" @SECTION@
.include "@NETLIST@"
.temp @TEMP@
.option method=gear reltol=1e-4 abstol=1e-13 vntol=1e-7 chgtol=1e-18

@SUPPLIES@
@SOURCES@
xdut @PORTS@ @SUBCKT@
cload @OUTPUT@ 0 1f

.control
set appendwrite
save v(@PIN@) v(@OUTPUT@)
@VECTORS@

let k = 0
* made before any plot, so that it outlives the plots destroyed in the loop
let fine = 0
while k < length(run_t0)
  * preamble that sets the stored state, then the measured edge at t0
@WAVEFORMS@
  alter cload = run_load[k]

  * extend the stop time until the output has passed its last threshold; the step is
  * taken from the ramp over the whole run, preamble included
  let tmax = run_ramp[k] / @RAMP_STEPS@
  let tail = @TAIL@ + run_load[k] * @TAIL_PER_FARAD@
  let tries = 0
  let done = 0
  while done = 0
    let tstop = t1 + tail
    tran 1e-12 $&tstop 0 $&tmax
    let vlast = v(@OUTPUT@)[length(v(@OUTPUT@)) - 1]
    let tries = tries + 1
    if run_out_rise[k] > 0
      if vlast >= @OUT_HIGH@
        let done = 1
      end
    else
      if vlast <= @OUT_LOW@
        let done = 1
      end
    end
    if tries > @EXTENSIONS@
      let done = 1
    end
    if done = 0
      destroy
      let tail = tail * 2
    end
  end

  * rerun at a fixed share of the output transition after t0
  if run_out_rise[k] > 0
    meas tran edge_start when v(@OUTPUT@)=@RISE_LOWER@ rise=1 td=$&t0
    meas tran edge_end when v(@OUTPUT@)=@RISE_UPPER@ rise=1 td=$&t0
  else
    meas tran edge_start when v(@OUTPUT@)=@FALL_UPPER@ fall=1 td=$&t0
    meas tran edge_end when v(@OUTPUT@)=@FALL_LOWER@ fall=1 td=$&t0
  end
  let fine = (edge_end - edge_start) / @EDGE_STEPS@
  if fine < tmax
    destroy
    tran 1e-12 $&tstop 0 $&fine
  end

  write @RAW@ v(@PIN@) v(@OUTPUT@)
  destroy
  let k = k + 1
end
.endc
.end
