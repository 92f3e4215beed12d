# DEVICE SIZES
set mb_fingers 56
set mb_finger_width 2.0
set mb_length 0.13
set rb_width 10.0
set rb_length 2.5
set co_side 30.0

# SPACINGS
set bus_gap 0.9         ;# diffusion edge to bus
set bus 3.0             ;# vss, drain and vdd buses, about 1.1 mA per um of Metal2
set gap 1.5             ;# between the resistor, the capacitor and the buses
set ring_margin 1.2     ;# ring centre past the outermost drawing
set pitch [expr {$mb_length + 0.38}]

# HELPERS
source layout/draw.tcl

# via array over a whole box
proc via_row {level x1 x2 y1 y2} {
    rect via$level $x1 $y1 $x2 $y2
    erase via$level
    sg13g2::via${level}_draw
}

proc tap {x1 y1 x2 y2} {
    rect psd $x1 $y1 $x2 $y2
    # horizontal strips stop their contacts short of crossing strips (Cnt.b)
    set inset [expr {$x2 - $x1 > $y2 - $y1 ? 0.62 : 0.12}]
    rect psc [expr {$x1 + $inset}] [expr {$y1 + 0.12}] [expr {$x2 - $inset}] [expr {$y2 - 0.12}]
    rect m1 $x1 $y1 $x2 $y2
}

proc stripe {index} {
    return [expr {$index * $::pitch}]
}

proc place {cell x y} {
    load lna_buffer
    box values 0 0 0 0
    getcell $cell child 0 0 parent [snap $x]um [snap $y]um
}

# the kit's via procedures read the box in internal units
load lna_buffer
units internal

# MB
# The vss stripes leave downward across the gate strap and the drain
# stripes upward, so no drain metal crosses the gate to add Miller
# capacitance.
load lna_buffer_mb
box values 0 0 0 0
sg13g2::sg13_lv_nmos_draw [dict merge [sg13g2::sg13_lv_nmos_defaults] \
    [list w $mb_finger_width l $mb_length nf $mb_fingers guard 0 topc 0 botc 1 \
        viagate 0 conn_gates 0 doports 0 viadrn +30 viasrc -30]]

set yc 0.0
set diffusion_top [expr {$yc + $mb_finger_width / 2.0}]
set diffusion_bottom [expr {$yc - $mb_finger_width / 2.0}]
set contact_y [expr {$diffusion_bottom - 0.22}]
# the generator centres the bounding box, poly contact included
place lna_buffer_mb [expr {$mb_fingers * $pitch / 2.0}] [expr {$yc - (0.37 - 0.18) / 2.0}]
set row_right [stripe $mb_fingers]

set vss_top [expr {$diffusion_bottom - $bus_gap}]
set vss_bottom [expr {$vss_top - $bus}]
set drain_bottom [expr {$diffusion_top + $bus_gap}]
set drain_top [expr {$drain_bottom + $bus}]
for {set index 0} {$index <= $mb_fingers} {incr index} {
    set x [stripe $index]
    if {$index % 2} {
        vwire m2 $x [expr {$diffusion_top - 0.5}] $drain_bottom 0.2
    } else {
        vwire m2 $x [expr {$diffusion_bottom + 0.5}] $vss_top 0.2
    }
}

# gate strap, fed at the row centre from below
set half_pad [expr {max(0.16, $mb_length - 0.14) / 2.0 + 0.05}]
rect m1 [expr {0.5 * $pitch - $half_pad}] [expr {$contact_y - 0.08}] \
    [expr {($mb_fingers - 0.5) * $pitch + $half_pad}] [expr {$contact_y + 0.08}]
set gate_x [stripe [expr {$mb_fingers / 2 + 1}]]
set pad_y [expr {$contact_y - 0.2}]
rect m1 [expr {$gate_x - 0.155}] $contact_y [expr {$gate_x + 0.155}] [expr {$pad_y - 0.11}]
via 1 $gate_x $pad_y
via 2 $gate_x $pad_y
rect m2 [expr {$gate_x - 0.19}] [expr {$pad_y - 0.2}] [expr {$gate_x + 0.19}] [expr {$pad_y + 0.2}]

# RB
# bottom end on drain, top end on vdd
load lna_buffer_rb
box values 0 0 0 0
sg13g2::rppd_draw [dict merge [sg13g2::rppd_defaults] \
    [list w $rb_width l $rb_length bar 0 guard 0 doports 0]]
set rb_end [expr {$rb_length / 2.0 + 0.24}]
set rb_x [expr {$rb_width / 2.0}]
set rb_y [expr {$drain_top + $gap + $rb_end}]
place lna_buffer_rb $rb_x $rb_y
set rb_left [expr {$rb_x - $rb_width / 2.0 + 0.07}]
set rb_right [expr {$rb_x + $rb_width / 2.0 - 0.07}]
rect m2 $rb_left $drain_top $rb_right [expr {$rb_y - $rb_end}]
set vdd_bottom [expr {$rb_y + $rb_end + $gap}]
set vdd_top [expr {$vdd_bottom + $bus}]
rect m2 $rb_left [expr {$rb_y + $rb_end}] $rb_right $vdd_bottom

# CO
# cap_cmim lists its top plate first, so out is the top plate (TopMetal1)
# and peak the bottom plate (Metal5).
load lna_buffer_co
box values 0 0 0 0
sg13g2::cap_cmim_draw [dict merge [sg13g2::cap_cmim_defaults] \
    [list w $co_side l $co_side guard 0 doports 0]]
set plate_half [expr {$co_side / 2.0 + 0.6}]
set co_x [expr {$rb_width + $gap + $plate_half}]
set co_y [expr {$drain_top + $gap + $plate_half}]
place lna_buffer_co $co_x $co_y
set co_right [expr {$co_x + $plate_half}]
set co_top [expr {$co_y + $plate_half}]

# SUBSTRATE RING
set ring_left [expr {-$ring_margin - 0.5}]
set ring_right [expr {max($row_right, $co_right) + $ring_margin}]
set ring_bottom [expr {($vss_bottom + $vss_top) / 2.0}]
set ring_top [expr {max($co_top, $vdd_top) + $ring_margin}]
tap [expr {$ring_left - 0.2}] [expr {$ring_bottom - 0.5}] [expr {$ring_right + 0.2}] [expr {$ring_bottom + 0.5}]
tap [expr {$ring_left - 0.2}] [expr {$ring_top - 0.2}] [expr {$ring_right + 0.2}] [expr {$ring_top + 0.2}]
tap [expr {$ring_left - 0.2}] [expr {$ring_bottom - 0.5}] [expr {$ring_left + 0.2}] [expr {$ring_top + 0.2}]
tap [expr {$ring_right - 0.2}] [expr {$ring_bottom - 0.5}] [expr {$ring_right + 0.2}] [expr {$ring_top + 0.2}]
set west [expr {$ring_left - 0.2}]
set east [expr {$ring_right + 0.2}]
set south $vss_bottom
set north [expr {$ring_top + 0.2}]

# BUSES
# vss sits on the bottom side of the ring, tied down along its length
rect m2 $west $vss_bottom $east $vss_top
via_row 1 [expr {$ring_left + 0.4}] [expr {$ring_right - 0.4}] \
    [expr {$ring_bottom - 0.3}] [expr {$ring_bottom + 0.3}]
rect m2 [expr {-0.1}] $drain_bottom $east $drain_top
rect m2 $west $vdd_bottom $rb_right $vdd_top

# PORTS
pin vss m2 $west $vss_bottom [expr {$west + 0.5}] $vss_top
pin vdd m2 $west $vdd_bottom [expr {$west + 0.5}] $vdd_top
pin drain m2 [expr {$east - 0.5}] $drain_bottom $east $drain_top
vwire m3 $gate_x $south $pad_y 0.3
pin gb m3 [expr {$gate_x - 0.15}] $south [expr {$gate_x + 0.15}] [expr {$south + 0.5}]

# peak leaves the bottom plate eastward on Metal5
set peak_y [expr {$co_y}]
rect m5 $co_right [expr {$peak_y - 1.5}] $east [expr {$peak_y + 1.5}]
pin peak m5 [expr {$east - 0.5}] [expr {$peak_y - 1.5}] $east [expr {$peak_y + 1.5}]

# out leaves the top plate northward on TopMetal1
rect m6 [expr {$co_x - 2.0}] [expr {$co_top - 4.0}] [expr {$co_x + 2.0}] $north
pin out m6 [expr {$co_x - 2.0}] [expr {$north - 0.5}] [expr {$co_x + 2.0}] $north

# OUTPUT
file mkdir build/layout
gds write build/layout/lna_buffer.gds
quit -noprompt
