# Merge extracted transistor fingers
#
# Magic extracts every finger as a transistor of its own, which makes the extracted core
# several times slower in a transient. This script writes the same netlist with the fingers
# of each transistor merged back into one instance with nf fingers, keeping every wire
# capacitance. Fingers merge when they share model, gate, bulk, length, finger width and the
# pair of diffusion nets in either order. The totals of w, ad, as, pd and ps are kept, because
# nf divides them among the fingers. Copies under m would share one mismatch draw, so m is
# never used. Devices with every terminal on one net (dummies) are dropped, as LVS drops them.
#
# usage: tclsh scripts/merge_fingers.tcl INPUT.spice OUTPUT.spice

proc fail {message} {
    puts stderr "error: $message"
    exit 1
}

proc is_number {text} {
    regexp {^[-+]?([0-9]+\.?[0-9]*|\.[0-9]+)([eE][-+]?[0-9]+)?$} $text
}

# Read the netlist, joining continuation lines
proc read_lines {path} {
    if {![file readable $path]} {
        fail "cannot read $path"
    }
    set channel [open $path r]
    set text [read $channel]
    close $channel
    set lines {}
    set number 0
    foreach line [split $text \n] {
        incr number
        if {[string index $line 0] eq "+"} {
            if {[llength $lines] == 0} {
                fail "$path line $number: continuation with nothing to continue"
            }
            lset lines end 1 "[lindex $lines end 1] [string range $line 1 end]"
        } else {
            lappend lines [list $number $line]
        }
    }
    return $lines
}

# Split name=value parameters, each of which must be a number
proc parameters {path number words} {
    set values [dict create]
    foreach word $words {
        if {![regexp {^([A-Za-z_]+)=(.+)$} $word -> key value] || ![is_number $value]} {
            fail "$path line $number: '$word' is not a numeric parameter"
        }
        dict set values [string tolower $key] $value
    }
    return $values
}

proc merge {input output} {
    set header {}
    set devices {}
    set groups [dict create]
    set order {}
    set others {}
    set subckt 0
    set ended 0
    set fingers 0
    set dropped 0

    foreach item [read_lines $input] {
        lassign $item number line
        set words [regexp -all -inline {\S+} $line]
        if {[llength $words] == 0 || [string index $line 0] eq "*"} {
            if {!$subckt} { lappend header $line }
            continue
        }
        set first [string tolower [lindex $words 0]]
        if {$first eq ".subckt"} {
            if {$subckt} { fail "$input line $number: a second .subckt" }
            set subckt 1
            lappend header $line
            continue
        }
        if {$first eq ".ends"} {
            if {!$subckt || $ended} { fail "$input line $number: .ends without its .subckt" }
            set ended 1
            set footer $line
            continue
        }
        if {!$subckt || $ended} {
            fail "$input line $number: '$line' lies outside the subcircuit"
        }

        # Transistors: name, four nets, model, parameters
        set model [lsearch -inline -regexp $words {^sky130_fd_pr__[np]fet_}]
        if {$model ne ""} {
            if {[lindex $words 5] ne $model} {
                fail "$input line $number: expected four nets before $model"
            }
            lassign $words name drain gate source bulk
            set values [parameters $input $number [lrange $words 6 end]]
            foreach key {w l} {
                if {![dict exists $values $key]} {
                    fail "$input line $number: $name has no $key"
                }
            }
            if {[dict exists $values m] || [dict exists $values nf]} {
                fail "$input line $number: $name already has m or nf, so it is not one finger"
            }
            incr fingers
            if {$drain eq $gate && $gate eq $source && $source eq $bulk} {
                incr dropped
                continue
            }
            set pair [lsort [list $drain $source]]
            set key [list $model $gate $bulk [dict get $values l] [dict get $values w] $pair]
            if {![dict exists $groups $key]} {
                lappend order $key
                dict set groups $key [list $name $drain $gate $source $bulk {}]
            }
            set group [dict get $groups $key]
            lset group 5 [concat [lindex $group 5] [list $values]]
            dict set groups $key $group
            continue
        }

        # Two-terminal kit devices and wire capacitors are kept, unless shorted
        if {[regexp -nocase {^[xcr]} $first] && [llength $words] >= 4} {
            if {[lindex $words 1] eq [lindex $words 2]} {
                incr dropped
                continue
            }
            lappend others $line
            continue
        }
        fail "$input line $number: cannot read '$line'"
    }
    if {!$subckt || !$ended} {
        fail "$input: no complete .subckt"
    }

    # Write each merged transistor with its totals
    set lines [linsert $header 0 "* written by scripts/merge_fingers.tcl from $input"]
    foreach key $order {
        lassign [dict get $groups $key] name drain gate source bulk finger_values
        lassign $key model
        set count [llength $finger_values]
        set totals [dict create]
        foreach values $finger_values {
            dict for {parameter value} $values {
                if {$parameter eq "l"} continue
                dict set totals $parameter [expr {[dict exists $totals $parameter] ? [dict get $totals $parameter] + $value : $value}]
            }
        }
        set text "$name $drain $gate $source $bulk $model"
        dict for {parameter value} $totals {
            append text [format " %s=%.6g" $parameter $value]
        }
        append text [format " l=%s nf=%d" [lindex $key 3] $count]
        lappend lines $text
    }
    lappend lines {*}$others $footer

    set channel [open $output w]
    puts $channel [join $lines \n]
    close $channel
    puts [format "merged %d fingers into %d transistors, dropped %d shorted devices, kept %d other lines: %s" \
        $fingers [llength $order] $dropped [llength $others] $output]
}

if {[llength $argv] != 2} {
    fail "usage: merge_fingers.tcl INPUT.spice OUTPUT.spice"
}
merge {*}$argv
