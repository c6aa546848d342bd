# Mauve corner crossings

set folder build/crossings
set crossing_config $folder/crossings.toml
set benches {twotone noise lo_buffer bias main_phase power stability}
set parallel 3

# Crossing corners, name then process, supply, temperature, res and cap
# The passives' crossings, cross_ss and cross_ff, are locked corners of the sign-off itself.
set crossings {
    cross_sf sf 1.8 27 {} {}
    cross_fs fs 1.8 27 {} {}
}

require_tools
file delete -force $folder
file mkdir $folder

# Write the configuration on top of the project's own
set channel [open $crossing_config w]
puts $channel "include = \"$config\""
puts $channel "name = \"mauve_crossings\""
foreach {name process vdd temp res cap} $crossings {
    puts $channel "\n\[\[corner\]\]"
    puts $channel "name = \"$name\"\nprocess = \"$process\"\nvdd = $vdd\ntemp = $temp"
    if {$res ne ""} {
        puts $channel "res = \"$res\"\ncap = \"$cap\""
    }
}
close $channel
if {[run signoff validate $crossing_config]} {
    say "error: signoff does not accept $crossing_config"
    exit 1
}

# Read each spec row's figure and corners from the configuration files
# A row without a corners list is held at every corner.
proc spec_rows {path} {
    set rows {}
    set channel [open $path r]
    set text [read $channel]
    close $channel
    foreach block [lrange [split [string map [list "\[\[spec\]\]" \x01] $text] \x01] 1 end] {
        set block [lindex [split [string map [list "\n\[" \x02] $block] \x02] 0]
        if {![regexp -line {^\s*name\s*=\s*"([^"]+)"} $block -> row]
                || ![regexp -line {^\s*figure\s*=\s*"([^"]+)"} $block -> figure]} {
            say "error: a spec row in $path has no name or figure"
            exit 1
        }
        set corners {}
        if {[regexp -line {^\s*corners\s*=\s*\[([^]]*)\]} $block -> list]} {
            set corners [regexp -all -inline {[^",\s]+} $list]
        }
        dict set rows $row [dict create figure $figure corners $corners]
    }
    return $rows
}
set locked [spec_rows signoff/mauve.limits.toml]
set spec [dict merge $locked [spec_rows $config]]
if {[dict size $spec] == 0} {
    say "error: no spec rows found in signoff/mauve.limits.toml or $config"
    exit 1
}
set row_figure {}
set other_corners {}
dict for {row entry} $spec {
    dict set row_figure $row [dict get $entry figure]
    if {[llength [dict get $entry corners]] > 0} {
        lappend other_corners $row
    }
}

# Queue the runs, the long two-tone runs first
set queue {}
foreach bench $benches {
    foreach {corner process vdd temp res cap} $crossings {
        lappend queue $corner $bench
    }
}
set running 0
set total [expr {[llength $queue] / 2}]
set finished 0

proc start_next {} {
    global queue running folder crossing_config started output
    if {[llength $queue] == 0} { return }
    set queue [lassign $queue corner bench]
    set out $folder/$corner/$bench
    file mkdir $folder/$corner
    set command [list signoff sim $crossing_config $bench --corner $corner --samples 0 --out $out]
    say "start $bench at $corner: [join $command]"
    set started($corner,$bench) [clock seconds]
    set output($corner,$bench) ""
    incr running

    # Record a run that cannot start as failed, and go on with the queue
    if {[catch {open |[concat $command [list 2>@1]] r} channel]} {
        say "error: $bench at $corner did not start: $channel"
        set output($corner,$bench) "error: did not start: $channel\n"
        set ::status($corner,$bench) 1
        incr running -1
        after idle start_next
        if {$running == 0 && [llength $queue] == 0} { after idle {set all_done 1} }
        return
    }
    fconfigure $channel -blocking 0 -buffering line
    fileevent $channel readable [list collect $corner $bench $channel]
}

proc collect {corner bench channel} {
    global output status running finished total started all_done
    while {[gets $channel line] >= 0} {
        append output($corner,$bench) $line\n
    }
    if {![eof $channel]} { return }
    fconfigure $channel -blocking 1
    set status($corner,$bench) 0
    if {[catch {close $channel} result options]} {
        set status($corner,$bench) [child_status $result $options]
    }
    set log [open $::folder/$corner/$bench.log w]
    puts -nonewline $log $output($corner,$bench)
    close $log
    incr running -1
    incr finished
    say [format "done %s at %s: exit %d, %d s (%d of %d)" $bench $corner $status($corner,$bench) \
        [expr {[clock seconds] - $started($corner,$bench)}] $finished $total]
    start_next
    if {$running == 0} { set all_done 1 }
}

for {set slot 0} {$slot < $parallel} {incr slot} {
    start_next
}
vwait all_done

# Name a figure with the condition that signoff ran it at
proc figure_key {figure condition} {
    set condition [string trim $condition]
    if {$condition eq ""} { return $figure }
    return "$figure ($condition)"
}

# Read the figures and the row verdicts of every run
set failed {}
set missed {}
set names {}
set limits {}
foreach {corner process vdd temp res cap} $crossings {
    foreach bench $benches {
        set text $output($corner,$bench)
        set lines 0
        foreach line [split $text \n] {
            if {[regexp "^$bench ${corner}(\\s+\\S+)?: (.*)\$" $line -> condition pairs]} {
                incr lines
                foreach pair [split $pairs ,] {
                    if {![regexp {^\s*(\S+)=(\S+)\s*$} $pair -> name number]} {
                        lappend failed "$bench at $corner: unread figure '$pair'"
                        continue
                    }
                    set key [figure_key $bench.$name $condition]
                    if {[lsearch -exact $names $key] < 0} { lappend names $key }
                    lappend values($corner,$key) $number
                    set printed($corner,$bench.$name) 1
                }
            }
            if {[regexp {^row (\S+), (met|missed) on the \S+: (\S+) ([^(]*)\(([^)]*)\) at (\S+)(.*)$} \
                    $line -> row verdict measured unit limit at condition]} {
                if {![dict exists $row_figure $row]} {
                    lappend failed "$bench at $corner: row $row names no figure in the configuration"
                    continue
                }
                if {[lsearch -exact $other_corners $row] >= 0} { continue }
                set key [figure_key [dict get $row_figure $row] $condition]
                set label [expr {[dict exists $locked $row] ? $row : "$row (own)"}]
                dict set limits $key $row "$label: $limit"
                if {$verdict eq "missed"} {
                    set row_missed($corner,$key) 1
                    lappend missed "$row at [string trim "$at$condition"]: $measured [string trim $unit] ($limit)"
                }
            }
        }

        # Hold the run to the figures that its rows name
        if {$lines == 0} {
            lappend failed "$bench at $corner: printed no figures (exit $status($corner,$bench))"
            continue
        }
        dict for {row figure} $row_figure {
            if {[lindex [split $figure .] 0] eq $bench && ![info exists printed($corner,$figure)]} {
                lappend failed "$bench at $corner: no $figure for row $row"
            }
        }
        if {$status($corner,$bench) != 0 && ![regexp -line "^row \\S+, missed " $text]} {
            lappend failed "$bench at $corner: exit $status($corner,$bench) with no missed row"
        }
    }
}

# Print one table of every figure
set corner_names {}
foreach {corner process vdd temp res cap} $crossings {
    lappend corner_names $corner
}
say ""
say "Corner crossings, schematic"
foreach {corner process vdd temp res cap} $crossings {
    set rc [expr {$res eq "" ? "res and cap nominal" : "res and cap $res"}]
    say [format "  %-9s %s, %s V, %s C, %s" $corner $process $vdd $temp $rc]
}
say ""
set header [format "%-34s %-54s" figure limit]
foreach corner $corner_names {
    append header [format " %14s" $corner]
}
say $header
foreach key $names {
    set limit ""
    if {[dict exists $limits $key]} {
        set limit [join [dict values [dict get $limits $key]] "; "]
    }
    set line [format "%-34s %-54s" $key $limit]
    foreach corner $corner_names {
        if {[info exists values($corner,$key)]} {
            set cell [join [lsort -unique $values($corner,$key)] /]
            if {[info exists row_missed($corner,$key)]} { append cell " x" }
        } else {
            set cell -
        }
        append line [format " %14s" $cell]
    }
    say $line
}
say ""
say "x: the value missed the row's limit. Limits come from the locked rows, or from the project's own rows where marked (own)."
say "A figure printed more than once shows each value."
say "Rows held at named corners only are not judged here: [join [lsort $other_corners] {, }]."

# Report what failed or missed
if {[llength $missed] > 0} {
    say ""
    say "missed rows:"
    foreach item $missed { say "  $item" }
}
if {[llength $failed] > 0} {
    say ""
    say "failed runs:"
    foreach item $failed { say "  $item" }
}
if {[llength $failed] > 0 || [llength $missed] > 0} {
    say ""
    say "error: [llength $failed] failed runs and [llength $missed] missed rows at the crossings; logs in $folder"
    exit 1
}
say ""
say "every crossing run printed its figures and met its rows; logs in $folder"
