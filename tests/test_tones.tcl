# Two-tone post script

variable script benches/tones.tcl
variable pi [expr {acos(-1.0)}]
variable cases {high_on high_off low_on low_off floor}

# Bin levels in dBV of the reference set
variable reference {
    high_on  {345 -80  355 -24   365 -26   375 -82}
    high_off {345 -62  355 -23.4 365 -25.0 375 -66}
    low_on   {345 -90  355 -30   365 -32   375 -87}
    low_off  {345 -76  355 -29.0 365 -30.6 375 -74}
    floor    {345 -115 355 -140  365 -32   375 -112}
}

# Tones off the bins, MHz then volts (0 MHz is the DC offset)
variable spurs {0 0.05 10 0.02 335 0.01 385 0.01 730 0.005 1230 0.03 2460 0.002}

# At -26 dBm half the source EMF is -36 dBV, so the gain is the mean level plus 36 dB.
variable expected_reference {
    gain_high_db 11.0
    gain_low_db 5.0
    range_step_db 6.0
    gain_loss_db 1.2
    im3_reduction_db 13.0
    iip3_low_dbm 2.0
    floor_margin_db 25.0
}

# Write one waveform in the ngspice wrdata layout
proc write_wave {path levels {options {}}} {
    variable pi
    variable spurs
    set settings [dict merge {start 0.0 stop 250e-9 step 50e-12 phases {}} $options]
    set phases [dict get $settings phases]
    set start [dict get $settings start]
    set stop [dict get $settings stop]
    set step [dict get $settings step]

    set tones {}
    foreach {mhz level} $levels {
        if {[dict exists $phases $mhz]} {
            set phase [expr {[dict get $phases $mhz] * $pi / 180.0}]
        } else {
            set phase [expr {fmod($mhz * 0.37, 2.0 * $pi)}]
        }
        lappend tones [expr {2.0 * $pi * $mhz * 1e6}] [expr {pow(10.0, $level / 20.0)}] $phase
    }
    foreach {mhz volts} $spurs {
        lappend tones [expr {2.0 * $pi * $mhz * 1e6}] $volts [expr {fmod($mhz * 0.37, 2.0 * $pi)}]
    }

    set count [expr {int(round(($stop - $start) / $step)) + 1}]
    set channel [open $path w]
    for {set index 0} {$index < $count} {incr index} {
        set time [expr {$start + $index * $step}]
        set value 0.0
        foreach {omega amplitude phase} $tones {
            set value [expr {$value + $amplitude * cos($omega * $time + $phase)}]
        }
        puts $channel [format " %.8e  %.8e " $time $value]
    }
    close $channel
}

# Write a set whose high_on 345 MHz bin is the high_off one plus an auxiliary
# share of ratio a at phase error e, the off bin lying at 30 deg
proc write_cancellation {dir a error_deg} {
    variable reference
    variable cases
    variable pi
    set off_level [dict get $reference high_off 345]
    set off [expr {pow(10.0, $off_level / 20.0)}]
    set angle [expr {(30.0 + 180.0 + $error_deg) * $pi / 180.0}]
    set on_re [expr {$off * cos($pi / 6.0) + $a * $off * cos($angle)}]
    set on_im [expr {$off * sin($pi / 6.0) + $a * $off * sin($angle)}]
    set on_level [expr {20.0 * log10(hypot($on_re, $on_im))}]
    set on_phase [expr {atan2($on_im, $on_re) * 180.0 / $pi}]
    foreach case $cases {
        set levels [dict get $reference $case]
        set phases {}
        if {$case eq "high_off"} {
            set phases {345 30.0}
        } elseif {$case eq "high_on"} {
            dict set levels 345 $on_level
            set phases [list 345 $on_phase]
        }
        write_wave [file join $dir if_$case.txt] $levels [list phases $phases]
    }
}

# Write all five waveforms
proc write_set {dir levels {options {}}} {
    variable cases
    foreach case $cases {
        write_wave [file join $dir if_$case.txt] [dict get $levels $case] $options
    }
}

# Copy the reference set written once
proc reference_dir {} {
    variable reference
    variable reference_source
    if {![info exists reference_source]} {
        set reference_source [scratch_dir]
        write_set $reference_source $reference
    }
    set dir [scratch_dir]
    foreach path [glob -directory $reference_source *] {
        file copy $path $dir
    }
    return $dir
}

# Change levels of the reference set, case then bin then dBV
proc levels_with {args} {
    variable reference
    set levels $reference
    foreach {case bin level} $args {
        dict set levels $case $bin $level
    }
    return $levels
}

# Write a whole file
proc write_text {path text} {
    set channel [open $path w]
    puts -nonewline $channel $text
    close $channel
}

# Replace one line of a file
proc edit_line {path number text} {
    set channel [open $path r]
    set lines [split [read -nonewline $channel] \n]
    close $channel
    lset lines [expr {$number - 1}] $text
    set channel [open $path w]
    puts $channel [join $lines \n]
    close $channel
}

proc run_set {levels args} {
    variable script
    set dir [scratch_dir]
    write_set $dir $levels
    run_script $script -dir $dir {*}$args
}

# Known answers
case "tones: reference set, every figure" {
    set result [run_script $script -dir [reference_dir]]
    expect_figures $result $expected_reference
    set output [dict get $result output]
    expect {[regexp -all -line {^\S+ = } $output] == 7} \
        "expected exactly seven judged lines\n$output"
    expect {[regexp -all -line {^read if_\w+\.txt: } $output] == 5} \
        "expected a progress line per file\n$output"
    expect {[regexp -line {^case low_on: 345 MHz -90\.00 dBV 355 MHz -30\.00 dBV} $output]} \
        "bin levels of low_on missing from the log\n$output"
}

case "tones: cancellation split, a 0.8 with e +10 deg" {
    set dir [scratch_dir]
    write_cancellation $dir 0.8 10.0
    set output [dict get [run_script $script -dir $dir] output]
    expect {[regexp -line {^cancellation high 345 MHz: a 0\.800 e 10\.0 deg$} $output]} \
        "expected a 0.800 e 10.0 deg\n$output"
}

case "tones: cancellation split, a 1.25 with e -10 deg" {
    set dir [scratch_dir]
    write_cancellation $dir 1.25 -10.0
    set output [dict get [run_script $script -dir $dir] output]
    expect {[regexp -line {^cancellation high 345 MHz: a 1\.250 e -10\.0 deg$} $output]} \
        "expected a 1.250 e -10.0 deg\n$output"
}

case "tones: captures print the share as a complex number, a 0.8 with e +10 deg" {
    set dir [scratch_dir]
    write_cancellation $dir 0.8 10.0
    file delete [file join $dir if_floor.txt]
    set result [run_script $script -dir $dir -captures 1]
    expect {[dict get $result status] == 0} "exit status [dict get $result status]\n[dict get $result output]"
    set output [dict get $result output]
    expect {![regexp -line {^\S+ = } $output]} "captures printed a judged figure\n$output"
    expect {[regexp -all -line {^share (high|low) (345|375) \S+ \S+$} $output] == 4} \
        "expected four share lines\n$output"
    regexp -line {^share high 345 (\S+) (\S+)$} $output -> re im
    expect {abs($re - 0.8 * cos(10.0 * $pi / 180.0)) < 0.002 && abs($im - 0.8 * sin(10.0 * $pi / 180.0)) < 0.002} \
        "share high 345 reads $re + j$im, expected 0.788 + j0.139"
}

case "tones: captures without an auxiliary-off run fail" {
    set dir [scratch_dir]
    write_cancellation $dir 0.8 10.0
    file delete [file join $dir if_low_off.txt]
    expect_failure [run_script $script -dir $dir -captures 1] {cannot read .*if_low_off.txt}
}

case "tones: -captures with -gain_only fails" {
    expect_failure [run_script $script -dir [reference_dir] -captures 1 -gain_only 1] {exclude each other}
}

case "tones: -power_dbm -20 moves the gains and IIP3 by 6 dB" {
    set result [run_script $script -dir [reference_dir] -power_dbm -20]
    expect_figures $result {
        gain_high_db 5.0 gain_low_db -1.0 range_step_db 6.0 gain_loss_db 1.2
        im3_reduction_db 13.0 iip3_low_dbm 8.0 floor_margin_db 25.0
    }
}

case "tones: a recorded tone power of -36 dBm moves the gains and IIP3 by -10 dB" {
    set dir [reference_dir]
    write_text [file join $dir tone_dbm.txt] "-36\n"
    expect_figures [run_script $script -dir $dir] {
        gain_high_db 21.0 gain_low_db 15.0 range_step_db 6.0 gain_loss_db 1.2
        im3_reduction_db 13.0 iip3_low_dbm -8.0 floor_margin_db 25.0
    }
}

case "tones: a recorded tone power that -power_dbm agrees with" {
    set dir [reference_dir]
    write_text [file join $dir tone_dbm.txt] "-20\n"
    expect_figures [run_script $script -dir $dir -power_dbm -20] {gain_high_db 5.0 iip3_low_dbm 8.0}
}

case "tones: -power_dbm against a different recorded tone power fails" {
    set dir [reference_dir]
    write_text [file join $dir tone_dbm.txt] "-36\n"
    expect_failure [run_script $script -dir $dir -power_dbm -26] {disagrees}
}

case "tones: garbled recorded tone power fails" {
    set dir [reference_dir]
    write_text [file join $dir tone_dbm.txt] "-3x6\n"
    expect_failure [run_script $script -dir $dir] {tone_dbm\.txt}
}

case "tones: SIGNOFF_DIR names the run folder" {
    set result [run_script $script -signoff_dir [reference_dir]]
    expect_figures $result {gain_high_db 11.0 floor_margin_db 25.0}
}

case "tones: -dir overrides SIGNOFF_DIR" {
    set result [run_script $script -signoff_dir [file join [scratch_dir] absent] -dir [reference_dir]]
    expect_figures $result {gain_high_db 11.0}
}

case "tones: time grid offset from the window edge" {
    set dir [scratch_dir]
    write_set $dir $reference {start 1.5e-11}
    expect_figures [run_script $script -dir $dir] $expected_reference
}

case "tones: 10 ps step over 0 to 250 ns" {
    set dir [scratch_dir]
    write_set $dir $reference {step 10e-12}
    expect_figures [run_script $script -dir $dir] $expected_reference
}

# Swapped sets give negative figures
case "tones: aux on and off swapped" {
    set levels [dict create \
        high_on [dict get $reference high_off] high_off [dict get $reference high_on] \
        low_on [dict get $reference low_off] low_off [dict get $reference low_on] \
        floor [dict get $reference floor]]
    expect_figures [run_set $levels] {
        gain_high_db 11.8 gain_low_db 6.2 range_step_db 5.6 gain_loss_db -0.8
        im3_reduction_db -18.0 iip3_low_dbm -3.9 floor_margin_db 38.0
    }
}

case "tones: high and low ranges swapped" {
    set levels [dict create \
        high_on [dict get $reference low_on] high_off [dict get $reference low_off] \
        low_on [dict get $reference high_on] low_off [dict get $reference high_off] \
        floor [dict get $reference floor]]
    expect_figures [run_set $levels] {
        gain_high_db 5.0 gain_low_db 11.0 range_step_db -6.0 gain_loss_db 1.2
        im3_reduction_db 13.0 iip3_low_dbm 1.5 floor_margin_db 25.0
    }
}

# Worst-of picks
case "tones: IM3 reduction, high range 345 MHz worst" {
    expect_figures [run_set [levels_with high_off 345 -71]] {im3_reduction_db 9.0}
}

case "tones: IM3 reduction, high range 375 MHz worst" {
    expect_figures [run_set [levels_with high_off 375 -74]] {im3_reduction_db 8.0}
}

case "tones: IM3 reduction, low range 345 MHz worst" {
    expect_figures [run_set [levels_with low_off 345 -83]] {im3_reduction_db 7.0}
}

case "tones: IM3 reduction, low range 375 MHz worst" {
    expect_figures [run_set [levels_with low_off 375 -76.5 high_off 345 -69]] {im3_reduction_db 10.5}
}

case "tones: gain loss, high range worse" {
    expect_figures [run_set [levels_with high_off 355 -22.6 high_off 365 -24.2]] \
        {gain_loss_db 1.6 gain_high_db 11.0}
}

case "tones: gain loss, low range worse" {
    expect_figures [run_set [levels_with low_off 355 -28.4 high_off 365 -24.6]] \
        {gain_loss_db 1.5 gain_low_db 5.0}
}

case "tones: IIP3 with 345 MHz the larger IM3" {
    expect_figures [run_set [levels_with low_on 345 -85 low_on 375 -90]] \
        {iip3_low_dbm 1.0 floor_margin_db 27.0}
}

case "tones: IIP3 with 375 MHz the larger IM3" {
    expect_figures [run_set [levels_with low_on 345 -90 low_on 375 -84]] \
        {iip3_low_dbm 0.5 floor_margin_db 28.0}
}

# Floor margin
case "tones: floor margin 15.2 dB passes" {
    expect_figures [run_set [levels_with floor 345 -102.2 floor 375 -108]] {floor_margin_db 15.2}
}

case "tones: floor margin 14.8 dB fails" {
    set result [run_set [levels_with floor 345 -120 floor 375 -101.8]]
    expect_failure $result {floor is too close}
    expect_values $result {floor_margin_db 14.8} 0.05
}

case "tones: floor margin taken from the smaller low-range IM3" {
    set result [run_set [levels_with low_on 345 -84 low_on 375 -95 floor 345 -108]]
    expect_failure $result {floor is too close}
    expect_values $result {floor_margin_db 13.0} 0.05
}

case "tones: floor margin taken from the IIP3 bin, 345 MHz larger" {
    set result [run_set [levels_with low_on 345 -84 low_on 375 -95 floor 345 -97]]
    expect_failure $result {floor is too close}
    expect_values $result {floor_margin_db 13.0} 0.05
}

case "tones: floor margin taken from the IIP3 bin, 375 MHz larger" {
    set result [run_set [levels_with low_on 345 -95 low_on 375 -84 floor 375 -97]]
    expect_failure $result {floor is too close}
    expect_values $result {floor_margin_db 13.0} 0.05
}

case "tones: floor margin taken from the smallest reduction, high 375 MHz" {
    set result [run_set [levels_with high_on 375 -100 high_off 375 -90]]
    expect_failure $result {floor is too close}
    expect_values $result {floor_margin_db 12.0 im3_reduction_db 10.0} 0.05
}

case "tones: floor margin taken from the smallest reduction, high 345 MHz" {
    set result [run_set [levels_with high_on 345 -99 high_off 345 -89]]
    expect_failure $result {floor is too close}
    expect_values $result {floor_margin_db 13.0 im3_reduction_db 10.0} 0.05
}

case "tones: a bin cancelled below the floor sets no figure" {
    expect_figures [run_set [levels_with low_on 345 -130]] \
        {floor_margin_db 25.0 im3_reduction_db 13.0 iip3_low_dbm 2.0}
}

# Bound near the floor
# The bound is 15 dB over the floor run's larger bin. With the low_off bin at
# -88 dBV and the low_on bin at -100 dBV the measured reduction is 12 dB, and
# a floor 10 dB under the on bin takes it as -95 dBV, a reduction of 7 dB.
proc bound_line {result name lowered} {
    set output [dict get $result output]
    set pattern [format {^bound: %s is a bound, %s dB under the measured } $name $lowered]
    if {![regexp -line $pattern $output]} {
        error "no bound line for $name lowered by $lowered dB\n$output"
    }
}

proc no_bound_line {result} {
    set output [dict get $result output]
    if {[regexp -line {^bound: } $output]} {
        error "unexpected bound line\n$output"
    }
}

case "tones: reduction bound, 345 MHz bin 10 dB over the floor" {
    set result [run_set [levels_with low_on 345 -100 low_off 345 -88 floor 345 -110 floor 375 -112]]
    expect_figures $result {im3_reduction_db 7.0 iip3_low_dbm 2.0 floor_margin_db 10.0} 0.001
    bound_line $result im3_reduction_db 5.00
}

case "tones: reduction bound, 375 MHz bin 10 dB over the floor" {
    set result [run_set [levels_with low_on 375 -100 low_off 375 -88 floor 345 -115 floor 375 -110]]
    expect_figures $result {im3_reduction_db 7.0 iip3_low_dbm 3.5 floor_margin_db 10.0} 0.001
    bound_line $result im3_reduction_db 5.00
}

case "tones: no reduction bound, 345 MHz bin 20 dB over the floor" {
    set result [run_set [levels_with low_on 345 -100 low_off 345 -88 floor 345 -120 floor 375 -125]]
    expect_figures $result {im3_reduction_db 12.0 iip3_low_dbm 2.0 floor_margin_db 20.0} 0.001
    no_bound_line $result
}

case "tones: no reduction bound, 375 MHz bin 20 dB over the floor" {
    set result [run_set [levels_with low_on 375 -100 low_off 375 -88 floor 345 -125 floor 375 -120]]
    expect_figures $result {im3_reduction_db 12.0 iip3_low_dbm 3.5 floor_margin_db 20.0} 0.001
    no_bound_line $result
}

# The low_on 345 MHz bin reduces 20 dB as measured, 10 dB once bounded, which
# undercuts the 13 dB of the low 375 MHz bin.
case "tones: a bounded bin takes over the smallest reduction" {
    set result [run_set [levels_with low_on 345 -105 low_off 345 -85 floor 345 -110]]
    expect_figures $result {im3_reduction_db 10.0 floor_margin_db 23.0} 0.001
    bound_line $result im3_reduction_db 3.00
}

# The larger low-range bin at -97 dBV gives an IIP3 of 7 dBm, and a floor 10 dB
# under it takes the bin as -92 dBV, an IIP3 of 4.5 dBm.
case "tones: IIP3 bound, 345 MHz the larger bin, 10 dB over the floor" {
    set result [run_set [levels_with low_on 345 -97 low_on 375 -99 low_off 345 -70 low_off 375 -70 \
        floor 345 -107 floor 375 -110]]
    expect_figures $result {iip3_low_dbm 4.5 im3_reduction_db 16.0 floor_margin_db 10.0} 0.001
    bound_line $result iip3_low_dbm 2.50
}

case "tones: IIP3 bound, 375 MHz the larger bin, 10 dB over the floor" {
    set result [run_set [levels_with low_on 345 -99 low_on 375 -97 low_off 345 -70 low_off 375 -70 \
        floor 345 -110 floor 375 -107]]
    expect_figures $result {iip3_low_dbm 4.5 im3_reduction_db 16.0 floor_margin_db 10.0} 0.001
    bound_line $result iip3_low_dbm 2.50
}

case "tones: no IIP3 bound, larger bin 20 dB over the floor" {
    set result [run_set [levels_with low_on 345 -97 low_on 375 -99 low_off 345 -70 low_off 375 -70 \
        floor 345 -117 floor 375 -120]]
    expect_figures $result {iip3_low_dbm 7.0 im3_reduction_db 16.0 floor_margin_db 20.0} 0.001
    no_bound_line $result
}

case "tones: reference set prints no bound" {
    no_bound_line [run_script $script -dir [reference_dir]]
}

# Bad inputs
case "tones: missing file fails" {
    set dir [reference_dir]
    file delete [file join $dir if_floor.txt]
    expect_failure [run_script $script -dir $dir] {if_floor\.txt}
}

case "tones: missing run folder fails" {
    expect_failure [run_script $script -dir [file join [scratch_dir] absent]] {does not exist}
}

case "tones: no run folder given fails" {
    expect_failure [run_script $script] {SIGNOFF_DIR}
}

case "tones: bad -power_dbm fails" {
    expect_failure [run_script $script -dir [reference_dir] -power_dbm abc] {power_dbm}
}

case "tones: garbled number fails" {
    set dir [reference_dir]
    edit_line [file join $dir if_low_off.txt] 2001 " 1.00000000e-07  1.2.3e-03"
    expect_failure [run_script $script -dir $dir] {if_low_off\.txt line 2001}
}

case "tones: line with one column fails" {
    set dir [reference_dir]
    edit_line [file join $dir if_high_on.txt] 3000 " 1.49950000e-07"
    expect_failure [run_script $script -dir $dir] {if_high_on\.txt line 3000: expected two columns}
}

case "tones: NaN sample fails" {
    set dir [reference_dir]
    edit_line [file join $dir if_high_off.txt] 2500 " 1.24950000e-07  nan"
    expect_failure [run_script $script -dir $dir] {if_high_off\.txt line 2500}
}

case "tones: waveform ending at 200 ns fails" {
    set dir [scratch_dir]
    write_set $dir $reference {stop 200e-9}
    expect_failure [run_script $script -dir $dir] {window .* needs}
}

case "tones: waveform starting at 50 ns fails" {
    set dir [scratch_dir]
    write_set $dir $reference {start 50e-9}
    expect_failure [run_script $script -dir $dir] {window .* needs}
}

case "tones: 200 ps step gives too few samples" {
    set dir [scratch_dir]
    write_set $dir $reference {step 200e-12}
    expect_failure [run_script $script -dir $dir] {at least 2000}
}

case "tones: shifted sample fails as a non-uniform step" {
    set dir [reference_dir]
    edit_line [file join $dir if_low_on.txt] 3001 " 1.50015000e-07  0.00000000e+00"
    expect_failure [run_script $script -dir $dir] {if_low_on\.txt: non-uniform step}
}

case "tones: dropped sample fails as a non-uniform step" {
    set dir [reference_dir]
    set path [file join $dir if_floor.txt]
    set channel [open $path r]
    set lines [split [read -nonewline $channel] \n]
    close $channel
    set channel [open $path w]
    puts $channel [join [lreplace $lines 3500 3500] \n]
    close $channel
    expect_failure [run_script $script -dir $dir] {if_floor\.txt: non-uniform step}
}

case "tones: step that does not divide the window fails" {
    set dir [scratch_dir]
    write_set $dir $reference {step 70e-12}
    expect_failure [run_script $script -dir $dir] {does not divide}
}
