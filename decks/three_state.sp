* twinpin three-state sweep, @CELL@ @PIN@ to @OUTPUT@ (@TYPE@) with @SIDE_TEXT@, @CORNER@
.lib "@MODELS@" @SECTION@
.include "@NETLIST@"
.temp @TEMP@
.option method=gear reltol=1e-4 abstol=1e-13 vntol=1e-7 chgtol=1e-18

@SUPPLIES@
vpin @PIN@ 0 pwl(0 0 1 0)
@SIDES@
xdut @PORTS@ @SUBCKT@
cload @OUTPUT@ 0 1f

@FIXTURE@

.control
set appendwrite
save v(@PIN@) v(@OUTPUT@)
@VECTORS@

let k = 0
* made before any plot, so that they outlive the plots destroyed in the loop
let fine = 0
let origin = 0
let span = 0
while k < @COUNT@
  let v0 = run_start[k]
  let v1 = run_end[k]
  let t0 = @DELAY@
  let t1 = t0 + run_ramp[k]
  alter @vpin[pwl] = [ 0 $&v0 $&t0 $&v0 $&t1 $&v1 1 $&v1 ]
  alter cload = run_load[k]

  * the output's excursion runs from origin to the rail; a disable run starts it where the
  * output sits before the edge, so every level is a share of the excursion
  let tmax = run_ramp[k] / @RAMP_STEPS@
  let tail = @TAIL@ + run_load[k] * @TAIL_PER_FARAD@
  let tries = 0
  let done = 0
  while done = 0
    let tstop = t1 + tail
    tran 1e-12 $&tstop 0 $&tmax
    let origin = @READ@ * v(@OUTPUT@)[0] + @ORIGIN@
    let span = @RAIL@ - origin
    let vlast = v(@OUTPUT@)[length(v(@OUTPUT@)) - 1]
    let tries = tries + 1
    if (vlast - origin) / span >= @GOAL@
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

  * rerun at a fixed share of the output transition just measured
  let level_first = origin + @FIRST@ * span
  let level_last = origin + @LAST@ * span
  meas tran edge_start when v(@OUTPUT@)=$&level_first @DIRECTION@=1
  meas tran edge_end when v(@OUTPUT@)=$&level_last @DIRECTION@=1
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
