# ----------------------------------------------------------------------------
# met1_share.test    Share of the area between the rails that met1 covers
# ----------------------------------------------------------------------------

package require tcltest
namespace import ::tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
set python [expr {[info exists env(PYTHON_EXE)] ? $env(PYTHON_EXE) : "python3"}]
set script [file join $root scripts met1_share.py]
set scratch [file join [expr {[info exists env(TMPDIR)] ? $env(TMPDIR) : "/tmp"}] gums_met1_share_[pid]]
file delete -force $scratch
file mkdir $scratch
exec $python [file join $root tests cases met1_share cases.py] $scratch

# The printed figure, or the error message
proc share {path {cell A}} {
    global python script
    if {[catch {exec $python $script $path $cell 2>@1} output]} {
        return "error: [lsearch -inline [split $output \n] met1_share:*]"
    }
    return $output
}

# Hand calculations: the band of a 4.6 um cell is 4.6 by 2.24 um = 10.304 um2.
test met1_share-1.1 {a 1.0 by 1.12 um box inside the band is 10.87 %} -body {
    share [file join $scratch inside.gds]
} -result {met1_share_pct = 10.87}

test met1_share-1.2 {the rails are left out and a box is clipped to the band: 0.76 um2, 7.38 %} -body {
    share [file join $scratch rails.gds]
} -result {met1_share_pct = 7.38}

test met1_share-1.3 {overlapping boxes count once: 1.5 um2, 14.56 %} -body {
    share [file join $scratch overlap.gds]
} -result {met1_share_pct = 14.56}

test met1_share-1.4 {a cell with Magic's prBoundary is read the same way} -body {
    share [file join $scratch prboundary.gds]
} -result {met1_share_pct = 10.87}

test met1_share-1.5 {a cell with no met1 covers nothing} -body {
    share [file join $scratch nometal.gds]
} -result {met1_share_pct = 0.00}

test met1_share-2.1 {a cell without a boundary fails} -body {
    share [file join $scratch noboundary.gds]
} -result {error: met1_share: A has no areaid.standardc box and no prBoundary}

test met1_share-2.2 {a missing GDS fails} -body {
    share [file join $scratch missing.gds]
} -match glob -result {error: met1_share: cannot read *missing.gds*}

test met1_share-2.3 {a cell the GDS does not hold fails} -body {
    share [file join $scratch inside.gds] B
} -match glob -result {error: met1_share: *holds no cell B}

test met1_share-2.4 {a garbled GDS fails} -body {
    set path [file join $scratch garbled.gds]
    set handle [open $path w]
    puts $handle "not a GDS file"
    close $handle
    share $path
} -match glob -result {error: met1_share: cannot read *}

test met1_share-2.5 {a call without the cell name fails} -body {
    if {[catch {exec $python $script [file join $scratch inside.gds] 2>@1} output]} {
        set output "error: [lsearch -inline [split $output \n] met1_share:*]"
    }
    set output
} -result {error: met1_share: usage: met1_share.py GDS CELL}

# A second reading: a routing probe of the plan measured 12 % for the kit's
# dfrtp_1 (Architecture and Specification, Section 4.3).
test met1_share-3.1 {the kit's dfrtp_1 reads 12 % within half a point} -body {
    set gds [file join $env(PDK_ROOT) sky130A libs.ref sky130_fd_sc_hd gds sky130_fd_sc_hd.gds]
    regexp {= ([0-9.]+)} [share $gds sky130_fd_sc_hd__dfrtp_1] -> value
    expr {abs($value - 12.0) <= 0.5}
} -result 1

file delete -force $scratch
tcltest::cleanupTests
