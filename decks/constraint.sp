* twinpin constraint search, @CELL@ @JOB@, @CORNER@
.lib "@MODELS@" @SECTION@
.include "@NETLIST@"
.temp @TEMP@
.option method=gear reltol=1e-4 abstol=1e-13 vntol=1e-7 chgtol=1e-18

@SUPPLIES@
vclock @CLOCK@ 0 pwl(0 0 1 0)
vdata @DATA@ 0 pwl(0 0 1 0)
vclear @CLEAR@ 0 pwl(0 0 1 0)
xdut @PORTS@ @SUBCKT@
cload @OUTPUT@ 0 @LOAD@

.control
save v(@OUTPUT@)
@VECTORS@

* made before any plot, so that they outlive the plots destroyed in the loop
let c_count = @COUNT@
let r_search = vector(@ROWS@) * 0
let r_case = vector(@ROWS@) * 0
let r_phase = vector(@ROWS@) * 0
let r_value = vector(@ROWS@) * 0
let r_passed = vector(@ROWS@) * 0
let r_start = vector(@ROWS@) * 0
let r_end = vector(@ROWS@) * 0
let r_delay = vector(@ROWS@) * 0
let r_deviation = vector(@ROWS@) * 0
let x_status = vector(c_count + 1) * 0
let x_value = vector(c_count + 1) * 0
let x_rows = vector(c_count + 1) * 0
let x_pass = vector(c_count + 1) * 0
let x_fail = vector(c_count + 1) * 0
let x_low = vector(c_count + 1) * 0
let x_high = vector(c_count + 1) * 0
let x_resolution = vector(c_count + 1) * 0
let c_reference = vector(length(q_stop)) * 0
let c_pwl = vector(@POINTS@) * 0
let c_row = 0
let c_tv = 0
let c_t1 = 0
let c_t2 = 0
let c_half = 0
let c_phase = 0
let c_was = 0
let c_busy = 0
let c_pass = 0
let c_fail = 0
let c_direction = 0
let c_pass_limit = 0
let c_fail_limit = 0
let c_step = 0
let c_widened = 0
let c_taken = 0
let c_fail_known = 0
let c_case = 0
let c_start = 0
let c_end = 0
let c_delay = 0
let c_deviation = 0
let c_start_ok = 0
let c_start_all = 0
let c_end_ok = 0
let c_case_ok = 0
let c_passed = 0
let c_stop = 0
let c_tmax = 0
let j = 0

let k = 0
while k < c_count
  let c_phase = 0
  let c_tv = s_large[k]
  let c_pass = s_pass[k]
  let c_fail = s_fail[k]
  let c_direction = 1
  let c_pass_limit = s_high[k]
  let c_fail_limit = s_low[k]
  if c_pass < c_fail
    let c_direction = -1
    let c_pass_limit = s_low[k]
    let c_fail_limit = s_high[k]
  end
  let c_step = abs(c_pass - c_fail)
  if c_step < @RESOLUTION@
    let c_step = @RESOLUTION@
  end
  let c_widened = 0
  let c_taken = 0
  let c_fail_known = 0
  let c_busy = 1

  * the values as ngspice read them, from which the job replays the search
  let x_pass[k] = c_pass
  let x_fail[k] = c_fail
  let x_low[k] = s_low[k]
  let x_high[k] = s_high[k]
  let x_resolution[k] = @RESOLUTION@
  while c_busy > 0

    * one trial at c_tv: its cases in turn, up to the first that fails
    let c_passed = 1
    let c_start_all = 1
    let c_case = 0
    while c_case < s_cases[k]
      let j = s_first[k] + c_case
@STIMULUS@
      let c_stop = q_stop[j]
      let c_tmax = q_tmax[j]
      tran 1e-12 $&c_stop 0 $&c_tmax
      meas tran m_start find v(@OUTPUT@) at=@SETTLED@
      let c_start = m_start
      let c_end = v(@OUTPUT@)[length(v(@OUTPUT@)) - 1]

      * a failed meas would stop the job, so the probe is held at the starting level up to
      * the settled time and its last point is moved to the final level; a crossing found at
      * either end fails on its delay or on the level at the stop time
      let c_delay = 0
      if q_held[j] = 0
        let m_probe = v(@OUTPUT@) * (time gt @SETTLED@) + q_start[j] * (time le @SETTLED@)
        let m_probe[length(m_probe) - 1] = q_final[j]
        if q_rise[j] > 0
          meas tran m_cross when m_probe=@HALF@ rise=1 td=@EARLY@
        else
          meas tran m_cross when m_probe=@HALF@ fall=1 td=@EARLY@
        end
        let c_delay = m_cross - (q_timed_a[j] + q_timed_b[j] * c_tv)
      end
      let c_deviation = vecmax(abs(v(@OUTPUT@) - q_final[j]) * (time gt @SETTLED@))
      destroy

      * verdict of the case; the reference run sets each case's reference delay
      let c_start_ok = abs(c_start - q_start[j]) le @BAND@
      let c_end_ok = abs(c_end - q_final[j]) le @BAND@
      if q_held[j] > 0
        let c_case_ok = c_end_ok * (c_deviation le @BAND@)
      else
        if c_phase = 0
          let c_case_ok = c_end_ok * (c_delay gt 0)
          let c_reference[j] = c_delay
        else
          let c_case_ok = c_end_ok * (c_delay gt 0) * (c_delay le @DEGRADE@ * c_reference[j])
        end
      end
      let r_search[c_row] = k
      let r_case[c_row] = j
      let r_phase[c_row] = c_phase
      let r_value[c_row] = c_tv
      let r_passed[c_row] = c_case_ok
      let r_start[c_row] = c_start
      let r_end[c_row] = c_end
      let r_delay[c_row] = c_delay
      let r_deviation[c_row] = c_deviation
      let c_row = c_row + 1
      let x_rows[k] = x_rows[k] + 1
      let c_case = c_case + 1
      if c_start_ok = 0
        let c_start_all = 0
        let c_case = s_cases[k]
      end
      if c_case_ok = 0
        let c_passed = 0
        let c_case = s_cases[k]
      end
    end

    * next value, or the end of the search
    let c_was = c_phase
    if c_start_all = 0
      let x_status[k] = 2
      let c_busy = 0
    end
    if c_busy > 0
      if c_was = 0
        if c_passed = 0
          let x_status[k] = 1
          let c_busy = 0
        else
          let c_phase = 1
          let c_tv = c_pass
        end
      end
      if c_was = 1
        if c_passed > 0
          if c_fail_known > 0
            let c_phase = 3
          else
            let c_phase = 2
            let c_tv = c_fail
          end
        else
          let c_fail = c_pass
          let c_fail_known = 1
          if c_pass = c_pass_limit
            let x_status[k] = 4
            let x_value[k] = c_pass
            let c_busy = 0
          else
            if c_widened >= @WIDENINGS@
              let x_status[k] = 3
              let x_value[k] = c_pass
              let c_busy = 0
            else
              let c_widened = c_widened + 1
              let c_pass = c_pass + c_direction * c_step
              let c_step = 2 * c_step
              if c_direction * (c_pass - c_pass_limit) > 0
                let c_pass = c_pass_limit
              end
              let c_tv = c_pass
            end
          end
        end
      end
      if c_was = 2
        if c_passed > 0
          let c_pass = c_fail
          if c_fail = c_fail_limit
            let x_status[k] = 4
            let x_value[k] = c_fail
            let c_busy = 0
          else
            if c_widened >= @WIDENINGS@
              let x_status[k] = 3
              let x_value[k] = c_fail
              let c_busy = 0
            else
              let c_widened = c_widened + 1
              let c_fail = c_fail - c_direction * c_step
              let c_step = 2 * c_step
              if c_direction * (c_fail_limit - c_fail) > 0
                let c_fail = c_fail_limit
              end
              let c_tv = c_fail
            end
          end
        else
          let c_phase = 3
        end
      end
      if c_was = 3
        if c_passed > 0
          let c_pass = c_tv
        else
          let c_fail = c_tv
        end
      end
    end

    * bisection
    if c_busy > 0
      if c_phase = 3
        if abs(c_pass - c_fail) <= @RESOLUTION@
          let x_status[k] = 0
          let x_value[k] = c_pass
          let c_busy = 0
        else
          if c_taken >= @STEPS@
            let x_status[k] = 5
            let x_value[k] = c_pass
            let c_busy = 0
          else
            let c_taken = c_taken + 1
            let c_tv = (c_pass + c_fail) / 2
          end
        end
      end
    end
  end
  let k = k + 1
end

setplot const
write @TRIALS@ r_search r_case r_phase r_value r_passed r_start r_end r_delay r_deviation
write @SEARCHES@ x_status x_value x_rows x_pass x_fail x_low x_high x_resolution
.endc
.end
