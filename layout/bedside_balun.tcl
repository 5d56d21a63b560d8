# bedside_balun macro layout

source [file join [file dirname [info script]] draw.tcl]

set root [file normalize [file join [file dirname [info script]] ..]]
set flow $root/build/flow/results/ihp-sg13g2/trim_ctrl/base
set stdcells $::env(PDK_ROOT)/ihp-sg13g2/libs.ref/sg13g2_stdcell/gds/sg13g2_stdcell.gds

# Straps on named metal, given by their centre line
proc hstrap {layer x1 x2 y width} {
    rect $layer $x1 [expr {$y - $width / 2.0}] $x2 [expr {$y + $width / 2.0}]
}

proc vstrap {layer x y1 y2 width} {
    rect $layer [expr {$x - $width / 2.0}] $y1 [expr {$x + $width / 2.0}] $y2
}

# Read the controller's pins from the flow's DEF, in the die's um
proc def_pins {path} {
    set text [read [set channel [open $path]]]
    close $channel
    regexp {UNITS DISTANCE MICRONS (\d+)} $text -> scale
    regexp {\nPINS \d+ ;(.*?)\nEND PINS} $text -> section
    set pins {}
    foreach entry [split $section ";"] {
        if {[regexp {^\s*- (\S+) .*LAYER (\S+) \( (-?\d+) (-?\d+) \) \( (-?\d+) (-?\d+) \).*(?:PLACED|FIXED) \( (-?\d+) (-?\d+) \)} \
                $entry -> name layer x1 y1 x2 y2 x y]} {
            dict set pins $name [list $layer [expr {($x + $x1) / double($scale)}] [expr {($y + $y1) / double($scale)}] \
                [expr {($x + $x2) / double($scale)}] [expr {($y + $y2) / double($scale)}]]
        }
    }
    return $pins
}

# Stop on a pin that the flow did not place where the straps expect it
proc flow_pin {name edge} {
    if {![dict exists $::pins $name]} {
        error "bedside_balun: the flow's DEF has no pin $name"
    }
    lassign [dict get $::pins $name] layer x1 y1 x2 y2
    if {$layer ne "Metal4"} {
        error "bedside_balun: pin $name is on $layer, not Metal4"
    }
    set expected [expr {$edge eq "north" ? $::die : 0.0}]
    if {abs(($edge eq "north" ? $y2 : $y1) - $expected) > 0.01} {
        error "bedside_balun: pin $name is not on the $edge edge"
    }
    return [list [expr {$::ctrl_x + ($x1 + $x2) / 2.0}] [expr {$x2 - $x1}]]
}

# Read the cells
gds readonly true
foreach cell {lna_stage lna_load lna_balun bias_gen trim_comparator} {
    gds read $root/build/gds/$cell.gds
}
gds read $stdcells
gds noduplicates true
gds read $flow/6_final.gds
set pins [def_pins $flow/6_final.def]
load bedside_balun -silent

# Outline and cell origins
# The stage sits against the south edge, so that S, G, LGIN and RFIN leave it on short straps.
set width 705.0
set height 456.0
set die 142.8
set ctrl_x 30.0
set ctrl_y 22.0
set stage_x 567.0
set stage_y 27.5
set load_x 679.0
set load_y 28.0
set balun_x 609.0
set balun_y 157.5
set cmp_x 398.6
set cmp_y 114.4
set bias_x 114.0
set bias_y 441.555
set row_y 167.0

place lna_stage $stage_x $stage_y
place lna_load $load_x $load_y 180
place lna_balun $balun_x $balun_y 90v
place bias_gen $bias_x $bias_y
place trim_comparator $cmp_x $cmp_y 180
place trim_ctrl $ctrl_x $ctrl_y
puts "bedside_balun: placed the cells"

# Draw VDD outside and VSS inside, TopMetal2 across and TopMetal1 up
# Each ring is 5 um wide, the most before TopMetal2's wide-metal spacing applies, so a corner
# takes four TopVia2.
foreach {net inset} {VDD 0.0 VSS 8.0} {
    set x1 $inset
    set y1 $inset
    set x2 [expr {$width - $inset}]
    set y2 [expr {$height - $inset}]
    rect m7 $x1 $y1 $x2 [expr {$y1 + 5}]
    rect m7 $x1 [expr {$y2 - 5}] $x2 $y2
    rect m6 $x1 $y1 [expr {$x1 + 5}] $y2
    rect m6 [expr {$x2 - 5}] $y1 $x2 $y2
    foreach x [list $x1 [expr {$x2 - 5}]] {
        foreach y [list $y1 [expr {$y2 - 5}]] {
            via 6 $x $y [expr {$x + 5}] [expr {$y + 5}]
        }
    }
}
pin VDD m7 300.0 0.0 310.0 5.0

# Bring VSS to the south edge on TopMetal1, under the VDD ring
rect m6 280.0 0.0 290.0 13.0
via 6 280.0 8.0 290.0 13.0
pin VSS m6 280.0 0.0 290.0 1.0
puts "bedside_balun: drew the rings"

# Stage straps to the south edge
set stage_bottom [expr {$stage_y - 11.5}]
set x [expr {$stage_x - 60.0}]
rect m6 [expr {$x - 2}] 0 [expr {$x + 2}] [expr {$stage_y - 10.2}]
pin RFIN m6 [expr {$x - 2}] 0 [expr {$x + 2}] 1
foreach {net layer x1 x2} {LGIN m5 -17.0 -16.0 G m3 -7.4 -5.4 S m4 17.0 31.0} {
    set x1 [expr {$stage_x + $x1}]
    set x2 [expr {$stage_x + $x2}]
    rect $layer $x1 0 $x2 [expr {$stage_bottom + 0.5}]
    pin $net $layer $x1 0 $x2 1
}

# S's return in four 4.5 um fingers
# A strap wider than 5 um would turn the stage's VSS pad into wide metal, 0.27 um from its neighbour (M4.f).
foreach finger {0 1 2 3} {
    set x1 [expr {$stage_x + 33.3 + 5.3 * $finger}]
    rect m4 $x1 0 [expr {$x1 + 4.5}] [expr {$stage_bottom + 0.5}]
}
pin VSS m4 [expr {$stage_x + 33.3}] 0 [expr {$stage_x + 53.7}] 1

# Bridge X's TopMetal1 pad east under Cc's plate, then down over S's return, clear of S
set x [expr {$stage_x + 37.5}]
rect m6 [expr {$x - 3.5}] 0 [expr {$x + 3.5}] [expr {$stage_y + 8.0}]
rect m6 [expr {$stage_x + 29.0}] [expr {$stage_y + 5.2}] [expr {$x + 3.5}] [expr {$stage_y + 8.0}]
pin X m6 [expr {$x - 3.5}] 0 [expr {$x + 3.5}] 1

# Join the stage's VDD to the outer ring and its VSS to the inner one
set x [expr {$stage_x - 13.1}]
vstrap m4 $x 1.0 [expr {$stage_bottom + 0.5}] 1.0
stack 4 7 [expr {$x - 1}] 1.0 [expr {$x + 1}] 3.0
stack 4 7 [expr {$stage_x + 49.5}] 8.5 [expr {$stage_x + 53.4}] 12.5

# Drop TEST_EN, VREP and VB onto Metal5 below the stage
# They leave the stage between LGIN and G, so they cross its free Metal5 column instead.
set column_bottom 12.6
set columns [dict create TEST_EN [list [expr {$stage_x - 11.7}] 0.6] \
    VREP [list [expr {$stage_x - 10.25}] 1.8] VB [list [expr {$stage_x - 8.7}] 0.6]]
foreach {net layer} {TEST_EN m4 VREP m4 VB m2} {
    lassign [dict get $columns $net] x w
    vstrap $layer $x $column_bottom [expr {$stage_bottom + 0.5}] $w
}
lassign [dict get $columns TEST_EN] x
stack 4 5 [expr {$x - 0.1}] $column_bottom [expr {$x + 0.1}] 13.4
lassign [dict get $columns VREP] x
rect m4 [expr {$x - 0.9}] 11.0 [expr {$x + 0.9}] $column_bottom
stack 4 5 [expr {$x - 0.8}] 11.1 [expr {$x + 0.8}] 15.8
lassign [dict get $columns VB] x
stack 2 5 [expr {$x - 0.1}] $column_bottom [expr {$x + 0.1}] 13.4

# Lift OUT onto TopMetal2 and drop it onto the balun's IN plate
set x [expr {$stage_x + 25.0}]
set in_x [expr {$balun_x + 1.5}]
rect m5 [expr {$x - 1}] [expr {$stage_y + 49.0}] [expr {$x + 1}] [expr {$stage_y + 54.0}]
rect m5 [expr {$x - 1}] [expr {$stage_y + 52.0}] [expr {$in_x + 1}] [expr {$stage_y + 54.0}]
stack 5 7 [expr {$in_x - 1}] [expr {$stage_y + 52.0}] [expr {$in_x + 1}] [expr {$stage_y + 54.0}]
vstrap m7 $in_x [expr {$stage_y + 52.0}] [expr {$balun_y - 1.2}] 2.0
via 6 [expr {$in_x - 1}] [expr {$balun_y - 3.2}] [expr {$in_x + 1}] [expr {$balun_y - 1.2}]
puts "bedside_balun: drew the stage's straps"

# Load: A to the south edge, VSS over to the inner ring
set x $load_x
rect m6 [expr {$x - 2}] 0 [expr {$x + 2}] [expr {$load_y - 10.0}]
pin A m6 [expr {$x - 2}] 0 [expr {$x + 2}] 1
rect m1 [expr {$x - 1.9}] [expr {$load_y + 17.0}] [expr {$x + 1.9}] [expr {$load_y + 21.5}]
stack 1 5 [expr {$x - 1.5}] [expr {$load_y + 19.5}] [expr {$x + 1.5}] [expr {$load_y + 21.0}]
rect m5 [expr {$x - 1.6}] [expr {$load_y + 19.4}] [expr {$width - 8.5}] [expr {$load_y + 21.1}]
stack 5 6 [expr {$width - 12.5}] [expr {$load_y + 19.5}] [expr {$width - 8.5}] [expr {$load_y + 21.0}]

# Balun: outputs to the north edge, supplies to the rings
# OUTP and OUTN leave on equal Metal5 runs and spread 1 um each way onto TopMetal1.
set top [expr {$balun_y + 107.0}]
foreach {net x1 x2 shift} {OUTP 2.6 4.4 -1.0 OUTN 6.2 8.0 0.9} {
    set x1 [expr {$balun_x + $x1}]
    set x2 [expr {$balun_x + $x2}]
    set centre [expr {($x1 + $x2) / 2.0 + $shift}]
    rect m5 $x1 [expr {$balun_y + 91.5}] $x2 [expr {$top + 3.0}]
    rect m5 [expr {min($x1, $centre - 1)}] [expr {$top + 1.0}] [expr {max($x2, $centre + 1)}] [expr {$top + 3.0}]
    stack 5 6 [expr {$centre - 1}] [expr {$top + 1.0}] [expr {$centre + 1}] [expr {$top + 3.0}]
    rect m6 [expr {$centre - 1}] [expr {$top + 1.0}] [expr {$centre + 1}] $height
    pin $net m6 [expr {$centre - 1}] [expr {$height - 1}] [expr {$centre + 1}] $height
}
set x [expr {$balun_x - 13.5}]
rect m6 [expr {$x - 2}] [expr {$balun_y + 104.0}] [expr {$x + 2}] [expr {$height - 8.0}]
via 6 [expr {$x - 2}] [expr {$height - 13.0}] [expr {$x + 2}] [expr {$height - 8.0}]
set x [expr {$balun_x + 12.27}]
rect m7 [expr {$x - 1.17}] [expr {$balun_y + 17.5}] [expr {$x + 1.17}] [expr {$balun_y + 33.5}]
via 6 [expr {$x - 1}] [expr {$balun_y + 18.0}] [expr {$x + 1}] [expr {$balun_y + 33.0}]
rect m7 [expr {$x - 1.17}] [expr {$balun_y + 21.5}] $width [expr {$balun_y + 29.5}]
via 6 [expr {$width - 5.0}] [expr {$balun_y + 21.5}] $width [expr {$balun_y + 29.5}]
puts "bedside_balun: drew the balun's straps"

# Controller: the tester's pins straight down to the south edge
foreach {name net} {clk TRIM_CLK rst_n RST_N pd PD test_mode TEST_MODE
        fuse[4] FUSE4 fuse[3] FUSE3 fuse[2] FUSE2 fuse[1] FUSE1 fuse[0] FUSE0
        trim_code[4] TRIM_CODE4 trim_code[3] TRIM_CODE3 trim_code[2] TRIM_CODE2
        trim_code[1] TRIM_CODE1 trim_code[0] TRIM_CODE0 trim_done TRIM_DONE trim_err TRIM_ERR} {
    lassign [flow_pin $name south] x w
    vstrap m4 $x 0 [expr {$ctrl_y + 0.5}] $w
    pin $net m4 [expr {$x - $w / 2.0}] 0 [expr {$x + $w / 2.0}] 1
}

# Controller supplies from the west side of the rings, where its own TopMetal2 leaves room
set x [expr {$ctrl_x + 3.76}]
rect m7 0.0 [expr {$ctrl_y + 50.0}] [expr {$x + 2.5}] [expr {$ctrl_y + 54.0}]
via 6 0.0 [expr {$ctrl_y + 50.0}] 5.0 [expr {$ctrl_y + 54.0}]
via 6 [expr {$x - 2.0}] [expr {$ctrl_y + 50.5}] [expr {$x + 2.0}] [expr {$ctrl_y + 53.5}]
set x [expr {$ctrl_x + 10.76}]
rect m7 8.0 [expr {$ctrl_y + 90.0}] [expr {$x + 2.5}] [expr {$ctrl_y + 94.0}]
via 6 8.0 [expr {$ctrl_y + 90.0}] 13.0 [expr {$ctrl_y + 94.0}]
via 6 [expr {$x - 2.0}] [expr {$ctrl_y + 90.5}] [expr {$x + 2.0}] [expr {$ctrl_y + 93.5}]

# Buffer row on the controller's north edge, on the 0.48 um site
# Each CODE, STROBE and TEST_EN buffer sits over its controller pin, with fill between.
set buffers {LP sg13g2_buf_1 16.32 PD sg13g2_buf_1 18.24
    CODE4 sg13g2_buf_1 70.08 CODE3 sg13g2_buf_1 74.40 CODE2 sg13g2_buf_1 78.72
    CODE1 sg13g2_buf_1 83.04 CODE0 sg13g2_buf_1 87.36 STROBE sg13g2_buf_1 91.68 TEST_EN sg13g2_buf_2 94.56}
set fills {72.00 sg13g2_fill_4 73.92 sg13g2_fill_1 76.32 sg13g2_fill_4 78.24 sg13g2_fill_1
    80.64 sg13g2_fill_4 82.56 sg13g2_fill_1 84.96 sg13g2_fill_4 86.88 sg13g2_fill_1
    89.28 sg13g2_fill_4 91.20 sg13g2_fill_1 93.60 sg13g2_fill_2}
foreach {net cell x} $buffers {
    place $cell $x $row_y
}
foreach {x cell} $fills {
    place $cell $x $row_y
}
hstrap m1 8.5 97.0 $row_y 0.44
hstrap m1 0.5 97.0 [expr {$row_y + 3.78}] 0.44
stack 1 6 9.0 [expr {$row_y - 0.5}] 12.0 [expr {$row_y + 0.5}]
stack 1 6 1.0 [expr {$row_y + 3.28}] 4.0 [expr {$row_y + 4.28}]

# Pin centres of the buffers, from the kit's LEF
set a_pin {sg13g2_buf_1 {0.4825 2.095} sg13g2_buf_2 {1.9475 1.68}}
set a_via {sg13g2_buf_1 {0.15 0.1} sg13g2_buf_2 {0.1 0.13}}
set x_pin {sg13g2_buf_1 {1.45 2.55} sg13g2_buf_2 {1.105 1.0}}
foreach {net cell x} $buffers {
    dict set cells $net $cell
    lassign [dict get $a_pin $cell] dx dy
    dict set inputs $net [list [expr {$x + $dx}] [expr {$row_y + $dy}]]
    lassign [dict get $x_pin $cell] dx dy
    dict set outputs $net [list [expr {$x + $dx}] [expr {$row_y + $dy}]]
}

# Drop a via stack onto a buffer's Metal1 pin, with pads wide enough for the area rules
# A via box of exactly 0.2 um square gets no cut from Magic, so each box is longer along its
# pin, which keeps the via's Metal1 on the pin and 0.18 um from the cell's own Metal1.
proc pin_stack {point top {half {0.15 0.1}}} {
    lassign $point x y
    lassign $half half_x half_y
    for {set level 1} {$level <= $top} {incr level} {
        if {$level > 1} {
            rect m$level [expr {$x - 0.25}] [expr {$y - 0.25}] [expr {$x + 0.25}] [expr {$y + 0.25}]
        }
        if {$level < $top} {
            via $level [expr {$x - $half_x}] [expr {$y - $half_y}] [expr {$x + $half_x}] [expr {$y + $half_y}]
        }
    }
}

# Controller outputs straight up into the buffers' inputs
foreach {name net} {dac_code[4] CODE4 dac_code[3] CODE3 dac_code[2] CODE2 dac_code[1] CODE1
        dac_code[0] CODE0 strobe STROBE test_en TEST_EN} {
    lassign [flow_pin $name north] x w
    lassign [dict get $inputs $net] in_x in_y
    if {abs($in_x - $x) > 0.3} {
        error "bedside_balun: buffer $net sits [format %.2f [expr {$in_x - $x}]] um off its pin"
    }
    vstrap m4 $x [expr {$ctrl_y + $die - 0.5}] $in_y $w
    pin_stack [dict get $inputs $net] 4 [dict get $a_via [dict get $cells $net]]
}

# PD and LP from the south edge into their buffers
# PD also feeds the controller, so its pin strap branches west on Metal3 below the controller.
lassign [dict get $inputs LP] x y
vstrap m2 $x 0 $y 0.4
pin LP m2 [expr {$x - 0.2}] 0 [expr {$x + 0.2}] 1
pin_stack [list $x $y] 2
lassign [flow_pin pd south] pd_x
lassign [dict get $inputs PD] x y
hstrap m3 [expr {$x - 0.15}] [expr {$pd_x + 0.1}] 15.2 0.4
stack 3 4 [expr {$pd_x - 0.1}] 15.0 [expr {$pd_x + 0.1}] 15.4
vstrap m3 $x 15.0 $y 0.3
pin_stack [list $x $y] 3
puts "bedside_balun: drew the buffer row"

# Buffer outputs to the bias generator, each on its own Metal2 level
# The levels step up from west to east, so that no two straps meet.
set bias_bottom [expr {$bias_y - 255.555}]
set bias_pins {PD {-50.7 -50.1} LP {-49.6 -49.0} CODE4 {-48.5 -47.9} CODE3 {-47.4 -46.8}
    CODE2 {-46.3 -45.7} CODE1 {-45.2 -44.6} CODE0 {-44.1 -43.5}}
set levels {PD 173.0 LP 174.5 CODE4 173.0 CODE3 174.5 CODE2 176.0 CODE1 177.5 CODE0 179.0}
foreach net {PD LP CODE4 CODE3 CODE2 CODE1 CODE0} {
    lassign [dict get $outputs $net] out_x out_y
    lassign [dict get $bias_pins $net] x1 x2
    set x1 [expr {$bias_x + $x1}]
    set x2 [expr {$bias_x + $x2}]
    set level [dict get $levels $net]
    via 1 [expr {$out_x - 0.1}] [expr {$out_y - 0.15}] [expr {$out_x + 0.1}] [expr {$out_y + 0.15}]
    vstrap m2 $out_x [expr {$out_y - 0.2}] [expr {$level + 0.2}] 0.3
    rect m2 [expr {min($x1, $out_x - 0.15)}] [expr {$level - 0.2}] [expr {max($x2, $out_x + 0.15)}] [expr {$level + 0.2}]
    via 2 $x1 [expr {$level - 0.2}] $x2 [expr {$level + 0.2}]
    rect m3 $x1 [expr {$level - 0.2}] $x2 [expr {$bias_bottom + 0.5}]
}

# Logic to the comparator and the stage, analog from the bias generator, each on its own level
# TEST_EN runs lowest, so it passes under the comparator's own straps on its way to the stage.
set cmp_top [expr {$cmp_y + 50.4}]
foreach {net level} {TEST_EN 173.0 STROBE 174.5} {
    lassign [dict get $outputs $net] out_x out_y
    via 1 [expr {$out_x - 0.1}] [expr {$out_y - 0.2}] [expr {$out_x + 0.1}] [expr {$out_y + 0.2}]
    vstrap m2 $out_x [expr {$out_y - 0.25}] [expr {$level + 0.2}] 0.3
}
lassign [flow_pin cmp_below north] below_x w
vstrap m4 $below_x [expr {$ctrl_y + $die - 0.5}] 176.2 $w
stack 2 4 [expr {$below_x - 0.1}] 175.8 [expr {$below_x + 0.1}] 176.2

# Comparator pins after its half turn: offsets from its origin
set cmp_pins {OUT {-75.73 -75.13} CLK {-40.3 -39.7} EN {6.7 7.3} VREP {12.9 14.5} IREF {15.3 16.9}
    VSS {17.7 18.7} VDD {19.5 22.5}}
proc cmp_pin {net} {
    lassign [dict get $::cmp_pins $net] x1 x2
    return [list [expr {$::cmp_x + $x1}] [expr {$::cmp_x + $x2}]]
}
lassign [cmp_pin OUT] x1 x2
hstrap m2 [expr {$below_x - 0.1}] $x2 176.0 0.4
stack 2 4 $x1 175.8 $x2 176.2
rect m4 $x1 [expr {$cmp_top - 0.5}] $x2 176.2
lassign [cmp_pin CLK] x1 x2
lassign [dict get $outputs STROBE] out_x
hstrap m2 [expr {$out_x - 0.15}] $x2 174.5 0.4
stack 2 4 $x1 174.3 $x2 174.7
rect m4 $x1 [expr {$cmp_top - 0.5}] $x2 174.7
lassign [cmp_pin EN] x1 x2
stack 2 4 $x1 172.8 $x2 173.2
rect m4 $x1 [expr {$cmp_top - 0.5}] $x2 173.2
lassign [dict get $columns TEST_EN] column_x
lassign [dict get $outputs TEST_EN] out_x
hstrap m2 [expr {$out_x - 0.15}] [expr {$column_x + 0.3}] 173.0 0.4
stack 2 5 [expr {$column_x - 0.1}] 172.7 [expr {$column_x + 0.1}] 173.3
vstrap m5 $column_x $column_bottom 173.2 0.6
# VREP carries the tester's 2.05 mA into the replica, so it runs 3 um wide past the comparator's logic
lassign [cmp_pin VREP] x1 x2
rect m4 $x1 [expr {$cmp_top - 0.5}] $x2 178.5
stack 2 4 $x1 175.5 $x2 178.5
lassign [dict get $columns VREP] column_x
rect m2 $x1 175.5 [expr {$column_x + 0.9}] 178.5
stack 2 5 [expr {$column_x - 0.8}] 175.5 [expr {$column_x + 0.8}] 178.5
vstrap m5 $column_x 11.0 178.5 1.8
set x1 [expr {$bias_x - 28.1}]
set x2 [expr {$bias_x - 26.9}]
lassign [dict get $columns VB] column_x
rect m3 $x1 180.8 $x2 [expr {$bias_bottom + 0.5}]
via 2 $x1 180.8 $x2 181.2
hstrap m2 $x1 [expr {$column_x + 0.3}] 181.0 0.4
stack 2 5 [expr {$column_x - 0.3}] 180.8 [expr {$column_x + 0.3}] 181.2
vstrap m5 $column_x $column_bottom 181.2 0.6

# ITAIL round the west side of the balun to its pin on the north side
set x1 [expr {$bias_x - 29.8}]
set x2 [expr {$bias_x - 28.6}]
set column_x [expr {$stage_x - 16.5}]
set tail_y [expr {$balun_y + 106.5}]
rect m3 $x1 182.3 $x2 [expr {$bias_bottom + 0.5}]
via 2 $x1 182.3 $x2 182.7
hstrap m2 $x1 [expr {$column_x + 0.5}] 182.5 0.4
stack 2 5 [expr {$column_x - 0.5}] 182.3 [expr {$column_x + 0.5}] 182.7
vstrap m5 $column_x 182.2 [expr {$tail_y + 0.5}] 1.0
set x [expr {$balun_x - 9.0}]
hstrap m5 [expr {$column_x - 0.5}] [expr {$x + 0.3}] $tail_y 1.0
vstrap m5 $x [expr {$balun_y + 92.5}] [expr {$tail_y + 0.5}] 0.6

# TRIM_IREF straight down over the comparator to the south edge
lassign [cmp_pin IREF] x1 x2
rect m4 $x1 [expr {$cmp_top - 0.5}] $x2 [expr {$cmp_top + 2.3}]
stack 4 5 [expr {$x1 + 0.1}] [expr {$cmp_top - 0.7}] [expr {$x2 - 0.1}] [expr {$cmp_top + 2.2}]
rect m5 $x1 0 $x2 [expr {$cmp_top + 2.3}]
pin TRIM_IREF m5 $x1 0 $x2 1
puts "bedside_balun: drew the logic and bias straps"

# Supply trunks over the bias generator, which uses no metal above Metal3
set vss_y 190.0
set vdd_y 197.0
hstrap m7 8.0 [expr {$cmp_x + 23.0}] $vss_y 4.0
via 6 8.0 [expr {$vss_y - 2.0}] 13.0 [expr {$vss_y + 2.0}]
hstrap m7 0.0 [expr {$cmp_x + 23.0}] $vdd_y 4.0
via 6 0.0 [expr {$vdd_y - 2.0}] 5.0 [expr {$vdd_y + 2.0}]

# Bias generator supplies up to the trunks
set x1 [expr {$bias_x - 13.0}]
set x2 [expr {$bias_x - 10.0}]
rect m3 $x1 [expr {$bias_bottom - 1.0}] $x2 [expr {$bias_bottom + 0.5}]
stack 3 7 [expr {$x1 + 0.05}] [expr {$bias_bottom - 1.0}] [expr {$x2 - 0.05}] [expr {$bias_bottom + 1.0}]
rect m7 [expr {$x1 - 0.05}] [expr {$bias_bottom - 1.1}] [expr {$x2 + 0.05}] $vss_y
set x1 [expr {$bias_x - 4.0}]
set x2 [expr {$bias_x - 1.0}]
rect m3 $x1 [expr {$bias_bottom - 1.0}] $x2 [expr {$bias_bottom + 0.5}]
stack 3 6 [expr {$x1 + 0.05}] [expr {$bias_bottom - 1.0}] [expr {$x2 - 0.05}] [expr {$bias_bottom + 1.0}]
rect m6 [expr {$x1 - 0.45}] [expr {$bias_bottom - 1.5}] [expr {$x2 + 0.45}] [expr {$vdd_y + 2.0}]
via 6 [expr {$x1 + 0.5}] [expr {$vdd_y - 1.5}] [expr {$x2 - 0.5}] [expr {$vdd_y + 1.5}]

# Comparator supplies up to the trunks
lassign [cmp_pin VSS] x1 x2
rect m4 $x1 [expr {$cmp_top - 0.5}] $x2 [expr {$vss_y + 1.0}]
stack 4 7 [expr {$x2 - 2.0}] [expr {$vss_y - 1.0}] $x2 [expr {$vss_y + 1.0}]
lassign [cmp_pin VDD] x1 x2
rect m4 $x1 [expr {$cmp_top - 0.5}] $x2 [expr {$vdd_y + 1.0}]
stack 4 7 [expr {$x1 + 0.5}] [expr {$vdd_y - 1.0}] [expr {$x2 - 0.5}] [expr {$vdd_y + 1.0}]
puts "bedside_balun: drew the supply trunks"

# Abstract size
box values 0um 0um ${width}um ${height}um
set saved [units]
units internal
property FIXED_BBOX [box values]
units {*}$saved

gds write bedside_balun.gds
lef write -hide
puts "bedside_balun: wrote bedside_balun.gds and bedside_balun.lef"
quit -noprompt
