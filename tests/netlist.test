package require tcltest
namespace import ::tcltest::*
lappend auto_path [file join [file dirname [file dirname [file normalize [info script]]]] lib]
package require twinpin

set cases [file join [file dirname [file normalize [info script]]] cases netlist]
set hdll_cdl [::twinpin::netlist::source_path sky130_fd_sc_hdll]

proc failure {script} {
    if {[catch {uplevel 1 $script} message]} {
        return $message
    }
    return "no error"
}

# model and parameters of each device line, in order
proc shape {subckt} {
    lmap row [::twinpin::netlist::devices $subckt] {
        list [lindex $row 5] [lrange $row 6 end]
    }
}

# the kit's CDL

test netlist-cdl-1 {the hdll netlist source is the kit's CDL} -body {
    set hdll_cdl
} -result [file join $env(PDK_ROOT) sky130_fd_sc_hdll cdl sky130_fd_sc_hdll.cdl]

test netlist-cdl-2 {all eight hdll cells convert to X lines on sky130_fd_pr__ models with seven parameters} -body {
    lmap cell {inv_8 xnor2_1 a2bb2oi_1 mux2i_1 einvp_1 dfrtp_1 nand2_1 buf_1} {
        set subckt [::twinpin::netlist::subcircuit $hdll_cdl sky130_fd_sc_hdll__$cell]
        set models {}
        set keys {}
        foreach row [::twinpin::netlist::devices $subckt] {
            if {![string match X* $row]} {
                error "$cell: $row"
            }
            dict incr models [lindex $row 5]
            lappend keys [lmap word [lrange $row 6 end] {lindex [split $word =] 0}]
        }
        list $cell [lsort -unique $keys] [lsort [dict keys $models]] [llength [::twinpin::netlist::devices $subckt]]
    }
} -result {{inv_8 {{m w l mult sa sb sd}} {sky130_fd_pr__nfet_01v8 sky130_fd_pr__pfet_01v8_hvt} 2} {xnor2_1 {{m w l mult sa sb sd}} {sky130_fd_pr__nfet_01v8 sky130_fd_pr__pfet_01v8_hvt} 10} {a2bb2oi_1 {{m w l mult sa sb sd}} {sky130_fd_pr__nfet_01v8 sky130_fd_pr__pfet_01v8_hvt} 10} {mux2i_1 {{m w l mult sa sb sd}} {sky130_fd_pr__nfet_01v8 sky130_fd_pr__pfet_01v8_hvt} 10} {einvp_1 {{m w l mult sa sb sd}} {sky130_fd_pr__nfet_01v8 sky130_fd_pr__pfet_01v8_hvt} 6} {dfrtp_1 {{m w l mult sa sb sd}} {sky130_fd_pr__nfet_01v8 sky130_fd_pr__pfet_01v8_hvt sky130_fd_pr__special_nfet_01v8} 28} {nand2_1 {{m w l mult sa sb sd}} {sky130_fd_pr__nfet_01v8 sky130_fd_pr__pfet_01v8_hvt} 4} {buf_1 {{m w l mult sa sb sd}} {sky130_fd_pr__nfet_01v8 sky130_fd_pr__pfet_01v8_hvt} 4}}

test netlist-narrow-1 {an nfet_01v8 narrower than 0.42 um takes special_nfet_01v8, and no other model changes} -body {
    lmap row [::twinpin::netlist::devices [::twinpin::netlist::subcircuit [file join $cases narrow.cdl] twinpin_pass]] {
        lindex $row 5
    }
} -result {sky130_fd_pr__special_nfet_01v8 sky130_fd_pr__nfet_01v8 sky130_fd_pr__special_nfet_01v8 sky130_fd_pr__nfet_01v8_lvt}

test netlist-narrow-2 {an nfet_01v8 without a width fails at its line} -body {
    string map [list $cases CASES] [failure {::twinpin::netlist::subcircuit [file join $cases narrow.cdl] twinpin_no_width}]
} -result {CASES/narrow.cdl:9: device MN1 has no width in microns (w=)}

test netlist-cdl-3 {hdll inv_8 keeps m=8 on both devices and the values as written} -body {
    ::twinpin::netlist::subcircuit $hdll_cdl sky130_fd_sc_hdll__inv_8
} -result {.subckt sky130_fd_sc_hdll__inv_8 A VGND VNB VPB VPWR Y
XMMIP1 Y A VPWR VPB sky130_fd_pr__pfet_01v8_hvt m=8 w=1.0 l=0.18 mult=1 sa=0.265 sb=0.265 sd=0.28
XMMIN1 Y A VGND VNB sky130_fd_pr__nfet_01v8 m=8 w=0.65 l=0.15 mult=1 sa=0.265 sb=0.265 sd=0.28
.ends
}

test netlist-cdl-4 {the kit's resistor cells are refused at their line} -body {
    failure {::twinpin::netlist::subcircuit $hdll_cdl sky130_fd_sc_hdll__conb_1}
} -match regexp -result {^.*/sky130_fd_sc_hdll\.cdl:[0-9]+: device 'rI12' is not a MOS transistor, which is all the conversion takes$}

test netlist-cdl-5 {a cell the CDL lacks is named} -body {
    failure {::twinpin::netlist::subcircuit $hdll_cdl sky130_fd_sc_hdll__nokit_1}
} -result "$hdll_cdl: no subcircuit sky130_fd_sc_hdll__nokit_1"

test netlist-cdl-6 {the written netlist says it was converted, and the hd netlist keeps its form} -setup {
    set out [file join [::tcltest::temporaryDirectory] netlist]
} -body {
    set hdll [::twinpin::read_file [::twinpin::netlist::build sky130_fd_sc_hdll sky130_fd_sc_hdll__buf_1 $out]]
    set hd [::twinpin::read_file [::twinpin::netlist::build sky130_fd_sc_hd sky130_fd_sc_hd__buf_1 $out]]
    list [lindex [split $hdll \n] 0] [lindex [split $hd \n] 0] [lindex [split $hd \n] 2]
} -cleanup {
    file delete -force $out
} -result [list "* sky130_fd_sc_hdll__buf_1 converted from $hdll_cdl" \
    "* sky130_fd_sc_hd__buf_1 from [::twinpin::netlist::source_path sky130_fd_sc_hd]" \
    "X0 VGND a_27_47# X VNB sky130_fd_pr__nfet_01v8 w=520000u l=150000u"]

# own cases

test netlist-case-1 {continuations joined, comments and blank lines dropped, m=4 kept, lower-case keywords} -body {
    list [::twinpin::netlist::subcircuit [file join $cases good.cdl] twinpin_inv] \
        [::twinpin::netlist::subcircuit [file join $cases good.cdl] twinpin_inv_2]
} -result {{.subckt twinpin_inv A VGND VNB VPB VPWR Y
XMMIP1 Y A VPWR VPB sky130_fd_pr__pfet_01v8_hvt m=4 w=1.0 l=0.18 mult=1 sa=0.265 sb=0.265 sd=0.28
XMMIN1 Y A VGND VNB sky130_fd_pr__nfet_01v8 m=4 w=0.65 l=0.15 mult=1 sa=0.265 sb=0.265 sd=0.28
.ends
} {.subckt twinpin_inv_2 A VGND VNB VPB VPWR Y
Xmmip1 Y A VPWR VPB sky130_fd_pr__pfet_01v8 m=1 w=0.42 l=0.15 mult=1 sa=0.265 sb=0.265 sd=0.28
.ends
}}

test netlist-case-2 {a device with an unknown parameter is refused at the line where it starts} -body {
    failure {::twinpin::netlist::subcircuit [file join $cases unknown_parameter.cdl] twinpin_inv}
} -result "[file join $cases unknown_parameter.cdl]:4: device MMIP1 has parameter 'nf', expected one of w, l, m, mult, sa, sb, sd, topography, area, perim"

test netlist-case-3 {a device on the model nokit is refused} -body {
    failure {::twinpin::netlist::subcircuit [file join $cases nokit_model.cdl] twinpin_inv}
} -result "[file join $cases nokit_model.cdl]:5: device MMIN1 is on model 'nokit', expected one of nfet_01v8, nfet_01v8_lvt, pfet_01v8, pfet_01v8_hvt, pfet_01v8_lvt"

test netlist-case-4 {a resistor, a garbled parameter, a short line and a missing .ENDS are refused} -body {
    set path [file join $cases other_devices.cdl]
    lmap cell {twinpin_res twinpin_garbled twinpin_short twinpin_open} {
        string range [failure {::twinpin::netlist::subcircuit $path $cell}] [string length $path] end
    }
} -result {{:4: device 'rI1' is not a MOS transistor, which is all the conversion takes} {:7: device MMIN1 has 'l', which is not a parameter NAME=VALUE} {:10: MOS device MMIN1 needs four nodes and a model} {:12: subcircuit twinpin_open has no .ENDS}}

test netlist-case-5 {a port list continued on a + line is joined} -body {
    ::twinpin::netlist::subcircuit [file join $cases ports_continued.cdl] twinpin_inv
} -result {.subckt twinpin_inv A VGND VNB VPB VPWR Y
XMMIN1 Y A VGND VNB sky130_fd_pr__nfet_01v8 m=1 w=0.65 l=0.15 mult=1
.ends
}

test netlist-case-6 {a missing file is named} -body {
    failure {::twinpin::netlist::subcircuit [file join $cases nokit.cdl] twinpin_inv}
} -result "[file join $cases nokit.cdl]: cannot read file"

test netlist-cdl-6.1 {every converted device of the eight hdll cells equals its CDL line, the narrow model change apart} -body {
    set text [::twinpin::read_file $hdll_cdl]
    regsub -all {\n\+} $text " " text
    set problems {}
    set count 0
    foreach cell {inv_8 xnor2_1 a2bb2oi_1 mux2i_1 einvp_1 dfrtp_1 nand2_1 buf_1} {
        set name sky130_fd_sc_hdll__$cell
        set start [string first ".SUBCKT $name " $text]
        set body [string range $text $start [string first "\n.ENDS" $text $start]]
        set expected {}
        foreach line [split $body \n] {
            if {[string match M* $line]} {
                set words [regexp -all -inline {\S+} $line]
                set kept [lmap word [lrange $words 6 end] {
                    if {[lindex [split $word =] 0] in {topography area perim}} continue
                    set word
                }]
                set model [lindex $words 5]
                set width [lindex [split [lsearch -inline -glob $kept w=*] =] 1]
                if {$model eq "nfet_01v8" && $width < 0.42} {
                    set model special_nfet_01v8
                }
                lappend expected [concat X[lindex $words 0] [lrange $words 1 4] sky130_fd_pr__$model $kept]
            }
        }
        set converted [::twinpin::netlist::devices [::twinpin::netlist::subcircuit $hdll_cdl $name]]
        incr count [llength $converted]
        if {$converted ne $expected} {
            lappend problems $cell
        }
    }
    list $count $problems
} -result {74 {}}

cleanupTests
