# Compression post script

variable script benches/p1db.tcl

variable table_file p1db.txt

# Exchange the aux column of every data line
proc swap_states {text} {
    set lines {}
    foreach line [split $text \n] {
        if {[regexp {^([01]) (.*)$} $line -> aux rest]} {
            set line "[expr {1 - $aux}] $rest"
        }
        lappend lines $line
    }
    join $lines \n
}

# Write a soft-limiter sweep, gain G0 - 10 log10(1 + (P/Psat)^2) in 0.25 dB steps
proc write_limiter {dir states} {
    set lines {"# aux power_dbm gain_db"}
    foreach {aux small_signal saturation_dbm} $states {
        for {set step 0} {$step <= 160} {incr step} {
            set power [expr {-40.0 + 0.25 * $step}]
            set ratio [expr {pow(10.0, ($power - $saturation_dbm) / 10.0)}]
            set gain [expr {$small_signal - 10.0 * log10(1.0 + $ratio * $ratio)}]
            lappend lines [format "%d %.2f %.6f" $aux $power $gain]
        }
    }
    write_table $dir [join $lines \n]
}

# The limiter compresses by 1 dB at Psat + 5 log10(10^0.1 - 1), 2.934 dB below Psat.
variable limiter_offset [expr {5.0 * log10(pow(10.0, 0.1) - 1.0)}]

# Assert a failure that printed no judged line
proc expect_refusal {result pattern} {
    expect_failure $result $pattern
    set output [dict get $result output]
    expect {![regexp -line {^\S+ = } $output]} "a failed run printed a figure\n$output"
}

# Known answers
case "p1db: reference table, on worse" {
    set result [run_script $script -dir [table_dir p1db_reference.txt]]
    expect_figures $result {p1db_on_dbm -6.9091 p1db_off_dbm -6.0 p1db_delta_db 0.9091} 0.005
    set output [dict get $result output]
    expect {[regexp -all -line {^\S+ = } $output] == 3} \
        "expected exactly three judged lines\n$output"
    expect {[regexp -line {^read p1db\.txt: 7 points with aux on, 7 with aux off$} $output]} \
        "point count missing from the log\n$output"
    expect {[regexp -all -line {^aux (on|off): .*crossing at } $output] == 2} \
        "expected a crossing line per state\n$output"
}

case "p1db: reference table with states swapped, off worse" {
    set dir [table_dir p1db_reference.txt]
    write_table $dir [swap_states [read_table $dir]]
    expect_figures [run_script $script -dir $dir] \
        {p1db_on_dbm -6.0 p1db_off_dbm -6.9091 p1db_delta_db 0.9091} 0.005
}

case "p1db: aux off rows first" {
    set dir [table_dir p1db_reference.txt]
    set lines [split [read_table $dir] \n]
    write_table $dir [join [concat [lrange $lines 0 0] [lrange $lines 8 end] [lrange $lines 1 7]] \n]
    expect_figures [run_script $script -dir $dir] \
        {p1db_on_dbm -6.9091 p1db_off_dbm -6.0 p1db_delta_db 0.9091} 0.005
}

case "p1db: gain expansion is measured from the lowest power" {
    expect_figures [run_script $script -dir [table_dir p1db_expansion.txt]] \
        {p1db_on_dbm -7.7273 p1db_off_dbm -12.0 p1db_delta_db 4.2727} 0.005
}

case "p1db: soft limiter, on worse" {
    variable limiter_offset
    set dir [scratch_dir]
    write_limiter $dir {1 4.0 -3.0 0 5.0 -2.0}
    expect_figures [run_script $script -dir $dir] [list \
        p1db_on_dbm [expr {-3.0 + $limiter_offset}] \
        p1db_off_dbm [expr {-2.0 + $limiter_offset}] \
        p1db_delta_db 1.0] 0.05
}

case "p1db: soft limiter, off worse" {
    variable limiter_offset
    set dir [scratch_dir]
    write_limiter $dir {1 4.0 -6.5 0 5.0 -8.0}
    expect_figures [run_script $script -dir $dir] [list \
        p1db_on_dbm [expr {-6.5 + $limiter_offset}] \
        p1db_off_dbm [expr {-8.0 + $limiter_offset}] \
        p1db_delta_db 1.5] 0.05
}

case "p1db: SIGNOFF_DIR names the run folder" {
    expect_figures [run_script $script -signoff_dir [table_dir p1db_reference.txt]] \
        {p1db_delta_db 0.9091} 0.005
}

case "p1db: -dir overrides SIGNOFF_DIR" {
    set result [run_script $script -signoff_dir [file join [scratch_dir] absent] \
        -dir [table_dir p1db_reference.txt]]
    expect_figures $result {p1db_delta_db 0.9091} 0.005
}

# Bad inputs
case "p1db: missing file fails" {
    expect_refusal [run_script $script -dir [scratch_dir]] {p1db\.txt}
}

case "p1db: no run folder given fails" {
    expect_refusal [run_script $script] {SIGNOFF_DIR}
}

case "p1db: garbled line fails" {
    expect_refusal [run_script $script -dir [table_dir p1db_garbled.txt]] \
        {line 7: expected three numbers}
}

case "p1db: text in a number fails" {
    set dir [table_dir p1db_reference.txt]
    write_table $dir [string map {"0 -12 5.700" "0 -12 5.7O0"} [read_table $dir]]
    expect_refusal [run_script $script -dir $dir] {line 12: '5\.7O0' is not a finite number}
}

case "p1db: NaN gain fails" {
    set dir [table_dir p1db_reference.txt]
    write_table $dir [string map {"1 -8 4.300" "1 -8 nan"} [read_table $dir]]
    expect_refusal [run_script $script -dir $dir] {line 6: 'nan' is not a finite number}
}

case "p1db: aux state 2 fails" {
    set dir [table_dir p1db_reference.txt]
    write_table $dir [string map {"0 -4 4.700" "2 -4 4.700"} [read_table $dir]]
    expect_refusal [run_script $script -dir $dir] {aux '2' is not 0 or 1}
}

case "p1db: missing state fails" {
    expect_refusal [run_script $script -dir [table_dir p1db_missing_state.txt]] \
        {aux off has 0 points}
}

case "p1db: empty table fails" {
    set dir [scratch_dir]
    write_table $dir "# aux power_dbm gain_db"
    expect_refusal [run_script $script -dir $dir] {aux on has 0 points}
}

case "p1db: no compression in range fails" {
    expect_refusal [run_script $script -dir [table_dir p1db_no_compression.txt]] \
        {aux off never compresses by 1\.0 dB up to 0\.00 dBm}
}

case "p1db: two points in a state fail" {
    expect_refusal [run_script $script -dir [table_dir p1db_too_few.txt]] \
        {aux off has 2 points, at least 3 needed}
}

case "p1db: repeated power fails" {
    set dir [table_dir p1db_reference.txt]
    write_table $dir [string map {"1 -16 4.980" "1 -20 4.980"} [read_table $dir]]
    expect_refusal [run_script $script -dir $dir] {line 4: aux on power -20 dBm does not increase}
}

case "p1db: falling power fails" {
    set dir [table_dir p1db_reference.txt]
    set lines [split [read_table $dir] \n]
    write_table $dir [join [lreplace $lines 12 13 [lindex $lines 13] [lindex $lines 12]] \n]
    expect_refusal [run_script $script -dir $dir] {line 14: aux off power -8 dBm does not increase}
}
