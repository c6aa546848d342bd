# Input 1 dB compression

source [file join [file dirname [info script]] measure.tcl]

set compression_db 1.0
set min_points 3

# Parse the command line
set dir [dict get [parse_options $argv {}] dir]

# Read the sweep table
set path [file join $dir p1db.txt]
set text [read_run_file $dir p1db.txt]

set names {1 on 0 off}
foreach {aux name} $names {
    set powers($name) {}
    set gains($name) {}
}
foreach row [read_number_table $path $text 3 {three numbers (aux power_dbm gain_db)}] {
    lassign $row line_number fields
    lassign $fields aux power gain
    if {$aux != 0 && $aux != 1} {
        fail "$path line $line_number: aux '$aux' is not 0 or 1"
    }
    set name [dict get $names [expr {int($aux)}]]
    if {[llength $powers($name)] > 0 && $power <= [lindex $powers($name) end]} {
        fail "$path line $line_number: aux $name power $power dBm does not increase"
    }
    lappend powers($name) [expr {double($power)}]
    lappend gains($name) [expr {double($gain)}]
}
puts "read [file tail $path]: [llength $powers(on)] points with aux on, [llength $powers(off)] with aux off"

# Find each state's compression point
foreach name {on off} {
    set count [llength $powers($name)]
    if {$count < $min_points} {
        fail "aux $name has $count points, at least $min_points needed"
    }
    set small_signal [lindex $gains($name) 0]
    set threshold [expr {$small_signal - $compression_db}]
    puts [format "aux %s: small-signal gain %.3f dB at %.2f dBm" \
        $name $small_signal [lindex $powers($name) 0]]

    set found 0
    for {set index 1} {$index < $count} {incr index} {
        set gain [lindex $gains($name) $index]
        if {$gain <= $threshold} {
            set found 1
            break
        }
    }
    if {!$found} {
        fail [format "aux %s never compresses by %.1f dB up to %.2f dBm (last gain %.3f dB)" \
            $name $compression_db [lindex $powers($name) end] [lindex $gains($name) end]]
    }

    # Interpolate in dB between the bracketing points
    set power_low [lindex $powers($name) [expr {$index - 1}]]
    set gain_low [lindex $gains($name) [expr {$index - 1}]]
    set power_high [lindex $powers($name) $index]
    set gain_high [lindex $gains($name) $index]
    set p1db($name) [expr {$power_low + ($threshold - $gain_low) * ($power_high - $power_low) \
        / ($gain_high - $gain_low)}]
    puts [format "aux %s: gain %.3f dB at %.2f dBm and %.3f dB at %.2f dBm, crossing at %.3f dBm" \
        $name $gain_low $power_low $gain_high $power_high $p1db($name)]
}

# Print the figures
set figure(p1db_on_dbm) $p1db(on)
set figure(p1db_off_dbm) $p1db(off)
set figure(p1db_delta_db) [expr {abs($p1db(on) - $p1db(off))}]
set figures {p1db_on_dbm p1db_off_dbm p1db_delta_db}
foreach name $figures {
    if {![finite $figure($name)]} {
        fail "$name is not finite ($figure($name))"
    }
}
foreach name $figures {
    puts [format "%s = %.4f" $name $figure($name)]
}
