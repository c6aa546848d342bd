# Auxiliary share of a block run

source [file join [file dirname [info script]] measure.tcl]

set window_start 40e-9
set window_length 200e-9
set min_samples 2000
set pi [expr {acos(-1.0)}]
set products {855 885}

# Read the window of one case: time, main current, auxiliary current and pin voltage
proc read_case {path} {
    global window_start window_length min_samples
    set text [read_text_file $path]
    set rows {}
    foreach row [read_number_table $path $text 6 "six columns"] {
        set fields [lindex $row 1]
        lassign $fields time main - aux - pin
        if {$time >= $window_start - 1e-13 && $time < $window_start + $window_length - 1e-13} {
            lappend rows [list $time $main $aux $pin]
        }
    }
    if {[llength $rows] < $min_samples} {
        fail "$path: [llength $rows] samples in the window, at least $min_samples needed"
    }
    return $rows
}

# Single-bin DFT phasor of one column, real and imaginary parts
proc phasor {rows column frequency} {
    global pi
    set omega [expr {2.0 * $pi * $frequency}]
    set real 0.0
    set imaginary 0.0
    foreach row $rows {
        set time [lindex $row 0]
        set value [lindex $row $column]
        set real [expr {$real + $value * cos($omega * $time)}]
        set imaginary [expr {$imaginary - $value * sin($omega * $time)}]
    }
    set scale [expr {2.0 / [llength $rows]}]
    list [expr {$scale * $real}] [expr {$scale * $imaginary}]
}

proc complex_divide {a b} {
    lassign $a a_re a_im
    lassign $b b_re b_im
    set norm [expr {$b_re * $b_re + $b_im * $b_im}]
    if {$norm <= 0} {
        fail "division by a zero phasor"
    }
    list [expr {($a_re * $b_re + $a_im * $b_im) / $norm}] [expr {($a_im * $b_re - $a_re * $b_im) / $norm}]
}

proc magnitude {z} {
    expr {hypot([lindex $z 0], [lindex $z 1])}
}

proc degrees {z} {
    global pi
    expr {atan2([lindex $z 1], [lindex $z 0]) * 180.0 / $pi}
}

# Share of one sideband: minus the auxiliary IM3 over the main IM3
# A perfect balance reads 1 at 0 deg.
proc share {rows frequency} {
    set main [phasor $rows 1 $frequency]
    if {[magnitude $main] <= 0} {
        fail "no main IM3 at $frequency Hz"
    }
    lassign [phasor $rows 2 $frequency] aux_re aux_im
    complex_divide [list [expr {-$aux_re}] [expr {-$aux_im}]] $main
}

# Print the shares of the drift and tone-power cases
proc report_cases {dir} {
    global products
    foreach case {corner_26 corner_36 room_26 room_36} {
        set rows [read_case [file join $dir share_$case.txt]]
        foreach band $products {
            set z [share $rows [expr {$band * 1e6}]]
            set shares($case,$band) $z
            puts [format "share_a_%s_%d = %.4f" $case $band [magnitude $z]]
            puts [format "share_e_%s_%d = %.2f" $case $band [degrees $z]]
        }
        set main [magnitude [phasor $rows 1 865e6]]
        set aux [magnitude [phasor $rows 2 865e6]]
        puts [format "pin_mv_%s = %.3f" $case [expr {1e3 * [magnitude [phasor $rows 3 865e6]]}]]
        puts [format "aux_fund_ratio_%s = %.4f" $case [expr {$aux / $main}]]
    }

    # Residual that a perfect trim at 27 C and 1.8 V leaves at the corner, and the tone-power term
    set drift 0.0
    set power 0.0
    foreach band $products {
        foreach tones {26 36} {
            set ratio [complex_divide $shares(corner_$tones,$band) $shares(room_$tones,$band)]
            set drift [expr {max($drift, hypot(1.0 - [lindex $ratio 0], [lindex $ratio 1]))}]
        }
        set ratio [complex_divide $shares(corner_36,$band) $shares(corner_26,$band)]
        set power [expr {max($power, [magnitude $ratio], 1.0 / [magnitude $ratio])}]
    }
    puts [format "drift_residual = %.4f" $drift]
    puts [format "power_ratio = %.4f" $power]
}

# Print each code's multiplier of the share against the nominal code's, the two sidebands averaged
proc report_map {dir nominal} {
    global products
    set reference [file join $dir map_[join $nominal _].txt]
    set files [lsort -dictionary [glob -nocomplain -directory $dir map_*_*.txt]]
    if {$reference ni $files} {
        fail "no run of the nominal code [join $nominal ,] in $dir"
    }
    set rows [read_case $reference]
    foreach band $products {
        set base($band) [share $rows [expr {$band * 1e6}]]
    }
    foreach path $files {
        if {![regexp {map_([0-9]+)_([0-9]+)\.txt$} $path -> level phase]} {
            fail "$path is not named map_LEVEL_PHASE.txt"
        }
        set rows [read_case $path]
        set sum_re 0.0
        set sum_im 0.0
        foreach band $products {
            lassign [complex_divide [share $rows [expr {$band * 1e6}]] $base($band)] re im
            set sum_re [expr {$sum_re + $re / [llength $products]}]
            set sum_im [expr {$sum_im + $im / [llength $products]}]
        }
        set z [list $sum_re $sum_im]
        puts [format "map_a_%d_%d = %.4f" $level $phase [magnitude $z]]
        puts [format "map_e_%d_%d = %.2f" $level $phase [degrees $z]]
    }
}

set options [parse_options $argv {map 0 0|1}]
set dir [dict get $options dir]
if {![file isdirectory $dir]} {
    fail "run folder $dir does not exist"
}
if {[dict get $options map]} {
    report_map $dir [nominal_code]
} else {
    report_cases $dir
}
