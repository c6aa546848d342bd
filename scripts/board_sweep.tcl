# Mauve board-spread sweep

set folder build/board_sweep
set corners {tt ss_cold ff_hot cross_ss cross_ff}
if {[info exists ::env(CORNERS)]} {
    set corners $::env(CORNERS)
}
set jobs 6
if {[info exists ::env(JOBS)]} {
    set jobs $::env(JOBS)
}
set sweep {--at coil_l=20.9n,22n,23.1n --at coil_pad=0.1p,0.5p --at coil_q=15,30 --at tone_dbm=-36}

require_tools
file delete -force $folder
file mkdir $folder

# Drop the rows that set board parts or tones of their own, so that the sweep's values alone set every run
set sweep_config [config_without_parameter_rows $folder/sweep.toml]

# Run every board of the tolerance box at each corner, one corner at a time
set results {}
foreach corner $corners {
    say "sweeping the boards at $corner"
    lassign [capture signoff sim $sweep_config twotone --corner $corner --samples 0 -j $jobs {*}$sweep \
        --out $folder/$corner] status text
    foreach line [split $text \n] {
        if {[regexp {^twotone (\S+) (coil_l=\S+ )?(coil_pad=\S+) (coil_q=\S+) (tone_dbm=\S+): (.*)$} \
                $line -> run_corner coil pad q tone figures]} {
            if {$coil eq ""} {
                set coil "coil_l=22n "
            }
            if {![regexp {im3_reduction_db=([-0-9.e+]+)} $figures -> reduction]} {
                say "error: no im3_reduction_db in: $line"
                exit 1
            }
            lappend results [list $run_corner [string trim $coil] $pad $q $reduction]
        }
    }
}

# Print every board, then the worst two at each corner
if {[llength $results] != [llength $corners] * 12} {
    say "error: expected [expr {[llength $corners] * 12}] runs, read [llength $results]"
    exit 1
}
say ""
say [format "%-9s %-14s %-15s %-12s %s" corner coil pads q "reduction at -36 dBm (dB)"]
foreach row [lsort -index 4 -real $results] {
    lassign $row corner coil pad q reduction
    say [format "%-9s %-14s %-15s %-12s %.2f" $corner $coil $pad $q $reduction]
}
