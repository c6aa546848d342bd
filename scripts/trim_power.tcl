# Mauve reduction against tone power at tt, nominal and trimmed code

set folder build/trim_power
set record doc/records/trim_power.txt
set plot doc/plot_trim_power.png
set tones {-36 -32 -28 -24 -20}

require_tools
file delete -force $folder
file mkdir $folder
set sweep_config [config_without_parameter_rows $folder/sweep.toml]

# Take the code that the trim procedure sets at tt, unless TRIM_CODE gives it
if {[info exists ::env(TRIM_CODE)]} {
    lassign $::env(TRIM_CODE) level phase
    set source "TRIM_CODE"
} else {
    say "running the trim procedure at tt"
    lassign [capture signoff sim $::config trim --corner tt --samples 0 --out $folder/trim] status text
    if {$status || ![regexp {level_code=([0-9]+)} $text -> level] || ![regexp {phase_code=([0-9]+)} $text -> phase]} {
        say "error: the trim bench set no code at tt"
        exit 1
    }
    set source "the trim bench at tt"
}
if {![string is integer -strict $level] || ![string is integer -strict $phase]} {
    say "error: TRIM_CODE must be two integers, level and phase"
    exit 1
}
say "trimmed code: level $level, phase $phase, from $source"

# Run twotone at each tone power with the nominal and the trimmed code
source [file join $root benches measure.tcl]
set results {}
foreach {label code} [list nominal [nominal_code] trimmed [list $level $phase]] {
    lassign $code run_level run_phase
    lassign [capture signoff sim $sweep_config twotone --corner tt --samples 0 \
        --at tone_dbm=[join $tones ,] --at level_code=$run_level --at phase_code=$run_phase \
        --out $folder/$label] status text
    foreach line [split $text \n] {
        if {[regexp {^twotone tt ([^:]*): (.*)$} $line -> parameters figures]} {
            if {![regexp {tone_dbm=(-?[0-9.]+)} $parameters -> tone]} {
                continue
            }
            if {![regexp {im3_reduction_db=([-0-9.e+]+)} $figures -> reduction]} {
                say "error: no im3_reduction_db in: $line"
                exit 1
            }
            dict set results $label [expr {round($tone)}] $reduction
        }
    }
    foreach tone $tones {
        if {![dict exists $results $label $tone]} {
            say "error: no $label reduction at $tone dBm"
            exit 1
        }
    }
}

# Write the record and the plot
set commit [string trim [exec git rev-parse --short HEAD]]
set channel [open $record w]
puts $channel "# IM3 reduction against tone power at tt, extracted core, nominal board"
puts $channel "# Written by scripts/trim_power.tcl (make trim-power) from twotone runs of commit $commit."
puts $channel "# Nominal code [join [nominal_code] ,], trimmed code $level,$phase from $source. Columns: tone (dBm), nominal, trimmed (dB)."
foreach tone $tones {
    puts $channel [format "%4d %7.2f %7.2f" $tone [dict get $results nominal $tone] [dict get $results trimmed $tone]]
}
close $channel
say "wrote $record"
set channel [open $folder/plot.gp w]
puts $channel {set terminal png noenhanced size 640,420 font "DejaVu Sans,8"}
puts $channel "set output '$plot'"
puts $channel {set xlabel "Power per tone (dBm)"
set ylabel "IM3 reduction (dB)"
set grid
set key bottom left
set title "IM3 reduction at tt, extracted core, nominal board"}
puts $channel "plot '$record' using 1:2 with linespoints lw 2 lc rgb '#1f5fa8' title 'nominal code', \\"
puts $channel "     '$record' using 1:3 with linespoints lw 2 lc rgb '#c0392b' title 'trimmed code $level,$phase', \\"
puts $channel "     15 with lines dt 2 lc rgb '#555555' title 'trimmed row at -26 dBm, 15 dB'"
close $channel
if {[run gnuplot $folder/plot.gp]} {
    say "error: gnuplot failed"
    exit 1
}
say "wrote $plot"
