# ----------------------------------------------------------------------------
# liberty.tcl    Liberty reader and view files for the writers
# ----------------------------------------------------------------------------
# A group is a dict: kind, arguments, name, path, where (path, file and line),
# attributes (simple, name to value), complex (name to a list of argument
# lists) and groups (child groups in file order). Every error has the code
# {GUMS LIBERTY}.

namespace eval gums {}

proc gums::liberty_error {message} {
    return -code error -errorcode {GUMS LIBERTY} "liberty: $message"
}

# ----------------------------------------------------------------------------
# Tokens
# ----------------------------------------------------------------------------

# Comments are replaced by blanks of the same length, so that token offsets
# still give line numbers.
proc gums::liberty_strip_comments {text source} {
    set start 0
    while {[set open [string first /* $text $start]] >= 0} {
        set close [string first */ $text [expr {$open + 2}]]
        if {$close < 0} {
            gums::liberty_error "$source:[gums::liberty_line $text $open]: comment is never closed"
        }
        set comment [string range $text $open [expr {$close + 1}]]
        set blank [regsub -all {[^\n]} $comment " "]
        set text [string replace $text $open [expr {$close + 1}] $blank]
        set start [expr {$close + 2}]
    }
    return $text
}

proc gums::liberty_line {text offset} {
    return [expr {[regexp -all \n [string range $text 0 [expr {$offset - 1}]]] + 1}]
}

# Returns a flat list: token, offset, token, offset ...
proc gums::liberty_tokens {text source} {
    set pattern {"[^"\n]*"|\\[ \t\r]*\n|[{}():;,]|[^\s{}():;,"\\]+|\S}
    set tokens {}
    foreach span [regexp -all -inline -indices $pattern $text] {
        lassign $span first last
        set token [string range $text $first $last]
        if {[string index $token 0] eq "\\"} {
            continue
        }
        if {$token eq "\\" || $token eq "\""} {
            gums::liberty_error "$source:[gums::liberty_line $text $first]: stray '$token'"
        }
        lappend tokens $token $first
    }
    return $tokens
}

# ----------------------------------------------------------------------------
# Parser
# ----------------------------------------------------------------------------

namespace eval gums::liberty_state {
    variable tokens {}
    variable position 0
    variable source ""
    variable newlines {}
}

proc gums::liberty_at {} {
    upvar #0 gums::liberty_state::tokens tokens gums::liberty_state::position position
    return [lindex $tokens [expr {2 * $position}]]
}

# Places are kept as offsets and turned into lines only for a message. The
# line starts are found by bisection over the offsets of the newlines.
proc gums::liberty_here {} {
    upvar #0 gums::liberty_state::tokens tokens gums::liberty_state::position position
    return [lindex $tokens [expr {2 * $position + 1}]]
}

proc gums::liberty_place {offset} {
    upvar #0 gums::liberty_state::newlines newlines gums::liberty_state::source source
    if {$offset eq ""} {
        return "$source: at the end of the file"
    }
    set low 0
    set high [llength $newlines]
    while {$low < $high} {
        set middle [expr {($low + $high) / 2}]
        if {[lindex $newlines $middle] < $offset} {
            set low [expr {$middle + 1}]
        } else {
            set high $middle
        }
    }
    return "$source:[expr {$low + 1}]"
}

proc gums::liberty_more {} {
    upvar #0 gums::liberty_state::tokens tokens gums::liberty_state::position position
    return [expr {2 * $position < [llength $tokens]}]
}

proc gums::liberty_take {} {
    upvar #0 gums::liberty_state::position position
    if {![gums::liberty_more]} {
        gums::liberty_error "[gums::liberty_place [gums::liberty_here]]: the file ends inside a statement"
    }
    set token [gums::liberty_at]
    incr position
    return $token
}

proc gums::liberty_expect {wanted what} {
    set here [gums::liberty_here]
    if {![gums::liberty_more]} {
        gums::liberty_error "[gums::liberty_place $here]: the file ends where '$wanted' should follow $what"
    }
    set token [gums::liberty_take]
    if {$token ne $wanted} {
        gums::liberty_error "[gums::liberty_place $here]: '$wanted' expected after $what, found '$token'"
    }
}

proc gums::liberty_value {token} {
    if {[string index $token 0] eq "\""} {
        return [string range $token 1 end-1]
    }
    return $token
}

proc gums::liberty_is_word {token} {
    return [expr {$token ni {\{ \} ( ) : ; ,} && [string index $token 0] ne "\""}]
}

# Arguments of a group or complex attribute, after its '('.
proc gums::liberty_arguments {name} {
    set arguments {}
    if {[gums::liberty_at] eq ")"} {
        gums::liberty_take
        return $arguments
    }
    while 1 {
        set here [gums::liberty_here]
        set token [gums::liberty_take]
        if {$token in {\{ \} ( ) : ; ,}} {
            gums::liberty_error "[gums::liberty_place $here]: argument of $name expected, found '$token'"
        }
        lappend arguments [gums::liberty_value $token]
        set here [gums::liberty_here]
        set token [gums::liberty_take]
        if {$token eq ")"} {
            return $arguments
        }
        if {$token ne ","} {
            gums::liberty_error "[gums::liberty_place $here]: ',' or ')' expected in the arguments of $name, found '$token'"
        }
    }
}

# Statements up to the closing brace of a group; the '{' is already taken.
proc gums::liberty_body {group} {
    set path [dict get $group path]
    while 1 {
        set here [gums::liberty_here]
        if {![gums::liberty_more]} {
            gums::liberty_error "[gums::liberty_place $here]: [dict get $group where] is never closed"
        }
        set name [gums::liberty_take]
        if {$name eq "\}"} {
            return $group
        }
        if {![gums::liberty_is_word $name]} {
            gums::liberty_error "[gums::liberty_place $here]: statement expected in $path, found '$name'"
        }
        set here [gums::liberty_here]
        set token [gums::liberty_take]
        switch -- $token {
            : {
                set here [gums::liberty_here]
                set value [gums::liberty_take]
                if {$value in {\{ \} ( ) : ; ,}} {
                    gums::liberty_error "[gums::liberty_place $here]: value of $name expected, found '$value'"
                }
                gums::liberty_expect ";" "the value of $name"
                if {[dict exists $group attributes $name]} {
                    gums::liberty_error "[gums::liberty_place $here]: $name is given twice in $path"
                }
                dict set group attributes $name [gums::liberty_value $value]
            }
            ( {
                set arguments [gums::liberty_arguments $name]
                set here [gums::liberty_here]
                set next [gums::liberty_take]
                if {$next eq "\{"} {
                    set child_path "$path/$name\([join $arguments ,]\)"
                    set child [dict create kind $name arguments $arguments \
                                   name [lindex $arguments 0] path $child_path \
                                   where "$child_path at [gums::liberty_place $here]" \
                                   attributes {} complex {} groups {}]
                    dict lappend group groups [gums::liberty_body $child]
                } elseif {$next eq ";"} {
                    dict update group complex complex {
                        dict lappend complex $name $arguments
                    }
                } else {
                    gums::liberty_error "[gums::liberty_place $here]: '\{' or ';' expected after $name\(...), found '$next'"
                }
            }
            default {
                gums::liberty_error "[gums::liberty_place $here]: ':' or '(' expected after $name, found '$token'"
            }
        }
    }
}

proc gums::liberty_parse {text {source "text"}} {
    upvar #0 gums::liberty_state::tokens tokens gums::liberty_state::position position
    set gums::liberty_state::source $source
    set text [gums::liberty_strip_comments $text $source]
    set gums::liberty_state::newlines {}
    foreach span [regexp -all -inline -indices \n $text] {
        lappend gums::liberty_state::newlines [lindex $span 0]
    }
    set tokens [gums::liberty_tokens $text $source]
    set position 0

    if {![gums::liberty_more]} {
        gums::liberty_error "$source: holds no library"
    }
    set here [gums::liberty_here]
    set kind [gums::liberty_take]
    if {$kind ne "library"} {
        gums::liberty_error "[gums::liberty_place $here]: the file must start with a library group, found '$kind'"
    }
    gums::liberty_expect ( library
    set arguments [gums::liberty_arguments library]
    if {[llength $arguments] != 1 || [lindex $arguments 0] eq ""} {
        gums::liberty_error "[gums::liberty_place $here]: the library needs one name"
    }
    gums::liberty_expect "\{" "library([lindex $arguments 0])"
    set library [dict create kind library arguments $arguments name [lindex $arguments 0] \
                     path "library([lindex $arguments 0])" \
                     where "library([lindex $arguments 0]) in $source" \
                     attributes {} complex {} groups {}]
    set library [gums::liberty_body $library]
    if {[gums::liberty_more]} {
        gums::liberty_error "[gums::liberty_place [gums::liberty_here]]: text after the end of the library"
    }
    set tokens {}
    set gums::liberty_state::newlines {}
    dict set library source $source
    return $library
}

proc gums::liberty_read {path} {
    if {![file isfile $path]} {
        gums::liberty_error "no file $path"
    }
    set channel [open $path r]
    set text [read $channel]
    close $channel
    return [gums::liberty_parse $text $path]
}

# ----------------------------------------------------------------------------
# Groups and attributes
# ----------------------------------------------------------------------------

# Child groups of one kind, and of one name when it is given.
proc gums::liberty_groups {group kind args} {
    set found {}
    foreach child [dict get $group groups] {
        if {[dict get $child kind] ne $kind} {
            continue
        }
        if {[llength $args] > 0 && [dict get $child name] ne [lindex $args 0]} {
            continue
        }
        lappend found $child
    }
    return $found
}

proc gums::liberty_group {group kind name} {
    set found [gums::liberty_groups $group $kind $name]
    if {[llength $found] == 0} {
        gums::liberty_error "[dict get $group where] has no $kind $name"
    }
    if {[llength $found] > 1} {
        gums::liberty_error "[dict get $group where] has [llength $found] groups $kind $name"
    }
    return [lindex $found 0]
}

proc gums::liberty_has {group name} {
    return [dict exists $group attributes $name]
}

proc gums::liberty_attribute {group name} {
    if {![dict exists $group attributes $name]} {
        gums::liberty_error "[dict get $group where] has no attribute $name"
    }
    set value [dict get $group attributes $name]
    if {$value eq ""} {
        gums::liberty_error "[dict get $group where] has an empty attribute $name"
    }
    return $value
}

proc gums::liberty_is_number {text} {
    return [expr {[string is double -strict $text]
                  && [regexp {^[-+]?([0-9]+\.?[0-9]*|\.[0-9]+)([eE][-+]?[0-9]+)?$} $text]}]
}

proc gums::liberty_number {group name} {
    set value [gums::liberty_attribute $group $name]
    if {![gums::liberty_is_number $value]} {
        gums::liberty_error "[dict get $group where]: $name '$value' is not a number"
    }
    return $value
}

proc gums::liberty_cell {library name} {
    return [gums::liberty_group $library cell $name]
}

proc gums::liberty_pin {cell name} {
    return [gums::liberty_group $cell pin $name]
}

# The timing group of a pin with this related pin and timing type. Exactly
# one must exist, because a second one (a when condition, say) would leave
# the choice of table open.
proc gums::liberty_timing {pin related type} {
    set found {}
    foreach timing [gums::liberty_groups $pin timing] {
        if {![gums::liberty_has $timing related_pin]} {
            gums::liberty_error "[dict get $timing where] has no related_pin"
        }
        set kind [expr {[gums::liberty_has $timing timing_type]
                        ? [gums::liberty_attribute $timing timing_type] : "combinational"}]
        if {[gums::liberty_attribute $timing related_pin] eq $related && $kind eq $type} {
            lappend found $timing
        }
    }
    if {[llength $found] == 0} {
        gums::liberty_error "[dict get $pin where] has no $type arc from $related"
    }
    if {[llength $found] > 1} {
        gums::liberty_error "[dict get $pin where] has [llength $found] $type arcs from $related"
    }
    return [lindex $found 0]
}

# The internal_power group of a pin, with a related pin or none. Groups with
# a when condition are refused for the same reason as above.
proc gums::liberty_power {pin {related ""}} {
    set found {}
    foreach power [gums::liberty_groups $pin internal_power] {
        set other [expr {[gums::liberty_has $power related_pin]
                         ? [gums::liberty_attribute $power related_pin] : ""}]
        if {$other eq $related} {
            lappend found $power
        }
    }
    set what [expr {$related eq "" ? "internal_power" : "internal_power from $related"}]
    if {[llength $found] == 0} {
        gums::liberty_error "[dict get $pin where] has no $what"
    }
    if {[llength $found] > 1} {
        gums::liberty_error "[dict get $pin where] has [llength $found] groups $what"
    }
    set power [lindex $found 0]
    if {[gums::liberty_has $power when]} {
        gums::liberty_error "[dict get $power where] has a when condition, which is not read"
    }
    return $power
}

# ----------------------------------------------------------------------------
# Tables
# ----------------------------------------------------------------------------

proc gums::liberty_numbers {text where} {
    set numbers {}
    foreach item [split $text ,] {
        set item [string trim $item]
        if {![gums::liberty_is_number $item]} {
            gums::liberty_error "$where: '$item' is not a number"
        }
        lappend numbers $item
    }
    return $numbers
}

proc gums::liberty_template {library name} {
    set found {}
    foreach kind {lu_table_template power_lut_template} {
        lappend found {*}[gums::liberty_groups $library $kind $name]
    }
    if {[llength $found] == 0} {
        gums::liberty_error "[dict get $library where] has no table template $name"
    }
    if {[llength $found] > 1} {
        gums::liberty_error "[dict get $library where] has [llength $found] templates $name"
    }
    return [lindex $found 0]
}

proc gums::liberty_index {group key} {
    set lists [dict get $group complex $key]
    if {[llength $lists] != 1 || [llength [lindex $lists 0]] != 1} {
        gums::liberty_error "[dict get $group where]: $key must be given once, as one string"
    }
    return [gums::liberty_numbers [lindex $lists 0 0] "[dict get $group where] $key"]
}

# A table as a dict: variables (the template's, in order), indices (one list
# a variable) and values (a flat list, the last variable running fastest).
# The indices of the table override those of its template.
proc gums::liberty_table {library group kind} {
    set found [gums::liberty_groups $group $kind]
    if {[llength $found] == 0} {
        gums::liberty_error "[dict get $group where] has no table $kind"
    }
    if {[llength $found] > 1} {
        gums::liberty_error "[dict get $group where] has [llength $found] tables $kind"
    }
    set table [lindex $found 0]
    set where [dict get $table where]
    set name [dict get $table name]

    set variables {}
    set indices {}
    if {$name ne "scalar"} {
        set template [gums::liberty_template $library $name]
        for {set number 1} {[gums::liberty_has $template variable_$number]} {incr number} {
            lappend variables [gums::liberty_attribute $template variable_$number]
            set key index_$number
            if {[dict exists $table complex $key]} {
                lappend indices [gums::liberty_index $table $key]
            } elseif {[dict exists $template complex $key]} {
                lappend indices [gums::liberty_index $template $key]
            } else {
                gums::liberty_error "$where: no $key in the table or its template $name"
            }
        }
        if {[llength $variables] == 0} {
            gums::liberty_error "[dict get $template where] has no variable_1"
        }
    }
    foreach key [dict keys [dict get $table complex]] {
        if {[regexp {^index_(\d+)$} $key -> number] && $number > [llength $variables]} {
            gums::liberty_error "$where: $key has no variable in template $name"
        }
    }

    if {![dict exists $table complex values] || [llength [dict get $table complex values]] != 1} {
        gums::liberty_error "$where: values must be given once"
    }
    set rows [lindex [dict get $table complex values] 0]
    set row_length [expr {[llength $indices] == 0 ? 1 : [llength [lindex $indices end]]}]
    set row_count 1
    foreach index [lrange $indices 0 end-1] {
        set row_count [expr {$row_count * [llength $index]}]
    }
    if {[llength $rows] != $row_count} {
        gums::liberty_error "$where: [llength $rows] rows of values, the indices need $row_count"
    }
    set values {}
    set number 0
    foreach row $rows {
        incr number
        set numbers [gums::liberty_numbers $row "$where values row $number"]
        if {[llength $numbers] != $row_length} {
            gums::liberty_error "$where: values row $number has [llength $numbers]\
                                 entries, the index has $row_length"
        }
        lappend values {*}$numbers
    }
    foreach variable $variables index $indices {
        for {set i 1} {$i < [llength $index]} {incr i} {
            if {[lindex $index $i] <= [lindex $index [expr {$i - 1}]]} {
                gums::liberty_error "$where: the index of $variable does not rise"
            }
        }
    }
    return [dict create where $where variables $variables indices $indices values $values]
}

# The entry of a table at a point given as variable, value pairs. Every
# variable of the table must be given, and each value must be an index value
# exactly, because an interpolated entry is not one that was characterised.
# A scalar table holds its one value at every point.
proc gums::liberty_entry {table point} {
    set where [dict get $table where]
    if {[llength [dict get $table variables]] == 0} {
        return [lindex [dict get $table values] 0]
    }
    set given [lsort [dict keys $point]]
    set wanted [lsort [dict get $table variables]]
    if {$given ne $wanted} {
        gums::liberty_error "$where: the point gives '[join $given {, }]', the table\
                             has '[join $wanted {, }]'"
    }
    set offset 0
    foreach variable [dict get $table variables] index [dict get $table indices] {
        set value [dict get $point $variable]
        set position -1
        for {set i 0} {$i < [llength $index]} {incr i} {
            if {[lindex $index $i] == $value} {
                set position $i
                break
            }
        }
        if {$position < 0} {
            gums::liberty_error "$where: $variable $value is not on the index\
                                 ([join $index {, }])"
        }
        set offset [expr {$offset * [llength $index] + $position}]
    }
    return [lindex [dict get $table values] $offset]
}

# Least and greatest entry of a table.
proc gums::liberty_range {table} {
    set values [lsort -real [dict get $table values]]
    return [list [lindex $values 0] [lindex $values end]]
}

# ----------------------------------------------------------------------------
# Units and the reference point
# ----------------------------------------------------------------------------

# The views convert to ps, fF and fJ by fixed factors, so the library must be
# in the units of the kit.
proc gums::liberty_check_units {library} {
    foreach {name wanted} {time_unit 1ns voltage_unit 1V current_unit 1mA} {
        set value [gums::liberty_attribute $library $name]
        if {$value ne $wanted} {
            gums::liberty_error "[dict get $library source]: $name is '$value', not '$wanted'"
        }
    }
    set load {}
    if {[dict exists $library complex capacitive_load_unit]} {
        set load [dict get $library complex capacitive_load_unit]
    }
    if {[llength $load] != 1 || [llength [lindex $load 0]] != 2
        || ![gums::liberty_is_number [lindex $load 0 0]] || [lindex $load 0 0] != 1
        || [string tolower [lindex $load 0 1]] ne "pf"} {
        gums::liberty_error "[dict get $library source]: capacitive_load_unit is not (1, pf)"
    }
}

# Input slew in ns and output load in pF of the specification's reference
# point, by the drive of the cell (its name's last number).
proc gums::reference_point {cell} {
    if {![regexp {_(\d+)$} $cell -> drive]} {
        gums::liberty_error "cell $cell has no drive in its name"
    }
    switch -- $drive {
        1 { set load 0.005 }
        2 { set load 0.010 }
        4 { set load 0.020 }
        default { gums::liberty_error "cell $cell has drive $drive, which has no reference load" }
    }
    return [dict create slew 0.05 load $load]
}

# ----------------------------------------------------------------------------
# View files
# ----------------------------------------------------------------------------

# The text goes to a temporary name first, so a failed write never leaves a
# partial view under the real one.
proc gums::write_view {path text} {
    file mkdir [file dirname $path]
    set channel [open $path.tmp w]
    puts -nonewline $channel $text
    close $channel
    file rename -force $path.tmp $path
}
