# Noise figure post script

variable script benches/noise_figure.tcl

variable table_file nf_bands.txt

# Make a run folder with a band table and the RF band's contributions
proc noise_dir {name} {
    set dir [table_dir $name]
    file copy [file join tests cases nf_contributions_case.txt] [file join $dir nf_contributions.raw]
    return $dir
}

proc read_contributions_file {dir} {
    set channel [open [file join $dir nf_contributions.raw] r]
    set text [read $channel]
    close $channel
    return $text
}

proc write_contributions_file {dir text} {
    set channel [open [file join $dir nf_contributions.raw] w]
    puts -nonewline $channel $text
    close $channel
}

# Known answers
case "noise: equal source noise in every band gives pi^2/4" {
    set result [run_script $script -dir [noise_dir nf_equal_source.txt]]
    expect_figures $result {nf_ssb_db 3.9224} 0.01
    set output [dict get $result output]
    expect {[regexp -all -line {^\S+ = } $output] == 1} \
        "expected exactly one judged line\n$output"
    expect {[regexp -all -line {^band n=\d (lower|upper) } $output] == 8} \
        "expected a share line for every band\n$output"
}

# The n = 7 rows have small h2, so dropping the remaining weight moves the answer by 1.4 dB.
case "noise: unequal h2 with load noise" {
    expect_figures [run_script $script -dir [noise_dir nf_unequal.txt]] {nf_ssb_db 11.0497} 0.01
}

case "noise: rows in reverse order" {
    set dir [noise_dir nf_unequal.txt]
    set lines [split [read_table $dir] \n]
    write_table $dir [join [lreverse $lines] \n]
    expect_figures [run_script $script -dir $dir] {nf_ssb_db 11.0497} 0.01
}

case "noise: harmonic written in exponent notation" {
    set dir [noise_dir nf_unequal.txt]
    set text [regsub -all -line {^(\S+)  (\d)  } [read_table $dir] {\1  \2.000000e+00  }]
    write_table $dir $text
    expect_figures [run_script $script -dir $dir] {nf_ssb_db 11.0497} 0.01
}

case "noise: SIGNOFF_DIR names the run folder" {
    expect_figures [run_script $script -signoff_dir [noise_dir nf_equal_source.txt]] \
        {nf_ssb_db 3.9224} 0.01
}

# Bad inputs
case "noise: missing file fails" {
    expect_failure [run_script $script -dir [scratch_dir]] {nf_bands\.txt}
}

case "noise: missing band fails" {
    expect_failure [run_script $script -dir [noise_dir nf_missing_band.txt]] {n = 5 needs}
}

case "noise: garbled line fails" {
    expect_failure [run_script $script -dir [noise_dir nf_garbled.txt]] {line 7: expected six numbers}
}

case "noise: text in a number fails" {
    set dir [noise_dir nf_unequal.txt]
    write_table $dir [string map {2.500000e-16 2.5e-16x} [read_table $dir]]
    expect_failure [run_script $script -dir $dir] {not a finite number}
}

case "noise: zero h2 fails" {
    expect_failure [run_script $script -dir [noise_dir nf_zero_h2.txt]] {h2 .* not positive}
}

case "noise: two IF rows fail" {
    expect_failure [run_script $script -dir [noise_dir nf_two_if_rows.txt]] {n = 0 needs exactly one}
}

case "noise: band off the LO harmonic fails" {
    set dir [noise_dir nf_unequal.txt]
    write_table $dir [string map {3.330000e+09 3.400000e+09} [read_table $dir]]
    expect_failure [run_script $script -dir $dir] {does not fit}
}

case "noise: harmonic 9 fails" {
    set dir [noise_dir nf_unequal.txt]
    write_table $dir [string map {"8.970000e+09  7" "8.970000e+09  9"} [read_table $dir]]
    expect_failure [run_script $script -dir $dir] {harmonic}
}

case "noise: zero RF source noise fails" {
    set dir [noise_dir nf_unequal.txt]
    write_table $dir [string map {1.500000e-16 0.000000e+00} [read_table $dir]]
    expect_failure [run_script $script -dir $dir] {no signal}
}

# Contributions of the RF band
case "noise: contributor shares leave out the parts of each device" {
    set result [run_script $script -dir [noise_dir nf_unequal.txt]]
    expect_figures $result {nf_ssb_db 11.0497} 0.01
    set output [dict get $result output]
    set expected {
        {32.0  main pair} {18.0  source resistors} {10.0  quad loads} {5.0  phase arms}
        {4.0  board load resistor}
    }
    set previous -1
    foreach line $expected {
        set at [string first $line $output]
        expect {$at > $previous} "expected '$line' after the larger shares\n$output"
        set previous $at
    }
    expect {[regexp -line {^every poly resistor of the core makes noise \(3 resistors\)$} $output]} \
        "expected the per-resistor check over 3 resistors\n$output"
}

case "noise: contributors sorted whatever the file order" {
    set dir [noise_dir nf_unequal.txt]
    set text [read_contributions_file $dir]
    set text [string map {4.000000000000000e-09 1.000000000000000e-09 3.000000000000000e-09 5.000000000000000e-09} $text]
    write_contributions_file $dir $text
    set output [dict get [run_script $script -dir $dir] output]
    set sources [string first "50.0  source resistors" $output]
    set main [string first "2.0  main pair" $output]
    expect {$sources >= 0 && $main > $sources} "expected source resistors (50%) before the main pair (2%)\n$output"
}

case "noise: a silent core resistor fails" {
    set dir [noise_dir nf_unequal.txt]
    set lines [split [read_contributions_file $dir] \n]
    set values [lsearch -exact $lines Values:]
    foreach name {xph.xrp.rbody xph.xrp.rhead} {
        set index [lsearch -regexp $lines "\\t\\S*${name}\\t"]
        set row [lindex [regexp -all -inline {\S+} [lindex $lines $index]] 0]
        lset lines [expr {$values + 1 + $row}] "\t0.000000000000000e+00"
    }
    write_contributions_file $dir [join $lines \n]
    expect_failure [run_script $script -dir $dir] {make no noise: xdut\.xcore\.xph\.xrp}
}

case "noise: renumbered core devices skip the per-resistor check plainly" {
    set dir [noise_dir nf_unequal.txt]
    set text [string map {xdut.xcore.xgm.xmp. xdut.xcore.x1. xdut.xcore.xgm.xmn. xdut.xcore.x2. xdut.xcore.xph.xrp. xdut.xcore.x3.} \
        [read_contributions_file $dir]]
    write_contributions_file $dir $text
    set result [run_script $script -dir $dir]
    expect_figures $result {nf_ssb_db 11.0497} 0.01
    set output [dict get $result output]
    expect {[string first "runs on the schematic only" $output] >= 0} "expected the plain skip line\n$output"
    expect {[string first "37.0  core, extracted" $output] >= 0} "expected the extracted core's share\n$output"
}

case "noise: missing contributions fail" {
    set dir [table_dir nf_unequal.txt]
    expect_failure [run_script $script -dir $dir] {nf_contributions\.raw}
}

case "noise: contributions with a missing value fail" {
    set dir [noise_dir nf_unequal.txt]
    set lines [split [string trimright [read_contributions_file $dir]] \n]
    write_contributions_file $dir [join [lrange $lines 0 end-1] \n]
    expect_failure [run_script $script -dir $dir] {17 variables but 16 values}
}

case "noise: garbled contribution value fails" {
    set dir [noise_dir nf_unequal.txt]
    write_contributions_file $dir [string map {3.000000000000000e-09 3.0e-09x} [read_contributions_file $dir]]
    expect_failure [run_script $script -dir $dir] {garbled value line}
}
