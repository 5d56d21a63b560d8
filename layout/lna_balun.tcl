# lna_balun layout

source [file join [file dirname [info script]] draw.tcl]

# C3 side in um, equal to the schematic's
set tail_cap 2.63

# Draw a substrate tie strip
proc tap {x1 y1 x2 y2} {
    box values {*}[lmap v [list $x1 $y1 $x2 $y2] {format %.3fum $v}]
    sg13g2::subconn_draw
}

# Centres of the pair row's slots, and of the gaps between them
proc slot {i} {expr {2.8 + 5.6 * $i}}
proc gap {i} {expr {5.6 * $i}}

# Finger columns of a device, drains from first 0 and sources from first 1
proc columns {fingers pitch first} {
    set list {}
    for {set k $first} {$k <= $fingers} {incr k 2} {
        lappend list [expr {($k - $fingers / 2.0) * $pitch}]
    }
    return $list
}

# Buses of the pair row, as y ranges
set outp {2.6 4.4}
set outn {6.2 8.0}
set in {-3.5 -2.7}
set bias {-5.0 -4.0}
set tail {-0.95 -0.25}
set taps {-6.4 -5.8}

# Centre line of the load row
set load_y 10.0

# Device parameters
# Drain vias keep to the top of each finger and source vias to the bottom, which halves
# the drain-to-source coupling of the metal2 columns.
set pair {w 2.5 l 0.13 nf 8 topc 0 botc 1 conn_gates 1 viadrn -40 viasrc +40 doports 0}
set mirror {w 4 l 0.3 topc 1 botc 0 conn_gates 1 viadrn -40 viasrc +40 doports 0}
set load {w 4 l 2.7102 bar 0 guard 0 doports 0}
set feed {w 0.5 l 20 bar 0 guard 0 doports 0}

# Draw a pair unit whose drains rise to an output bus and whose gate drops to an input bus
proc pair_unit {cell drain gate top} {
    device $cell sg13_lv_nmos $::pair
    lassign $drain low high
    foreach x [columns 8 0.51 0] {
        rect m2 [expr {$x - 0.1}] 1.0 [expr {$x + 0.1}] [expr {$high - 0.15}]
        via 2 [expr {$x - 0.1}] [expr {$low + 0.25}] [expr {$x + 0.1}] [expr {$high - 0.25}]
    }
    stack 3 5 -2.0 [expr {$low + 0.25}] 2.0 [expr {$high - 0.25}]
    lassign $::tail low high
    foreach x [columns 8 0.51 1] {
        via 2 [expr {$x - 0.1}] [expr {$low + 0.1}] [expr {$x + 0.1}] [expr {$high - 0.1}]
    }
    lassign $gate low high
    rect m2 -0.3 [expr {$low + 0.05}] 0.3 -1.3
    stack 2 $top -0.2 [expr {$low + 0.15}] 0.2 [expr {$high - 0.15}]
}

# Draw a load segment with VDD on top and a stub down to an output bus
proc load_segment {cell bus} {
    device $cell rppd $::load
    stack 2 3 -1.8 1.6 1.8 2.4
    rect m2 -1.93 1.41 1.93 2.5
    lassign $bus low high
    set low [expr {$low - $::load_y}]
    set high [expr {$high - $::load_y}]
    rect m2 -0.3 [expr {$low + 0.2}] 0.3 -1.5
    stack 2 5 -0.2 [expr {$low + 0.3}] 0.2 [expr {$high - 0.3}]
}

# Draw the pair units
pair_unit lna_balun_m4 $outn $in 5
pair_unit lna_balun_m5 $outp $bias 3

# Draw the pair dummy, every terminal on metal1 down to the tap row
device lna_balun_mdummy sg13_lv_nmos $pair
rect m1 -2.19 [expr {[lindex $taps 0] - 0.1}] 2.19 1.3

# Draw the load segments
load_segment lna_balun_r3 $outp
load_segment lna_balun_r4 $outn

# Draw the load dummy, both ends down to the tap row
device lna_balun_rdummy rppd $load
rect m1 -1.98 -1.74 1.98 1.74
rect m1 -0.3 [expr {[lindex $taps 0] - 0.1 - $load_y}] 0.3 -1.5

# Draw the M6 rows with the tail strap over the drains
foreach {cell fingers} {lna_balun_m6row 18 lna_balun_m6half 8} {
    device $cell sg13_lv_nmos [dict merge $mirror [list nf $fingers]]
    set half [expr {$fingers * 0.34 + 0.15}]
    rect m3 -$half 0.15 $half 1.65
    foreach x [columns $fingers 0.68 0] {
        via 2 [expr {$x - 0.1}] 0.25 [expr {$x + 0.1}] 1.55
    }
    foreach x [columns $fingers 0.68 1] {
        via 2 [expr {$x - 0.1}] -1.75 [expr {$x + 0.1}] -0.45
    }
}

# Draw M7 with its gate tied to both drains
device lna_balun_m7 sg13_lv_nmos [dict merge $mirror {nf 2}]
rect m3 -0.83 0.15 0.83 1.65
foreach x {-0.68 0.68} {
    via 2 [expr {$x - 0.1}] 0.25 [expr {$x + 0.1}] 1.55
}
via 2 -0.1 -1.75 0.1 -0.45
rect m1 -0.81 1.8 -0.55 2.23
rect m1 0.55 1.8 0.81 2.23

# Draw the bias resistors and the capacitors
# MIMs take guard 0, which would otherwise make them cap_rfcmim.
device lna_balun_rfeed rppd $feed
device lna_balun_c2 cap_cmim {w 60 l 60 guard 0 doports 0}
device lna_balun_c3 cap_cmim [list w $tail_cap l $tail_cap guard 0 doports 0]
device lna_balun_c4 cap_cmim {w 30 l 30 guard 0 doports 0}
device lna_balun_c9 cap_cmim {w 5.11 l 5.11 guard 0 doports 0}

load lna_balun -silent

# Place the pair row with a dummy at each end
set order {D A B B A A B B A A B B A A B D}
set cells {D lna_balun_mdummy A lna_balun_m4 B lna_balun_m5}
for {set i 0} {$i < 16} {incr i} {
    place [dict get $cells [lindex $order $i]] [slot $i] 0
}

# Place the load segments over the gaps with a dummy at each end
set segments {D R3 R4 R4 R3 R3 R4 R4 R3 D}
set cells {D lna_balun_rdummy R3 lna_balun_r3 R4 lna_balun_r4}
for {set i 0} {$i < 10} {incr i} {
    place [dict get $cells [lindex $segments $i]] [gap [expr {$i + 3}]] $load_y
}
puts "lna_balun: placed the pair row and the load"

# Draw the pair row's buses
rect m3 [expr {[slot 1] - 2.3}] [lindex $tail 0] [expr {[slot 14] + 2.3}] [lindex $tail 1]
rect m5 -7.0 [lindex $in 0] [expr {[slot 13] + 0.5}] [lindex $in 1]
rect m3 -9.4 [lindex $bias 0] [expr {[slot 14] + 0.5}] [lindex $bias 1]
rect m5 0.6 [lindex $outp 0] 92.0 [lindex $outp 1]
rect m5 0.6 [lindex $outn 0] 92.0 [lindex $outn 1]
pin OUTP m5 90.0 [lindex $outp 0] 92.0 [lindex $outp 1]
pin OUTN m5 90.0 [lindex $outn 0] 92.0 [lindex $outn 1]
pin IN m5 -3.0 [lindex $in 0] -1.0 [lindex $in 1]

# Place C9 left of the pair row, its bottom plate abutting the end of the OUTP bus
# The plate is 6.31 um square and does not fit in the 5.3 um gap between IN and OUTP.
set side [expr {5.11 + 1.2}]
place lna_balun_c9 [expr {0.6 - $side / 2.0}] [expr {[lindex $outp 1] - $side / 2.0}]

# Drop the top plate onto the IN bus
# The via area is 0.64 um tall because the kit's TopVia1 proc draws nothing under 0.62 um.
stack 5 6 -3.2 -3.42 -1.6 -2.78
rect m6 -3.7 -2.5 -1.1 -0.9

# Draw the tap row under the pair
tap -1.5 [lindex $taps 0] 91.0 [lindex $taps 1]
pin VSS m1 88.0 [lindex $taps 0] 91.0 [lindex $taps 1]

# Join the load tops on the VDD strap
rect m3 -4.5 11.5 [expr {[gap 11] + 2.0}] 12.6
pin VDD m3 -4.5 11.5 -2.0 12.6

# Place R6 from VDD down to the BIAS bus
place lna_balun_rfeed -4.0 1.35
rect m2 -4.25 11.4 -3.75 12.5
stack 2 3 -4.2 11.6 -3.8 12.4
rect m2 -4.25 -9.4 -3.75 -8.6
stack 2 3 -4.2 -9.3 -3.8 -8.7
rect m3 -4.3 -9.4 -3.7 -4.0

# Place R5 from the IN bus down to C2
place lna_balun_rfeed -6.5 -13.35
rect m2 -6.75 -3.3 -6.25 -2.6
stack 2 5 -6.7 -3.2 -6.3 -2.7
rect m2 -9.2 -24.2 -6.32 -23.4

# Place C2 left of the core with its top plate on BIAS
place lna_balun_c2 -40.6 -16.6
stack 3 6 -9.1 -5.3 -7.9 -4.1
rect m6 -11.5 -5.8 -7.5 -3.6
stack 2 6 -9.1 -24.4 -7.9 -23.2
rect m6 -11.5 -24.9 -7.5 -22.7

# Tie C2's bottom plate to the tap row through a metal1 spine
rect m5 -10.5 -31.0 -0.3 -29.0
tap -1.4 -30.7 -0.6 -29.3
stack 1 5 -1.4 -30.6 -0.6 -29.4
rect m1 -1.5 -30.7 -0.5 [lindex $taps 1]
puts "lna_balun: wired the pair, the load and the bias"

# Place the M6 array with M7 at its centre
set xa [slot 7.5]
set rails {-6.0 -5.0 -4.0 4.0 5.0 6.0}
for {set row 0} {$row < 5} {incr row} {
    set y [expr {-11.5 - 5.6 * $row}]
    if {$row == 2} {
        place lna_balun_m6half [expr {$xa - 4.7}] $y
        place lna_balun_m7 $xa $y
        place lna_balun_m6half [expr {$xa + 4.7}] $y
        set ends [list [expr {$xa - 7.42}] [expr {$xa + 7.42}]]
    } else {
        place lna_balun_m6row $xa $y
        set ends [list [expr {$xa - 6.12}] [expr {$xa + 6.12}]]
    }

    # Run the VSS strap out to the ring on both sides
    rect m3 [expr {$xa - 9.0}] [expr {$y - 1.85}] [expr {$xa + 9.0}] [expr {$y - 0.35}]
    foreach x [list [expr {$xa - 8.95}] [expr {$xa + 8.65}]] {
        stack 1 3 $x [expr {$y - 1.75}] [expr {$x + 0.3}] [expr {$y - 0.45}]
    }

    # Carry the gates out to the MIRROR rails
    rect m2 [expr {$xa - 10.2}] [expr {$y + 1.98}] [lindex $ends 0] [expr {$y + 2.27}]
    rect m2 [lindex $ends 1] [expr {$y + 1.98}] [expr {$xa + 10.2}] [expr {$y + 2.27}]
    foreach x [list [expr {$xa - 10.1}] [expr {$xa + 9.7}]] {
        via 2 $x [expr {$y + 1.98}] [expr {$x + 0.4}] [expr {$y + 2.27}]
    }

    # Drop each tail rail onto the row's tail strap
    foreach dx $rails {
        set x [expr {$xa + $dx}]
        via 3 [expr {$x - 0.2}] [expr {$y + 0.25}] [expr {$x + 0.2}] [expr {$y + 1.55}]
    }
}

# Ring the array with a tap joined to the pair's tap row
tap [expr {$xa - 9.0}] -7.9 [expr {$xa + 9.0}] -7.5
tap [expr {$xa - 9.0}] -37.2 [expr {$xa + 9.0}] -36.8
tap [expr {$xa - 9.0}] -37.2 [expr {$xa - 8.6}] -7.5
tap [expr {$xa + 8.6}] -37.2 [expr {$xa + 9.0}] -7.5
rect m1 [expr {$xa - 9.0}] -7.6 [expr {$xa + 9.0}] -6.3

# Run the tail rails up to the pair's tail strap
lassign $tail low high
foreach dx $rails {
    set x [expr {$xa + $dx}]
    rect m4 [expr {$x - 0.3}] -33.75 [expr {$x + 0.3}] $high
    via 3 [expr {$x - 0.2}] [expr {$low + 0.1}] [expr {$x + 0.2}] [expr {$high - 0.1}]
}

# Draw the MIRROR rails
rect m3 [expr {$xa - 10.2}] -32.0 [expr {$xa - 9.6}] -9.0
rect m3 [expr {$xa + 9.6}] -43.0 [expr {$xa + 10.2}] -9.0

# Take ITAIL from M7 out on metal5
set y [expr {-11.5 - 5.6 * 2}]
stack 3 5 [expr {$xa - 0.3}] [expr {$y + 0.25}] [expr {$xa + 0.3}] [expr {$y + 1.55}]
rect m5 [expr {$xa - 0.4}] [expr {$y + 0.15}] 56.5 [expr {$y + 1.65}]
pin ITAIL m5 54.0 [expr {$y + 0.15}] 55.5 [expr {$y + 1.65}]

# Place R7 beside the right rail, ITAIL on top and MIRROR below
place lna_balun_rfeed 56.2 -32.04
rect m2 55.95 -21.7 56.45 -20.8
stack 2 5 56.0 -21.6 56.4 -20.9
rect m2 55.95 -43.0 56.45 -42.1
stack 2 3 56.0 -42.9 56.4 -42.3
rect m3 [expr {$xa + 9.6}] -43.0 56.5 -42.2

# Place C4 right of the array with its top plate on MIRROR
place lna_balun_c4 73.2 -23.6
stack 3 6 54.5 -12.6 55.7 -11.4
rect m6 54.0 -13.1 60.0 -10.9
rect m5 80.0 -8.5 84.0 -5.5
stack 1 5 80.2 -6.3 83.8 -5.9

# Place C3 left of the array, anchored at its top right corner so that any size fits
set offset [expr {$tail_cap / 2.0 + 0.6}]
place lna_balun_c3 [expr {32.5 - $offset}] [expr {-8.0 - $offset}]
rect m4 33.1 -10.6 [expr {$xa + [lindex $rails 0]}] -9.2
stack 4 6 33.2 -10.5 34.4 -9.3
rect m6 31.0 -11.0 34.9 -8.8
rect m5 30.1 -8.5 32.1 -5.5
stack 1 5 30.2 -6.3 32.0 -5.9
puts "lna_balun: wired the mirror array and the capacitors"

gds write lna_balun.gds
puts "lna_balun: wrote lna_balun.gds"
quit -noprompt
