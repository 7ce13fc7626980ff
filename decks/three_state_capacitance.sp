* twinpin three-state pin capacitance by charge, @CELL@ pin @PIN@, @CORNER@
.lib "@MODELS@" @SECTION@
.include "@NETLIST@"
.temp @TEMP@
.option method=gear reltol=1e-4 abstol=1e-13 vntol=1e-7 chgtol=1e-18

@SUPPLIES@
vpin @PIN@ 0 pwl(0 0 1 0)
@SIDES@
xdut @PORTS@ @SUBCKT@
@FIXTURE@

.control
set appendwrite
save @SAVES@
@VECTORS@

let k = 0
while k < @COUNT@
  let v0 = run_start[k]
  let v1 = run_end[k]
  let t0 = @DELAY@
  let t1 = t0 + run_ramp[k]
  alter @vpin[pwl] = [ 0 $&v0 $&t0 $&v0 $&t1 $&v1 1 $&v1 ]
@SIDE_ALTERS@
@FIXTURE_ALTERS@

  * extend the tail until the pin current has settled
  let tail = @TAIL@
  let tries = 0
  let done = 0
  while done = 0
    let tstop = t1 + tail
    let tmax = run_ramp[k] / 50
    tran 1e-12 $&tstop 0 $&tmax
    let ipeak = vecmax(abs(i(vpin)))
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

  write @RAW@ @SAVES@
  destroy
  let k = k + 1
end
.endc
.end
