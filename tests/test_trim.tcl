# Trim procedure code choice

variable script benches/trim.tcl
variable map tests/cases/trim_map_case.txt

# Write eight share lines, each given as magnitude and phase in degrees
proc write_shares {shares} {
    set dir [scratch_dir]
    set lines {}
    set index 0
    foreach {a e} $shares {
        set radians [expr {$e * acos(-1.0) / 180.0}]
        set range [expr {$index % 4 < 2 ? "high" : "low"}]
        set bin [expr {$index % 2 ? 375 : 345}]
        lappend lines [format "share %s %d %.6f %.6f" $range $bin [expr {$a * cos($radians)}] [expr {$a * sin($radians)}]]
        incr index
    }
    set path [file join $dir shares.txt]
    set channel [open $path w]
    puts $channel [join $lines \n]
    close $channel
    return $path
}

# Write a copy of the case map with one line edited, and return its path
proc edited_map {pattern replacement} {
    variable map
    set channel [open $map r]
    set text [read $channel]
    close $channel
    set path [file join [scratch_dir] map.txt]
    set channel [open $path w]
    puts $channel [regsub -line $pattern $text $replacement]
    close $channel
    return $path
}

proc choose {map shares} {
    variable script
    run_script $script -choose $map $shares
}

# Known answers
case "trim: shares that one code cancels exactly" {
    # Level 5 multiplies by 0.45 x 1.104^5 = 0.7380, and phase 6, -14 deg at RF, turns an IF
    # share by +14 deg.
    set a [expr {1.0 / (0.45 * pow(1.104, 5))}]
    set result [choose $map [write_shares [lrepeat 8 $a -14.0]]]
    expect_figures $result {level_code 5 phase_code 6 predicted_residual 0.0} 0.002
}

case "trim: a share of half needs the top level, not the nominal one" {
    # Level 15 multiplies by 1.9849, which leaves 1 - 0.5 x 1.9849 = 0.0075.
    set result [choose $map [write_shares [lrepeat 8 0.5 0.0]]]
    expect_figures $result {level_code 15 phase_code 4} 0
    expect_values $result {predicted_residual 0.0075} 0.0005
}

case "trim: a share leading by 14 deg turns the other way" {
    set result [choose $map [write_shares [lrepeat 8 1.0 14.0]]]
    expect_figures $result {level_code 8 phase_code 2} 0
}

case "trim: the worst share decides, larger one first" {
    # Shares of 1.2 and 0.8 are balanced by a multiplier of 1, which leaves 0.2 on both.
    set shares {}
    foreach a {1.2 0.8 1.2 0.8 1.2 0.8 1.2 0.8} {
        lappend shares $a 0.0
    }
    expect_figures [choose $map [write_shares $shares]] {level_code 8 phase_code 4 predicted_residual 0.2} 0.002
}

case "trim: the worst share decides, smaller one first" {
    set shares {}
    foreach a {0.8 1.2 0.8 1.2 0.8 1.2 0.8 1.2} {
        lappend shares $a 0.0
    }
    expect_figures [choose $map [write_shares $shares]] {level_code 8 phase_code 4 predicted_residual 0.2} 0.002
}

case "trim: one far share outweighs seven balanced ones" {
    # Seven shares of 1 and one of 2 are best met by a multiplier near 2/3, which level 4
    # (0.6685) gives, leaving about 0.337 on both sides.
    set shares [concat [lrepeat 7 {1.0 0.0}] {2.0 0.0}]
    set result [choose $map [write_shares [join $shares]]]
    expect_figures $result {level_code 4 phase_code 4 predicted_residual 0.337} 0.002
}

# Missing and garbled inputs
case "trim: a missing map fails" {
    expect_failure [choose tests/cases/no_such_map.txt [write_shares [lrepeat 8 1.0 0.0]]] {cannot read the trim map}
}

case "trim: a missing shares file fails" {
    expect_failure [choose $map [file join [scratch_dir] none.txt]] {cannot read the shares}
}

case "trim: a map without one code fails" {
    set path [edited_map {^phase 6 tt .*$} ""]
    expect_failure [choose $path [write_shares [lrepeat 8 1.0 0.0]]] {no phase code 6 for corner tt}
}

case "trim: a garbled map line fails" {
    set path [edited_map {^level 3 tt \S+} "level 3 tt 0.6o"]
    expect_failure [choose $path [write_shares [lrepeat 8 1.0 0.0]]] {not a finite number}
}

case "trim: a map whose nominal code is not 1 fails" {
    set path [edited_map {^level 8 tt 1.0000} "level 8 tt 1.1000"]
    expect_failure [choose $path [write_shares [lrepeat 8 1.0 0.0]]] {nominal level code 8}
}

case "trim: seven shares fail" {
    set path [write_shares [lrepeat 7 1.0 0.0]]
    expect_failure [choose $map $path] {expected 8 shares, read 7}
}

case "trim: a garbled share fails" {
    set path [write_shares [lrepeat 8 1.0 0.0]]
    set channel [open $path r]
    set text [read $channel]
    close $channel
    set channel [open $path w]
    puts $channel [regsub {share low 375 \S+} $text "share low 375 nan"]
    close $channel
    expect_failure [choose $map $path] {not a finite number}
}
