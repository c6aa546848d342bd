# Mauve trimmed board-spread sweep

set folder build/trim_sweep
set box {--at coil_l=20.9n,22n,23.1n --at coil_pad=0.1p,0.5p --at coil_q=15,30}
lassign [sweep_setup $folder] corners jobs

# Drop the rows that set board parts of their own, so that the sweep's values alone set every run
set sweep_config [config_without_parameter_rows $folder/sweep.toml]

# Trim and judge every board of the tolerance box, one corner at a time
# Each run trims for its own board and judges both tone powers with that code.
set results {}
foreach corner $corners {
    say "trimming the boards at $corner"
    lassign [capture signoff sim $sweep_config trim --corner $corner --samples 0 -j $jobs {*}$box \
        --out $folder/$corner] status text
    foreach line [split $text \n] {
        if {[regexp {^trim (\S+?) ((?:\S+=\S+ ?)+): (.*)$} $line -> run_corner parameters figures]} {
            set board [dict create coil_l 22n coil_pad 0.3p coil_q 20]
            foreach pair $parameters {
                lassign [split $pair =] name value
                dict set board $name $value
            }
            set row [list $run_corner [dict get $board coil_l] [dict get $board coil_pad] [dict get $board coil_q]]
            lappend row {*}[sim_figures $figures {im3_reduction_26_db im3_reduction_36_db level_code phase_code} $line]
            lappend results $row
        }
    }
}

# Print every board, worst first
if {[llength $results] != [llength $corners] * 12} {
    say "error: expected [expr {[llength $corners] * 12}] runs, read [llength $results]"
    exit 1
}
say ""
say [format "%-9s %-8s %-8s %-5s %-13s %-13s %s" corner coil pads q "-26 dBm (dB)" "-36 dBm (dB)" "code"]
foreach row [lsort -command {apply {{a b} {
        expr {min([lindex $a 4], [lindex $a 5]) < min([lindex $b 4], [lindex $b 5]) ? -1 : 1}}}} $results] {
    lassign $row corner coil pad q low high level phase
    say [format "%-9s %-8s %-8s %-5s %-13.2f %-13.2f %d, %d" $corner $coil $pad $q $low $high $level $phase]
}
