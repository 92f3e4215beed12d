package require Tcl 8.6

# FILES
proc slurp {path} {
    set channel [open $path]
    set text [read $channel]
    close $channel
    return $text
}

proc spill {path text} {
    set channel [open $path w]
    puts -nonewline $channel $text
    close $channel
}

# PRINTED FIGURES
# A figure is the last value printed under its name, and it must be a
# finite number.
proc printed_figure {text name} {
    set value ""
    set found 0
    foreach line [split $text \n] {
        if {[regexp "^\\s*$name\\s*=\\s*(\\S*)\\s*\$" $line -> value]} {set found 1}
    }
    if {!$found} {error "no $name printed"}
    if {![string is double -strict $value] || $value != $value || abs($value) > 1e300} {
        error "$name printed as '$value'"
    }
    return $value
}

# RESTRUCTUREDTEXT SIMPLE TABLE
proc simple_table {heading rows} {
    set widths {}
    foreach cell $heading {lappend widths [string length $cell]}
    foreach row $rows {
        set index 0
        foreach cell $row {
            if {[string length $cell] > [lindex $widths $index]} {
                lset widths $index [string length $cell]
            }
            incr index
        }
    }
    set rule {}
    foreach width $widths {lappend rule [string repeat = $width]}
    set rule [join $rule "  "]
    set lines [list $rule]
    foreach row [list $heading {*}$rows] {
        set text {}
        foreach cell $row width $widths {lappend text [format %-*s $width $cell]}
        lappend lines [string trimright [join $text "  "]]
        if {$row eq $heading} {lappend lines $rule}
    }
    lappend lines $rule
    return [join $lines \n]
}
