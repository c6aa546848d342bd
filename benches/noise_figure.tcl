# SSB noise figure with the LO frozen

source [file join [file dirname [info script]] measure.tcl]

set harmonics {1 3 5 7}
set frequency_tolerance 1e-3
set pi [expr {acos(-1.0)}]

# Parse the command line
set dir [dict get [parse_options $argv {}] dir]

# Read the band table
set path [file join $dir nf_bands.txt]
set text [read_run_file $dir nf_bands.txt]

set rows {}
foreach row [read_number_table $path $text 6 {six numbers}] {
    lassign $row line_number fields
    lassign $fields frequency n total load source h2
    if {abs($n - round($n)) > 1e-6 || round($n) ni {0 1 3 5 7}} {
        fail "$path line $line_number: harmonic '$n' is not 0, 1, 3, 5 or 7"
    }
    if {$frequency <= 0} {
        fail "$path line $line_number: frequency $frequency is not positive"
    }
    if {$h2 <= 0} {
        fail "$path line $line_number: h2 $h2 is not positive"
    }
    foreach {name value} [list onoise2_total $total onoise2_load $load onoise2_source $source] {
        if {$value < 0} {
            fail "$path line $line_number: $name $value is negative"
        }
    }
    lappend rows [list [expr {double($frequency)}] [expr {round($n)}] \
        [expr {double($total)}] [expr {double($load)}] [expr {double($source)}] [expr {double($h2)}]]
}
puts "read [file tail $path]: [llength $rows] rows"

# Sort the rows into bands
set if_rows [lsearch -all -inline -index 1 -integer $rows 0]
if {[llength $if_rows] != 1} {
    fail "$path: n = 0 needs exactly one row, found [llength $if_rows]"
}
set if_row [lindex $if_rows 0]
foreach n $harmonics {
    set pair [lsort -real -index 0 [lsearch -all -inline -index 1 -integer $rows $n]]
    if {[llength $pair] != 2} {
        fail "$path: n = $n needs a row for each sideband, found [llength $pair]"
    }
    if {[lindex $pair 0 0] == [lindex $pair 1 0]} {
        fail "$path: both rows with n = $n are at [lindex $pair 0 0] Hz"
    }
    set band($n,lower) [lindex $pair 0]
    set band($n,upper) [lindex $pair 1]
}

# Check the band frequencies against the LO and IF of the n = 1 pair
set f_lo [expr {([lindex $band(1,lower) 0] + [lindex $band(1,upper) 0]) / 2.0}]
set f_if [expr {([lindex $band(1,upper) 0] - [lindex $band(1,lower) 0]) / 2.0}]
set expected_frequencies [list $f_if [lindex $if_row 0]]
foreach n $harmonics {
    lappend expected_frequencies [expr {$n * $f_lo - $f_if}] [lindex $band($n,lower) 0]
    lappend expected_frequencies [expr {$n * $f_lo + $f_if}] [lindex $band($n,upper) 0]
}
foreach {expected found} $expected_frequencies {
    if {abs($found - $expected) > $frequency_tolerance * $expected} {
        fail [format "%s: row at %.6g Hz does not fit LO %.6g Hz and IF %.6g Hz (expected %.6g Hz)" \
            $path $found $f_lo $f_if $expected]
    }
}
puts [format "LO %.3f MHz, IF %.3f MHz, RF %.3f MHz" \
    [expr {$f_lo / 1e6}] [expr {$f_if / 1e6}] [expr {[lindex $band(1,lower) 0] / 1e6}]]

# Weigh the bands
set weight_sum 0.0
foreach n $harmonics {
    foreach side {lower upper} {
        set weight($n,$side) [expr {pow(2.0 / ($n * $pi), 2)}]
        set weight_sum [expr {$weight_sum + $weight($n,$side)}]
    }
}
set last [lindex $harmonics end]
set rest [expr {1.0 - $weight_sum}]
foreach side {lower upper} {
    set weight($last,$side) [expr {$weight($last,$side) + $rest / 2.0}]
}

# Refer every band to the IF
set if_load [lindex $if_row 3]
set h2_if [lindex $if_row 5]
set noise $if_load
foreach n $harmonics {
    foreach side {lower upper} {
        lassign $band($n,$side) frequency n_band total load source h2
        set share($n,$side) [expr {$weight($n,$side) * ($total - $load) * $h2_if / $h2}]
        set noise [expr {$noise + $share($n,$side)}]
    }
}

set rf_source [lindex $band(1,lower) 4]
set h2_rf [lindex $band(1,lower) 5]
set signal [expr {pow(2.0 / $pi, 2) * $rf_source * $h2_if / $h2_rf}]
if {![finite $signal] || $signal <= 0} {
    fail "source noise of the RF band gives no signal ($signal V^2/Hz)"
}
if {![finite $noise] || $noise <= 0} {
    fail "IF noise $noise V^2/Hz is not positive"
}

# Log the shares
foreach n $harmonics {
    foreach side {lower upper} {
        puts [format "band n=%d %s %.3f MHz: weight %.5f, %.2f %% of the IF noise" \
            $n $side [expr {[lindex $band($n,$side) 0] / 1e6}] $weight($n,$side) \
            [expr {100.0 * $share($n,$side) / $noise}]]
    }
}
puts [format "IF load %.3f MHz: %.2f %% of the IF noise" \
    [expr {[lindex $if_row 0] / 1e6}] [expr {100.0 * $if_load / $noise}]]
puts [format "IF noise %.4g V^2/Hz, RF source share %.4g V^2/Hz" $noise $signal]

# Read the RF band's contributions
# ngspice writes one point per vector in its ASCII raw format, in V/sqrt(Hz).
proc read_contributions {dir} {
    set path [file join $dir nf_contributions.raw]
    set lines [split [read_run_file $dir nf_contributions.raw] \n]
    set count ""
    set points ""
    foreach line $lines {
        regexp {^No\. Variables:\s*(\d+)\s*$} $line -> count
        regexp {^No\. Points:\s*(\d+)\s*$} $line -> points
    }
    if {$count eq "" || $points ne "1"} {
        fail "$path: expected a raw file with a variable count and one point"
    }
    set start [lsearch -exact $lines Variables:]
    set values_at [lsearch -exact $lines Values:]
    if {$start < 0 || $values_at != $start + $count + 1} {
        fail "$path: the variable list does not hold $count names"
    }
    set names {}
    foreach line [lrange $lines [expr {$start + 1}] [expr {$start + $count}]] {
        set fields [regexp -all -inline {\S+} $line]
        if {[llength $fields] != 3 || [lindex $fields 0] != [llength $names]} {
            fail "$path: garbled variable line '[string trim $line]'"
        }
        lappend names [lindex $fields 1]
    }
    set values {}
    foreach line [lrange $lines [expr {$values_at + 1}] end] {
        set fields [regexp -all -inline {\S+} $line]
        if {[llength $values] == 0 && [llength $fields] == 2 && [lindex $fields 0] eq "0"} {
            set fields [lrange $fields 1 1]
        }
        if {[llength $fields] == 0} continue
        if {[llength $fields] != 1 || ![is_number [lindex $fields 0]] || ![finite [lindex $fields 0]]} {
            fail "$path: garbled value line '[string trim $line]'"
        }
        lappend values [expr {double([lindex $fields 0])}]
    }
    if {[llength $values] != $count} {
        fail "$path: $count variables but [llength $values] values"
    }
    set table [dict create]
    foreach name $names value $values {
        dict set table $name $value
    }
    if {![dict exists $table onoise_spectrum] || [dict get $table onoise_spectrum] <= 0} {
        fail "$path: no positive onoise_spectrum"
    }
    return $table
}

# Sum each device's noise power by instance
# Parts of a device (flicker, thermal, gate current) are left out, because the device's own
# vector holds their sum. A kit resistor's body and heads add up to its instance.
proc device_powers {table} {
    set powers [dict create]
    dict for {name value} $table {
        if {[regexp {^onoise\.m\.(.+)\.m[^.]+$} $name -> instance]} {
        } elseif {[regexp {_(1overf|thermal)$} $name]} {
            continue
        } elseif {[regexp {^onoise_r\.(.+)\.(rbody|rhead|rsky130[^.]*)$} $name -> instance]} {
        } elseif {[regexp {^onoise_r\.(.+)$} $name -> instance]} {
        } elseif {[regexp {^onoise_(r[^.]+)$} $name -> instance]} {
        } else {
            continue
        }
        if {![dict exists $powers $instance]} {
            dict set powers $instance 0.0
        }
        dict set powers $instance [expr {[dict get $powers $instance] + $value * $value}]
    }
    return $powers
}

set contribution_groups {
    "source resistors" {rsp rsn}
    "input match" {xmp.* xmn.*}
    "degeneration coil" {xcoil.*}
    "main pair" {xdut.xcore.xgm.xmp xdut.xcore.xgm.xmn}
    "gate stoppers" {xdut.xcore.xgm.xrg?}
    "gate bias resistors" {xdut.xcore.xgm.xrb?}
    "common-mode damping" {xdut.xcore.xgm.xrm?}
    "main tail fets" {xdut.xcore.xgm.xtp xdut.xcore.xgm.xtn}
    "main tail resistors" {xdut.xcore.xgm.xrt*}
    "phase arms" {xdut.xcore.xph.*}
    "aux pair" {xdut.xcore.xga.xm1 xdut.xcore.xga.xm2}
    "aux tails" {xdut.xcore.xga.xtp xdut.xcore.xga.xtn}
    "aux degeneration" {xdut.xcore.xga.xra*}
    "switches" {xdut.xcore.xq.xs1 xdut.xcore.xq.xs2 xdut.xcore.xq.xs3 xdut.xcore.xq.xs4}
    "quad loads" {xdut.xcore.xq.xrl?}
    "low-range shunt" {xdut.xcore.xq.xsw xdut.xcore.xq.xrs? xdut.xcore.xq.xrb?}
    "range inverter" {xdut.xcore.xq.xi?}
    "IF common-mode loop" {xdut.xcore.xq.xn? xdut.xcore.xq.xrn? xdut.xcore.xq.xrc* xdut.xcore.xq.xrr? xdut.xcore.xq.xrta xdut.xcore.xq.xa? xdut.xcore.xq.xp?}
    "core, extracted" {xdut.xcore.*}
    "board load resistor" {xifl.*}
    "local oscillator buffer and source" {rlop rlon xdut.xlo.*}
    "bias" {xdut.xbias.*}
}

# Group the contributions and check the core's resistors
proc check_contributions {table} {
    global contribution_groups
    set output [expr {[dict get $table onoise_spectrum] ** 2}]
    set powers [device_powers $table]
    set schematic [dict exists $powers xdut.xcore.xgm.xmp]

    set shares [dict create]
    dict for {instance power} $powers {
        set group other
        foreach {name patterns} $contribution_groups {
            foreach pattern $patterns {
                if {[string match $pattern $instance]} {
                    set group $name
                    break
                }
            }
            if {$group ne "other"} break
        }
        if {![dict exists $shares $group]} {
            dict set shares $group 0.0
        }
        dict set shares $group [expr {[dict get $shares $group] + 100.0 * $power / $output}]
    }
    puts "largest contributors at the RF band, percent of the output noise:"
    foreach {group share} [lsort -real -decreasing -stride 2 -index 1 $shares] {
        if {$share >= 1.0} {
            puts [format "  %5.1f  %s" $share $group]
        }
    }

    if {!$schematic} {
        puts "the core's devices are renumbered in this netlist, so the per-resistor check runs on the schematic only"
        return
    }
    set resistors 0
    set silent {}
    dict for {instance power} $powers {
        if {[string match xdut.xcore.*.xr* $instance]} {
            incr resistors
            if {$power <= 0} {
                lappend silent $instance
            }
        }
    }
    if {$resistors == 0} {
        fail "no poly resistor of the core was found in the noise contributions"
    }
    if {[llength $silent]} {
        fail "poly resistors of the core make no noise: [join $silent {, }]"
    }
    puts "every poly resistor of the core makes noise ($resistors resistors)"
}

check_contributions [read_contributions $dir]

# Print the figure
set nf [expr {10.0 * log10($noise / $signal)}]
if {![finite $nf]} {
    fail "nf_ssb_db is not finite ($nf)"
}
puts [format "nf_ssb_db = %.4f" $nf]
