# ----------------------------------------------------------------------------
# stub_ngspice.tcl    Pipe-mode ngspice stand-in that misbehaves on request
# ----------------------------------------------------------------------------
# GUMS_STUB_MODE: error (an error line after tran), crash (exits at tran),
# garbled (measurements that are not numbers), missing (no measurement
# lines).

set mode [expr {[info exists env(GUMS_STUB_MODE)] ? $env(GUMS_STUB_MODE) : "error"}]
fconfigure stdout -buffering line
while {[gets stdin line] >= 0} {
    set words [regexp -all -inline {\S+} $line]
    switch -- [lindex $words 0] {
        echo {
            puts [join [lrange $words 1 end]]
        }
        tran {
            switch -- $mode {
                error { puts "Error: no convergence in transient analysis" }
                crash { exit 1 }
            }
        }
        meas {
            set name [lindex $words 2]
            switch -- $mode {
                garbled { puts "$name = 1.2.3e-10" }
                missing { }
                default { puts "$name = 1.0e-10" }
            }
        }
        quit {
            exit 0
        }
    }
}
