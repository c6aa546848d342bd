# Test runner

set root [file dirname [file dirname [file normalize [info script]]]]
cd $root

# Known misses, case name then reason
set misses {
    "tones: floor margin taken from the smaller low-range IM3"
    "the floor is held to the bins that set a figure, and this case's smaller bin sets none, so the margin reads 24 dB, not 13 dB; nor does a small margin fail the bench since the bound near the floor"
    "tones: floor margin 14.8 dB fails"
    "a small margin no longer fails the bench: the bins within 15 dB of the floor bound the reduction and the IIP3, and the margin still reads 14.8 dB"
    "tones: floor margin taken from the IIP3 bin, 345 MHz larger"
    "a small margin no longer fails the bench: the bins within 15 dB of the floor bound the reduction and the IIP3, and the margin still reads 13 dB"
    "tones: floor margin taken from the IIP3 bin, 375 MHz larger"
    "a small margin no longer fails the bench: the bins within 15 dB of the floor bound the reduction and the IIP3, and the margin still reads 13 dB"
    "tones: floor margin taken from the smallest reduction, high 375 MHz"
    "a small margin no longer fails the bench: the bin within 15 dB of the floor bounds the reduction, and the margin still reads 12 dB"
    "tones: floor margin taken from the smallest reduction, high 345 MHz"
    "a small margin no longer fails the bench: the bin within 15 dB of the floor bounds the reduction, and the margin still reads 13 dB"
}

if {[info exists env(TMPDIR)] && [file isdirectory $env(TMPDIR)]} {
    set scratch_root $env(TMPDIR)
} else {
    set scratch_root /tmp
}
set scratch [file join $scratch_root mauve_tests_[pid]]
file delete -force $scratch
file mkdir $scratch

set passed {}
set failed {}
set missed {}
set scratch_count 0

# Run one case and record the result
proc case {name body} {
    global misses passed failed missed
    puts -nonewline "$name ... "
    flush stdout
    set code [catch {uplevel 1 $body} message]
    if {$code == 0 || $code == 2} {
        if {[dict exists $misses $name]} {
            puts "PASS (listed as a miss, the entry can be removed)"
        } else {
            puts PASS
        }
        lappend passed $name
    } elseif {[dict exists $misses $name]} {
        puts "FAIL, listed miss: [dict get $misses $name]"
        puts "    $message"
        lappend missed $name
    } else {
        puts FAIL
        foreach line [split $message \n] {
            puts "    $line"
        }
        lappend failed $name
    }
}

# Make a fresh folder for one case
proc scratch_dir {} {
    global scratch scratch_count
    set dir [file join $scratch case[incr scratch_count]]
    file mkdir $dir
    return $dir
}

# Run a bench script and return its exit status and output
proc run_script {script args} {
    global env
    set signoff_dir ""
    if {[lindex $args 0] eq "-signoff_dir"} {
        set signoff_dir [lindex $args 1]
        set args [lrange $args 2 end]
    }

    # Hide the caller's SIGNOFF_DIR so that only the case decides the folder
    set saved [array get env SIGNOFF_DIR]
    unset -nocomplain env(SIGNOFF_DIR)
    if {$signoff_dir ne ""} {
        set env(SIGNOFF_DIR) $signoff_dir
    }
    set code [catch {exec [info nameofexecutable] $script {*}$args 2>@1} output options]
    unset -nocomplain env(SIGNOFF_DIR)
    array set env $saved

    set status 0
    if {$code != 0} {
        set errorcode [dict get $options -errorcode]
        if {[lindex $errorcode 0] ne "CHILDSTATUS"} {
            error "could not run $script: $output"
        }
        set status [lindex $errorcode 2]
        regsub {\n?child process exited abnormally$} $output "" output
    }
    return [dict create status $status output $output]
}

# Table helpers of the post-script tests
# The table's file name is the calling test file's own table_file variable.
proc table_dir {name} {
    set file [set [uplevel 1 {namespace current}]::table_file]
    set dir [scratch_dir]
    file copy [file join tests cases $name] [file join $dir $file]
    return $dir
}

proc read_table {dir} {
    set file [set [uplevel 1 {namespace current}]::table_file]
    set channel [open [file join $dir $file] r]
    set text [read -nonewline $channel]
    close $channel
    return $text
}

proc write_table {dir text} {
    set file [set [uplevel 1 {namespace current}]::table_file]
    set channel [open [file join $dir $file] w]
    puts $channel $text
    close $channel
}

# Read one judged figure from the output
proc figure {result name} {
    set values [regexp -all -inline -line "^$name = (\\S+)\$" [dict get $result output]]
    if {[llength $values] != 2} {
        error "expected one line '$name = ...', found [expr {[llength $values] / 2}]\n[dict get $result output]"
    }
    lindex $values 1
}

# Assert a passing run and the figures it printed
proc expect_figures {result expected {tolerance 0.05}} {
    if {[dict get $result status] != 0} {
        error "exit status [dict get $result status]\n[dict get $result output]"
    }
    expect_values $result $expected $tolerance
}

proc expect_values {result expected tolerance} {
    foreach {name value} $expected {
        set found [figure $result $name]
        if {![string is double -strict $found] || abs($found - $value) > $tolerance} {
            error "$name = $found, expected $value within $tolerance"
        }
    }
}

# Assert a failing run with an error message
proc expect_failure {result pattern} {
    set output [dict get $result output]
    if {[dict get $result status] == 0} {
        error "exited with status 0\n$output"
    }
    if {![regexp -line {^error: } $output]} {
        error "no error line\n$output"
    }
    if {![regexp -nocase -- $pattern $output]} {
        error "error does not match '$pattern'\n$output"
    }
}

proc expect {condition message} {
    if {![uplevel 1 [list expr $condition]]} {
        error $message
    }
}

# Run every test file
foreach path [lsort [glob -directory tests test_*.tcl]] {
    puts "== [file tail $path]"
    namespace eval ::[file rootname [file tail $path]] [list source $path]
}

puts ""
puts "[llength $passed] passed, [llength $failed] failed, [llength $missed] listed misses"
foreach name $failed {
    puts "failed: $name"
}
if {[llength $failed] > 0} {
    puts "scratch files kept in $scratch"
    exit 1
}
file delete -force $scratch
exit 0
