# Noise figure post script

variable script benches/noise_figure.tcl

variable table_file nf_bands.txt

# Known answers
case "noise: equal source noise in every band gives pi^2/4" {
    set result [run_script $script -dir [table_dir nf_equal_source.txt]]
    expect_figures $result {nf_ssb_db 3.9224} 0.01
    set output [dict get $result output]
    expect {[regexp -all -line {^\S+ = } $output] == 1} \
        "expected exactly one judged line\n$output"
    expect {[regexp -all -line {^band n=\d (lower|upper) } $output] == 8} \
        "expected a share line for every band\n$output"
}

# The n = 7 rows have small h2, so dropping the remaining weight moves the answer by 1.4 dB.
case "noise: unequal h2 with load noise" {
    expect_figures [run_script $script -dir [table_dir nf_unequal.txt]] {nf_ssb_db 11.0497} 0.01
}

case "noise: rows in reverse order" {
    set dir [table_dir nf_unequal.txt]
    set lines [split [read_table $dir] \n]
    write_table $dir [join [lreverse $lines] \n]
    expect_figures [run_script $script -dir $dir] {nf_ssb_db 11.0497} 0.01
}

case "noise: harmonic written in exponent notation" {
    set dir [table_dir nf_unequal.txt]
    set text [regsub -all -line {^(\S+)  (\d)  } [read_table $dir] {\1  \2.000000e+00  }]
    write_table $dir $text
    expect_figures [run_script $script -dir $dir] {nf_ssb_db 11.0497} 0.01
}

case "noise: SIGNOFF_DIR names the run folder" {
    expect_figures [run_script $script -signoff_dir [table_dir nf_equal_source.txt]] \
        {nf_ssb_db 3.9224} 0.01
}

# Bad inputs
case "noise: missing file fails" {
    expect_failure [run_script $script -dir [scratch_dir]] {nf_bands\.txt}
}

case "noise: missing band fails" {
    expect_failure [run_script $script -dir [table_dir nf_missing_band.txt]] {n = 5 needs}
}

case "noise: garbled line fails" {
    expect_failure [run_script $script -dir [table_dir nf_garbled.txt]] {line 7: expected six numbers}
}

case "noise: text in a number fails" {
    set dir [table_dir nf_unequal.txt]
    write_table $dir [string map {2.500000e-16 2.5e-16x} [read_table $dir]]
    expect_failure [run_script $script -dir $dir] {not a finite number}
}

case "noise: zero h2 fails" {
    expect_failure [run_script $script -dir [table_dir nf_zero_h2.txt]] {h2 .* not positive}
}

case "noise: two IF rows fail" {
    expect_failure [run_script $script -dir [table_dir nf_two_if_rows.txt]] {n = 0 needs exactly one}
}

case "noise: band off the LO harmonic fails" {
    set dir [table_dir nf_unequal.txt]
    write_table $dir [string map {3.330000e+09 3.400000e+09} [read_table $dir]]
    expect_failure [run_script $script -dir $dir] {does not fit}
}

case "noise: harmonic 9 fails" {
    set dir [table_dir nf_unequal.txt]
    write_table $dir [string map {"8.970000e+09  7" "8.970000e+09  9"} [read_table $dir]]
    expect_failure [run_script $script -dir $dir] {harmonic}
}

case "noise: zero RF source noise fails" {
    set dir [table_dir nf_unequal.txt]
    write_table $dir [string map {1.500000e-16 0.000000e+00} [read_table $dir]]
    expect_failure [run_script $script -dir $dir] {no signal}
}
