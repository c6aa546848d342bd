# Mauve datasheet marker helper

# Replace the text between two marker comments of a document with the given lines
# The caller sources benches/measure.tcl, for read_text_file and fail.
proc replace_between_markers {path begin end lines} {
    set text [read_text_file $path]
    set first [string first $begin $text]
    set last [string first $end $text]
    if {$first < 0 || $last < $first} {
        fail "$path has no markers '$begin' and '$end'"
    }
    set text "[string range $text 0 [expr {$first + [string length $begin] - 1}]]\n\n[join $lines \n]\n\n[string range $text $last end]"
    set channel [open $path w]
    puts -nonewline $channel $text
    close $channel
}
