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

# Print the figure
set nf [expr {10.0 * log10($noise / $signal)}]
if {![finite $nf]} {
    fail "nf_ssb_db is not finite ($nf)"
}
puts [format "nf_ssb_db = %.4f" $nf]
