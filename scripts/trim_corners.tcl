# Mauve trimmed nominal-board rows at the corners that CI leaves out
# CI holds the trimmed rows at tt alone, because the trim bench's 18 transients a corner
# took it past its two hours (design notes, CI time). This runs the same bench, with the
# nominal board, at the other four corners and prints each run's figures.

set folder build/trim_corners
if {![info exists ::env(CORNERS)]} {
    set ::env(CORNERS) {ss_cold ff_hot cross_ss cross_ff}
}
lassign [sweep_setup $folder] corners jobs
set nominal [config_without_parameter_rows $folder/nominal.toml]

# One run over the corners, side by side
# signoff sim exits nonzero when a row misses at a corner, and with --corner it also judges
# the rows held at tt; a corner whose run printed no figures fails below.
lassign [capture signoff sim $nominal trim --corner [join $corners ,] --samples 0 -j $jobs \
    --out $folder/runs] status text
if {$status} {
    say "signoff sim exited with $status; its rows' verdicts are above"
}
set results {}
foreach corner $corners {
    set row {}
    foreach line [split $text \n] {
        if {[regexp "^trim $corner: (.*)\$" $line -> figures]} {
            set row [list $corner {*}[sim_figures $figures \
                {im3_reduction_26_db im3_reduction_36_db gain_high_db level_code phase_code} $line]]
        }
    }
    if {$row eq ""} {
        say "error: the trim run at $corner printed no figures"
        exit 1
    }
    lappend results $row
}

say ""
say [format "%-9s %-13s %-13s %-10s %s" corner "-26 dBm (dB)" "-36 dBm (dB)" "gain (dB)" code]
foreach row $results {
    lassign $row corner low high gain level phase
    say [format "%-9s %-13.2f %-13.2f %-10.2f %d, %d" $corner $low $high $gain $level $phase]
}
