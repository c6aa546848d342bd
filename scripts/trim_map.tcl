# Mauve trim map and share records

set folder build/trim_map
set corners {tt ss_cold ff_hot cross_ss cross_ff}
set map_record doc/records/trim_map.txt
set share_record doc/records/trim_share.txt

# Gather only, from the last runs' folders, when asked
if {![info exists gather_only]} {
    set gather_only 0
}

require_tools
if {!$gather_only} {
    file delete -force $folder
    file mkdir $folder
}

# Read the figures that one bench's post script wrote at one corner
# The command's own summary line is cut short, so the run folder's post.log is read.
proc corner_figures {folder bench corner} {
    set path [file join $folder $bench spec $bench $corner post.log]
    if {![file readable $path]} {
        say "error: no $path"
        exit 1
    }
    set channel [open $path r]
    set text [read $channel]
    close $channel
    set result [dict create]
    foreach line [split $text \n] {
        if {[regexp {^(\w+) = (\S+)$} $line -> name value]} {
            dict set result $name $value
        }
    }
    return $result
}

# Take the nominal code from the board parts, as the benches do
source [file join $root benches measure.tcl]
set nominal [nominal_code]

# Run both block benches at the five corners
set runs {}
foreach bench {trim_map share} {
    if {!$gather_only} {
        say "running $bench at [join $corners ,]"
        lassign [capture signoff sim $config $bench --corner [join $corners ,] --samples 0 \
            --out $folder/$bench] status text
        if {$status} {
            say "error: signoff sim $bench failed"
            exit 1
        }
    }
    foreach corner $corners {
        dict set runs $bench $corner [corner_figures $folder $bench $corner]
    }
}
set commit [string trim [exec git rev-parse --short HEAD]]
set dirty [expr {[exec git status --porcelain -- ip benches] eq "" ? "" : " with uncommitted changes to ip/ or benches/"}]

# Write the map: each code's multiplier of the share against the nominal code
set channel [open $map_record w]
puts $channel "# Trim map of the auxiliary share, multiplier against the nominal code (level [lindex $nominal 0], phase [lindex $nominal 1])"
puts $channel "# Written by scripts/trim_map.tcl (make trim-map) from the trim_map block runs of commit $commit$dirty."
puts $channel "# Block runs on the schematic: main transconductor, lattice and auxiliary pair with SUM held, -26 dBm."
puts $channel "# Level codes at phase [lindex $nominal 1], phase codes at level [lindex $nominal 0]. Columns: trim, code, corner, magnitude, phase (deg)."
foreach corner $corners {
    if {![dict exists $runs trim_map $corner]} {
        say "error: trim_map printed nothing at $corner"
        exit 1
    }
    set figures [dict get $runs trim_map $corner]
    foreach {kind count fixed} [list level 16 [lindex $nominal 1] phase 8 [lindex $nominal 0]] {
        for {set code 0} {$code < $count} {incr code} {
            set key [expr {$kind eq "level" ? "${code}_$fixed" : "${fixed}_$code"}]
            if {![dict exists $figures map_a_$key]} {
                say "error: no map_a_$key at $corner"
                exit 1
            }
            puts $channel [format "%-5s %2d %-9s %.4f %7.2f" $kind $code $corner \
                [dict get $figures map_a_$key] [dict get $figures map_e_$key]]
        }
    }

    # Check the code square's corners against the product of the two trims
    foreach key {0_0 15_0 0_7 15_7} {
        lassign [split $key _] level phase
        lassign $nominal nominal_level nominal_phase
        set a [expr {[dict get $figures map_a_${level}_$nominal_phase] * [dict get $figures map_a_${nominal_level}_$phase]}]
        set e [expr {[dict get $figures map_e_${level}_$nominal_phase] + [dict get $figures map_e_${nominal_level}_$phase]}]
        puts $channel [format "# square %-9s level %2d phase %d: measured %.4f at %7.2f deg, product %.4f at %7.2f deg" \
            $corner $level $phase [dict get $figures map_a_$key] [dict get $figures map_e_$key] $a $e]
    }
}
close $channel
say "wrote $map_record"

# Write the drift and tone-power record of the nominal code
set channel [open $share_record w]
puts $channel "# Auxiliary share at the nominal code, block runs at each corner and at 27 C and 1.8 V"
puts $channel "# Written by scripts/trim_map.tcl (make trim-map) from the share block runs of commit $commit$dirty."
puts $channel "# Columns: corner, then a and e (deg) at 855 MHz at -26 and -36 dBm at the corner and at 27 C and 1.8 V,"
puts $channel "# the residual that a perfect trim at 27 C and 1.8 V leaves at the corner, and the tone-power ratio."
foreach corner $corners {
    if {![dict exists $runs share $corner]} {
        say "error: share printed nothing at $corner"
        exit 1
    }
    set figures [dict get $runs share $corner]
    set line [format "%-9s" $corner]
    foreach case {corner_26 corner_36 room_26 room_36} {
        append line [format " %.3f %6.1f" [dict get $figures share_a_${case}_855] [dict get $figures share_e_${case}_855]]
    }
    append line [format " %.3f %.3f" [dict get $figures drift_residual] [dict get $figures power_ratio]]
    puts $channel $line
}
close $channel
say "wrote $share_record"

# Put the map into the datasheet
if {[run tclsh scripts/trim_table.tcl $map_record doc/datasheet.rst]} {
    say "error: the datasheet's trim map could not be written"
    exit 1
}
