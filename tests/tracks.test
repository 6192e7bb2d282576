# ----------------------------------------------------------------------------
# tracks.test    Track snapping and track coordinates
# ----------------------------------------------------------------------------

package require tcltest
namespace import ::tcltest::test

set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root gums tracks.tcl]

# Error message of a command that must fail
proc refusal {args} {
    if {[catch {uplevel 1 $args} message]} {
        return $message
    }
    return "no error: $message"
}

# ----------------------------------------------------------------------------
# Nearest track
# ----------------------------------------------------------------------------

test tracks-1.1 {value on a track stays} -body {
    list [gums::snap 0.23 0.23 0.46] [gums::snap 0.69 0.23 0.46] \
         [gums::snap 1.19 0.17 0.34]
} -result {0.23 0.69 1.19}

test tracks-1.2 {value just below a track snaps up to it} -body {
    list [gums::snap 0.229 0.23 0.46] [gums::snap 0.689 0.23 0.46]
} -result {0.23 0.69}

test tracks-1.3 {value just above a track snaps down to it} -body {
    list [gums::snap 0.231 0.23 0.46] [gums::snap 0.691 0.23 0.46]
} -result {0.23 0.69}

test tracks-1.4 {value one nanometre either side of a midpoint} -body {
    list [gums::snap 0.459 0.23 0.46] [gums::snap 0.461 0.23 0.46]
} -result {0.23 0.69}

test tracks-1.5 {tie goes up} -body {
    list [gums::snap 0.46 0.23 0.46] [gums::snap 0.34 0.17 0.34] \
         [gums::snap 0 0.23 0.46]
} -result {0.69 0.51 0.23}

test tracks-1.6 {negative values} -body {
    list [gums::snap -0.23 0.23 0.46] [gums::snap -0.24 0.23 0.46] \
         [gums::snap -0.45 0.23 0.46] [gums::snap -0.47 0.23 0.46]
} -result {-0.23 -0.23 -0.23 -0.69}

test tracks-1.7 {negative tie goes up} -body {
    gums::snap -0.46 0.23 0.46
} -result {-0.23}

test tracks-1.8 {result carries no float error} -body {
    list [gums::snap 0.7 0.23 0.46] [gums::snap 2.3 0.17 0.34]
} -result {0.69 2.21}

# ----------------------------------------------------------------------------
# Directed snapping
# ----------------------------------------------------------------------------

test tracks-2.1 {snap_down below, on and above a track} -body {
    list [gums::snap_down 0.689 0.23 0.46] [gums::snap_down 0.69 0.23 0.46] \
         [gums::snap_down 0.691 0.23 0.46] [gums::snap_down -0.24 0.23 0.46]
} -result {0.23 0.69 0.69 -0.69}

test tracks-2.3 {snap_down of a value 0.1 nm under a track stays below it} -body {
    list [gums::snap_down 0.6899 0.23 0.46] [gums::snap_down -0.2301 0.23 0.46] \
         [gums::snap_down [expr {0.1 + 0.59}] 0.23 0.46]
} -result {0.23 -0.69 0.69}

test tracks-2.4 {snap_up of a value 0.1 nm over a track stays above it} -body {
    list [gums::snap_up 0.2301 0.23 0.46] [gums::snap_up -0.2299 0.23 0.46] \
         [gums::snap_up [expr {0.1 + 0.13}] 0.23 0.46]
} -result {0.69 0.23 0.23}

test tracks-2.2 {snap_up below, on and above a track} -body {
    list [gums::snap_up 0.689 0.23 0.46] [gums::snap_up 0.69 0.23 0.46] \
         [gums::snap_up 0.691 0.23 0.46] [gums::snap_up -0.24 0.23 0.46]
} -result {0.69 0.69 1.15 -0.23}

# ----------------------------------------------------------------------------
# On-track test
# ----------------------------------------------------------------------------

test tracks-3.1 {on a track} -body {
    list [gums::on_track 0.23 0.23 0.46] [gums::on_track 0.69 0.23 0.46] \
         [gums::on_track -0.23 0.23 0.46] [gums::on_track 0.51 0.17 0.34]
} -result {1 1 1 1}

test tracks-3.2 {within one nanometre either side} -body {
    list [gums::on_track 0.229 0.23 0.46] [gums::on_track 0.231 0.23 0.46]
} -result {1 1}

test tracks-3.3 {just past one nanometre either side} -body {
    list [gums::on_track 0.2289 0.23 0.46] [gums::on_track 0.2311 0.23 0.46]
} -result {0 0}

test tracks-3.4 {midway between tracks} -body {
    list [gums::on_track 0.46 0.23 0.46] [gums::on_track 0 0.23 0.46]
} -result {0 0}

# ----------------------------------------------------------------------------
# Track coordinates
# ----------------------------------------------------------------------------

test tracks-4.1 {li1 x tracks} -body {
    list [gums::track_x 0] [gums::track_x 1] [gums::track_x 3] [gums::track_x -1]
} -result {0.23 0.69 1.61 -0.23}

test tracks-4.2 {li1 y tracks} -body {
    list [gums::track_y 0] [gums::track_y 1] [gums::track_y 7]
} -result {0.17 0.51 2.55}

test tracks-4.3 {met1 tracks} -body {
    list [gums::track_x 2 met1] [gums::track_y 2 met1]
} -result {0.85 0.85}

test tracks-4.4 {every li1 x track is on track} -body {
    set off {}
    for {set index -3} {$index <= 40} {incr index} {
        set x [gums::track_x $index]
        if {![gums::on_track $x 0.23 0.46] || [gums::snap $x 0.23 0.46] ne $x} {
            lappend off $x
        }
    }
    set off
} -result {}

# ----------------------------------------------------------------------------
# Bad input
# ----------------------------------------------------------------------------

test tracks-5.1 {garbled value} -body {
    gums::snap abc 0.23 0.46
} -returnCodes error -result {gums: value 'abc' is not a number}

test tracks-5.2 {empty value} -body {
    gums::snap {} 0.23 0.46
} -returnCodes error -result {gums: value '' is not a number}

test tracks-5.3 {value with a leading zero, which Tcl reads as octal} -body {
    gums::snap 010 0.23 0.46
} -returnCodes error -result {gums: value '010' is not a number}

test tracks-5.4 {garbled value in on_track} -body {
    gums::on_track 0.2x3 0.23 0.46
} -returnCodes error -result {gums: value '0.2x3' is not a number}

test tracks-5.5 {zero pitch} -body {
    gums::snap 0.5 0.23 0
} -returnCodes error -result {gums: track pitch 0 um is not positive}

test tracks-5.6 {negative pitch} -body {
    gums::snap 0.5 0.23 -0.46
} -returnCodes error -result {gums: track pitch -0.46 um is not positive}

test tracks-5.7 {zero pitch in on_track, snap_down and snap_up} -body {
    list [refusal gums::on_track 0.5 0.23 0] [refusal gums::snap_down 0.5 0.23 0] \
         [refusal gums::snap_up 0.5 0.23 0]
} -result {{gums: track pitch 0 um is not positive} {gums: track pitch 0 um is not positive} {gums: track pitch 0 um is not positive}}

test tracks-5.8 {pitch below one nanometre} -body {
    gums::snap 0.5 0.23 0.0004
} -returnCodes error -result {gums: track pitch 0.0004 um is not on the 1 nm grid}

test tracks-5.9 {garbled pitch} -body {
    gums::snap 0.5 0.23 pitch
} -returnCodes error -result {gums: track pitch 'pitch' is not a number}

test tracks-5.10 {garbled and fractional track index} -body {
    list [refusal gums::track_x one] [refusal gums::track_y 1.5]
} -result {{gums: track index 'one' is not an integer} {gums: track index '1.5' is not an integer}}

test tracks-5.11 {unknown layer} -body {
    gums::track_x 1 met9
} -returnCodes error -result {gums: no x tracks for layer 'met9'}

test tracks-5.12 {offset off the 1 nm grid} -body {
    gums::snap 0.5 0.2305 0.46
} -returnCodes error -result {gums: track offset 0.2305 um is not on the 1 nm grid}

test tracks-5.13 {pitch off the 1 nm grid} -body {
    gums::snap 0.5 0.23 0.4605
} -returnCodes error -result {gums: track pitch 0.4605 um is not on the 1 nm grid}

test tracks-5.14 {offset and pitch 2e-6 nm off the grid are refused} -body {
    list [refusal gums::snap 0.5 0.230000002 0.46] [refusal gums::snap 0.5 0.23 0.460000002]
} -result {{gums: track offset 0.230000002 um is not on the 1 nm grid} {gums: track pitch 0.460000002 um is not on the 1 nm grid}}

test tracks-5.15 {offset and pitch 5e-7 nm off the grid are taken} -body {
    gums::snap 0.69 0.2300000005 0.4600000005
} -result 0.69

test tracks-5.16 {octal-looking and hexadecimal track index} -body {
    list [refusal gums::track_x 010] [refusal gums::track_y -010 met1] \
         [refusal gums::track_x 0x10]
} -result {{gums: track index '010' is not an integer} {gums: track index '-010' is not an integer} {gums: track index '0x10' is not an integer}}

test tracks-5.17 {octal-looking value in snap_down, snap_up and on_track} -body {
    list [refusal gums::snap_down 010 0.23 0.46] [refusal gums::snap_up 010 0.23 0.46] \
         [refusal gums::on_track 010 0.23 0.46]
} -result {{gums: value '010' is not a number} {gums: value '010' is not a number} {gums: value '010' is not a number}}

test tracks-5.18 {octal-looking offset and pitch} -body {
    list [refusal gums::snap 0.5 010 0.46] [refusal gums::snap 0.5 0.23 010]
} -result {{gums: track offset '010' is not a number} {gums: track pitch '010' is not a number}}

# ----------------------------------------------------------------------------
# Unrounded values
# ----------------------------------------------------------------------------

test tracks-6.1 {a value a tenth of a nanometre below the midpoint goes to the lower track} -body {
    gums::snap 0.4599 0.23 0.46
} -result 0.23

test tracks-6.2 {a value a tenth of a nanometre above the midpoint goes to the upper track} -body {
    gums::snap 0.4601 0.23 0.46
} -result 0.69

test tracks-6.3 {negative values a tenth of a nanometre either side of a midpoint} -body {
    list [gums::snap -0.4601 0.23 0.46] [gums::snap -0.4599 0.23 0.46]
} -result {-0.69 -0.23}

test tracks-6.4 {a computed midpoint just below its exact value still goes up} -body {
    list [expr {0.1 + 0.36 < 0.46}] [gums::snap [expr {0.1 + 0.36}] 0.23 0.46] \
         [expr {-0.1 - 0.36 > -0.46}] [gums::snap [expr {-0.1 - 0.36}] 0.23 0.46]
} -result {1 0.69 1 -0.23}

test tracks-6.5 {values 4e-7 nm and 1e-6 nm below a midpoint} -body {
    list [gums::snap 0.4599999996 0.23 0.46] [gums::snap 0.459999999 0.23 0.46]
} -result {0.69 0.23}

tcltest::cleanupTests
