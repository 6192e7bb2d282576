# ----------------------------------------------------------------------------
# devices.test    Width limits and gencell parameters
# ----------------------------------------------------------------------------

package require tcltest
namespace import ::tcltest::test

set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root gums devices.tcl]

# ----------------------------------------------------------------------------
# Minimum width
# ----------------------------------------------------------------------------

test devices-1.1 {nfet of 0.36 um is refused} -body {
    gums::check_width n 0.36
} -returnCodes error -match glob -result {*below the minimum*}

test devices-1.2 {nfet of 0.419 um is refused} -body {
    gums::check_width n 0.419
} -returnCodes error -match glob -result {*below the minimum*}

test devices-1.3 {nfet of 0.42 um is accepted} -body {
    gums::check_width n 0.42
} -result 0.42

test devices-1.4 {pfet of 0.42 um is accepted} -body {
    gums::check_width p 0.42
} -result 0.42

test devices-1.5 {pfet of 0.419 um is refused} -body {
    gums::check_width p 0.419
} -returnCodes error -match glob -result {*below the minimum*}

test devices-1.6 {wide devices are accepted} -body {
    list [gums::check_width n 0.65] [gums::check_width p 1.00]
} -result {0.65 1.00}

# A width less than half a nanometre under the limit still stops ngspice.
test devices-1.7 {nfet of 0.4199 um is refused} -body {
    gums::check_width n 0.4199
} -returnCodes error -match glob -result {*below the minimum*}

test devices-1.8 {zero and negative widths are refused} -body {
    list [catch {gums::check_width n 0}] [catch {gums::check_width p -0.42}]
} -result {1 1}

# ----------------------------------------------------------------------------
# Bad input
# ----------------------------------------------------------------------------

test devices-2.1 {garbled width} -body {
    gums::check_width n 0.4a2
} -returnCodes error -match glob -result {*not a number*}

test devices-2.2 {empty width} -body {
    gums::check_width n {}
} -returnCodes error -match glob -result {*not a number*}

test devices-2.3 {unknown device type} -body {
    gums::check_width q 0.42
} -returnCodes error -match glob -result {*unknown device type*}

test devices-2.4 {empty device type} -body {
    gums::check_width {} 0.42
} -returnCodes error -match glob -result {*unknown device type*}

test devices-2.5 {hexadecimal width} -body {
    gums::check_width n 0x1
} -returnCodes error -match glob -result {*not a number*}

# ----------------------------------------------------------------------------
# Gencell parameters
# ----------------------------------------------------------------------------

test devices-3.1 {guard ring is off} -body {
    dict get [gums::gencell_params n 0.42 0.15] guard
} -result 0

test devices-3.2 {width, length and fingers are passed on} -body {
    set params [gums::gencell_params p 1.00 0.15 2]
    list [dict get $params w] [dict get $params l] [dict get $params nf]
} -result {1.00 0.15 2}

test devices-3.3 {narrow device gets no parameters} -body {
    gums::gencell_params n 0.419 0.15
} -returnCodes error -match glob -result {*below the minimum*}

tcltest::cleanupTests
