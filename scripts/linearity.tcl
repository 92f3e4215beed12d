#!/usr/bin/env tclsh
package require Tcl 8.6

source [file join [file dirname [info script]] common.tcl]
set root [file normalize [file join [file dirname [info script]] ..]]
cd $root

set config signoff/lna.toml
set bench model
set python python3
if {[info exists env(PYTHON)]} {set python $env(PYTHON)}

proc fail {message} {
    puts stderr "linearity: $message"
    exit 1
}

# MODE
set usage "usage: tclsh scripts/linearity.tcl linearity|sweeps \[CORNER ...\]"
set mode [lindex $argv 0]
switch -- $mode {
    linearity {
        set build build/linearity
        set output doc/linearity.rst
        set outputs [list $output]
        set setting MODEL_TWO_TONE=every
        set required {iip3_dbm transistor_iip3_dbm transistor_im3_slope p1db_dbm
                      gain_error_db gain_model_db gain_transistor_db}
    }
    sweeps {
        set build build/sweeps
        set output doc/model_sweeps.rst
        set plot doc/model_sweeps.png
        set outputs [list $output $plot]
        set setting MODEL_SWEEP=band
        set required {iip3_dbm iip3_band_min_dbm p1db_dbm}
    }
    default {
        puts stderr $usage
        exit 2
    }
}
set runs $build/signoff

# The other mode's variable is cleared as well, because an inherited one
# would add the two-tone or the band sweep to every run.
unset -nocomplain env(MODEL_TWO_TONE) env(MODEL_SWEEP)
lassign [split $setting =] variable value
set env($variable) $value

# CORNERS
# Those of the configuration and the limits it includes, in their order
proc corner_names {config} {
    set files [list $config]
    if {[regexp -line {^\s*include\s*=\s*(.*)$} [slurp $config] -> included]} {
        foreach {match path} [regexp -all -inline {"([^"]+)"} $included] {lappend files $path}
    }
    set names {}
    foreach path $files {
        if {![file exists $path]} {fail "$config includes $path, which is missing"}
        set inside 0
        foreach line [split [slurp $path] \n] {
            if {[regexp {^\s*\[\[?\s*([^\]\s]+)} $line -> table]} {
                set inside [expr {$table eq "corner"}]
            } elseif {$inside && [regexp {^\s*name\s*=\s*"([^"]+)"} $line -> name]} {
                if {$name in $names} {fail "corner $name is defined twice"}
                lappend names $name
            }
        }
    }
    if {![llength $names]} {fail "$config and its includes define no corner"}
    return $names
}

set all_corners [corner_names $config]
set corners [lrange $argv 1 end]
if {![llength $corners]} {set corners $all_corners}
foreach corner $corners {
    if {$corner ni $all_corners} {fail "$corner is not a corner of $config ($all_corners)"}
}
set not_run {}
foreach corner $all_corners {
    if {$corner ni $corners} {lappend not_run $corner}
}

# TREE STATE
if {[catch {exec git rev-parse --short HEAD} commit]} {fail "git rev-parse: $commit"}
if {[catch {exec git status --porcelain --untracked-files=all} status]} {fail "git status: $status"}
set changed {}
foreach line [split $status \n] {
    set path [string range $line 3 end]
    if {$path ne "" && $path ni $outputs} {lappend changed $path}
}
set tree "commit $commit"
if {[llength $changed]} {
    append tree ", with uncommitted changes in [join $changed {, }]"
} else {
    append tree ", with no uncommitted changes"
}
set short_tree "commit $commit"
if {[llength $changed]} {append short_tree " with uncommitted changes"}

# FIGURES AND TABLES
proc read_csv {path heading} {
    if {![file exists $path]} {error "no [file tail $path] in the run folder"}
    set lines [split [string trim [slurp $path]] \n]
    if {[lindex $lines 0] ne $heading} {error "[file tail $path] starts with '[lindex $lines 0]', not '$heading'"}
    set rows {}
    set number 1
    foreach line [lrange $lines 1 end] {
        incr number
        set row [split $line ,]
        if {[llength $row] != [llength [split $heading ,]]} {error "[file tail $path]:$number has [llength $row] fields"}
        foreach cell $row {
            if {![string is double -strict $cell] || $cell != $cell || abs($cell) > 1e300} {
                error "[file tail $path]:$number: '$cell' is not a number"
            }
        }
        lappend rows $row
    }
    return $rows
}

proc ghz {value} {
    return [format %.1f $value]
}

# BAND POINTS
# The tone pairs and compression frequencies that measure/model.py sweeps
set spec_pair {7.4 7.8}
set band_pairs [list $spec_pair]
for {set step 0} {$step < 15} {incr step} {
    lappend band_pairs [list [ghz [expr {3.1 + 0.5 * $step}]] [ghz [expr {3.5 + 0.5 * $step}]]]
}
lappend band_pairs {10.2 10.6}
set band_pairs [lsort -real -index 0 $band_pairs]
set compression_frequencies {6.5}
for {set step 0} {$step < 16} {incr step} {
    lappend compression_frequencies [ghz [expr {3.1 + 0.5 * $step}]]
}
set compression_frequencies [lsort -real $compression_frequencies]

# Reads one column of a model CSV by its point, a tone pair or a frequency,
# and checks that every expected point is there exactly once.
proc read_points {path heading points key column} {
    set name [file tail $path]
    set found {}
    set values {}
    foreach row [read_csv $path $heading] {
        set point [lmap index $key {ghz [lindex $row $index]}]
        if {$point in $found} {error "$name holds [join $point { and }] GHz twice"}
        lappend found $point
        dict set values $point [lindex $row $column]
    }
    foreach point $points {
        if {$point ni $found} {error "$name has no point at [join $point { and }] GHz"}
    }
    if {[llength $found] != [llength $points]} {
        error "$name holds [llength $found] points, not [llength $points]"
    }
    return $values
}

# Reads one corner's copied run into result(CORNER,...), or raises an error
# that names what is missing.
proc read_run {corner dir} {
    global mode required result band_pairs compression_frequencies spec_pair
    set log [file join $dir command.log]
    if {![file exists $log]} {error "no command.log in the run folder"}
    set text [slurp $log]
    foreach name $required {
        set result($corner,$name) [printed_figure $text $name]
    }
    if {$mode ne "sweeps"} return

    set values [read_points [file join $dir model_band.csv] f1_ghz,f2_ghz,iip3_dbm,iip3_lower_dbm,iip3_upper_dbm \
        $band_pairs {0 1} 2]
    dict for {pair value} $values {set result($corner,iip3,$pair) $value}
    set values [read_points [file join $dir model_compression.csv] frequency_ghz,p1db_dbm \
        $compression_frequencies {0} 1]
    dict for {frequency value} $values {set result($corner,p1db,$frequency) $value}

    # The tables are rounded to 0.1 mdB, so the printed figures must agree
    # with them to 1 mdB or the files are not from this run.
    set lowest [tcl::mathfunc::min {*}[lmap pair $band_pairs {set result($corner,iip3,$pair)}]]
    foreach {name table} [list iip3_dbm $result($corner,iip3,$spec_pair) \
            iip3_band_min_dbm $lowest p1db_dbm $result($corner,p1db,6.5)] {
        if {abs($result($corner,$name) - $table) > 1e-3} {
            error "$name is $result($corner,$name) in command.log and $table in the tables"
        }
    }
}

# RUNS
# One signoff sim at a time. Each empties its --out folder first, so the
# figures and logs are copied out before the next corner.
set failed {}
set started [clock seconds]
foreach corner $corners {
    set dir [file join $build $corner]
    file delete -force $dir
    file mkdir $dir
    set command [list signoff sim $config $bench --corner $corner --out $runs]
    puts "$corner: $setting $command"
    set corner_start [clock seconds]
    set status [catch {exec {*}$command 2>@1} report options]
    set seconds($corner) [expr {[clock seconds] - $corner_start}]
    regsub {\n?child process exited abnormally$} $report {} report
    spill [file join $dir signoff.log] "$report\n"
    puts $report

    set run [file join $runs spec $bench $corner]
    foreach path [glob -nocomplain -directory $run *.log *.cmd *.csv *.spice *.sp] {
        file copy -force $path $dir
    }

    if {$status} {
        set code [dict get $options -errorcode]
        set reason $report
        if {[lindex $code 0] eq "CHILDSTATUS"} {
            # signoff names the command's failure on the bench's own line
            regexp -line "^$bench $corner: (.*)\$" $report -> reason
            set reason "signoff sim exited with [lindex $code 2]: $reason"
        }
        set failure($corner) $reason
    } elseif {[regexp {Schematic of [^;\n]*\m(lna_core|lna_buffer)\M} $report -> cell]} {
        set failure($corner) "signoff sim ran the schematic of $cell, not the extracted layout"
    } elseif {[catch {read_run $corner $dir} message]} {
        set failure($corner) $message
    }
    if {[info exists failure($corner)]} {
        lappend failed $corner
        puts stderr "$corner: failed after $seconds($corner) s: $failure($corner)"
    } else {
        puts "$corner: done in $seconds($corner) s"
    }
}
set elapsed [expr {[clock seconds] - $started}]
set passed {}
foreach corner $corners {
    if {$corner ni $failed} {lappend passed $corner}
}

proc duration {seconds} {
    if {$seconds < 120} {return "$seconds s"}
    return "[format %.0f [expr {$seconds / 60.0}]] minutes"
}

proc failure_section {} {
    global failed failure
    if {![llength $failed]} {return ""}
    set lines [list "Failures" "--------" ""]
    foreach corner $failed {
        lappend lines "- $corner: ``[string map [list \n { }] $failure($corner)]``"
    }
    return "\n[join $lines \n]\n"
}

proc run_note {} {
    global not_run failed
    set notes {}
    if {[llength $not_run]} {
        lappend notes "The corners [join $not_run {, }] were not run this time."
    }
    if {[llength $failed]} {
        lappend notes "The run failed at [join $failed {, }], and the reason is listed under Failures."
    }
    if {![llength $notes]} {return ""}
    return " [join $notes { }]"
}

set header ".. Generated by make $mode (scripts/linearity.tcl) from $tree.
   Edits are lost on the next run.
"

# LINEARITY DOCUMENT
if {$mode eq "linearity"} {
    set heading [list corner "transistor IIP3 (dBm)" "IM3 slope (dB/dB)" "model IIP3 (dBm)" \
        "model - transistor (dB)" "model P1dB at 6.5 GHz (dBm)" "model gain error at 6.5 GHz (dB)"]
    set rows {}
    foreach corner $corners {
        if {$corner in $failed} {
            lappend rows [list $corner failed failed failed failed failed failed]
            continue
        }
        set transistor $result($corner,transistor_iip3_dbm)
        set model $result($corner,iip3_dbm)
        set result($corner,difference) [expr {$model - $transistor}]
        lappend rows [list $corner [format %.2f $transistor] [format %.2f $result($corner,transistor_im3_slope)] \
            [format %.2f $model] [format %+.2f $result($corner,difference)] \
            [format %.2f $result($corner,p1db_dbm)] [format %.2f $result($corner,gain_error_db)]]
    }
    set table [simple_table $heading $rows]

    set summary ""
    if {[llength $passed]} {
        set lowest [lindex $passed 0]
        set widest [lindex $passed 0]
        foreach corner $passed {
            if {$result($corner,iip3_dbm) < $result($lowest,iip3_dbm)} {set lowest $corner}
            if {abs($result($corner,difference)) > abs($result($widest,difference))} {set widest $corner}
        }
        set margin [expr {$result($lowest,iip3_dbm) + 10}]
        set side [expr {$margin >= 0 ? "above" : "below"}]
        set summary [format "The model's IIP3 is lowest at %s (%.2f dBm), %.2f dB %s the row's limit of -10 dBm.\nThe model and the transistors differ most at %s, by %+.2f dB." \
            $lowest $result($lowest,iip3_dbm) [expr {abs($margin)}] $side $widest $result($widest,difference)]
    }

    set text "${header}
Linearity at the corners
========================

At every corner the model bench of $config was run with the core and the buffer extracted from their layouts (``MODEL_TWO_TONE=every signoff sim $config model --corner CORNER``).
The Verilog-A model is fitted from that corner's own simulations of the extracted core, the extracted buffer and the whole LNA, and then driven with two tones at 7.4 and 7.8 GHz at -40 and -35 dBm per tone.
The transistor figure is a transient of the whole circuit (benches/two_tone.sp, with its bias, supply and mixer load) at the same tones, at -30 and -25 dBm per tone, and the IM3 slope is read between those two levels.
Each IIP3 is the lower of the two intercepts, the one at 7.0 GHz or the one at 8.2 GHz.
The specification's IIP3 row (at least -10 dBm) is judged on the model, and the bench fails at any corner where the model reads more than 1 dB above the transistors.
P1dB is the available input power of a single 6.5 GHz tone at which the model's gain has fallen 1 dB, and the gain error is the model's gain at 6.5 GHz against the transistors' at the same corner.

$table

$summary
The runs took [duration $elapsed] in all, and their logs are copied to $build/CORNER/.[run_note]
[failure_section]"
    spill $output $text
    puts "\n$table\n\nwritten to $output"
}

# SWEEPS DOCUMENT
# The plot reads the corners that ran, one column each.
if {$mode eq "sweeps"} {
    set iip3_table [file join $build iip3.csv]
    set p1db_table [file join $build p1db.csv]
    set lines [list [join [concat f1_ghz f2_ghz $passed] ,]]
    foreach pair $band_pairs {
        set row [concat {*}$pair]
        foreach corner $passed {lappend row $result($corner,iip3,$pair)}
        lappend lines [join $row ,]
    }
    spill $iip3_table "[join $lines \n]\n"
    set lines [list [join [concat frequency_ghz $passed] ,]]
    foreach frequency $compression_frequencies {
        set row [list $frequency]
        foreach corner $passed {lappend row $result($corner,p1db,$frequency)}
        lappend lines [join $row ,]
    }
    spill $p1db_table "[join $lines \n]\n"

    # LOWEST POINTS
    set rows {}
    foreach corner $corners {
        if {$corner in $failed} {
            lappend rows [list $corner failed failed failed failed]
            continue
        }
        set low_pair [lindex $band_pairs 0]
        foreach pair $band_pairs {
            if {$result($corner,iip3,$pair) < $result($corner,iip3,$low_pair)} {set low_pair $pair}
        }
        set low_frequency [lindex $compression_frequencies 0]
        foreach frequency $compression_frequencies {
            if {$result($corner,p1db,$frequency) < $result($corner,p1db,$low_frequency)} {set low_frequency $frequency}
        }
        lappend rows [list $corner [format %.2f $result($corner,iip3,$low_pair)] [join $low_pair /] \
            [format %.2f $result($corner,p1db,$low_frequency)] $low_frequency]
    }
    set lowest_table [simple_table [list corner "lowest IIP3 (dBm)" "tones (GHz)" "lowest P1dB (dBm)" "at (GHz)"] $rows]

    proc corner_cell {corner key} {
        global failed result
        if {$corner in $failed} {return failed}
        return [format %.2f $result($corner,$key)]
    }
    set rows {}
    foreach pair $band_pairs {
        set label [join $pair /]
        if {$pair eq $spec_pair} {append label " (row)"}
        set row [list $label]
        foreach corner $corners {lappend row [corner_cell $corner iip3,$pair]}
        lappend rows $row
    }
    set iip3_text [simple_table [concat [list "tones (GHz)"] $corners] $rows]
    set rows {}
    foreach frequency $compression_frequencies {
        set row [list $frequency]
        foreach corner $corners {lappend row [corner_cell $corner p1db,$frequency]}
        lappend rows $row
    }
    set p1db_text [simple_table [concat [list "frequency (GHz)"] $corners] $rows]

    set below {}
    foreach corner $passed {
        foreach pair $band_pairs {
            if {$result($corner,iip3,$pair) < -8} {
                lappend below $corner
                break
            }
        }
    }
    if {[llength $below]} {
        set stretch_note "The stretch row (at least -8 dBm at every tone pair) is missed at [join $below {, }]."
    } elseif {[llength $passed]} {
        set stretch_note "The stretch row (at least -8 dBm at every tone pair) is met at every corner that ran."
    } else {
        set stretch_note ""
    }

    set text "${header}
Model linearity across the band
===============================

At every corner the model bench of $config was run with the band sweep on and the core and the buffer extracted from their layouts (``MODEL_SWEEP=band signoff sim $config model --corner CORNER``).
The Verilog-A model is fitted from that corner's own simulations of the extracted core, the extracted buffer and the whole LNA, so every figure on this page is the model's and none is a transistor run.
The transistor two-tone at 7.4 and 7.8 GHz, which the bench also runs at tt, is compared with the model in linearity.rst.

- IIP3 comes from two tones 0.4 GHz apart at -40 and -35 dBm per tone, and is the lower of the two intercepts. The pair at 7.4 and 7.8 GHz is the one that the specification's row (at least -10 dBm) judges. The stretch row asks for at least -8 dBm at every pair.
- P1dB is the available input power of a single tone, stepped from -30 to +5 dBm in 1 dB steps, at which the gain has fallen 1 dB below its value at -30 dBm.

$lowest_table

$stretch_note
The runs took [duration $elapsed] in all, and their logs are copied to $build/CORNER/.[run_note]

IIP3 per tone pair (dBm)
------------------------

$iip3_text

Input P1dB (dBm)
----------------

$p1db_text

.. image:: model_sweeps.png

The plot is generated by ``make sweeps`` (doc/plot_model_sweeps.py) from $iip3_table and $p1db_table.
Each IIP3 is drawn at the centre of its tone pair, and the dashed lines are the specification's IIP3 limit at 7.4 and 7.8 GHz and the stretch row's across the band.
[failure_section]"
    spill $output $text
    puts "\n$lowest_table\n\nwritten to $output"

    if {[llength $passed]} {
        if {[catch {exec $python doc/plot_model_sweeps.py --run "make sweeps, $short_tree" 2>@1} message]} {
            fail "doc/plot_model_sweeps.py: $message"
        }
        puts "plotted to $plot"
    } else {
        puts stderr "linearity: no corner ran, so $plot was not redrawn"
    }
}

if {[llength $failed]} {
    fail "the run failed at [join $failed {, }]; see $output"
}
