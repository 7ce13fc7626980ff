package require tcltest
namespace import ::tcltest::*
lappend auto_path [file join [file dirname [file dirname [file normalize [info script]]]] lib]
package require twinpin

set cases [file join [file dirname [file normalize [info script]]] cases raw]
set scratch [file join [expr {[info exists ::env(TMPDIR)] ? $::env(TMPDIR) : "/tmp"}] \
    twinpin-raw-test-[pid]]
file mkdir $scratch

proc case_file {name} {
    return [file join $::cases $name]
}

proc slurp {path} {
    set channel [open $path rb]
    set data [read $channel]
    close $channel
    return $data
}

proc spill {name data} {
    set path [file join $::scratch $name]
    set channel [open $path wb]
    puts -nonewline $channel $data
    close $channel
    return $path
}

# rows of an ngspice print listing: index, then every column, complex values as re im
proc print_rows {path} {
    set rows {}
    foreach line [split [slurp $path] \n] {
        if {[regexp {^\d+\t} $line]} {
            lappend rows [string map {, { }} $line]
        }
    }
    return $rows
}

# printed values carry 15 or 16 significant digits
proc matches_print {values printed} {
    if {[llength $values] != [llength $printed]} {
        return "[llength $values] values against [llength $printed] printed"
    }
    foreach value $values want $printed {
        if {abs($value - $want) > 1e-14 * abs($want) + 1e-300} {
            return "$value against $want"
        }
    }
    return ok
}

proc column {rows index} {
    return [lmap row $rows {lindex $row $index}]
}

test raw-1.1 {transient plot header} -body {
    set plot [lindex [::twinpin::raw::read [case_file rc_tran.raw]] 0]
    list [dict get $plot title] [dict get $plot plotname] [dict get $plot flags] \
        [dict get $plot points] [dict get $plot variables] [dict get $plot number]
} -result {{rc low-pass, transient} {Transient Analysis} real 65 {time v(in) v(out) i(v1)} 1}

test raw-1.2 {transient values against ngspice print} -body {
    set plot [lindex [::twinpin::raw::read [case_file rc_tran.raw]] 0]
    set rows [print_rows [case_file rc_tran.print]]
    lmap name {time v(in) v(out) i(v1)} index {1 2 3 4} {
        matches_print [::twinpin::raw::vector $plot $name] [column $rows $index]
    }
} -result {ok ok ok ok}

test raw-1.3 {a value mid-ramp} -body {
    set plot [lindex [::twinpin::raw::read [case_file rc_tran.raw]] 0]
    set rows [print_rows [case_file rc_tran.print]]
    list [llength $rows] [lindex $rows 20 0] \
        [matches_print [lindex [::twinpin::raw::vector $plot v(out)] 20] [lindex $rows 20 3]]
} -result {65 20 ok}

test raw-1.4 {ac plot is complex, frequency included} -body {
    set plot [lindex [::twinpin::raw::read [case_file rc_ac.raw]] 0]
    list [dict get $plot plotname] [dict get $plot flags] [dict get $plot points] \
        [dict get $plot variables] [lindex [::twinpin::raw::vector $plot frequency] 0] \
        [lindex [::twinpin::raw::vector $plot v(in)] 5]
} -result {{AC Analysis} complex 17 {frequency v(in) v(out)} {1000000.0 0.0} {1.0 0.0}}

test raw-1.5 {ac values against ngspice print} -body {
    set plot [lindex [::twinpin::raw::read [case_file rc_ac.raw]] 0]
    set rows [print_rows [case_file rc_ac.print]]
    set pairs [::twinpin::raw::vector $plot v(out)]
    list [matches_print [lmap pair [::twinpin::raw::vector $plot frequency] {lindex $pair 0}] \
            [column $rows 1]] \
        [matches_print [lmap pair $pairs {lindex $pair 0}] [column $rows 2]] \
        [matches_print [lmap pair $pairs {lindex $pair 1}] [column $rows 3]]
} -result {ok ok ok}

test raw-1.6 {two appended plots} -body {
    set plots [::twinpin::raw::read [case_file rc_append.raw]]
    lmap plot $plots {
        list [dict get $plot number] [dict get $plot plotname] [dict get $plot flags] \
            [dict get $plot points] [dict get $plot variables]
    }
} -result {{1 {Transient Analysis} real 65 {time v(out) i(v1)}} {2 {AC Analysis} complex 5 {frequency v(out)}}}

test raw-1.7 {appended plots against ngspice print} -body {
    lassign [::twinpin::raw::read [case_file rc_append.raw]] transient ac
    set rows [print_rows [case_file rc_append_tran.print]]
    set result [lmap name {time v(out) i(v1)} index {1 2 3} {
        matches_print [::twinpin::raw::vector $transient $name] [column $rows $index]
    }]
    set rows [print_rows [case_file rc_append_ac.print]]
    set pairs [::twinpin::raw::vector $ac v(out)]
    lappend result [matches_print [lmap pair $pairs {lindex $pair 0}] [column $rows 2]] \
        [matches_print [lmap pair $pairs {lindex $pair 1}] [column $rows 3]]
} -result {ok ok ok ok ok}

test raw-1.8 {ascii file holds the same plots as the binary one} -body {
    set ascii [::twinpin::raw::read [case_file rc_ascii.raw]]
    set binary [::twinpin::raw::read [case_file rc_append.raw]]
    set result {}
    foreach one $ascii other $binary {
        lappend result [dict get $one plotname] [dict get $one flags] [dict get $one points] \
            [expr {[dict get $one variables] eq [dict get $other variables]}]
        foreach name [dict get $one variables] {
            set values [concat {*}[::twinpin::raw::vector $one $name]]
            set reference [concat {*}[::twinpin::raw::vector $other $name]]
            lappend result [matches_print $values $reference]
        }
    }
    set result
} -result {{Transient Analysis} real 65 1 ok ok ok {AC Analysis} complex 5 1 ok ok}

test raw-1.9 {vector names are looked up without case} -body {
    set plot [lindex [::twinpin::raw::read [case_file rc_ac.raw]] 0]
    expr {[::twinpin::raw::vector $plot V(OUT)] eq [::twinpin::raw::vector $plot v(out)]}
} -result 1

test raw-1.10 {upper-case names in the file are lowered} -body {
    set text [string map {"\tv(out)\t" "\tV(OUT)\t"} [slurp [case_file rc_tran.raw]]]
    set plot [lindex [::twinpin::raw::read [spill upper.raw $text]] 0]
    dict get $plot variables
} -result {time v(in) v(out) i(v1)}

test raw-1.11 {file cut exactly after the first plot} -body {
    set data [slurp [case_file rc_append.raw]]
    set end [string first "Title:" $data 1]
    set plots [::twinpin::raw::read [spill first.raw [string range $data 0 $end-1]]]
    list [llength $plots] [dict get [lindex $plots 0] points]
} -result {1 65}

# failures

test raw-2.1 {missing file} -body {
    ::twinpin::raw::read [file join $scratch absent.raw]
} -returnCodes error -result "[file join $scratch absent.raw]: no such raw file"

test raw-2.2 {empty file} -body {
    ::twinpin::raw::read [spill empty.raw ""]
} -returnCodes error -result "[file join $scratch empty.raw]: raw file holds no plot"

test raw-2.3 {second plot one byte short} -body {
    set data [slurp [case_file rc_append.raw]]
    ::twinpin::raw::read [spill short.raw [string range $data 0 end-1]]
} -returnCodes error -match glob \
    -result "[file join $scratch short.raw] (byte *): plot 2: truncated data, 5 points need 160 bytes but only 159 remain"

test raw-2.4 {first plot cut inside its data} -body {
    set data [slurp [case_file rc_tran.raw]]
    set start [expr {[string first "Binary:\n" $data] + 8}]
    ::twinpin::raw::read [spill cut.raw [string range $data 0 $start+99]]
} -returnCodes error -match glob \
    -result "[file join $scratch cut.raw]:14: plot 1: truncated data, 65 points need 2080 bytes but only 100 remain"

test raw-2.5 {second plot cut inside its header} -body {
    set data [slurp [case_file rc_append.raw]]
    set end [string first "No. Points" $data [string first "AC Analysis" $data]]
    ::twinpin::raw::read [spill header.raw [string range $data 0 $end-1]]
} -returnCodes error -result "[file join $scratch header.raw]: plot 2: file ends inside the header"

test raw-2.6 {ascii file cut inside its values} -body {
    set lines [split [slurp [case_file rc_ascii.raw]] \n]
    ::twinpin::raw::read [spill cut.txt [join [lrange $lines 0 40] \n]]
} -returnCodes error -match glob \
    -result "[file join $scratch cut.txt]:*: plot 1: truncated data, the file ends at point 7 of 65"

test raw-2.7 {no No. Variables line} -body {
    set data [slurp [case_file rc_tran.raw]]
    ::twinpin::raw::read [spill novariables.raw [string map {"No. Variables: 4\n" ""} $data]]
} -returnCodes error -result "[file join $scratch novariables.raw]:7: plot 1: header has no No. Variables line"

test raw-2.8 {no No. Points line in the second plot} -body {
    set data [slurp [case_file rc_append.raw]]
    ::twinpin::raw::read [spill nopoints.raw [string map {"No. Points: 5\n" ""} $data]]
} -returnCodes error -result "[file join $scratch nopoints.raw] (byte 2048): plot 2: header has no No. Points line"

test raw-2.9 {unknown flag} -body {
    set data [slurp [case_file rc_tran.raw]]
    ::twinpin::raw::read [spill flag.raw [string map {"Flags: real" "Flags: real unpadded"} $data]]
} -returnCodes error -result "[file join $scratch flag.raw]:5: plot 1: unknown flag \"unpadded\""

test raw-2.10 {NaN in binary data} -body {
    set data [slurp [case_file rc_tran.raw]]
    set start [expr {[string first "Binary:\n" $data] + 8}]
    # v(out), the third of four variables, at point 3
    set offset [expr {$start + 8 * (3 * 4 + 2)}]
    set nan [binary format q NaN]
    ::twinpin::raw::read [spill nan.raw [string replace $data $offset $offset+7 $nan]]
} -returnCodes error -result "[file join $scratch nan.raw]: plot 1: v(out) is NaN at point 3"

test raw-2.11 {Inf in the imaginary part of an appended ac plot} -body {
    set data [slurp [case_file rc_append.raw]]
    set start [expr {[string first "Binary:\n" $data [string first "AC Analysis" $data]] + 8}]
    # imaginary part of v(out), the second of two complex variables, at point 4
    set offset [expr {$start + 16 * (4 * 2 + 1) + 8}]
    set inf [binary format q Inf]
    ::twinpin::raw::read [spill inf.raw [string replace $data $offset $offset+7 $inf]]
} -returnCodes error -result "[file join $scratch inf.raw]: plot 2: v(out) is Inf at point 4"

test raw-2.12 {nan in ascii values} -body {
    set text [slurp [case_file rc_ascii.raw]]
    set first [string first "\t9.990140126903603e-01," $text]
    set text [string replace $text $first+1 $first+21 nan]
    ::twinpin::raw::read [spill nan.txt $text]
} -returnCodes error -match glob -result "[file join $scratch nan.txt]:*: plot 2: v(out) is nan at point 0"

test raw-2.13 {garbled header line} -body {
    set data [slurp [case_file rc_tran.raw]]
    ::twinpin::raw::read [spill garbled.raw [string map {"Plotname: " "Plotname "} $data]]
} -returnCodes error -result "[file join $scratch garbled.raw]:4: plot 1: expected a header line, found \"Plotname Transient Analysis\""

test raw-2.14 {variable list out of order} -body {
    set data [slurp [case_file rc_tran.raw]]
    ::twinpin::raw::read [spill order.raw [string map {"\t2\tv(out)" "\t5\tv(out)"} $data]]
} -returnCodes error -result "[file join $scratch order.raw]:11: plot 1: expected variable 2, found \"\t5\tv(out)\tvoltage\""

test raw-2.15 {vector not in the plot} -body {
    set plot [lindex [::twinpin::raw::read [case_file rc_append.raw]] 1]
    ::twinpin::raw::vector $plot i(v1)
} -returnCodes error -result "[case_file rc_append.raw]: plot 2 (AC Analysis) has no vector i(v1), only frequency, v(out)"

test raw-2.16 {not a count} -body {
    set data [slurp [case_file rc_tran.raw]]
    ::twinpin::raw::read [spill count.raw [string map {"No. Points: 65" "No. Points: many"} $data]]
} -returnCodes error -result "[file join $scratch count.raw]:7: plot 1: No. Points is not a count: \"many\""

test raw-2.17 {complex values in a plot marked real} -body {
    set text [string map {"Flags: complex" "Flags: real"} [slurp [case_file rc_ascii.raw]]]
    ::twinpin::raw::read [spill complex.txt $text]
} -returnCodes error -result "[file join $scratch complex.txt]:284: plot 2: value \"1.000000000000000e+07,0.000000000000000e+00\" does not suit a real plot"

test raw-2.18 {variable named twice} -body {
    set data [slurp [case_file rc_tran.raw]]
    ::twinpin::raw::read [spill twice.raw [string map {"\tv(in)\t" "\tv(out)\t"} $data]]
} -returnCodes error -result "[file join $scratch twice.raw]:11: plot 1: variable v(out) appears twice"

file delete -force $scratch
cleanupTests
