# Finger merge of the extracted core

# Run the merge on a case and return the status, output and merged lines
proc merge_case {text} {
    set dir [scratch_dir]
    set input [file join $dir extracted.spice]
    set channel [open $input w]
    puts -nonewline $channel $text
    close $channel
    set output [file join $dir merged.spice]
    set result [run_script scripts/merge_fingers.tcl $input $output]
    set lines {}
    if {[file exists $output]} {
        set channel [open $output r]
        set lines [split [read $channel] \n]
        close $channel
    }
    dict set result lines $lines
    return $result
}

proc case_text {} {
    set channel [open tests/cases/merge_fingers_core.spice r]
    set text [read $channel]
    close $channel
    return $text
}

# Find the one transistor line with these nets and return its parameters
proc transistor {lines gate length width} {
    set found {}
    foreach line $lines {
        if {![regexp {^X\S+ (\S+) (\S+) (\S+) (\S+) sky130_fd_pr__nfet_01v8 (.*)$} $line -> d g s b rest]} continue
        set values [dict create]
        foreach word $rest {
            lassign [split $word =] key value
            dict set values $key $value
        }
        if {$g eq $gate && [dict get $values l] == $length && abs([dict get $values w] / [dict get $values nf] - $width) < 1e-9} {
            lappend found $values
        }
    }
    if {[llength $found] != 1} {
        error "expected one transistor with gate $gate, l $length and $width um fingers, found [llength $found]\n[join $lines \n]"
    }
    lindex $found 0
}

# Known answers
case "merge: fingers with swapped diffusions merge into nf, totals kept" {
    set result [merge_case [case_text]]
    expect {[dict get $result status] == 0} "exit status [dict get $result status]\n[dict get $result output]"
    set lines [dict get $result lines]
    set device [transistor $lines G 0.15 10]
    expect {[dict get $device nf] == 3 && [dict get $device w] == 30} "three 10 um fingers should give w=30 nf=3: $device"
    expect {abs([dict get $device ad] - 8.7) < 1e-9 && abs([dict get $device ps] - 61.74) < 1e-9} "ad and ps should be the sums: $device"
    set device [transistor $lines G 0.5 10]
    expect {[dict get $device nf] == 2 && [dict get $device w] == 20} "the 0.5 um fingers stay apart: $device"
    set device [transistor $lines G2 0.15 10]
    expect {[dict get $device nf] == 1} "the finger on another gate stays alone: $device"
    set device [transistor $lines G 0.15 5]
    expect {[dict get $device nf] == 1 && [dict get $device w] == 5} "the narrower finger stays alone: $device"
    expect {[regexp {merged 8 fingers into 4 transistors, dropped 2 shorted devices, kept 4 other lines} [dict get $result output]]} \
        "unexpected summary\n[dict get $result output]"
}

case "merge: wire capacitors and kit devices are kept, shorted ones dropped" {
    set lines [dict get [merge_case [case_text]] lines]
    foreach pattern {{^Cw0 A B 1.5e-15$} {^Cw1 A VSS 2.5e-15$} {^X10 A B sky130_fd_pr__cap_mim_m3_1} {^X8 B VSS VSS sky130_fd_pr__res}} {
        expect {[llength [lsearch -all -regexp $lines $pattern]] == 1} "expected one line matching $pattern\n[join $lines \n]"
    }
    foreach name {X7 X9} {
        expect {[lsearch -regexp $lines "^$name "] < 0} "the shorted $name should be dropped\n[join $lines \n]"
    }
    expect {[lindex $lines end-1] eq ".ends core" || [lindex $lines end] eq ".ends core"} "no .ends at the end\n[join $lines \n]"
}

# Bad inputs
case "merge: missing input fails" {
    set dir [scratch_dir]
    expect_failure [run_script scripts/merge_fingers.tcl [file join $dir none.spice] [file join $dir out.spice]] {cannot read}
}

case "merge: transistor without a width fails" {
    expect_failure [dict remove [merge_case [string map {"w=5 l=0.15" "l=0.15"} [case_text]]] lines] {has no w}
}

case "merge: transistor that already has nf fails" {
    expect_failure [dict remove [merge_case [string map {"w=5 l=0.15" "w=5 l=0.15 nf=2"} [case_text]]] lines] {already has m or nf}
}

case "merge: garbled parameter fails" {
    expect_failure [dict remove [merge_case [string map {"ad=1.45" "ad=1.45x"} [case_text]]] lines] {not a numeric parameter}
}

case "merge: netlist without .ends fails" {
    expect_failure [dict remove [merge_case [string map {".ends core" ""} [case_text]]] lines] {no complete .subckt}
}
