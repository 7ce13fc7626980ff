* twinpin timed path @PATH@, @CELLS@, @CORNER@
.lib "@MODELS@" @SECTION@
@INCLUDES@
.temp @TEMP@
.option method=gear reltol=1e-4 abstol=1e-13 vntol=1e-7 chgtol=1e-18

@SUPPLIES@
vin @INPUT@ 0 pwl(0 0 1 0)
@SIDES@

@INSTANCES@
cload @OUTPUT@ 0 @LOAD@

.control
set appendwrite
save @SAVES@
@VECTORS@

let k = 0
while k < @RUNS@
@WAVEFORMS@

  * the step is set once from the ramp and a fixed cap, so a longer run keeps its time points
  let tmax = run_ramp[k] / 40
  if tmax > @STEP@
    let tmax = @STEP@
  end

  * extend the stop time until the path output has passed its last threshold
  let tail = @TAIL@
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

  write @RAW@ @SAVES@
  destroy
  let k = k + 1
end
.endc
.end
