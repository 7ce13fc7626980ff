namespace eval ::twinpin::fit {
    variable orders {0 1 2 3}
    variable held_out_bound 0.05
    variable reweightings 3
    variable floor 0.2e-15
    variable share 0.03
}

# complex numbers as {re im}

proc ::twinpin::fit::divide {a b} {
    lassign $a ar ai
    lassign $b br bi
    set size [expr {$br * $br + $bi * $bi}]
    if {$size == 0.0} {
        ::twinpin::fail fit "division by zero"
    }
    return [list [expr {($ar * $br + $ai * $bi) / $size}] [expr {($ai * $br - $ar * $bi) / $size}]]
}

proc ::twinpin::fit::magnitude {a} {
    return [expr {hypot([lindex $a 0], [lindex $a 1])}]
}

# the points a fit may see and the ones held out from it: every other point is held out
proc ::twinpin::fit::halves {values} {
    set seen {}
    set held {}
    set index 0
    foreach value $values {
        lappend [expr {$index % 2 ? "held" : "seen"}] $value
        incr index
    }
    return [list $seen $held]
}

# sum of residue / (jw - pole) over the sections at one angular frequency
proc ::twinpin::fit::poles_at {poles omega} {
    set re 0.0
    set im 0.0
    foreach pair $poles {
        lassign $pair pole residue
        lassign [divide [list $residue 0.0] [list [expr {-$pole}] $omega]] r i
        set re [expr {$re + $r}]
        set im [expr {$im + $i}]
    }
    return [list $re $im]
}

# impedance of C in series with the sections
proc ::twinpin::fit::network_at {capacitance poles omega} {
    lassign [poles_at $poles $omega] re im
    return [list $re [expr {$im - 1.0 / ($omega * $capacitance)}]]
}

# largest relative error of a model's admittance at the given points
proc ::twinpin::fit::admittance_error {capacitance poles omegas impedances} {
    set worst 0.0
    foreach omega $omegas impedance $impedances {
        set model [divide {1.0 0.0} [network_at $capacitance $poles $omega]]
        set data [divide {1.0 0.0} $impedance]
        set difference [list [expr {[lindex $model 0] - [lindex $data 0]}] [expr {[lindex $model 1] - [lindex $data 1]}]]
        set worst [expr {max($worst, [magnitude $difference] / [magnitude $data])}]
    }
    return $worst
}

# largest relative error of a single-pole sum at the given points
proc ::twinpin::fit::sum_error {poles omegas values} {
    set worst 0.0
    foreach omega $omegas value $values {
        lassign [poles_at $poles $omega] re im
        set difference [list [expr {$re - [lindex $value 0]}] [expr {$im - [lindex $value 1]}]]
        set worst [expr {max($worst, [magnitude $difference] / [magnitude $value])}]
    }
    return $worst
}

# least-squares y = (a + b x) / (1 + g x) with g >= 0, solved as y = a + b x - g x y with the
# line in x projected out first. Returns a and g
proc ::twinpin::fit::bilinear {xs ys} {
    set products [lmap x $xs y $ys {expr {$x * $y}}]
    lassign [::twinpin::num::line $xs $ys] plain_intercept plain_slope
    lassign [::twinpin::num::line $xs $products] product_intercept product_slope
    set cross 0.0
    set square 0.0
    foreach x $xs y $ys product $products {
        set residual [expr {$y - $plain_intercept - $plain_slope * $x}]
        set product_residual [expr {$product - $product_intercept - $product_slope * $x}]
        set cross [expr {$cross + $residual * $product_residual}]
        set square [expr {$square + $product_residual * $product_residual}]
    }
    set bend [expr {$square > 0.0 ? max(0.0, -$cross / $square) : 0.0}]
    return [list [expr {$plain_intercept + $bend * $product_intercept}] $bend]
}

# how many of the leading frequencies lie within a decade of the first
proc ::twinpin::fit::lowest_decade {omegas} {
    set lowest [lindex $omegas 0]
    set count 0
    foreach omega $omegas {
        if {$omega > 10.0 * $lowest * (1.0 + 1e-9)} {
            break
        }
        incr count
    }
    return $count
}

# series capacitance from w Im Z over the lowest decade. In x = (w / w_lowest)^2 one section
# gives w Im Z = (a + b x) / (1 + g x) with its pole at w_lowest / sqrt(g), and C is read at
# x = 0, because a line in x misses C by a few percent when the pole lies within a decade or two
# of the sweep's start. A pole below the sweep's start (g above 1) is merged into C: the same
# form is then fitted in 1 / x and read at 1 / x = 0, which gives C in series with the section's
# capacitor, and which stays well conditioned however far below the sweep the pole lies
proc ::twinpin::fit::asymptote {omegas impedances} {
    set lowest [lindex $omegas 0]
    set count [lowest_decade $omegas]
    set xs {}
    set ys {}
    foreach omega [lrange $omegas 0 $count-1] impedance [lrange $impedances 0 $count-1] {
        lappend xs [expr {($omega / $lowest) ** 2}]
        lappend ys [expr {$omega * [lindex $impedance 1]}]
    }
    if {[llength $xs] < 4} {
        ::twinpin::fail fit "the lowest decade holds [llength $xs] points, fewer than 4"
    }

    lassign [bilinear $xs $ys] intercept bend
    if {$bend > 1.0} {
        set intercept [lindex [bilinear [lmap x $xs {expr {1.0 / $x}}] $ys] 0]
    }

    # without a series C the intercept is rounding, so one under a millionth of the data is refused
    set largest [tcl::mathfunc::max {*}[lmap y $ys {expr {abs($y)}}]]
    if {!($intercept < -1e-6 * $largest)} {
        ::twinpin::fail fit "the impedance has no capacitive asymptote (w Im Z tends to $intercept, against $largest at most in the lowest decade)"
    }
    return [expr {-1.0 / $intercept}]
}

# the least order whose sections meet the held-out bound; MEASURE is called with the
# sections of each order and returns their held-out error. Returns a dict: order (empty when
# no order meets the bound), poles, error, and tried (order and error, or the fit's refusal)
proc ::twinpin::fit::search {omegas values measure {bound {}} {weights {}} {iterations 0}} {
    variable orders
    variable held_out_bound
    if {$bound eq ""} {
        set bound $held_out_bound
    }
    set re [lmap value $values {lindex $value 0}]
    set im [lmap value $values {lindex $value 1}]
    set tried {}
    foreach order $orders {
        if {$weights eq ""} {
            set weights [lrepeat [llength $omegas] 1.0]
        }
        if {[catch {::twinpin::num::cauchy $omegas $re $im $order $weights $iterations} poles]} {
            lappend tried $order $poles
            continue
        }
        set error [{*}$measure $poles]
        lappend tried $order $error
        if {$error <= $bound} {
            return [dict create order $order poles $poles error $error tried $tried]
        }
    }
    set best {}
    dict for {order outcome} $tried {
        if {[string is double -strict $outcome] && ($best eq "" || $outcome < [lindex $best 1])} {
            set best [list $order $outcome]
        }
    }
    return [dict create order {} poles {} error [lindex $best 1] tried $tried]
}

# input impedance as C in series with G-C sections, fitted on every other point and judged
# on the others. Returns the search's dict with capacitance and sections ({G C} each) added
proc ::twinpin::fit::network {omegas impedances} {
    variable reweightings
    lassign [halves $omegas] seen_omegas held_omegas
    lassign [halves $impedances] seen held
    set capacitance [asymptote $seen_omegas $seen]
    # each frequency's rows are weighted by 1/|Z| and reweighted by 1/|D| over a few passes, so
    # that the fit weighs a point as the held-out check does. Unweighted, the remainder's real
    # part at the lowest frequencies (a few parts in 1e4 of |Z|, of either sign in the device
    # models) outweighed the sections at gigahertz and refused every order on held pins behind
    # an off series transistor.
    set remainder {}
    set weights {}
    foreach omega $seen_omegas impedance $seen {
        lappend remainder [list [lindex $impedance 0] [expr {[lindex $impedance 1] + 1.0 / ($omega * $capacitance)}]]
        lappend weights [expr {1.0 / [magnitude $impedance]}]
    }
    set result [search $seen_omegas $remainder \
        [list apply {{capacitance omegas impedances poles} {
            ::twinpin::fit::admittance_error $capacitance $poles $omegas $impedances
        }} $capacitance $held_omegas $held] {} $weights $reweightings]
    dict set result capacitance $capacitance
    dict set result sections [sections [dict get $result poles]]
    return $result
}

# residue r and pole p of 1/(G + jwC) = (1/C) / (jw + G/C)
proc ::twinpin::fit::sections {poles} {
    set sections {}
    foreach pair $poles {
        lassign $pair pole residue
        lappend sections [list [expr {-$pole / $residue}] [expr {1.0 / $residue}]]
    }
    return $sections
}

# a figure agrees with its reference within the floor or the share of the reference,
# whichever is larger
proc ::twinpin::fit::allowed {reference} {
    variable floor
    variable share
    return [expr {max($floor, $share * abs($reference))}]
}

proc ::twinpin::fit::agree {value reference} {
    return [expr {abs($value - $reference) <= [allowed $reference]}]
}
