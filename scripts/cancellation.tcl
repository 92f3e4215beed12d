#!/usr/bin/env tclsh
package require Tcl 8.6

source [file join [file dirname [info script]] common.tcl]
set root [file normalize [file join [file dirname [info script]] ..]]
cd $root

set config signoff/lna.toml
set output doc/cancellation.rst
set plot doc/cancellation.png
set build build/cancellation
set templates $build/templates
set points_table $build/points.csv

# R1 of lna_passive, scaled in length at constant width
set nominal_length 2.8e-6
set nominal_width 4e-6
set scales {0.5 0.625 0.75 0.875 1.0 1.25 1.5 1.75 2.0}

set spot_ghz 6.5
set source_resistance 50
set python python3
if {[info exists env(PYTHON)]} {set python $env(PYTHON)}

proc fail {message} {
    puts stderr "cancellation: $message"
    exit 1
}

if {![info exists env(PDK_ROOT)]} {fail "PDK_ROOT is not set"}
set spiceinit [file join $env(PDK_ROOT) ihp-sg13g2 libs.tech ngspice .spiceinit]
if {![file exists $spiceinit]} {fail "no $spiceinit"}

# The kit's .spiceinit loads the OSDI models through $PDK, and the machine
# sets PDK to another kit, so every run gets it here.
set env(PDK) ihp-sg13g2

# TEMPLATES
# signoff sim writes the decks with the models, corner and cells inlined.
# The schematic core is used, so that the devices' gm can be probed.
file delete -force $templates
set command [list signoff sim $config noise ac --corner tt --schematic --samples 0 -j 2 --out $templates]
puts $command
if {[catch {exec {*}$command 2>@1} report]} {
    puts $report
    fail "signoff sim failed"
}
puts $report
if {![regexp {Schematic of [^;\n]*\mlna_core\M} $report]} {
    fail "signoff sim did not report the schematic core"
}

foreach bench {noise ac} {
    set dir [file join $templates spec $bench tt]
    foreach name {run.sp cells.spice} {
        if {![file exists [file join $dir $name]]} {fail "signoff sim wrote no $dir/$name"}
    }
    set deck($bench) [slurp [file join $dir run.sp]]
    set cells($bench) [slurp [file join $dir cells.spice]]
}

# R1 LENGTH
# lna_core has a resistor named R1 of its own, so only the one inside
# lna_passive is changed, and it must be found exactly once.
proc retune {text length} {
    global nominal_length nominal_width
    set lines {}
    set inside 0
    set found 0
    foreach line [split $text \n] {
        if {[regexp -nocase {^\s*\.subckt\s+(\S+)} $line -> name]} {
            set inside [expr {$name eq "lna_passive"}]
        } elseif {[regexp -nocase {^\s*\.ends\M} $line]} {
            set inside 0
        } elseif {$inside && [regexp -nocase {^XR1\s} $line]} {
            if {![regexp {\sw=(\S+)} $line -> width] || ![regexp {\sl=(\S+)} $line -> old]} {
                error "R1 of lna_passive has no w or l: $line"
            }
            if {![string is double -strict $width] || ![string is double -strict $old]
                    || $width != $nominal_width || $old != $nominal_length} {
                error "R1 of lna_passive is not w=$nominal_width l=$nominal_length: $line"
            }
            regsub {\sl=\S+} $line " l=$length" line
            incr found
        }
        lappend lines $line
    }
    if {$found != 1} {error "R1 found $found times in lna_passive"}
    return [join $lines \n]
}

# PROBE DECK
# The ac deck's circuit with its own control block: the operating point of
# M1, M2, M3 and R1, then the coupling dividers at the spot frequency.
set probe_control {.control
set num_threads=1
op
let gm2 = @n.xlna.xcore.xm2.nsg13_lv_nmos[gm]
let gm3 = @n.xlna.xcore.xm3.nsg13_lv_nmos[gm]
let id1 = @n.xlna.xcore.xm1.nsg13_lv_nmos[ids]
let r1 = (v(vdd) - v(xlna.xpassive.peak))/id1
let vdcg = v(xlna.dcg)
echo "gm2 = $&gm2"
echo "gm3 = $&gm3"
echo "id1 = $&id1"
echo "r1 = $&r1"
echo "vdcg = $&vdcg"
ac lin 191 1g 20g
let d2 = mag(v(xlna.g2)/v(xlna.src))
let d3 = mag(v(xlna.g3)/v(xlna.dcg))
meas ac d2_spot find d2 at=@SPOT@
meas ac d3_spot find d3 at=@SPOT@
echo "d2 = $&d2_spot"
echo "d3 = $&d3_spot"
.endc
.end
}
set probe_control [string map [list @SPOT@ ${spot_ghz}e9] $probe_control]

proc probe_deck {text} {
    global probe_control
    set lines {}
    set inside 0
    foreach line [split $text \n] {
        if {[regexp -nocase {^\s*\.control\M} $line]} {
            set inside 1
        } elseif {[regexp -nocase {^\s*\.endc\M} $line]} {
            set inside 0
        } elseif {!$inside && ![regexp -nocase {^\s*\.end\s*$} $line]} {
            lappend lines $line
        }
    }
    return "[join $lines \n]\n$probe_control"
}

# POINT FOLDERS
set points {}
foreach scale $scales {
    set point scale_[format %.3f $scale]
    set length [format %.4g [expr {$scale * $nominal_length * 1e6}]]e-6
    set dir [file join $build $point]
    file delete -force $dir
    foreach bench {noise ac} {
        file mkdir [file join $dir $bench]
        file copy $spiceinit [file join $dir $bench]
        spill [file join $dir $bench run.sp] $deck($bench)
        if {[catch {retune $cells($bench) $length} text]} {fail "$bench cells: $text"}
        spill [file join $dir $bench cells.spice] $text
    }
    spill [file join $dir ac probe.sp] [probe_deck $deck(ac)]
    lappend points [list $point $scale $length]
}

# RUNS
# One ngspice at a time. ngspice exits 0 after most failures, so every log
# is also read for them.
set log_failures {
    {^\s*error}
    {failed!?\s*$}
    {timestep too small}
    {aborted}
    {transient op started}
    {no such (vector|variable|device)}
    {not available}
}

proc simulate {dir deck log} {
    global log_failures
    set here [pwd]
    cd $dir
    set status [catch {exec ngspice -b $deck >& $log} message options]
    cd $here
    if {$status} {
        set code [dict get $options -errorcode]
        if {[lindex $code 0] eq "CHILDSTATUS"} {
            fail "ngspice exited with [lindex $code 2] in $dir/$deck, see $dir/$log"
        }
        fail "ngspice in $dir: $message"
    }
    set text [slurp [file join $dir $log]]
    foreach line [split $text \n] {
        foreach pattern $log_failures {
            if {[regexp -nocase $pattern $line]} {
                fail "$dir/$log: [string trim $line]"
            }
        }
    }
    return $text
}

proc post {args} {
    global python
    if {[catch {exec $python {*}$args 2>@1} text]} {
        fail "$python $args: $text"
    }
    return $text
}

proc figure {text name where} {
    if {[catch {printed_figure $text $name} value]} {fail "$where: $value"}
    return $value
}

set started [clock seconds]
foreach entry $points {
    lassign $entry point scale length
    set dir [file join $build $point]
    puts "$point: R1 l=$length"

    set noise_log [simulate [file join $dir noise] run.sp run.log]
    set ac_log [simulate [file join $dir ac] run.sp run.log]
    set probe_log [simulate [file join $dir ac] probe.sp probe.log]
    set table [file join $dir noise noise.dat]
    set band [post measure/nf.py $table]
    set spot [post measure/nf_at.py $table $spot_ghz]
    spill [file join $dir noise post.log] "$band\n$spot\n"

    set result [dict create point $point scale $scale length $length]
    foreach name {gm2 gm3 id1 r1 vdcg d2 d3} {
        dict set result $name [figure $probe_log $name $dir/ac/probe.log]
    }
    dict set result gain_min_db [figure $ac_log gain_min_db $dir/ac/run.log]
    dict set result nf_max_db [figure $band nf_max_db "measure/nf.py $table"]
    dict set result nf_max_freq_ghz [figure $band nf_max_freq_ghz "measure/nf.py $table"]
    dict set result nf_spot_db [figure $spot nf_at_db "measure/nf_at.py $table"]
    foreach name {gm2 gm3 r1 d2 d3} {set $name [dict get $result $name]}
    if {$gm3 <= 0 || $d3 <= 0 || $r1 <= 0} {fail "$point: gm3, D3 or R1 is not positive"}
    dict set result cr [expr {$gm2 * $d2 * $source_resistance / ($gm3 * $d3 * $r1)}]
    set results($point) $result
}
set elapsed [expr {[clock seconds] - $started}]

# NOMINAL AGAINST SIGNOFF
# The 1.0 point runs the same circuit as the templates, so it must repeat
# what signoff sim printed, or the copies are not the decks signoff ran.
set nominal scale_1.000
if {![info exists results($nominal)]} {fail "no nominal point in the sweep"}
set signoff_nf [figure [slurp [file join $templates spec noise tt post.log]] nf_max_db "signoff sim noise"]
set signoff_gain [figure [slurp [file join $templates spec ac tt run.log]] gain_min_db "signoff sim ac"]
set nominal_nf [dict get $results($nominal) nf_max_db]
set nominal_gain [dict get $results($nominal) gain_min_db]
if {abs($nominal_nf - $signoff_nf) > 0.005 || abs($nominal_gain - $signoff_gain) > 0.005} {
    fail "the nominal point reads $nominal_nf dB and $nominal_gain dB where signoff sim read $signoff_nf dB and $signoff_gain dB"
}

# PLOT DATA
set columns {scale length r1 id1 vdcg gm2 gm3 d2 d3 cr nf_spot_db nf_max_db nf_max_freq_ghz gain_min_db}
set csv [list [join $columns ,]]
foreach entry $points {
    set point [lindex $entry 0]
    set row {}
    foreach column $columns {lappend row [dict get $results($point) $column]}
    lappend csv [join $row ,]
}
spill $points_table "[join $csv \n]\n"

# TABLE
set heading [list "R1 scale" "l (um)" "R1 (ohm)" "M1 (mA)" "dcg (V)" "gm2 (mS)" "gm3 (mS)" \
    "D2" "D3" "CR" "NF ${spot_ghz} GHz (dB)" "NF highest (dB)" "at (GHz)" "gain lowest (dB)"]
set rows {}
foreach entry $points {
    set point [lindex $entry 0]
    dict with results($point) {
        set label [format %.3f $scale]
        if {$point eq $nominal} {append label " (nominal)"}
        lappend rows [list $label [format %.3g [expr {$length * 1e6}]] [format %.1f $r1] \
            [format %.3f [expr {$id1 * 1e3}]] [format %.3f $vdcg] [format %.2f [expr {$gm2 * 1e3}]] \
            [format %.2f [expr {$gm3 * 1e3}]] [format %.3f $d2] [format %.3f $d3] [format %.3f $cr] \
            [format %.2f $nf_spot_db] [format %.2f $nf_max_db] [format %.1f $nf_max_freq_ghz] \
            [format %.2f $gain_min_db]]
    }
}
set table [simple_table $heading $rows]

# LOWEST NOISE FIGURES
proc lowest {figure} {
    global points results
    set best ""
    foreach entry $points {
        set point [lindex $entry 0]
        if {$best eq "" || [dict get $results($point) $figure] < [dict get $results($best) $figure]} {
            set best $point
        }
    }
    return $best
}

# The curves are flat near their lowest point, so every point within
# 0.01 dB of it is named as well.
proc where {figure} {
    global results points
    set best [lowest $figure]
    set value [dict get $results($best) $figure]
    set text [format "CR %.3f (R1 scale %.3f, %.3f dB)" [dict get $results($best) cr] \
        [dict get $results($best) scale] $value]
    if {$best eq [lindex $points 0 0] || $best eq [lindex $points end 0]} {
        append text ", an end of the sweep"
    }
    set close {}
    foreach entry $points {
        set point [lindex $entry 0]
        if {$point ne $best && [dict get $results($point) $figure] - $value < 0.01} {
            lappend close [format "CR %.3f (%.3f dB)" [dict get $results($point) cr] \
                [dict get $results($point) $figure]]
        }
    }
    if {[llength $close]} {append text ", with [join $close {, }] within 0.01 dB of it"}
    return $text
}

# TREE STATE
set commit [exec git rev-parse --short HEAD]
set changed {}
foreach line [split [exec git status --porcelain --untracked-files=all] \n] {
    set path [string range $line 3 end]
    if {$path ne "" && $path ni [list $output $plot]} {lappend changed $path}
}
set tree "commit $commit"
if {[llength $changed]} {
    append tree ", with uncommitted changes in [join $changed {, }]"
} else {
    append tree ", with no uncommitted changes"
}

# DOCUMENT
set nominal_text [format "%.2f dB highest in band and %.2f dB lowest gain" $nominal_nf $nominal_gain]
set signoff_text [format "%.2f dB and %.2f dB" $signoff_nf $signoff_gain]

set text ".. Generated by make cancellation (scripts/cancellation.tcl). Edits are lost on the next run.

Noise figure against the cancellation ratio
===========================================

The channel noise of M1 reaches the summing node through both paths, and it cancels there when gm2 D2 Rs = gm3 D3 R1.
Rs is the 50 ohm source, and D2 = ``|v(g2)/v(src)|`` and D3 = ``|v(g3)/v(dcg)|`` are the coupling dividers into M2 and M3.
We define the cancellation ratio as CR = gm2 D2 Rs / (gm3 D3 R1), so that the noise of M1 is cancelled at CR = 1.
To sweep it, the length of R1 in lna_passive is scaled from 0.5 to 2 times its nominal [format %.3g [expr {$nominal_length * 1e6}]] um, with its width kept at [format %.3g [expr {$nominal_width * 1e6}]] um.
Note that R1 also carries M1's drain current, so the sweep moves M1's drain bias and the gain of the M3 path along with CR, as it would in the circuit.

This page is written by ``make cancellation`` on the working tree at $tree.
The figures come from the schematic core at tt (1.2 V, 27 C), with the estimated wire loads outside the core, and not from the extracted layout.

- The noise and ac decks and their cells are those that ``signoff sim $config noise ac --corner tt --schematic --samples 0`` writes. Each point copies them into $build/POINT/ with only R1's l in lna_passive changed, and runs them with ngspice.
- R1 is the voltage across it over M1's drain current, both at the operating point.
- gm2 and gm3 are the model's own gm of M2 and M3 at the operating point, and D2 and D3 are read at ${spot_ghz} GHz. Both come from probe.sp, which is the ac deck's circuit with a control block of its own. CR is taken at ${spot_ghz} GHz.
- The noise figures are those of the noise bench, from measure/nf.py (highest from 3.1 to 10.6 GHz) and measure/nf_at.py (at ${spot_ghz} GHz).
- The gain is the ac bench's lowest from 3.1 to 10.6 GHz.

$table

The nominal point reads $nominal_text, the same as ``signoff sim`` on this tree ($signoff_text).
The noise figure at ${spot_ghz} GHz is lowest at [where nf_spot_db].
The highest noise figure in band is lowest at [where nf_max_db].
Only tt on the schematic core was swept. The other corners and the extracted core were not run.

.. image:: cancellation.png

The plot is generated by ``make cancellation`` (doc/plot_cancellation.py) from $points_table.
"
spill $output $text

puts ""
puts $table
puts "\n[llength $points] points in $elapsed s, written to $output and $points_table"
