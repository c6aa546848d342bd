# Mauve two-tone convergence record
# Sourced by flow.tcl. Runs the two-tone bench at tt three ways and compares
# the IM3 bins: as committed, with both tones 10 dB lower, and with the maximum
# step halved and reltol cut tenfold.

set folder build/convergence
file mkdir $folder
set deck [read [set channel [open benches/twotone.sp]]][close $channel]

# Write the variant decks
proc variant {name text} {
    set channel [open $::folder/$name.sp w]
    puts -nonewline $channel $text
    close $channel
}
variant base $deck
variant quiet [string map {".param tone_dbm=-26" ".param tone_dbm=-36"} $deck]
set fine [string map {"tran $step 240n 0 4p" "tran $step 240n 0 2p" "reltol=1e-5" "reltol=1e-6"} $deck]
if {$fine eq $deck || [string map {".param tone_dbm=-26" x} $deck] eq $deck} {
    say "error: the two-tone deck no longer has the lines that the variants change"
    exit 1
}
variant fine $fine

set channel [open $folder/convergence.toml w]
puts $channel "include = \"$config\""
puts $channel "name = \"mauve_convergence\""
foreach name {base quiet fine} power {-26 -36 -26} {
    puts $channel "\[\[bench\]\]\nname = \"$name\"\ndeck = \"$folder/$name.sp\"\npost = \"tclsh benches/tones.tcl -power_dbm $power\"\nminutes = 40"
}
close $channel

# Run the three variants side by side
set jobs {}
foreach name {base quiet fine} {
    say "starting $name"
    lappend jobs $name [open |[list signoff sim $folder/convergence.toml $name --corner tt --samples 0 --out $folder/out_$name 2>@1] r]
}
array set level {}
foreach {name channel} $jobs {
    while {[gets $channel line] >= 0} {}
    set failed [catch {close $channel}]
    say "finished $name[expr {$failed ? ", with a failed check" : ""}]"

    # Read the bins from the post script's log, which the floor check does not stop
    set log $folder/out_$name/spec/$name/tt/post.log
    if {![file readable $log]} {
        say "error: run $name left no post log ($log)"
        exit 1
    }
    set channel [open $log r]
    foreach line [split [read $channel] \n] {
        if {[regexp {^case (\S+): 345 MHz (\S+) dBV 355 MHz \S+ dBV 365 MHz \S+ dBV 375 MHz (\S+) dBV} $line -> case low high]} {
            set level($name,$case) [list $low $high]
        }
        if {[string match "error:*" $line]} {
            say "  $name: $line"
        }
    }
    close $channel
}

# Compare the IM3 bins
set worst_slope 0.0
set worst_move 0.0
say ""
say [format "%-10s %-6s %10s %10s %12s %12s" case bin "base dBV" "quiet dBV" "fall dB" "fine move dB"]
foreach case {high_on high_off low_on low_off} {
    foreach index {0 1} bin {345 375} {
        foreach name {base quiet fine} {
            if {![info exists level($name,$case)]} {
                say "error: run $name printed no bins for $case"
                exit 1
            }
        }
        set base [lindex $level(base,$case) $index]
        set fall [expr {$base - [lindex $level(quiet,$case) $index]}]
        set move [expr {[lindex $level(fine,$case) $index] - $base}]
        say [format "%-10s %-6s %10.2f %10.2f %12.2f %12.2f" $case $bin $base [lindex $level(quiet,$case) $index] $fall $move]
        set worst_slope [expr {max($worst_slope, abs($fall - 30.0))}]
        set worst_move [expr {max($worst_move, abs($move))}]
    }
}
say ""
say [format "largest departure from a 30 dB fall: %.2f dB (aim 0.5 dB)" $worst_slope]
say [format "largest move with half the step and a tenth of reltol: %.2f dB (aim 0.5 dB)" $worst_move]
