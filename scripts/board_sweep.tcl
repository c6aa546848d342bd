# Mauve board-spread sweep

set folder build/board_sweep
set box {--at coil_l=20.9n,22n,23.1n --at coil_pad=0.1p,0.5p --at coil_q=15,30 --at tone_dbm=-26,-36}
lassign [sweep_setup $folder] corners jobs

# Drop the rows that set board parts or tones of their own, so that the sweep's values alone set every run
set sweep_config [config_without_parameter_rows $folder/sweep.toml]

# Run the nominal board at -36 dBm and every board of the tolerance box at both tone powers,
# untrimmed at the nominal code, one corner at a time
set results {}
foreach corner $corners {
    foreach {label sweep} [list nominal {--at tone_dbm=-36} box $box] {
        say "sweeping the $label boards at $corner"
        lassign [capture signoff sim $sweep_config twotone --corner $corner --samples 0 -j $jobs {*}$sweep \
            --out $folder/$corner/$label] status text
        foreach line [split $text \n] {
            if {[regexp {^twotone (\S+?) ((?:\S+=\S+ ?)+): (.*)$} $line -> run_corner parameters figures]} {
                set board [dict create coil_l 22n coil_pad 0.3p coil_q 20 tone_dbm -26]
                foreach pair $parameters {
                    lassign [split $pair =] name value
                    dict set board $name $value
                }
                if {![regexp {im3_reduction_db=([-0-9.e+]+)} $figures -> reduction]} {
                    say "error: no im3_reduction_db in: $line"
                    exit 1
                }
                lappend results [list $run_corner [dict get $board coil_l] [dict get $board coil_pad] \
                    [dict get $board coil_q] [dict get $board tone_dbm] $reduction]
            }
        }
    }
}

# Print every board, worst first
if {[llength $results] != [llength $corners] * 25} {
    say "error: expected [expr {[llength $corners] * 25}] runs, read [llength $results]"
    exit 1
}
say ""
say [format "%-9s %-8s %-8s %-5s %-9s %s" corner coil pads q "tones" "reduction, nominal code (dB)"]
foreach row [lsort -index 5 -real $results] {
    lassign $row corner coil pad q tones reduction
    say [format "%-9s %-8s %-8s %-5s %-9s %.2f" $corner $coil $pad $q $tones $reduction]
}
