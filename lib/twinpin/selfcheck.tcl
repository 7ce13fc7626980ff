namespace eval ::twinpin::selfcheck {
    variable bound 0.02
    variable series_bound 0.05
    variable flat_slope 0.02
    variable flat_points 3
    variable series_elements {
        single {Rdc Ldc Rs1 Ls1 M1}
        double {Rdc Ldc Rs1 Ls1 M1 Rs2 Ls2 M2}
    }
    variable shunt_elements {Cox1 Csub1 Gsub1 Cox2 Csub2 Gsub2}
    variable units {R {Ohm 1.0} L {nH 1e-9} M {nH 1e-9} C {fF 1e-15} G {mS 1e-3}}

    # the session takes about 0.2 s
    variable time_limit 60
}

proc ::twinpin::selfcheck::fixture {} {
    return [file join $::twinpin::home tests fixtures spiral_inductor_table1.tcl]
}

# Table I

proc ::twinpin::selfcheck::table {path} {
    variable series_elements
    variable shunt_elements
    set text [::twinpin::read_file $path]
    set child [interp create -safe]
    set status [catch {$child eval $text} table]
    interp delete $child
    if {$status} {
        ::twinpin::fail $path "does not evaluate: $table"
    }
    if {[catch {dict size $table}]} {
        ::twinpin::fail $path "does not give a dict of the models"
    }
    set wanted [dict merge $series_elements [dict create shunt $shunt_elements]]
    dict for {part names} $wanted {
        if {![dict exists $table $part]} {
            ::twinpin::fail $path "has no $part part"
        }
        set values [dict get $table $part]
        if {[catch {dict size $values}]} {
            ::twinpin::fail $path "$part is not a list of element names and values"
        }
        foreach name $names {
            if {![dict exists $values $name]} {
                ::twinpin::fail $path "$part has no $name"
            }
            set value [dict get $values $name]
            if {![::twinpin::finite $value] || !($value > 0.0)} {
                ::twinpin::fail $path "$part $name is not a positive number: \"$value\""
            }
        }
        foreach name [dict keys $values] {
            if {$name ni $names} {
                ::twinpin::fail $path "$part has an unknown element $name"
            }
        }
    }
    foreach part {single double} {
        set values [dict get $table $part]
        foreach loop [loops $values] {
            if {[dict get $values Ls$loop] != [dict get $values Ls1]} {
                ::twinpin::fail $path "$part Ls$loop differs from Ls1, but the extraction scales every loop inductance alike"
            }
        }
        couplings $path $part $values
    }
    return $table
}

# coupling factors M / sqrt(L_dc L_s) of each loop; the inductance matrix must stay positive
# definite, which for loops coupled only to L_dc means that their squares sum below one
proc ::twinpin::selfcheck::couplings {path part values} {
    set factors {}
    set sum 0.0
    foreach loop [loops $values] {
        set factor [expr {[dict get $values M$loop] / sqrt([dict get $values Ldc] * [dict get $values Ls$loop])}]
        if {$factor >= 1.0} {
            ::twinpin::fail $path "$part loop $loop has a coupling factor of [format %.4g $factor], not below one"
        }
        set sum [expr {$sum + $factor * $factor}]
        lappend factors $factor
    }
    if {$sum >= 1.0} {
        ::twinpin::fail $path "$part loops have squared coupling factors that sum to [format %.4g $sum], not below one"
    }
    return $factors
}

proc ::twinpin::selfcheck::loops {values} {
    set numbers {}
    foreach name [dict keys $values] {
        if {[regexp {^Rs([0-9]+)$} $name -> number]} {
            lappend numbers $number
        }
    }
    return [lsort -integer $numbers]
}

# simulation

proc ::twinpin::selfcheck::deck {table} {
    set shunt [dict get $table shunt]
    set map {}
    foreach port {1 2} {
        lappend map @COX$port@ [::twinpin::deck::number [dict get $shunt Cox$port]] \
            @CSUB$port@ [::twinpin::deck::number [dict get $shunt Csub$port]] \
            @RSUB$port@ [::twinpin::deck::number [expr {1.0 / [dict get $shunt Gsub$port]}]]
    }
    foreach part {single double} {
        set values [dict get $table $part]
        set prefix [string toupper $part]
        lappend map @${prefix}_RDC@ [::twinpin::deck::number [dict get $values Rdc]] \
            @${prefix}_LDC@ [::twinpin::deck::number [dict get $values Ldc]]
        foreach loop [loops $values] factor [couplings deck $part $values] {
            lappend map @${prefix}_RS$loop@ [::twinpin::deck::number [dict get $values Rs$loop]] \
                @${prefix}_LS$loop@ [::twinpin::deck::number [dict get $values Ls$loop]] \
                @${prefix}_K$loop@ [::twinpin::deck::number $factor]
        }
    }
    lappend map @RAW@ paper_loops.raw
    return [::twinpin::deck::fill paper_loops $map]
}

proc ::twinpin::selfcheck::simulate {table folder} {
    variable time_limit
    set try [::twinpin::run::attempt $folder]
    ::twinpin::admittance::simulate $try [deck $table] $time_limit
    set measured [measure [file join $try paper_loops.raw]]
    ::twinpin::run::keep $try $folder
    return $measured
}

# series impedance from the current of port 2's short, shunt impedances from the common-mode
# currents of both ports (a source's current flows into its positive node)
proc ::twinpin::selfcheck::measure {path} {
    set plots [::twinpin::raw::read $path]
    if {[llength $plots] != 1} {
        ::twinpin::fail $path "holds [llength $plots] plots, expected 1"
    }
    set plot [lindex $plots 0]
    if {![string match -nocase "ac *" [dict get $plot plotname]]} {
        ::twinpin::fail $path "plot 1 is [dict get $plot plotname], not an AC analysis"
    }
    set omegas [lmap frequency [::twinpin::raw::vector $plot frequency] {
        expr {2.0 * acos(-1.0) * [lindex $frequency 0]}
    }]
    set measured [dict create omegas $omegas]
    foreach part {single double} {
        dict set measured $part series [impedances $path \
            [::twinpin::raw::vector $plot i(v${part}_series_2)] 1.0]
        foreach port {1 2} {
            dict set measured $part shunt$port [impedances $path \
                [::twinpin::raw::vector $plot i(v${part}_common_$port)] -1.0]
        }
    }
    return $measured
}

proc ::twinpin::selfcheck::impedances {path currents sign} {
    set index 0
    set result {}
    foreach current $currents {
        lassign $current re im
        if {$re == 0.0 && $im == 0.0} {
            ::twinpin::fail $path "current is zero at point $index"
        }
        lappend result [::twinpin::fit::divide [list $sign 0.0] $current]
        incr index
    }
    return $result
}

# quasi-static value: intercept of a least-squares line in w^2 over the lowest decade
proc ::twinpin::selfcheck::quasi_static {omegas values label} {
    set count [::twinpin::fit::lowest_decade $omegas]
    set xs [lmap omega [lrange $omegas 0 $count-1] {expr {$omega * $omega}}]
    set ys [lrange $values 0 $count-1]
    if {[llength $xs] < 3} {
        ::twinpin::fail "check fit" "$label: the lowest decade holds [llength $xs] points, fewer than 3"
    }
    return [lindex [::twinpin::num::line $xs $ys] 0]
}

# Cauchy's method

# loops from (Z - R_dc - jwL_dc) / w^2 = sum of M_i^2 / (R_si + jwL_si), residue M_i^2 / L_si
# and pole -R_si / L_si, fitted on every other point and judged on the others
proc ::twinpin::selfcheck::cauchy_series {omegas impedances loop_inductance} {
    variable series_bound
    lassign [::twinpin::fit::halves $omegas] seen_omegas held_omegas
    lassign [::twinpin::fit::halves $impedances] seen held
    set resistance [quasi_static $seen_omegas [lmap z $seen {lindex $z 0}] "series R"]
    set inductance [quasi_static $seen_omegas \
        [lmap z $seen omega $seen_omegas {expr {[lindex $z 1] / $omega}}] "series L"]
    set remainders {}
    foreach part {seen held} omegas_of [list $seen_omegas $held_omegas] {
        set values {}
        foreach omega $omegas_of z [set $part] {
            set square [expr {$omega * $omega}]
            lappend values [list [expr {([lindex $z 0] - $resistance) / $square}] \
                [expr {([lindex $z 1] - $omega * $inductance) / $square}]]
        }
        lappend remainders $values
    }
    lassign $remainders seen_remainder held_remainder
    set result [::twinpin::fit::search $seen_omegas $seen_remainder [list apply {{omegas values poles} {
        ::twinpin::fit::sum_error $poles $omegas $values
    }} $held_omegas $held_remainder] $series_bound]
    set loops {}
    foreach pair [dict get $result poles] {
        lassign $pair pole residue
        lappend loops [list [expr {-$pole * $loop_inductance}] [expr {sqrt($residue * $loop_inductance)}]]
    }
    dict set result Rdc $resistance
    dict set result Ldc $inductance
    dict set result loops $loops
    return $result
}

proc ::twinpin::selfcheck::cauchy_shunt {omegas impedances} {
    set result [::twinpin::fit::network $omegas $impedances]
    dict set result Cox [dict get $result capacitance]
    return $result
}

# the BiCMOS inductor paper's analytical extraction

# the flat region of an extracted curve is the longest run of at least 3 consecutive points
# whose logarithmic slope d ln y / d ln w stays within 0.02, the higher run on a tie, and its
# figure is the mean over that run. Points where the curve cannot be formed break a run.
proc ::twinpin::selfcheck::flat {omegas values label} {
    variable flat_slope
    variable flat_points
    set count [llength $values]
    set flags {}
    for {set index 0} {$index < $count} {incr index} {
        set before [expr {max(0, $index - 1)}]
        set after [expr {min($count - 1, $index + 1)}]
        set usable 1
        foreach position [list $before $index $after] {
            set value [lindex $values $position]
            if {![::twinpin::finite $value] || !($value > 0.0)} {
                set usable 0
            }
        }
        if {$usable && $after > $before} {
            set slope [expr {log([lindex $values $after] / [lindex $values $before]) /
                log([lindex $omegas $after] / [lindex $omegas $before])}]
            set usable [expr {abs($slope) <= $flat_slope}]
        }
        lappend flags $usable
    }
    set best {}
    set start -1
    for {set index 0} {$index <= $count} {incr index} {
        if {$index < $count && [lindex $flags $index]} {
            if {$start < 0} {
                set start $index
            }
            continue
        }
        if {$start >= 0} {
            set length [expr {$index - $start}]
            if {$best eq "" || $length >= [lindex $best 1] - [lindex $best 0]} {
                set best [list $start $index]
            }
            set start -1
        }
    }
    if {$best eq "" || [lindex $best 1] - [lindex $best 0] < $flat_points} {
        ::twinpin::fail "check fit" "$label has no flat region ($flat_points points or more with a\
            logarithmic slope within $flat_slope)"
    }
    lassign $best first end
    set run [lrange $values $first [expr {$end - 1}]]
    return [expr {double([tcl::mathop::+ {*}$run]) / [llength $run]}]
}

# one transformer loop: R1 and L1 quasi-static, k = M^2 / (L1 L2) from k_ex = 1 - L_S / L1
# (equation 4) and tau = L2 / R2 from tau_ex (equation 5)
proc ::twinpin::selfcheck::bicmos_series {omegas impedances loop_inductance} {
    set resistance [quasi_static $omegas [lmap z $impedances {lindex $z 0}] "BiCMOS R_S"]
    set series_inductances [lmap z $impedances omega $omegas {expr {[lindex $z 1] / $omega}}]
    set inductance [quasi_static $omegas $series_inductances "BiCMOS L_S"]
    set k_ex [lmap value $series_inductances {expr {1.0 - $value / $inductance}}]
    set k [flat $omegas $k_ex "BiCMOS k_ex"]
    set tau_ex {}
    foreach omega $omegas value $series_inductances {
        set drop [expr {$inductance - $value}]
        set argument [expr {$drop > 0.0 ? $k * $inductance / $drop - 1.0 : -1.0}]
        lappend tau_ex [expr {$argument > 0.0 ? 1.0 / ($omega * sqrt($argument)) : ""}]
    }
    set tau [flat $omegas $tau_ex "BiCMOS tau_ex"]
    return [dict create Rdc $resistance Ldc $inductance \
        loops [list [list [expr {$loop_inductance / $tau}] [expr {sqrt($k * $inductance * $loop_inductance)}]]]]
}

# C_R1 and R_R1 quasi-static (equations 8 and 9), C_R2 from C_R2ex (equation 11) with R_R2 = 0.
# The scanned equations 11 and 12 lack the inverse of the bracket, which equation 10 needs to
# give R_R2 + 1 / (jwC_R2), so the inverse is applied here.
proc ::twinpin::selfcheck::bicmos_shunt {omegas impedances} {
    set capacitances [lmap z $impedances omega $omegas {expr {-1.0 / ($omega * [lindex $z 1])}}]
    set oxide [quasi_static $omegas $capacitances "BiCMOS C_P"]
    set resistance [quasi_static $omegas [lmap z $impedances {lindex $z 0}] "BiCMOS R_P"]
    set c_r2ex {}
    foreach omega $omegas z $impedances {
        set rest [list [lindex $z 0] [expr {[lindex $z 1] + 1.0 / ($omega * $oxide)}]]
        lassign [::twinpin::fit::divide {1.0 0.0} $rest] re im
        set bracket [list [expr {$re - 1.0 / $resistance}] $im]
        if {[lindex $bracket 0] == 0.0 && [lindex $bracket 1] == 0.0} {
            lappend c_r2ex ""
            continue
        }
        set inverse [::twinpin::fit::divide {1.0 0.0} $bracket]
        lappend c_r2ex [expr {[lindex $inverse 1] < 0.0 ? -1.0 / ($omega * [lindex $inverse 1]) : ""}]
    }
    return [dict create Cox $oxide Gsub [expr {1.0 / $resistance}] Csub [flat $omegas $c_r2ex "BiCMOS C_R2ex"]]
}

# extraction of both models

proc ::twinpin::selfcheck::extract {table measured} {
    set omegas [dict get $measured omegas]
    set results {}
    foreach part {single double} {
        set values [dict get $table $part]
        set loop_inductance [dict get $values Ls1]
        set series [dict get $measured $part series]
        dict set results $part cauchy series [cauchy_series $omegas $series $loop_inductance]
        if {[llength [loops $values]] == 1} {
            dict set results $part bicmos series [bicmos_series $omegas $series $loop_inductance]
        }
        foreach port {1 2} {
            set impedances [dict get $measured $part shunt$port]
            dict set results $part cauchy shunt$port [cauchy_shunt $omegas $impedances]
            dict set results $part bicmos shunt$port [bicmos_shunt $omegas $impedances]
        }
    }
    return $results
}

# loops carry no order of their own, so extracted loops are paired with the table's by resistance
proc ::twinpin::selfcheck::pair_loops {values loops} {
    set numbers [lsort -command [list apply {{values a b} {
        expr {[dict get $values Rs$a] < [dict get $values Rs$b] ? -1 : [dict get $values Rs$a] > [dict get $values Rs$b]}
    }} $values] [loops $values]]
    set sorted [lsort -real -index 0 $loops]
    set figures {}
    foreach number $numbers loop $sorted {
        dict set figures Rs$number [lindex $loop 0]
        dict set figures M$number [lindex $loop 1]
    }
    return $figures
}

# figures of one method for one model: element name to value, and the elements it left out
# with the reason
proc ::twinpin::selfcheck::figures {values method} {
    variable series_bound
    set figures {}
    set missing {}
    set numbers [loops $values]
    set elements [concat Rdc Ldc [concat {*}[lmap number $numbers {list Rs$number M$number}]]]
    if {[dict exists $method series]} {
        set series [dict get $method series]
        dict set figures Rdc [dict get $series Rdc]
        dict set figures Ldc [dict get $series Ldc]
        set loops [dict get $series loops]
        if {[dict exists $series order] && [dict get $series order] eq ""} {
            dict set missing series [list [lrange $elements 2 end] \
                "no order meets the held-out bound of [percent $series_bound] % ([tried [dict get $series tried]])"]
        } elseif {[llength $loops] != [llength $numbers]} {
            dict set missing series [list [lrange $elements 2 end] \
                "order [llength $loops] meets the held-out bound, but Table I gives [llength $numbers] loop[expr {[llength $numbers] == 1 ? "" : "s"}]"]
        } else {
            set figures [dict merge $figures [pair_loops $values $loops]]
        }
    }
    foreach port {1 2} {
        if {![dict exists $method shunt$port]} {
            continue
        }
        set shunt [dict get $method shunt$port]
        dict set figures Cox$port [dict get $shunt Cox]
        if {[dict exists $shunt order]} {
            set names [list Csub$port Gsub$port]
            if {[dict get $shunt order] eq ""} {
                dict set missing shunt$port [list $names \
                    "no order meets the held-out bound of [percent $::twinpin::fit::held_out_bound] % ([tried [dict get $shunt tried]])"]
                continue
            }
            if {[dict get $shunt order] != 1} {
                dict set missing shunt$port [list $names \
                    "order [dict get $shunt order] meets the held-out bound, but the shunt has one G-C section"]
                continue
            }
            lassign [lindex [dict get $shunt sections] 0] conductance capacitance
            dict set figures Gsub$port $conductance
            dict set figures Csub$port $capacitance
        } else {
            dict set figures Gsub$port [dict get $shunt Gsub]
            dict set figures Csub$port [dict get $shunt Csub]
        }
    }
    return [list $figures $missing]
}

proc ::twinpin::selfcheck::percent {share} {
    return [format %.3g [expr {100.0 * $share}]]
}

proc ::twinpin::selfcheck::tried {tried} {
    set parts {}
    dict for {order outcome} $tried {
        if {[string is double -strict $outcome]} {
            lappend parts "order $order: [percent $outcome] %"
        } else {
            lappend parts "order $order: $outcome"
        }
    }
    return [join $parts ", "]
}

# table rows

proc ::twinpin::selfcheck::rows {table results} {
    variable shunt_elements
    set rows {}
    foreach part {single double} {
        set values [dict get $table $part]
        set shunt [dict get $table shunt]
        lassign [figures $values [dict get $results $part cauchy]] cauchy missing
        lassign [figures $values [dict get $results $part bicmos]] bicmos
        set names [concat Rdc Ldc [concat {*}[lmap number [loops $values] {list Rs$number M$number}]]]
        foreach name [concat $names $shunt_elements] {
            set reference [expr {[dict exists $values $name] ? [dict get $values $name] : [dict get $shunt $name]}]
            set row [dict create model $part element $name reference $reference]
            foreach method {cauchy bicmos} {
                set figure {}
                if {[dict exists [set $method] $name]} {
                    set figure [dict get [set $method] $name]
                }
                dict set row $method $figure
            }
            lappend rows $row
        }
        dict for {branch gap} $missing {
            lappend rows [dict create model $part missing $branch elements [lindex $gap 0] reason [lindex $gap 1]]
        }
    }
    return $rows
}

proc ::twinpin::selfcheck::share {figure reference} {
    return [expr {($figure - $reference) / $reference}]
}

# signed percentage to three decimals, without a negative zero
proc ::twinpin::selfcheck::signed {share} {
    return [format %+.3f [expr {round(100000.0 * $share) / 1000.0 + 0.0}]]
}

proc ::twinpin::selfcheck::failures {rows} {
    variable bound
    set failures {}
    foreach row $rows {
        if {[dict exists $row missing]} {
            lappend failures "[dict get $row model] [dict get $row missing]: [dict get $row reason],\
                so [join [dict get $row elements] {, }] are not recovered"
            continue
        }
        set figure [dict get $row cauchy]
        if {$figure eq ""} {
            continue
        }
        set reference [dict get $row reference]
        set error [share $figure $reference]
        if {abs($error) > $bound} {
            set name [dict get $row element]
            lappend failures "[dict get $row model] $name: Table I [quantity $name $reference],\
                Cauchy [quantity $name $figure], [signed $error] % off"
        }
    }
    return $failures
}

proc ::twinpin::selfcheck::quantity {name value} {
    variable units
    lassign [dict get $units [string index $name 0]] unit scale
    set scaled [expr {$value / $scale}]
    set digits [expr {$scaled == 0.0 ? 4 : max(0, 4 - int(floor(log10(abs($scaled)))))}]
    return "[format %.*f $digits $scaled] $unit"
}

proc ::twinpin::selfcheck::render {rows} {
    set lines [list [format "%-7s %-8s %-13s %-13s %-9s %-13s %s" model element "Table I" Cauchy error BiCMOS error]]
    foreach row $rows {
        if {[dict exists $row missing]} {
            continue
        }
        set name [dict get $row element]
        set reference [dict get $row reference]
        set cells [list [dict get $row model] $name [quantity $name $reference]]
        foreach method {cauchy bicmos} {
            set figure [dict get $row $method]
            if {$figure eq ""} {
                lappend cells - -
            } else {
                lappend cells [quantity $name $figure] "[signed [share $figure $reference]] %"
            }
        }
        lappend lines [string trimright [format "%-7s %-8s %-13s %-13s %-9s %-13s %s" {*}$cells]]
    }
    return [join $lines \n]
}

proc ::twinpin::selfcheck::check {{fixture {}} {folder {}}} {
    variable bound
    if {$fixture eq ""} {
        set fixture [fixture]
    }
    if {$folder eq ""} {
        set folder [file join $::twinpin::home build run selfcheck]
    }
    set table [table $fixture]
    set measured [simulate $table $folder]
    set rows [rows $table [extract $table $measured]]
    puts [render $rows]
    set failures [failures $rows]
    puts "BiCMOS figures are a second method, printed beside Cauchy's and not gated"
    if {[llength $failures]} {
        ::twinpin::fail "check fit" "not every element recovered within [percent $bound] % of Table I\n[join $failures \n]"
    }
    puts "check fit: all [llength $rows] elements of both models within [percent $bound] % of Table I"
}
