package require tcltest
namespace import ::tcltest::*
lappend auto_path [file join [file dirname [file dirname [file normalize [info script]]]] lib]
package require twinpin

set cases [file join [file dirname [file normalize [info script]]] cases netlist]

proc failure {script} {
    if {[catch {uplevel 1 $script} message]} {
        return $message
    }
    return "no error"
}

# a report row in pF, as report::pin_rows gives it
proc kit_row {kit cell pin rise fall rise_miller fall_miller} {
    dict create cell ${kit}__$cell pin $pin unit 1e-12 rise $rise fall $fall \
        rise_miller $rise_miller fall_miller $fall_miller
}

proc hd_rows {} {
    list [kit_row sky130_fd_sc_hd inv_8 A 0.016 0.015 0.0025 0.0028] \
        [kit_row sky130_fd_sc_hd xnor2_1 A 0.0038 0.0036 0.00001 -0.00003] \
        [kit_row sky130_fd_sc_hd xnor2_1 B 0.0034 0.0036 0.0002 -0.0006] \
        [kit_row sky130_fd_sc_hd buf_1 A 0.0016 0.0015 0 0]
}

proc hdll_rows {} {
    list [kit_row sky130_fd_sc_hdll xnor2_1 B 0.0037 0.0035 0.0003 -0.0003] \
        [kit_row sky130_fd_sc_hdll inv_8 A 0.0176 0.0135 0.0025 0.0021] \
        [kit_row sky130_fd_sc_hdll xnor2_1 A 0.0040 0.0036 0.00002 0.0] \
        [kit_row sky130_fd_sc_hdll nand2_1 A 0.0018 0.0018 0.0006 0.0006]
}

test kits-pairs-1 {pins pair up by short cell name and pin in the first library's order, either order of the second} -body {
    set one [::twinpin::kits::pairs sky130_fd_sc_hd [hd_rows] sky130_fd_sc_hdll [hdll_rows]]
    set two [::twinpin::kits::pairs sky130_fd_sc_hd [hd_rows] sky130_fd_sc_hdll [lreverse [hdll_rows]]]
    list [expr {[lindex $one 0] eq [lindex $two 0]}] \
        [lmap pair [lindex $one 0] {list [dict get $pair cell] [dict get $pair pin] \
            [format %.3f [dict get $pair first_rise]] [format %.3f [dict get $pair second_rise]]}] \
        [lindex $one 1]
} -result {1 {{inv_8 A 16.000 17.600} {xnor2_1 A 3.800 4.000} {xnor2_1 B 3.400 3.700}} {{sky130_fd_sc_hd buf_1 A} {sky130_fd_sc_hdll nand2_1 A}}}

test kits-pairs-2 {a row of another kit fails naming the cell} -body {
    failure {::twinpin::kits::pairs sky130_fd_sc_hd [list [kit_row nokit inv_8 A 1 1 0 0]] sky130_fd_sc_hdll [hdll_rows]}
} -result {nokit__inv_8: is not a cell of sky130_fd_sc_hd}

test kits-difference-1 {percent against the first kit, none below the floor or at zero} -body {
    list [format %.2f [::twinpin::kits::difference 16.0 17.6]] [format %.2f [::twinpin::kits::difference 17.6 16.0]] \
        [::twinpin::kits::difference 0.049 1.0 0.05] [format %.1f [::twinpin::kits::difference -0.051 0.051 0.05]] \
        [::twinpin::kits::difference 0.0 1.0]
} -result {10.00 -9.09 {} -200.0 {}}

test kits-microns-1 {hd's 650000u and hdll's 0.65 are the same width} -body {
    list [::twinpin::kits::microns 650000u x] [::twinpin::kits::microns 0.65 x] [::twinpin::kits::microns 1e+06u x] \
        [failure {::twinpin::kits::microns 0.65q x.spice}] [failure {::twinpin::kits::microns w x.spice}]
} -result {0.65 0.65 1.0 {x.spice: '0.65q' is not a length} {x.spice: 'w' is not a length}}

test kits-devices-1 {devices counted by model, width and length, m counting as that many} -body {
    set path [file join [::tcltest::temporaryDirectory] kits_inv.spice]
    ::twinpin::write_file $path "* twinpin_inv\n[::twinpin::netlist::subcircuit [file join $cases good.cdl] twinpin_inv]"
    ::twinpin::kits::device_text [::twinpin::kits::devices $path]
} -cleanup {
    file delete $path
} -result {4 x nfet_01v8 0.65/0.15, 4 x pfet_01v8_hvt 1/0.18}

test kits-devices-2 {the hd netlist of inv_8 reads as eight of each device} -setup {
    set out [file join [::tcltest::temporaryDirectory] kits_netlist]
} -body {
    ::twinpin::kits::device_text [::twinpin::kits::devices [::twinpin::netlist::build sky130_fd_sc_hd sky130_fd_sc_hd__inv_8 $out]]
} -cleanup {
    file delete -force $out
} -result {8 x nfet_01v8 0.65/0.15, 8 x pfet_01v8_hvt 1/0.15}

test kits-devices-3 {a device without a width fails naming the netlist} -body {
    set path [file join [::tcltest::temporaryDirectory] kits_bad.spice]
    ::twinpin::write_file $path ".subckt bad A Y\nX1 Y A 0 0 sky130_fd_pr__nfet_01v8 l=0.15\n.ends\n"
    failure {::twinpin::kits::devices $path}
} -cleanup {
    file delete $path
} -match glob -result {*/kits_bad.spice: device X1 has no w}

test kits-text-1 {the table gives both kits, the difference and no percentage for a small Miller part} -body {
    lassign [::twinpin::kits::pairs sky130_fd_sc_hd [hd_rows] sky130_fd_sc_hdll [hdll_rows]] pairs alone
    set text [::twinpin::kits::text tt $pairs $alone [dict create inv_8 [dict create \
        sky130_fd_sc_hd {{nfet_01v8 0.65/0.15} 8} sky130_fd_sc_hdll {{nfet_01v8 0.65/0.15} 8}]]]
    list [regexp {\n\| inv_8 \| A \| 16\.000 \| 17\.600 \| \+10\.0 \| 15\.000 \| 13\.500 \| -10\.0 \| 2\.500 \| 2\.500 \| \+0\.0 \| 2\.800 \| 2\.100 \| -25\.0 \|\n} $text] \
        [regexp {\n\| xnor2_1 \| A \| 3\.800 \| 4\.000 \| \+5\.3 \| 3\.600 \| 3\.600 \| \+0\.0 \| 0\.010 \| 0\.020 \| - \| -0\.030 \| 0\.000 \| - \|\n} $text] \
        [regexp {Pins in one library only: sky130_fd_sc_hd buf_1 A, sky130_fd_sc_hdll nand2_1 A\.} $text] \
        [regexp {No cause of these differences has been measured yet\.} $text] \
        [regexp {\n\| inv_8 \| 8 x nfet_01v8 0\.65/0\.15 \| 8 x nfet_01v8 0\.65/0\.15 \|\n} $text]
} -result {1 1 1 1 1}

cleanupTests
