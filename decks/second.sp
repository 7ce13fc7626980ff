* twinpin constant-current capacitance check, @CELL@ pin @PIN@, @CORNER@
.lib "@MODELS@" @SECTION@
.include "@NETLIST@"
.temp @TEMP@
.option method=gear reltol=1e-4 abstol=1e-13 vntol=1e-7 chgtol=1e-18

@SUPPLIES@
@SIDES@
xdut @PORTS@ @SUBCKT@
cload @OUTPUT@ 0 @LOAD@

* the pin is clamped to its start level until t0, then charged by a constant current
vstart start 0 dc 0
vcontrol control 0 pwl(0 1 @T0@ 1 @T0_END@ 0 1 0)
sclamp @PIN@ start control 0 clamp
.model clamp sw vt=0.5 vh=0.1 ron=1 roff=1e15
ipin 0 @PIN@ pwl(0 0 1 0)

.control
set appendwrite
save v(@PIN@) v(@OUTPUT@)
@VECTORS@

let k = 0
while k < length(run_current)
  let level = run_start[k]
  let current = run_current[k]
  let t0 = @T0@
  let t1 = @T0_END@
  alter vstart dc = level
@SIDE_ALTERS@
  alter @ipin[pwl] = [ 0 0 $&t0 0 $&t1 $&current 1 $&current ]

  * extend until the pin has passed the far slew threshold
  let span = @SPAN@
  let tries = 0
  let done = 0
  while done = 0
    let tstop = t1 + span
    let tmax = span / 200
    tran 1e-13 $&tstop 0 $&tmax
    let vlast = v(@PIN@)[length(v(@PIN@)) - 1]
    let tries = tries + 1
    if current > 0
      if vlast >= @PIN_HIGH@
        let done = 1
      end
    else
      if vlast <= @PIN_LOW@
        let done = 1
      end
    end
    if tries > @EXTENSIONS@
      let done = 1
    end
    if done = 0
      destroy
      let span = span * 2
    end
  end

  write @RAW@ v(@PIN@) v(@OUTPUT@)
  destroy
  let k = k + 1
end
.endc
.end
