# Measurement script helpers

proc fail {message} {
    puts stderr "error: $message"
    exit 1
}

proc finite {x} {
    if {![string is double -strict $x]} {
        return 0
    }
    if {[catch {expr {abs($x) < Inf}} result]} {
        return 0
    }
    return $result
}

proc is_number {text} {
    regexp {^[-+]?([0-9]+\.?[0-9]*|\.[0-9]+)([eE][-+]?[0-9]+)?$} $text
}

# Parse -dir and the numeric options given as name, default and value label
# The run folder defaults to SIGNOFF_DIR. Returns a dict of dir and every option.
proc parse_options {arguments numeric} {
    global env
    set options [dict create dir ""]
    if {[info exists env(SIGNOFF_DIR)]} {
        dict set options dir $env(SIGNOFF_DIR)
    }
    set usage "-dir DIR"
    foreach {name default label} $numeric {
        dict set options $name $default
        append usage " and -$name $label"
    }
    while {[llength $arguments] > 0} {
        set arguments [lassign $arguments option]
        if {[llength $arguments] == 0} {
            fail "option $option needs a value"
        }
        set arguments [lassign $arguments value]
        set name [string range $option 1 end]
        if {$option eq "-dir"} {
            dict set options dir $value
        } elseif {[string index $option 0] eq "-" && $name ne "dir" && [dict exists $options $name]} {
            if {![is_number $value] || ![finite $value]} {
                fail "$option needs a number, got '$value'"
            }
            dict set options $name $value
        } else {
            fail "unknown option $option (use $usage)"
        }
    }
    if {[dict get $options dir] eq ""} {
        fail "no run folder: set SIGNOFF_DIR or pass -dir DIR"
    }
    return $options
}

# Nominal trim code, level then phase, as benches/application.sp sets it
set measure_dir [file dirname [file normalize [info script]]]

proc nominal_code {} {
    set path [file join $::measure_dir application.sp]
    if {![file readable $path]} {
        fail "cannot read benches/application.sp for the nominal trim code"
    }
    set channel [open $path r]
    set text [read $channel]
    close $channel
    if {![regexp -line {^\.param level_code=([0-9]+) phase_code=([0-9]+)\s*$} $text -> level phase]} {
        fail "$path sets no '.param level_code=N phase_code=N' line"
    }
    return [list $level $phase]
}

# Read a whole file, naming it in the failure
proc read_text_file {path {what ""}} {
    if {![file readable $path]} {
        fail "cannot read [expr {$what eq "" ? "" : "$what "}]$path"
    }
    set channel [open $path r]
    set text [read $channel]
    close $channel
    return $text
}

# Read a whole file of the run folder
proc read_run_file {dir name} {
    read_text_file [file join $dir $name]
}

# Read a table of fields, skipping blank and '#' lines
# Returns a list of line number and fields, each line with exactly count fields.
proc read_field_table {path text count expected} {
    set rows {}
    set line_number 0
    foreach line [split $text \n] {
        incr line_number
        set trimmed [string trim $line]
        if {$trimmed eq "" || [string index $trimmed 0] eq "#"} {
            continue
        }
        set fields [regexp -all -inline {\S+} $trimmed]
        if {[llength $fields] != $count} {
            fail "$path line $line_number: expected $expected, got '$trimmed'"
        }
        lappend rows [list $line_number $fields]
    }
    return $rows
}

# Read a table of numbers, the same but every field a finite number
proc read_number_table {path text count expected} {
    set rows [read_field_table $path $text $count $expected]
    foreach row $rows {
        lassign $row line_number fields
        foreach field $fields {
            if {![is_number $field] || ![finite $field]} {
                fail "$path line $line_number: '$field' is not a finite number"
            }
        }
    }
    return $rows
}
