# Two-tone figures

source [file join [file dirname [info script]] measure.tcl]

set window_start 40e-9
set window_length 200e-9
set min_samples 2000
set step_tolerance 1e-3
set floor_clearance 15.0
set pi [expr {acos(-1.0)}]

set bins {345 355 365 375}
set fundamentals {355 365}
set products {345 375}
set cases {high_on high_off low_on low_off floor}

proc db {amplitude} {
    if {![finite $amplitude] || $amplitude <= 0} {
        fail "amplitude $amplitude has no finite level in dB"
    }
    expr {20.0 * log10($amplitude)}
}

# Parse the command line
set options [parse_options $argv {power_dbm -26.0 P gain_only 0 0|1 captures 0 0|1}]
set dir [dict get $options dir]
set power_dbm [dict get $options power_dbm]
set gain_only [expr {[dict get $options gain_only] != 0}]
set captures [expr {[dict get $options captures] != 0}]
if {$gain_only && $captures} {
    fail "-gain_only and -captures exclude each other"
}
if {$gain_only} {
    set cases {high_on}
}
if {$captures} {
    set cases {high_on high_off low_on low_off}
}
if {![file isdirectory $dir]} {
    fail "run folder $dir does not exist"
}

# Take the tone power that the deck recorded, which an explicit -power_dbm must agree with
set tone_file [file join $dir tone_dbm.txt]
if {[file exists $tone_file]} {
    set recorded [string trim [read_run_file $dir tone_dbm.txt]]
    if {![is_number $recorded] || ![finite $recorded]} {
        fail "$tone_file: '$recorded' is not a tone power in dBm"
    }
    if {"-power_dbm" in $argv && abs($recorded - $power_dbm) > 0.01} {
        fail "-power_dbm $power_dbm disagrees with the deck's $recorded dBm in $tone_file"
    }
    set power_dbm $recorded
}
puts "tone power $power_dbm dBm"

# Read one waveform and keep the window
proc read_window {path} {
    global window_start window_length min_samples step_tolerance

    if {![file readable $path]} {
        fail "cannot read $path"
    }
    set channel [open $path r]
    set text [read $channel]
    close $channel

    set times {}
    set values {}
    set line_number 0
    foreach line [split $text \n] {
        incr line_number
        if {[string trim $line] eq ""} {
            continue
        }
        set fields [regexp -all -inline {\S+} $line]
        if {[llength $fields] != 2} {
            fail "$path line $line_number: expected two columns, got '[string trim $line]'"
        }
        foreach field $fields {
            if {![is_number $field] || ![finite $field]} {
                fail "$path line $line_number: '$field' is not a finite number"
            }
        }
        lappend times [expr {double([lindex $fields 0])}]
        lappend values [expr {double([lindex $fields 1])}]
    }

    set count [llength $times]
    if {$count < 2} {
        fail "$path holds $count samples"
    }

    # Check the step over the whole file
    set step [expr {([lindex $times end] - [lindex $times 0]) / ($count - 1)}]
    if {$step <= 0} {
        fail "$path: time does not increase"
    }
    set previous [lindex $times 0]
    for {set index 1} {$index < $count} {incr index} {
        set time [lindex $times $index]
        set delta [expr {$time - $previous}]
        if {abs($delta - $step) > $step_tolerance * $step} {
            fail [format "%s: non-uniform step at t = %.6g s (%.6g s against %.6g s)" \
                $path $time $delta $step]
        }
        set previous $time
    }

    # Require a whole number of steps, because a partial step leaks the fundamentals into the IM3 bins
    set steps_exact [expr {$window_length / $step}]
    set expected [expr {round($steps_exact)}]
    if {abs($steps_exact - $expected) > 0.01} {
        fail [format "%s: step %.6g s does not divide the %.6g s window, so the bins would leak" \
            $path $step $window_length]
    }
    if {$expected < $min_samples} {
        fail "$path: $expected samples in the window, at least $min_samples needed"
    }

    # Place the edges half a step early because printed times are rounded
    set low [expr {$window_start - 0.5 * $step}]
    set high [expr {$window_start + $window_length - 0.5 * $step}]
    set window_times {}
    set window_values {}
    foreach time $times value $values {
        if {$time >= $low && $time < $high} {
            lappend window_times $time
            lappend window_values $value
        }
    }
    set found [llength $window_times]
    if {$found != $expected} {
        fail [format "%s: covers %.6g s to %.6g s, window %.6g s to %.6g s needs %d samples, found %d" \
            $path [lindex $times 0] [lindex $times end] $window_start \
            [expr {$window_start + $window_length}] $expected $found]
    }

    puts [format "read %s: %d samples, step %.4g ps, %d in the window" \
        [file tail $path] $count [expr {$step * 1e12}] $found]
    return [list $window_times $window_values]
}

# Compute a single-bin DFT phasor, real and imaginary parts
proc phasor {times values frequency} {
    global pi
    set omega [expr {2.0 * $pi * $frequency}]
    set real 0.0
    set imaginary 0.0
    foreach time $times value $values {
        set phase [expr {$omega * $time}]
        set real [expr {$real + $value * cos($phase)}]
        set imaginary [expr {$imaginary - $value * sin($phase)}]
    }
    set scale [expr {2.0 / [llength $times]}]
    list [expr {$scale * $real}] [expr {$scale * $imaginary}]
}

# Measure the bins of every case
foreach case $cases {
    lassign [read_window [file join $dir if_$case.txt]] times values
    set line "case $case:"
    foreach bin $bins {
        set phasor($case,$bin) [phasor $times $values [expr {$bin * 1e6}]]
        set level($case,$bin) [db [expr {hypot([lindex $phasor($case,$bin) 0], [lindex $phasor($case,$bin) 1])}]]
        append line [format " %d MHz %.2f dBV" $bin $level($case,$bin)]
    }
    puts $line
}

# Refer gains to half the source EMF
set power_w [expr {pow(10.0, ($power_dbm - 30.0) / 10.0)}]
set emf [expr {sqrt(8.0 * 50.0 * $power_w)}]
set reference_db [db [expr {$emf / 2.0}]]

proc mean_fundamental {case} {
    global level fundamentals
    set sum 0.0
    foreach bin $fundamentals {
        set sum [expr {$sum + $level($case,$bin)}]
    }
    expr {$sum / [llength $fundamentals]}
}

proc gain {case} {
    global reference_db
    expr {[mean_fundamental $case] - $reference_db}
}

# Print only the high-range gain when the run holds the one waveform
if {$gain_only} {
    puts [format "gain_high_db = %.4f" [gain high_on]]
    exit 0
}

# Print the complex share of every range and product, from captures without a floor run
# The share is (on - off) / -off, so a perfect balance reads 1 + j0.
proc complex_share {range bin} {
    global phasor
    lassign $phasor(${range}_off,$bin) off_re off_im
    lassign $phasor(${range}_on,$bin) on_re on_im
    set share_re [expr {$on_re - $off_re}]
    set share_im [expr {$on_im - $off_im}]
    set norm [expr {$off_re * $off_re + $off_im * $off_im}]
    if {$norm <= 0} {
        fail "no IM3 at $bin MHz with the auxiliary path off in the $range range"
    }
    list [expr {-($share_re * $off_re + $share_im * $off_im) / $norm}] \
        [expr {-($share_im * $off_re - $share_re * $off_im) / $norm}]
}

if {$captures} {
    foreach range {high low} {
        foreach bin $products {
            lassign [complex_share $range $bin] re im
            puts [format "share %s %d %.6f %.6f" $range $bin $re $im]
        }
    }
    exit 0
}

# Compute the conversion gains
set figure(gain_high_db) [gain high_on]
set figure(gain_low_db) [gain low_on]
set figure(range_step_db) [expr {$figure(gain_high_db) - $figure(gain_low_db)}]
set figure(gain_loss_db) [expr {max([gain high_off] - [gain high_on], [gain low_off] - [gain low_on])}]

# Place the bound 15 dB over the floor run's larger IM3 bin
# A path-on bin under the bound may be mostly floor, so it is raised to the
# bound before it sets a figure. The reduction and the IIP3 can then read low,
# never high.
set floor [expr {max($level(floor,345), $level(floor,375))}]
set bound [expr {$floor + $floor_clearance}]
foreach case {high_on low_on} {
    foreach bin $products {
        set used($case,$bin) [expr {max($level($case,$bin), $bound)}]
        if {$level($case,$bin) < $bound} {
            puts [format "floor: %s %d MHz at %.2f dBV lies %.2f dB over the floor, taken as %.2f dBV" \
                $case $bin $level($case,$bin) [expr {$level($case,$bin) - $floor}] $bound]
        }
    }
}

# Take the worst IM3 reduction, measured and bounded
set measured_reduction Inf
set figure(im3_reduction_db) Inf
foreach range {high low} {
    foreach bin $products {
        set measured [expr {$level(${range}_off,$bin) - $level(${range}_on,$bin)}]
        if {$measured < $measured_reduction} {
            set measured_reduction $measured
            set deciding_bin ${range}_on,$bin
        }
        set reduction [expr {$level(${range}_off,$bin) - $used(${range}_on,$bin)}]
        set figure(im3_reduction_db) [expr {min($figure(im3_reduction_db), $reduction)}]
    }
}

# Split the auxiliary path's IM3 from the main path's
# The ratio is (on - off) / -off: a is its magnitude and e its phase, so a
# perfect balance reads a 1 with e 0.
foreach range {high low} {
    foreach bin $products {
        lassign [complex_share $range $bin] ratio_re ratio_im
        puts [format "cancellation %s %d MHz: a %.3f e %.1f deg" $range $bin \
            [expr {hypot($ratio_re, $ratio_im)}] [expr {atan2($ratio_im, $ratio_re) * 180.0 / $pi}]]
    }
}

# Extrapolate the low-range IIP3, measured and bounded
set im3_low [expr {max($level(low_on,345), $level(low_on,375))}]
set im3_low_used [expr {max($used(low_on,345), $used(low_on,375))}]
set measured_iip3 [expr {$power_dbm + ([mean_fundamental low_on] - $im3_low) / 2.0}]
set figure(iip3_low_dbm) [expr {$power_dbm + ([mean_fundamental low_on] - $im3_low_used) / 2.0}]

# Compare the floor with the measured IM3 bins that set the figures
# These are the larger low-range bin, which sets the IIP3, and the on bin of the
# smallest measured reduction. A bin cancelled far below them sets no figure.
set im3_deciding [expr {min($im3_low, $level($deciding_bin))}]
set figure(floor_margin_db) [expr {$im3_deciding - $floor}]

# Report each figure that the bound lowered
foreach {name measured} [list im3_reduction_db $measured_reduction iip3_low_dbm $measured_iip3] {
    set lowered [expr {$measured - $figure($name)}]
    if {$lowered > 0.0} {
        puts [format "bound: %s is a bound, %.2f dB under the measured %.4f" $name $lowered $measured]
    }
}

# Print the figures
set names {gain_high_db gain_low_db range_step_db gain_loss_db im3_reduction_db iip3_low_dbm floor_margin_db}
foreach name $names {
    if {![finite $figure($name)]} {
        fail "$name is not finite ($figure($name))"
    }
}
foreach name $names {
    puts [format "%s = %.4f" $name $figure($name)]
}
