# lna_stage layout

source [file join [file dirname [info script]] draw.tcl]

# Drop a via1 onto a track at x
proc tap {net x half} {
    lassign [dict get $::tracks $net] y1 y2
    via 1 [expr {$x - $half}] [expr {$y1 + 0.05}] [expr {$x + $half}] [expr {$y2 - 0.05}]
}

# Draw the devices
# Resistors take bar 0 (CntB.h1), and MIMs guard 0, which would otherwise make them cap_rfcmim.
device lna_stage_nmos sg13_lv_nmos {w 2.75 l 0.13 nf 4 guard 0 topc 0 botc 1
    gate_ring 0 conn_gates 1 viasrc 0 viadrn 0 viagate 0 doports 0}
device lna_stage_cin cap_cmim {w 52.1 l 52.1 guard 0 doports 0}
device lna_stage_cf cap_cmim {w 31.6 l 31.6 guard 0 doports 0}
device lna_stage_cc cap_cmim {w 35.91 l 35.91 guard 0 doports 0}
device lna_stage_rb rppd {w 0.5 l 19.2 bar 0 guard 0 doports 0}
device lna_stage_rf rppd {w 2 l 2.2375 bar 0 guard 0 doports 0}
device lna_stage_rrep rsil {w 20.4 l 1.07 bar 0 guard 0 doports 0}

load lna_stage -silent

# Set out the array
# A unit is four 2.75 um fingers with drains at -1.02, 0 and 1.02 um and sources at
# +-0.51 um from its centre. The cascode row mirrors the input row about y = top, so
# the drains of each unit face the sources of its cascode across CASC and RCASC.
set pitch 3.0
set top 5.6
set order {D M R M M M R M M M M R M M M R M D}
check_order "lna_stage unit row" $order {D 2 M 12 R 4}
set nets {M {G S CASC X VDD} R {VB RS RCASC VREP TEST_EN}}
set tracks {VB {-3.6 -3.1} G {-2.6 -1.9} S {-1.21 -0.05} RS {0.21 1.37} CASC {1.9 2.7}
    RCASC {3.0 3.5} VREP {4.3 5.0} X {5.3 6.6} VDD {7.5 8.2} TEST_EN {8.7 9.2}}
set left [expr {$pitch - 1.3}]
set right [expr {$pitch * 16 + 1.3}]
set bottom -11.5

# Place both rows
for {set unit 0} {$unit < [llength $order]} {incr unit} {
    place lna_stage_nmos [expr {$unit * $pitch}] 0
    place lna_stage_nmos [expr {$unit * $pitch}] $top v
}

# Wire each unit to its tracks
set unit -1
foreach kind $order {
    set x [expr {[incr unit] * $pitch}]
    if {$kind eq "D"} continue
    lassign [dict get $nets $kind] gate source middle drain cascode
    rect m1 [expr {$x - 1.02}] [lindex [dict get $tracks $gate] 0] [expr {$x + 1.02}] -1.42
    tap $gate $x 0.9
    rect m1 [expr {$x - 1.02}] [expr {$top + 1.42}] [expr {$x + 1.02}] [lindex [dict get $tracks $cascode] 1]
    tap $cascode $x 0.9
    foreach offset {-0.51 0.51} {
        set c [expr {$x + $offset}]
        rect m1 [expr {$c - 0.13}] 1.65 [expr {$c + 0.13}] [expr {$top - 1.3}]
        tap $source $c 0.1
        tap $middle $c 0.1
    }
    foreach offset {-1.02 0 1.02} {
        set c [expr {$x + $offset}]
        rect m1 [expr {$c - 0.13}] 1.3 [expr {$c + 0.13}] [expr {$top - 1.65}]
        tap $middle $c 0.1
        tap $drain $c 0.1
    }
}

# Run the tracks along the rows
dict for {net span} $tracks {
    rect m2 $left [lindex $span 0] $right [lindex $span 1]
}

# Short the end units to the ring, so that LVS drops them
foreach x [list 0 [expr {([llength $order] - 1) * $pitch}]] edge {-3.7 54.7} {
    set x1 [expr {min($x, $edge)}]
    set x2 [expr {max($x, $edge)}]
    rect m1 [expr {$x - 1.15}] -1.58 [expr {$x + 1.15}] 1.4
    rect m1 [expr {$x - 1.15}] [expr {$top - 1.4}] [expr {$x + 1.15}] [expr {$top + 1.58}]
    rect m1 $x1 -0.5 $x2 0.5
    rect m1 $x1 [expr {$top - 0.5}] $x2 [expr {$top + 0.5}]
}

# Ring the array with a substrate tie
foreach {x1 y1 x2 y2} {-4.2 -5.4 55.2 -4.8  -4.2 10.4 55.2 11.0
        -4.2 -5.4 -3.6 11.0  54.6 -5.4 55.2 11.0} {
    rect psd $x1 $y1 $x2 $y2
    rect m1 [expr {$x1 + 0.05}] [expr {$y1 + 0.05}] [expr {$x2 - 0.05}] [expr {$y2 - 0.05}]
    if {$x2 - $x1 > $y2 - $y1} {
        rect psc [expr {$x1 + 0.3}] [expr {$y1 + 0.22}] [expr {$x2 - 0.3}] [expr {$y1 + 0.38}]
    } else {
        rect psc [expr {$x1 + 0.22}] [expr {$y1 + 0.3}] [expr {$x1 + 0.38}] [expr {$y2 - 0.3}]
    }
}
puts "lna_stage: array and ring done"

# Strap the source down to its pin
# Keep S wide on metal 2 to 4 all the way to the pin, because the source coil is
# only 50 pH and strap inductance is not extracted.
rect m3 $left -1.21 $right -0.05
via 2 $left -1.16 $right -0.1
via 3 $left -1.16 $right -0.1
rect m4 $left -1.21 $right -0.05
rect m4 17 $bottom 31 -0.05

# Strap the replica's source like M1's
# The replica must drop what M1 drops on its way to S, so its track gets the same via1
# count a stripe, a 2 um stack of metal 2 to 4, and a metal 5 strap onto Rrep's whole terminal.
rect m3 $left 0.21 $right 2.65
rect m4 $left 0.65 $right 2.65
via 2 $left 0.26 $right 1.32
via 3 $left 0.75 $right 2.55
via 4 40.5 0.75 46.5 2.55
rect m5 40.5 -7.4 46.5 2.65

# Strap the gate line on metal 3
via 2 $left -2.5 $right -2.0
rect m3 $left -2.6 $right -1.9
rect m3 -7.4 -4.4 $left -1.9
rect m3 $right -4.4 66.0 -1.9
rect m3 -7.4 $bottom -5.4 -1.9

# Hang Rb from G to VB
place lna_stage_rb 2.0 -7.6 90
rect m2 -8.1 -7.85 -7.6 -7.35
rect m3 -8.1 -7.9 -5.4 -7.3
via 2 -7.94 -7.7 -7.74 -7.5
rect m2 11.6 -7.78 12.1 -3.1

# Bring the bias lines to the bottom edge
rect m2 -9.0 -3.6 $left -3.1
rect m2 -9.0 $bottom -8.4 -3.1
foreach {net x1 x2} {VREP -11.15 -9.35 TEST_EN -12.0 -11.4 VDD -13.6 -12.6} {
    lassign [dict get $tracks $net] y1 y2
    rect m2 $x1 $y1 $left $y2
    via 2 $x1 $y1 $x2 $y2
    via 3 $x1 $y1 $x2 $y2
    rect m4 $x1 $bottom $x2 $y2
}

# Stack VREP along the row, since the replica's current leaves at one end
rect m3 -11.15 4.3 $right 5.0
rect m4 -11.15 4.3 $right 5.0
via 2 $left 4.4 $right 4.9
via 3 $left 4.4 $right 4.9

# Load the replica with Rrep, contacted along both terminals
# The lower terminal is VSS, taken straight down to its pin and joined to the ring.
place lna_stage_rrep 43.5 -7.6 v
stack 2 5 33.4 -7.365 53.6 -6.365
stack 2 4 33.4 -8.835 53.6 -7.835
rect m4 33.3 $bottom 53.7 -7.735
rect m1 54.6 -8.47 55.2 -4.9
rect m1 53.5 -8.47 55.2 -8.2

# Feed X back through Rf to Cf
via 2 $left 5.4 $right 6.5
rect m3 $left 5.3 $right 6.6
place lna_stage_rf 59.5 3.2
rect m2 $right 5.3 60.43 6.6
rect m2 58.57 4.375 60.43 6.6
foreach level {2 3 4 5} {
    via $level 58.9 0.8 60.1 2.0
}
place lna_stage_cf 79.4 5.0
rect m6 58.58 0.48 66.0 2.32
via 3 63.8 -4.3 66.0 -2.0
via 4 63.8 -4.3 66.0 -2.0

# Couple X up into Cc
place lna_stage_cc 25.0 31.06
foreach level {3 4 5} {
    via $level 20.2 5.4 29.8 6.5
}
rect m6 19.88 5.08 30.12 14.0

# Place Cin
place lna_stage_cin -41.65 15.15

# Label the ports
pin RFIN m6 -66.0 14.0 -64.0 16.0
pin LGIN m5 -17.0 -11.5 -16.0 -10.5
pin G m3 -7.4 -11.5 -5.4 -10.5
pin S m4 17.0 -11.5 31.0 -10.5
pin X m6 20.0 7.0 30.0 12.0
pin OUT m5 24.0 48.6 26.0 49.6
pin VB m2 -9.0 -11.5 -8.4 -10.5
pin VREP m4 -11.15 -11.5 -9.35 -10.5
pin TEST_EN m4 -12.0 -11.5 -11.4 -10.5
pin VDD m4 -13.6 -11.5 -12.6 -10.5
pin VSS m4 33.3 -11.5 53.7 -10.5

gds write lna_stage.gds
puts "lna_stage: wrote lna_stage.gds"
quit -noprompt
