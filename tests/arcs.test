package require tcltest
namespace import ::tcltest::*
lappend auto_path [file join [file dirname [file dirname [file normalize [info script]]]] lib]
package require twinpin

set cases [file join [file dirname [file normalize [info script]]] cases arcs]
set library_path [file join $cases arcs_case.lib]
set library [lindex [::twinpin::liberty::parse_file $library_path] 0]
set plan [::twinpin::arcs::sample $library]
set good [::twinpin::read_file [file join $cases good.log]]
set scratch [file join $::twinpin::home build tests arcs]

proc arcs_failure {script} {
    if {[catch {uplevel 1 $script} message]} {
        return $message
    }
    return "no error"
}

proc arcs_listing {plan} {
    lmap arc [dict get $plan arcs] {
        list [dict get $arc cell] [dict get $arc from] [dict get $arc to] [dict get $arc class] [dict get $arc analysis]
    }
}

# a library with extra copies of the inverter, named c00 and up
proc arcs_widened {library count} {
    set inverter [::twinpin::liberty::child $library cell arcs_inv]
    for {set index 0} {$index < $count} {incr index} {
        dict set inverter names [list [format {"c%02d"} $index]]
        set library [::twinpin::liberty::append_item $library [list group $inverter]]
    }
    return $library
}

# the small library in tests/cases/arcs holds 16 arcs over 4 cells
proc arcs_small_limits {} {
    set ::saved_limits [list $::twinpin::arcs::least_arcs $::twinpin::arcs::least_cells]
    set ::twinpin::arcs::least_arcs 16
    set ::twinpin::arcs::least_cells 4
}

proc arcs_restore_limits {} {
    lassign $::saved_limits ::twinpin::arcs::least_arcs ::twinpin::arcs::least_cells
}

# sample

test arcs-sample-1 {a small library gives every arc, hold checks with -min} -body {
    join [arcs_listing $plan] \n
} -result {arcs_dfrtp CLK CLK min_pulse_width max
arcs_dfrtp CLK D setup max
arcs_dfrtp CLK D hold min
arcs_dfrtp RESET_B RESET_B min_pulse_width max
arcs_dfrtp CLK RESET_B recovery max
arcs_dfrtp CLK RESET_B removal max
arcs_dfrtp CLK Q rising_edge max
arcs_dfrtp RESET_B Q clear max
arcs_dfsbn CLK_N D setup max
arcs_dfsbn CLK_N D hold min
arcs_dfsbn CLK_N Q falling_edge max
arcs_dfsbn SET_B Q preset max
arcs_ebufn A Z combinational max
arcs_ebufn TE_B Z three_state_enable max
arcs_ebufn TE_B Z three_state_disable max
arcs_inv A Y combinational max}

test arcs-sample-2 {cells in the other order give the same sample} -body {
    set reversed [dict replace $library items [lreverse [dict get $library items]]]
    expr {[::twinpin::arcs::sample $reversed] eq $plan}
} -result 1

# 64 cells: the 62 combinational ones give runs starting at 0, 15, 31 and 46,
# every 25th cell adds the cells at 0, 25 and 50
test arcs-sample-3 {runs per class and every 25th cell} -body {
    set wide [::twinpin::arcs::sample [arcs_widened $library 60]]
    lmap instance [dict get $wide instances] {dict get $instance cell}
} -result {arcs_dfrtp arcs_dfsbn arcs_ebufn c13 c21 c29 c44 c46}

test arcs-sample-4 {the counts per class} -body {
    ::twinpin::arcs::counts $plan
} -result {combinational 2 three_state_enable 1 three_state_disable 1 rising_edge 1 falling_edge 1 clear 1 preset 1 setup 2 hold 2 recovery 1 removal 1 min_pulse_width 2}

test arcs-sample-5 {a library without a falling edge flop fails} -body {
    arcs_failure {::twinpin::arcs::sample [::twinpin::liberty::remove_children $library cell arcs_dfsbn]}
} -result {library(arcs_case): no cell has a falling_edge arc}

test arcs-sample-6 {a library without a three-state cell fails} -body {
    arcs_failure {::twinpin::arcs::sample [::twinpin::liberty::remove_children $library cell arcs_ebufn]}
} -result {library(arcs_case): no cell has a three_state_enable arc}

test arcs-sample-7 {a cell with a bus is left out} -body {
    set inverter [::twinpin::liberty::child $library cell arcs_inv]
    set inverter [::twinpin::liberty::append_item $inverter [list group [::twinpin::liberty::group bus {"D"} {}]]]
    set changed [::twinpin::liberty::remove_children $library cell arcs_inv]
    set changed [::twinpin::liberty::append_item $changed [list group $inverter]]
    lmap instance [dict get [::twinpin::arcs::sample $changed] instances] {dict get $instance cell}
} -result {arcs_dfrtp arcs_dfsbn arcs_ebufn}

proc arcs_sized {arcs cells} {
    dict create library library(nokit) arcs [lrepeat $arcs {}] instances [lrepeat $cells {}]
}

test arcs-enough-1 {60 arcs over 20 cells are enough} -body {
    ::twinpin::arcs::enough [arcs_sized 60 20]
} -result {}

test arcs-enough-2 {59 arcs are too few} -body {
    arcs_failure {::twinpin::arcs::enough [arcs_sized 59 20]}
} -result {library(nokit): the sample holds 59 arcs, 60 at least are needed}

test arcs-enough-3 {19 cells are too few} -body {
    arcs_failure {::twinpin::arcs::enough [arcs_sized 60 19]}
} -result {library(nokit): the sample holds 19 cells, 20 at least are needed}

# netlist and script

test arcs-verilog-1 {every pin on its own port} -body {
    ::twinpin::arcs::verilog $plan
} -result {module arcs (u0_CLK, u0_D, u0_RESET_B, u0_Q, u1_CLK_N, u1_D, u1_SET_B, u1_Q, u2_A, u2_TE_B, u2_Z, u3_A, u3_Y);
  input u0_CLK;
  input u0_D;
  input u0_RESET_B;
  output u0_Q;
  input u1_CLK_N;
  input u1_D;
  input u1_SET_B;
  output u1_Q;
  input u2_A;
  input u2_TE_B;
  output u2_Z;
  input u3_A;
  output u3_Y;

  arcs_dfrtp u0 (.CLK(u0_CLK), .D(u0_D), .RESET_B(u0_RESET_B), .Q(u0_Q));
  arcs_dfsbn u1 (.CLK_N(u1_CLK_N), .D(u1_D), .SET_B(u1_SET_B), .Q(u1_Q));
  arcs_ebufn u2 (.A(u2_A), .TE_B(u2_TE_B), .Z(u2_Z));
  arcs_inv u3 (.A(u3_A), .Y(u3_Y));
endmodule
}

test arcs-script-1 {one report per pin pair and analysis, both points} -body {
    set text [::twinpin::arcs::script $plan /nokit/arcs_case.lib /nokit/arcs.v]
    regexp {foreach \{point slew load\} \{([^\}]*)\}} $text - points
    regexp {foreach \{instance from to analysis\} \{([^\}]*)\}} $text - reports
    list $points [lrange $reports 0 11] [expr {[llength $reports] / 4}] [regexp -inline -line {^read_liberty .*$} $text]
} -result {{low 37.3 2.71 high 413.0 41.3} {u0 CLK CLK max u0 CLK D max u0 CLK D min} 14 {{read_liberty {/nokit/arcs_case.lib}}}}

# log reader

test arcs-log-1 {a good log gives 14 reports at each point} -body {
    set reports [::twinpin::arcs::read_log $good good.log]
    set last [lindex $reports end]
    list [llength $reports] [dict get $last point] [dict get $last cell] [dict get $last types] \
        [lmap row [dict get $last rows] {
            if {[dict get $row kind] ne "result"} continue
            list [dict get $row quantity] [lindex [dict get $row text] end]
        }]
} -result {28 high arcs_inv combinational {{delay 0.1951829493} {slew 0.1560289115} {{driver waveform slew} 156.0289154053} {delay 0.2724146843} {slew 0.2505613565} {{driver waveform slew} 250.5613555908}}}

test arcs-log-2 {a warning fails} -body {
    arcs_failure {::twinpin::arcs::read_log [::twinpin::read_file [file join $cases warning.log]] warning.log}
} -result {warning.log:1: OpenSTA: Warning 1245: arcs_case.lib line 231, unknown timing_sense negative_unat.}

test arcs-log-3 {a garbled number fails with its line} -body {
    arcs_failure {::twinpin::arcs::read_log [::twinpin::read_file [file join $cases garbled.log]] garbled.log}
} -result {garbled.log:556: unparsed line in the report of u3 A to Y (low point, -max): 0.0099999998 | 0.02O9999997     0.1570000052}

test arcs-log-4 {a log cut inside a report fails} -body {
    arcs_failure {::twinpin::arcs::read_log [::twinpin::read_file [file join $cases truncated.log]] truncated.log}
} -result {truncated.log:475: the report of u2 TE_B to Z (low point, -max) ends where the end of edge TE_B ^ -> Z 1Z was expected}

test arcs-log-5 {an empty report fails} -body {
    set start [string first "Library:" $good [string first "twinpin arc low u0 CLK D max" $good]]
    set end [string first "twinpin arc low u0 CLK D min" $good]
    arcs_failure {::twinpin::arcs::read_log [string replace $good $start [expr {$end - 1}] ""] empty.log}
} -result {empty.log:31: OpenSTA reported no arc for u0 CLK to D (low point, -max)}

test arcs-log-6 {a log without its end line fails} -body {
    arcs_failure {::twinpin::arcs::read_log [string map {"twinpin end" ""} $good] noend.log}
} -result {noend.log:1197: the OpenSTA log ends before the end of the run}

test arcs-log-7 {an edge of another pin fails} -body {
    arcs_failure {::twinpin::arcs::read_log [string map {"A ^ -> Y v" "B ^ -> Y v"} $good] edge.log}
} -result {edge.log:550: edge B ^ -> Y v is not one of u3 A to Y (low point, -max)}

test arcs-log-8 {an error line fails} -body {
    arcs_failure {::twinpin::arcs::read_log "Error: arcs.v, line 3 syntax error\n$good" error.log}
} -result {error.log:1: OpenSTA: Error: arcs.v, line 3 syntax error}

# checks against the sample

test arcs-verify-1 {the good log holds every sampled arc} -body {
    ::twinpin::arcs::verify $plan [::twinpin::arcs::read_log $good good.log] good.log
} -result {}

test arcs-verify-2 {a hold check shown as a setup check fails} -body {
    set text [string map {"Arc type: hold" "Arc type: setup"} $good]
    arcs_failure {::twinpin::arcs::verify $plan [::twinpin::arcs::read_log $text hold.log] hold.log}
} -result {hold.log:63: arcs_dfrtp CLK to D: no hold arc in the report, only setup}

test arcs-verify-3 {a missing report fails} -body {
    set cut [string first "twinpin arc high" $good]
    set text "[string range $good 0 [expr {$cut - 1}]]twinpin end\n"
    arcs_failure {::twinpin::arcs::verify $plan [::twinpin::arcs::read_log $text short.log] short.log}
} -result {short.log: the log holds 14 reports, the script asks for 28}

test arcs-verify-4 {a report of another cell fails} -body {
    set text [string map {"Cell: arcs_inv" "Cell: arcs_buf"} $good]
    arcs_failure {::twinpin::arcs::verify $plan [::twinpin::arcs::read_log $text cell.log] cell.log}
} -result {cell.log:547: u3 A to Y (low point, -max) reports cell arcs_buf, the netlist holds arcs_inv}

# comparison

set reports [::twinpin::arcs::read_log $good good.log]
set larger [::twinpin::arcs::read_log [string map {"Delay = 0.0284327455" "Delay = 0.0284327456"} $good] larger.log]

test arcs-compare-1 {equal logs pass} -body {
    ::twinpin::arcs::compare $reports $reports original.log written.log
} -result {}

test arcs-compare-2 {a larger written delay fails and names the arc} -body {
    arcs_failure {::twinpin::arcs::compare $reports $larger good.log larger.log}
} -result {larger.log:560: arcs_inv u3 A to Y (low point, -max): combinational A ^ -> Y v, delay is 0.0284327456 in the written copy and 0.0284327455 in the original (good.log:560)}

test arcs-compare-3 {a larger original delay fails and names the arc} -body {
    arcs_failure {::twinpin::arcs::compare $larger $reports larger.log good.log}
} -result {good.log:560: arcs_inv u3 A to Y (low point, -max): combinational A ^ -> Y v, delay is 0.0284327455 in the written copy and 0.0284327456 in the original (larger.log:560)}

test arcs-compare-4 {a check one step smaller fails} -body {
    set smaller [::twinpin::arcs::read_log [string map {"Check = -0.0361888707" "Check = -0.0361888708"} $good] smaller.log]
    arcs_failure {::twinpin::arcs::compare $reports $smaller good.log smaller.log}
} -result {smaller.log:77: arcs_dfrtp u0 CLK to D (low point, -min): hold CLK ^ -> D ^, check is -0.0361888708 in the written copy and -0.0361888707 in the original (good.log:77)}

test arcs-compare-5 {an arc set the written copy lacks fails} -body {
    set start [string first "Library:" $good [string first "twinpin arc low u0 CLK RESET_B max" $good]]
    set start [string first "Library:" $good [expr {$start + 1}]]
    set end [string first "twinpin arc low u0 CLK Q max" $good]
    set fewer [::twinpin::arcs::read_log [string replace $good $start [expr {$end - 1}] ""] fewer.log]
    arcs_failure {::twinpin::arcs::compare $reports $fewer good.log fewer.log}
} -result {fewer.log:126: arcs_dfrtp u0 CLK to RESET_B (low point, -max): the written copy ends where the original has Library: arcs_case}

test arcs-compare-6 {numbers are compared by value} -body {
    set signed [::twinpin::arcs::read_log [string map {"Table value = 0.0000000000" "Table value = -0.0000000000"} $good] signed.log]
    ::twinpin::arcs::compare $reports $signed good.log signed.log
} -result {}

# OpenSTA runs

test arcs-sta-1 {an identical copy passes, the original parsed by the check} -setup {
    arcs_small_limits
    file mkdir $scratch
} -body {
    set copy [file join $scratch copy.lib]
    file copy -force $library_path $copy
    ::twinpin::arcs::check $library_path $copy [file join $scratch same]
} -cleanup {
    arcs_restore_limits
    file delete -force $scratch
} -result {16 arcs over 4 cells equal at 2 points (2 combinational, 1 three_state_enable, 1 three_state_disable, 1 rising_edge, 1 falling_edge, 1 clear, 1 preset, 2 setup, 2 hold, 1 recovery, 1 removal, 2 min_pulse_width)}

test arcs-sta-2 {one table value changed fails, naming the arc} -setup {
    arcs_small_limits
} -body {
    set changed [file join $scratch changed.lib]
    ::twinpin::write_file $changed [string map {{"0.021, 0.157"} {"0.022, 0.157"}} [::twinpin::read_file $library_path]]
    arcs_failure {::twinpin::arcs::check $library_path $changed [file join $scratch changed] $library}
} -cleanup {
    arcs_restore_limits
    file delete -force $scratch
} -match glob -result {*/written/sta.log:556: arcs_inv u3 A to Y (low point, -max): combinational A ^ -> Y v, delay table is 0.0219999999 in the written copy and 0.0209999997 in the original (*/original/sta.log:556)}

test arcs-sta-3 {a written copy that draws a warning fails} -setup {
    arcs_small_limits
} -body {
    set broken [file join $scratch broken.lib]
    ::twinpin::write_file $broken [string map {{timing_sense : "negative_unate";} {timing_sense : "negative_unat";}} \
        [::twinpin::read_file $library_path]]
    arcs_failure {::twinpin::arcs::check $library_path $broken [file join $scratch broken] $library}
} -cleanup {
    arcs_restore_limits
    file delete -force $scratch
} -match glob -result {*/written/sta.log:1: OpenSTA: Warning 1245: *broken.lib line 231, unknown timing_sense negative_unat.}

test arcs-sta-4 {a missing OpenSTA fails} -setup {
    arcs_small_limits
    set saved [expr {[info exists ::env(STA)] ? $::env(STA) : ""}]
    set ::env(STA) nosuch_sta_binary
} -body {
    arcs_failure {::twinpin::arcs::check $library_path $library_path [file join $scratch missing] $library}
} -cleanup {
    if {$saved eq ""} {
        unset ::env(STA)
    } else {
        set ::env(STA) $saved
    }
    arcs_restore_limits
    file delete -force $scratch
} -result {paths: OpenSTA (nosuch_sta_binary) is not on PATH}

test arcs-sta-5 {a missing written copy fails} -body {
    arcs_failure {::twinpin::arcs::check $library_path /nokit/arcs_case.lib [file join $scratch none] $library}
} -result {/nokit/arcs_case.lib: cannot read the library}

test arcs-sta-6 {a tree that is no library group fails} -body {
    arcs_failure {::twinpin::arcs::check $library_path $library_path [file join $scratch tree] [list $library]}
} -match glob -result {*/arcs_case.lib: the parsed tree is not a library group}

test arcs-sta-7 {the kit sample limits apply to the check} -body {
    arcs_failure {::twinpin::arcs::check $library_path $library_path [file join $scratch limits] $library}
} -result {library(arcs_case): the sample holds 16 arcs, 60 at least are needed}

cleanupTests
