#!/usr/bin/env tclsh
package require Tcl 8.6

set root [file normalize [file join [file dirname [info script]] ..]]
cd $root

set run_dir build/flow_bench
if {[info exists env(SIGNOFF_DIR)]} {set run_dir $env(SIGNOFF_DIR)}
file mkdir $run_dir
set run_dir [file normalize $run_dir]

proc fail {message} {
    puts stderr "flow: $message"
    exit 1
}

proc read_text {path} {
    if {![file isfile $path]} {fail "no $path"}
    set channel [open $path]
    set text [read $channel]
    close $channel
    return $text
}

# Runs one openroad session into a log, and fails on a non-zero exit.
proc openroad_session {name script} {
    global run_dir
    set tcl $run_dir/$name.tcl
    set log $run_dir/$name.log
    set channel [open $tcl w]
    puts $channel $script
    close $channel
    if {[catch {exec -ignorestderr openroad -no_splash -threads 1 -exit $tcl >& $log} message]} {
        fail "openroad failed in $name, see $log: [lindex [split $message \n] 0]"
    }
    return [read_text $log]
}

proc figure {text pattern what where} {
    if {![regexp -line $pattern $text -> value]} {fail "no $what in $where"}
    if {![string is double -strict $value]} {fail "$what in $where is not a number: $value"}
    return $value
}

# FLOW RESULTS
# make flow builds them. A result older than the RTL or the flow's own files
# belongs to another design and is refused.
if {![info exists env(PDK_ROOT)]} {fail "PDK_ROOT is not set"}
if {[auto_execok openroad] eq ""} {fail "openroad is not on the PATH"}
set results [file normalize build/flow/results/ihp-sg13g2/lna_seq/base]
set logs [file normalize build/flow/logs/ihp-sg13g2/lna_seq/base]
set sdc [file normalize flow/lna_seq/constraint.sdc]
foreach name {6_final.odb 6_final.spef 6_final.v} {
    if {![file isfile $results/$name]} {fail "no $results/$name, run make flow"}
}
set built [file mtime $results/6_final.odb]
foreach source [list rtl/lna_seq.sv {*}[glob flow/lna_seq/*]] {
    if {[file mtime $source] > $built} {fail "$source is newer than the routed design, run make flow"}
}

# ROUTING, ANTENNAS AND CONNECTIONS
# The router's last markers stay in the odb under the category DRC, and its
# log ends on the same count.
set route_log [read_text $logs/5_2_route.log]
set counts [regexp -all -inline -line {Number of violations = (\d+)\.} $route_log]
if {[llength $counts] == 0} {fail "no violation count in $logs/5_2_route.log"}
set route_count [lindex $counts end]

set text [openroad_session layout [string map [list @ODB@ $results/6_final.odb] {
read_db @ODB@
set block [ord::get_db_block]

set category [$block findMarkerCategory DRC]
if {$category eq "NULL"} {
    puts "no DRC markers"
} else {
    puts "drc_markers = [$category getMarkerCount]"
}

puts "antenna_nets = [check_antennas]"

# A signal net is open when it joins fewer than two pins or has no wire, and
# every pin without a net counts too.
set open 0
set signal_nets 0
foreach net [$block getNets] {
    if {[$net getSigType] in {POWER GROUND}} {continue}
    incr signal_nets
    set pins [expr {[llength [$net getITerms]] + [llength [$net getBTerms]]}]
    if {$pins < 2 || [$net getWire] eq "NULL"} {
        puts "open net [$net getName]"
        incr open
    }
}
foreach instance [$block getInsts] {
    foreach iterm [$instance getITerms] {
        if {[$iterm getNet] eq "NULL"} {
            puts "open pin [$instance getName]/[[$iterm getMTerm] getName]"
            incr open
        }
    }
}
puts "signal_nets = $signal_nets"
puts "open_nets = $open"
}]]
set drc [figure $text {^drc_markers = (\d+)$} "DRC marker count" $run_dir/layout.log]
set antenna [figure $text {^antenna_nets = (\d+)$} "antenna count" $run_dir/layout.log]
set unconnected [figure $text {^open_nets = (\d+)$} "open net count" $run_dir/layout.log]
set signal_nets [figure $text {^signal_nets = (\d+)$} "signal net count" $run_dir/layout.log]
if {$signal_nets == 0} {fail "the routed design has no signal nets"}
if {$drc != $route_count} {fail "the odb holds $drc DRC markers and the route log $route_count"}

# TIMING
# One session for each corner, with that corner's Liberty alone, the routed
# parasitics and the design's own SDC with its derate.
set liberty $env(PDK_ROOT)/ihp-sg13g2/libs.ref/sg13g2_stdcell/lib
set corners {
    slow sg13g2_stdcell_slow_1p08V_125C.lib
    fast sg13g2_stdcell_fast_1p32V_m40C.lib
}
foreach {corner file} $corners {
    set text [openroad_session timing_$corner [string map [list @LIB@ $liberty/$file \
        @ODB@ $results/6_final.odb @SPEF@ $results/6_final.spef @SDC@ $sdc \
        @REPORT@ $run_dir/timing_$corner.rpt] {
read_liberty @LIB@
read_db @ODB@
set ::clock_tree_built 1
read_sdc @SDC@
read_spef @SPEF@
report_parasitic_annotation -report_unannotated
report_checks -path_delay max -group_path_count 3 -digits 4 -fields {slew cap fanout} > @REPORT@
report_checks -path_delay min -group_path_count 3 -digits 4 -fields {slew cap fanout} >> @REPORT@
report_check_types -max_slew -max_capacitance -max_fanout -violators >> @REPORT@
report_worst_slack -max -digits 4
report_worst_slack -min -digits 4
}]]
    set where $run_dir/timing_$corner.log
    if {![regexp -line {Found (\d+) unannotated drivers} $text -> missing]} {
        fail "no parasitic annotation report in $where"
    }
    if {$missing != 0} {fail "$missing drivers have no parasitics in $where"}
    if {[file size $run_dir/timing_$corner.rpt] == 0} {fail "empty report $run_dir/timing_$corner.rpt"}
    set setup($corner) [figure $text {^worst slack max (\S+)$} "setup slack" $where]
    set hold($corner) [figure $text {^worst slack min (\S+)$} "hold slack" $where]
}

# FIGURES
puts "drc_violations = $drc"
puts "antenna_violations = $antenna"
puts "unconnected_nets = $unconnected"
puts "violations = [expr {$drc + $antenna + $unconnected}]"
foreach corner {slow fast} {
    puts "setup_slack_${corner}_ns = $setup($corner)"
    puts "hold_slack_${corner}_ns = $hold($corner)"
}
