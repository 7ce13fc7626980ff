package require tcltest
namespace import ::tcltest::*
lappend auto_path [file join [file dirname [file dirname [file normalize [info script]]]] lib]
package require twinpin

# a copy of the tree's sources with the built extension, so that make runs on its own build/
set scratch [file join $::twinpin::home build tests make]
set tree [file join $scratch tree]
file mkdir $tree
foreach part {Makefile src bin lib decks grids} {
    file copy [file join $::twinpin::home $part] $tree
}
file mkdir [file join $tree build]
file copy [file join $::twinpin::home build twinpin_numeric.so] [file join $tree build]
file mtime [file join $tree build twinpin_numeric.so] [expr {[clock seconds] + 1}]

# make in the copy, outside any make that runs the tests; returns {exit output}
proc make_in_copy {args} {
    set status [catch {exec env -u MAKEFLAGS -u MFLAGS -u MAKELEVEL -u TWINPIN_PROGRESS -u TWINPIN_LOCKED \
        make --no-print-directory -C $::tree {*}$args 2>@1} output options]
    set code 0
    if {$status} {
        set code [lindex [dict get $options -errorcode] 2]
    }
    return [list $code $output]
}

test make-1 {the merged library depends on the cell list and merges only library files} -body {
    set text [::twinpin::jobs::makefile sky130_fd_sc_hd tt inv_8]
    list [regexp -line {^build/lib/sky130_fd_sc_hd/tt/twinpin_sky130_fd_sc_hd_tt.lib: .*build/jobs/sky130_fd_sc_hd_tt.cells$} $text] \
        [regexp {lib merge \$@ \$\(filter-out \$\(LEFT_OUT_FILES\),\$\(filter %\.lib,\$\^\)\)} $text]
} -result {1 1}

test make-2 {a changed cell list rebuilds the jobs, and the merge takes only the new cells} -body {
    lassign [make_in_copy -n lib CELLS=inv_8] first_code first
    lassign [make_in_copy -n lib CELLS=xnor2_1] second_code second
    list $first_code [regexp {capacitance sky130_fd_sc_hd tt sky130_fd_sc_hd__inv_8 A} $first] \
        $second_code [regexp {capacitance sky130_fd_sc_hd tt sky130_fd_sc_hd__xnor2_1 A} $second] \
        [regexp {sky130_fd_sc_hd__inv_8} $second] \
        [string trim [::twinpin::read_file [file join $tree build jobs sky130_fd_sc_hd_tt.cells]]]
} -result {0 1 0 1 0 {xnor2_1 | inv_8 xnor2_1 einvp_1 | einvp_1}}

test make-2.1 {a left-out cell is built but not merged, and a changed LEFT_OUT rewrites the cell list} -body {
    lassign [make_in_copy -n lib {CELLS=inv_8 einvp_1} LEFT_OUT=einvp_1] code output
    set merge [lsearch -inline -regexp [split $output \n] {lib merge }]
    lassign [make_in_copy -n lib {CELLS=inv_8 einvp_1} LEFT_OUT=] code2 output2
    set merge2 [lsearch -inline -regexp [split $output2 \n] {lib merge }]
    list $code [regexp {timing sky130_fd_sc_hd tt sky130_fd_sc_hd__einvp_1} $output] \
        [regexp {sky130_fd_sc_hd__inv_8\.lib} $merge] [regexp {einvp_1} $merge] \
        $code2 [regexp {sky130_fd_sc_hd__einvp_1\.lib} $merge2] \
        [string trim [::twinpin::read_file [file join $tree build jobs sky130_fd_sc_hd_tt.cells]]]
} -result {0 1 1 0 0 1 {inv_8 einvp_1 | inv_8 xnor2_1 einvp_1 |}}

test make-3 {a made-up cell fails with the kit's no cell error} -body {
    lassign [make_in_copy lib CELLS=nokit_1] code output
    list [expr {$code != 0}] [regexp {no cell sky130_fd_sc_hd__nokit_1 in library} $output]
} -result {1 1}

test make-4 {a second build in the same tree is refused, naming the first} -body {
    ::twinpin::write_file [file join $tree build lock.owner] "make lib in the test tree (pid 1)\n"
    set holder [exec flock [file join $tree build lock] sleep 5 &]
    after 300
    lassign [make_in_copy -n lib CELLS=inv_8] code output
    catch {exec pkill -P $holder}
    catch {exec kill $holder}
    list $code [string match "*build/ is in use by make lib in the test tree (pid 1)*" $output]
} -result {2 1}

file delete -force $scratch
cleanupTests
