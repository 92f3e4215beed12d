#!/usr/bin/env tclsh
package require Tcl 8.6

source [file join [file dirname [info script]] common.tcl]
set root [file normalize [file join [file dirname [info script]] ..]]
cd $root

set config signoff/lna.toml
set output doc/crossings.rst
set build build/crossings
set benches {ac noise sparam tone}
set jobs 2

# name process vdd temp res cap
set crossings {
    ff_hot_wcs_wcs  ff 1.08  85 wcs wcs
    ff_hot_bcs_bcs  ff 1.08  85 bcs bcs
    tt_hot_typ_typ  tt 1.08  85 typ typ
    ss_hot_wcs_wcs  ss 1.08  85 wcs wcs
    ss_hot_bcs_wcs  ss 1.08  85 bcs wcs
    ss_cold_wcs_bcs ss 1.32 -40 wcs bcs
    ff_cold_bcs_bcs ff 1.32 -40 bcs bcs
}

# hbt and dio follow the MOS process
array set hbt_corner {tt typ ss wcs ff bcs}
array set dio_corner {tt tt ss ss ff ff}

if {![info exists env(PDK_ROOT)]} {
    puts stderr "crossings: PDK_ROOT is not set"
    exit 2
}
set kit [file join $env(PDK_ROOT) ihp-sg13g2 libs.tech ngspice]
set models [file join $kit models]

# The kit's .spiceinit loads the OSDI models through $PDK, and the machine
# sets PDK to another kit, so every run gets it here.
set env(PDK) ihp-sg13g2

# TOML READER
# Covers what the signoff files use: tables, arrays of tables and values on
# one line. Returns a flat list of table name and key dict pairs.
proc toml_value {text} {
    set text [string trim $text]
    switch -- [string index $text 0] {
        \" {
            regexp {^"((?:[^"\\]|\\.)*)"} $text -> body
            return [subst -nocommands -novariables $body]
        }
        \[ {
            set items {}
            if {[string first \" $text] >= 0} {
                foreach {match body} [regexp -all -inline {"((?:[^"\\]|\\.)*)"} $text] {
                    lappend items [subst -nocommands -novariables $body]
                }
            } else {
                regexp {^\[([^\]#]*)\]} $text -> body
                foreach item [split $body ,] {
                    if {[string trim $item] ne ""} {lappend items [string trim $item]}
                }
            }
            return $items
        }
        default {
            regexp {^([^#]*)} $text -> bare
            return [string trim $bare]
        }
    }
}

proc read_toml {path} {
    set entries {}
    set table ""
    set body {}
    foreach line [split [slurp $path] \n] {
        set line [string trim $line]
        if {$line eq "" || [string index $line 0] eq "#"} continue
        if {[regexp {^\[\[\s*([^\]\s]+)\s*\]\]} $line -> next] || [regexp {^\[\s*([^\]\s]+)\s*\]} $line -> next]} {
            lappend entries $table $body
            set table $next
            set body {}
        } elseif {[regexp {^([A-Za-z0-9_.-]+)\s*=\s*(.*)$} $line -> key value]} {
            dict set body $key [toml_value $value]
        }
    }
    lappend entries $table $body
    foreach {table body} $entries {
        if {$table eq "" && [dict exists $body include]} {
            foreach included [dict get $body include] {
                lappend entries {*}[read_toml $included]
            }
        }
    }
    return $entries
}

proc tables {entries name} {
    set found {}
    foreach {table body} $entries {
        if {$table eq $name} {lappend found $body}
    }
    return $found
}

proc key {body name {default ""}} {
    if {[dict exists $body $name]} {return [dict get $body $name]}
    return $default
}

set entries [read_toml $config]

# BENCHES
foreach body [tables $entries bench] {
    set deck([key $body name]) [key $body deck]
    set post([key $body name]) [key $body post]
}
foreach bench $benches {
    if {![info exists deck($bench)]} {
        puts stderr "crossings: $config has no bench $bench"
        exit 2
    }
}

# COLUMNS
# A mismatch row repeats a corner row's figure, and a stretch row gates
# nothing, so neither gets a column.
set columns {}
foreach body [tables $entries spec] {
    if {[key $body stretch] eq "true" || [key $body samples] ne ""} continue
    lassign [split [key $body figure] .] bench figure
    if {$bench ni $benches} continue
    lappend columns [dict create row [key $body name] bench $bench figure $figure \
        min [key $body min] max [key $body max] unit [key $body unit] corners [key $body corners]]
}

# The design's own floor for every mirror and RF device, not a row
lappend columns [dict create row bias_margin bench tone figure margin_min_mv \
    min 50 max "" unit mV corners ""]

# CELL NETLISTS
set library [lindex [tables $entries library] 0]
foreach body [tables $entries cell] {
    set cell_entry([key $body name]) $body
}
set netlists {}
set core_note ""
foreach cell [key $library cells] {
    set body {}
    if {[info exists cell_entry($cell)]} {set body $cell_entry($cell)}
    set layout [key $body layout [key $library layout]]
    if {$layout ne ""} {
        set cell_config signoff/$cell.toml
        if {![file exists $cell_config]} {set cell_config $config}
        puts "signoff extract $cell_config $cell"
        if {[catch {exec signoff extract $cell_config $cell >@ stdout 2>@ stderr}]} {
            puts stderr "crossings: extraction of $cell failed"
            exit 1
        }
        set path build/extracted/$cell.spice
        if {$cell eq "lna_core"} {
            set core_note "The core is the extracted layout ($path), because $config gives lna_core a layout."
        }
    } else {
        set path [string map [list \{cell\} $cell] [key $body schematic [key $library schematic]]]
        if {$cell eq "lna_core"} {
            set core_note "The core is the schematic ($path), because $config gives lna_core no layout yet."
        }
    }
    if {![file exists $path]} {
        puts stderr "crossings: no netlist $path for $cell"
        exit 1
    }
    lappend netlists $path
}

# TREE STATE
set commit [exec git rev-parse --short HEAD]
set changed {}
foreach line [split [exec git status --porcelain --untracked-files=all] \n] {
    set path [string range $line 3 end]
    if {$path ne "" && $path ne $output} {lappend changed $path}
}

# DECKS
proc corner_header {name process vdd temp res cap} {
    global models hbt_corner dio_corner
    set hbt $hbt_corner($process)
    set dio $dio_corner($process)
    set libraries [list cornerMOSlv.lib mos_$process cornerMOShv.lib mos_$process \
        cornerRES.lib res_$res cornerCAP.lib cap_$cap cornerHBT.lib hbt_$hbt cornerDIO.lib dio_$dio]
    set lines [list "* crossing $name: $process, $vdd V, $temp C, res $res, cap $cap, hbt $hbt, dio $dio"]
    foreach {file section} $libraries {
        set path [file join $models $file]
        if {![regexp -nocase -line "^\\.lib\\s+$section\\s*\$" [slurp $path]]} {
            error "$path has no section $section"
        }
        lappend lines ".lib $path $section"
    }
    lappend lines ".include [file join $models sg13g2_bondpad.lib]" \
        ".option seed=1" ".temp $temp" ".param vdd=$vdd" ".include cells.spice"
    return [join $lines \n]
}

# A relative include is looked up beside the deck, then from the project's
# root, as ngspice does for the deck in its own place.
proc bench_body {path} {
    global root
    set lines [lrange [split [slurp $path] \n] 1 end]
    set body {}
    foreach line $lines {
        if {[regexp -nocase {^(\s*\.inc\w*\s+)"?([^"\s]+)"?(.*)$} $line -> command file rest]
                && [file pathtype $file] eq "relative"} {
            set beside [file join $root [file dirname $path] $file]
            if {[file exists $beside]} {
                set file $beside
            } else {
                set file [file join $root $file]
            }
            set line "$command$file$rest"
        }
        lappend body $line
    }
    return [join $body \n]
}

set cells_text ""
foreach path $netlists {
    append cells_text "* $path\n" [slurp $path] \n
}

set queue {}
foreach {name process vdd temp res cap} $crossings {
    set header [corner_header $name $process $vdd $temp $res $cap]
    foreach bench $benches {
        set dir [file join $build $name $bench]
        file delete -force $dir
        file mkdir $dir
        file copy [file join $kit .spiceinit] $dir
        spill [file join $dir cells.spice] $cells_text
        spill [file join $dir run.sp] "$header\n[bench_body $deck($bench)]\n"
        lappend queue [list $name $bench]
    }
}

# RUNS
# Each job is its deck and then its post script, so at most $jobs
# processes, ngspice or python, run at once.
set running 0

proc launch {dir log command next} {
    global root running
    set out [open [file join $dir $log] w]
    set ::env(SIGNOFF_DIR) [file join $root $dir]
    if {$log eq "run.log"} {cd $dir}
    set pipe [open |[concat $command [list 2>@1]] r]
    cd $root
    fconfigure $pipe -blocking 0 -translation binary
    fconfigure $out -translation binary
    fileevent $pipe readable [list collect $pipe $out $next]
    incr running
}

proc collect {pipe out next} {
    global running
    puts -nonewline $out [read $pipe]
    if {![eof $pipe]} return
    fconfigure $pipe -blocking 1
    set status 0
    if {[catch {close $pipe} message options]} {
        set code [dict get $options -errorcode]
        if {[lindex $code 0] eq "CHILDSTATUS"} {
            set status [lindex $code 2]
        } else {
            set status -1
            puts $out $message
        }
    }
    close $out
    incr running -1
    {*}$next $status
    start_next
}

proc start_next {} {
    global queue running jobs build done
    while {$running < $jobs && [llength $queue]} {
        lassign [lindex $queue 0] name bench
        set queue [lrange $queue 1 end]
        set dir [file join $build $name $bench]
        launch $dir run.log [list stdbuf -oL ngspice -b run.sp] [list deck_done $name $bench]
    }
    if {$running == 0 && ![llength $queue]} {set done 1}
}

# ngspice exits 0 after most of these, so the log is read for them.
set log_failures {
    {^\s*error}
    {failed!?\s*$}
    {timestep too small}
    {aborted}
    {transient op started}
    {no such vector}
}

proc deck_done {name bench status} {
    global build post log_failures failure
    set dir [file join $build $name $bench]
    if {$status != 0} {
        lappend failure($name,$bench) "ngspice exited with $status"
    }
    foreach line [split [slurp [file join $dir run.log]] \n] {
        foreach pattern $log_failures {
            if {[regexp -nocase $pattern $line]} {
                lappend failure($name,$bench) "ngspice: [string trim $line]"
                break
            }
        }
    }
    if {$post($bench) ne ""} {
        launch $dir post.log [list sh -c $post($bench)] [list post_done $name $bench]
    } else {
        puts "$name $bench: done"
    }
}

proc post_done {name bench status} {
    global failure post
    if {$status != 0} {
        lappend failure($name,$bench) "$post($bench) exited with $status"
    }
    puts "$name $bench: done"
}

puts "running [llength $queue] benches in $build, $jobs at a time"
after idle start_next
vwait done

# FIGURES
proc figures {dir} {
    set found {}
    foreach log {run.log post.log} {
        set path [file join $dir $log]
        if {![file exists $path]} continue
        foreach line [split [slurp $path] \n] {
            if {[regexp {^\s*(\w+)\s*=\s*(\S*)\s*$} $line -> name value]} {
                dict lappend found $name $value
            }
        }
    }
    return $found
}

proc misses {column value} {
    set min [dict get $column min]
    set max [dict get $column max]
    return [expr {($min ne "" && $value < $min) || ($max ne "" && $value > $max)}]
}

# Every printed value must be a finite number. The worst one is shown.
proc judge {column values} {
    set numbers {}
    foreach value $values {
        if {![string is double -strict $value] || $value != $value || abs($value) > 1e300} {
            return [list bad $value]
        }
        lappend numbers $value
    }
    if {![llength $numbers]} {return [list none ""]}
    set worst [lindex $numbers 0]
    foreach value $numbers {
        if {[dict get $column min] ne "" && $value < $worst} {set worst $value}
        if {[dict get $column max] ne "" && $value > $worst} {set worst $value}
    }
    return [list [expr {[misses $column $worst] ? "missed" : "met"}] $worst]
}

foreach {name process vdd temp res cap} $crossings {
    foreach bench $benches {
        set found($name,$bench) [figures [file join $build $name $bench]]
    }
    foreach column $columns {
        set bench [dict get $column bench]
        set figure [dict get $column figure]
        set values {}
        if {[dict exists $found($name,$bench) $figure]} {
            set values [dict get $found($name,$bench) $figure]
        }
        set verdict($name,$figure,$bench) [judge $column $values]
        switch -- [lindex $verdict($name,$figure,$bench) 0] {
            none {lappend failure($name,$bench) "no $figure printed"}
            bad {lappend failure($name,$bench) "$figure printed as '[lindex $verdict($name,$figure,$bench) 1]'"}
        }
    }
}

# TABLE
proc limit_text {column} {
    set unit [dict get $column unit]
    set text {}
    if {[dict get $column min] ne ""} {lappend text "min [dict get $column min] $unit"}
    if {[dict get $column max] ne ""} {lappend text "max [dict get $column max] $unit"}
    set text [string trim [join $text ", "]]
    if {[dict get $column corners] ne ""} {append text " ([join [dict get $column corners] ,] only)"}
    return $text
}

# Three digits, or more where three would print the limit itself
proc figure_text {column value} {
    set limits [concat [dict get $column min] [dict get $column max]]
    for {set digits 3} {$digits < 6} {incr digits} {
        set text [string trimright [format %#.*g $digits $value] .]
        set clear 1
        foreach limit $limits {
            if {$value != $limit && $text eq [format %#.*g $digits $limit]} {set clear 0}
        }
        if {$clear} break
    }
    return $text
}

set heading [list "crossing" "operating point"]
foreach column $columns {
    lappend heading "[dict get $column bench].[dict get $column figure]\n[limit_text $column]"
}
lappend heading status

set rows {}
set any_failure 0
foreach {name process vdd temp res cap} $crossings {
    set row [list $name "$process, $vdd V, $temp C\nres $res, cap $cap"]
    set failed {}
    set missed {}
    set noted {}
    foreach bench $benches {
        if {[info exists failure($name,$bench)]} {lappend failed $bench}
    }
    foreach column $columns {
        set bench [dict get $column bench]
        lassign $verdict($name,[dict get $column figure],$bench) state value
        if {$bench in $failed} {
            lappend row failed
            continue
        }
        set cell [figure_text $column $value]
        if {$state eq "missed" && [dict get $column corners] eq ""} {
            append cell " missed"
            lappend missed [dict get $column row]
        } elseif {$state eq "missed"} {
            append cell " over"
            lappend noted [dict get $column row]
        }
        lappend row $cell
    }
    set status {}
    if {[llength $failed]} {
        lappend status "failed [join $failed {, }]"
        set any_failure 1
    }
    if {[llength $missed]} {lappend status "missed [join $missed {, }]"}
    if {![llength $status]} {lappend status met}
    if {[llength $noted]} {lappend status "([join $noted {, }] over)"}
    lappend row [join $status \n]
    lappend rows $row
}

proc grid_table {heading rows} {
    set widths {}
    foreach cell $heading {lappend widths 0}
    foreach row [list $heading {*}$rows] {
        set index 0
        foreach cell $row {
            foreach line [split $cell \n] {
                if {[string length $line] > [lindex $widths $index]} {
                    lset widths $index [string length $line]
                }
            }
            incr index
        }
    }
    set rule +
    set double +
    foreach width $widths {
        append rule [string repeat - [expr {$width + 2}]] +
        append double [string repeat = [expr {$width + 2}]] +
    }
    set lines [list $rule]
    set first 1
    foreach row [list $heading {*}$rows] {
        set height 1
        foreach cell $row {
            set height [expr {max($height, [llength [split $cell \n]])}]
        }
        for {set line 0} {$line < $height} {incr line} {
            set text |
            foreach cell $row width $widths {
                append text " " [format %-*s $width [lindex [split $cell \n] $line]] " |"
            }
            lappend lines $text
        }
        lappend lines [expr {$first ? $double : $rule}]
        set first 0
    }
    return [join $lines \n]
}

set table [grid_table $heading $rows]

set failure_lines {}
foreach {name process vdd temp res cap} $crossings {
    foreach bench $benches {
        if {![info exists failure($name,$bench)]} continue
        set reasons {}
        foreach reason $failure($name,$bench) {
            if {$reason ni $reasons} {lappend reasons $reason}
        }
        foreach reason [lrange $reasons 0 2] {
            lappend failure_lines "- $name/$bench: ``$reason``"
        }
        if {[llength $reasons] > 3} {
            lappend failure_lines "- $name/$bench: [expr {[llength $reasons] - 3}] more in its logs"
        }
    }
}

# DOCUMENT
set limited_note ""
foreach column $columns {
    if {[dict get $column corners] eq ""} continue
    append limited_note "The [dict get $column row] row is judged at [join [dict get $column corners] {, }] only, so a value past its limit is marked over and does not count as a miss.\n"
}

set tree "commit $commit"
if {[llength $changed]} {
    append tree ", with uncommitted changes in [join $changed {, }]"
} else {
    append tree ", with no uncommitted changes"
}

set text "LNA at the corner crossings
===========================

This page is generated by ``make crossings`` (scripts/crossings.tcl) and is overwritten by every run.
It comes from the runs in $build/CROSSING/BENCH/ on the working tree at $tree.
The cells are [join $netlists {, }].
$core_note

Each crossing runs the ac, noise, sparam and tone benches once with seed 1, with the hbt and dio corners following the MOS process.
A figure is judged against its row in the specification's limits, and the worst printed value is shown.
The last figure column is the design's own floor, at least 50 mV of vds over vdsat on every mirror and RF device, from the tone bench at 800 ns, before its tone starts.
A bench that failed (an ngspice error, a failed measure, a missing figure or a post script that exited non-zero) is marked failed.
$limited_note
$table
"
if {[llength $failure_lines]} {
    append text "\nFailures\n--------\n\n[join $failure_lines \n]\n"
}
spill $output $text

puts ""
puts $table
if {[llength $failure_lines]} {
    puts ""
    puts [join $failure_lines \n]
}
puts "\nwritten to $output"
exit $any_failure
