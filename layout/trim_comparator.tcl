# trim_comparator layout

source [file join [file dirname [info script]] draw.tcl]

# Check the order lists
# X is a dummy. In the mirror, R and O are units of the input (MR1, MR2) and output
# (MO1, MO2) branches and H is MOX. In the StrongARM, A and B are the two halves of a
# pair (C and E for the second reset pair), I and J the input pair and T the tail.
set mirror_order {X R O O R R O O R H R O O R R O O R X}
set cascode_order {X R O O R R O O R R O O R R O O R X}
set input_order {A B B A}
set latch_n_order {A B B A}
set latch_p_order {A B B A}
set reset_order {C A E B B E A C}
set nmos_order {X A B I J T J I B A X}
set pmos_order {X C A E B I J J I B E A C X}
check_order "reference mirror" $mirror_order {X 2 R 8 O 8 H 1}
check_order "mirror cascodes" $cascode_order {X 2 R 8 O 8}
check_order "input pair" $input_order {A 2 B 2}
check_order "NMOS latch pair" $latch_n_order {A 2 B 2}
check_order "PMOS latch pair" $latch_p_order {A 2 B 2}
check_order "reset switches" $reset_order {A 2 B 2 C 2 E 2}
check_order "StrongARM NMOS row" $nmos_order {X 2 A 2 B 2 I 2 J 2 T 1}
check_order "StrongARM PMOS row" $pmos_order {X 2 A 2 B 2 C 2 E 2 I 2 J 2}

# Draw a substrate tie strip
proc ptap {x1 y1 x2 y2} {
    box values {*}[lmap v [list $x1 $y1 $x2 $y2] {format %.3fum $v}]
    sg13g2::subconn_draw
}

# Draw a well tie strip, as the kit draws its substrate ties
proc ntap {x1 y1 x2 y2} {
    rect nsc $x1 $y1 $x2 $y2
    rect nsd [expr {$x1 - 0.07}] [expr {$y1 - 0.07}] [expr {$x2 + 0.07}] [expr {$y2 + 0.07}]
    rect m1 [expr {$x1 - 0.05}] $y1 [expr {$x2 + 0.05}] $y2
}

# Find a device's columns, from the left
proc columns {nf l} {
    set pitch [expr {$l + 0.38}]
    set list {}
    for {set k 0} {$k <= $nf} {incr k} {
        lappend list [expr {($k - $nf / 2.0) * $pitch}]
    }
    return $list
}

# Draw a device cell once for each size
proc mos {type w l nf gate} {
    set cell [string map {. p} "tc_${type}_${w}_${l}_${nf}_$gate"]
    if {[lsearch $::drawn $cell] < 0} {
        set contacts [expr {$gate eq "bottom" ? {topc 0 botc 1} : {topc 1 botc 0}}]
        device $cell sg13_lv_$type [dict merge $contacts [list w $w l $l nf $nf \
            guard 0 conn_gates 1 viasrc 0 viadrn 0 viagate 0 doports 0]]
        lappend ::drawn $cell
        load trim_comparator -silent
    }
    return $cell
}
set drawn {}
load trim_comparator -silent
box values 0 0 0 0

# Record a stub's via onto a track
# Each logic row has a gate channel on one side and a source and drain channel on the
# other. Stubs are Metal2, tracks Metal3, and the spines that join a net's tracks Metal4.
set hooks {}
proc hook {channel net x} {
    lappend ::hooks [list $channel $net $x]
}

# Place a logic device on its row line and record its stubs
# swap exchanges source and drain, which makes the StrongARM's right half the mirror
# image of its left.
proc logic {type x w l nf d g s {swap 0}} {
    set up [expr {$type eq "pmos"}]
    set cell [mos $type $w $l $nf [expr {$up ? "bottom" : "top"}]]
    set row [expr {$up ? 0.0 : $::row_n}]
    set y [expr {$up ? $row + $w / 2.0 - 0.095 : $row - $w / 2.0 + 0.095}]
    place $cell $x $y
    set cols [columns $nf $l]
    set first [expr {$x + [lindex $cols 0]}]
    set last [expr {$x + [lindex $cols end]}]
    set sd [expr {$up ? "psd" : "nsd"}]
    set gc [expr {$up ? "pg" : "ng"}]

    # Take the gate pad out to a via
    if {$up} {
        rect m1 $first -0.95 $last -0.14
        via 1 [expr {$x - 0.15}] -0.9 [expr {$x + 0.15}] -0.6
    } else {
        rect m1 $first [expr {$row + 0.14}] $last [expr {$row + 0.95}]
        via 1 [expr {$x - 0.15}] [expr {$row + 0.6}] [expr {$x + 0.15}] [expr {$row + 0.9}]
    }
    hook $gc $g $x

    # Drop a via on every column
    set width [expr {$nf > 1 ? 0.29 : 0.2}]
    set k 0
    foreach c $cols {
        set cx [expr {$x + $c}]
        set net [expr {($k % 2 == 0) != $swap ? $s : $d}]
        if {$up} {
            via 1 [expr {$cx - 0.1}] 0.12 [expr {$cx + 0.1}] [expr {$w - 0.12}]
        } else {
            via 1 [expr {$cx - 0.1}] [expr {$row - $w + 0.12}] [expr {$cx + 0.1}] [expr {$row - 0.12}]
        }
        lappend ::stubs [list $sd $net $cx $width]
        hook $sd $net $cx
        incr k
    }
}

# Place a dummy with every terminal on its rail
proc dummy {type x w l} {
    set up [expr {$type eq "pmos"}]
    set cell [mos $type $w $l 1 [expr {$up ? "bottom" : "top"}]]
    set row [expr {$up ? 0.0 : $::row_n}]
    set y [expr {$up ? $row + $w / 2.0 - 0.095 : $row - $w / 2.0 + 0.095}]
    place $cell $x $y
    set half [expr {($l + 0.38) / 2.0 + 0.13}]
    if {$up} {
        rect m1 [expr {$x - $half}] -0.3 [expr {$x + $half}] [expr {$w - 0.07}]
        via 1 [expr {$x - 0.1}] 0.12 [expr {$x + 0.1}] [expr {$w - 0.12}]
        lappend ::stubs [list psd VDD $x 0.2]
        hook psd VDD $x
    } else {
        rect m1 [expr {$x - $half}] [expr {$row - $w + 0.07}] [expr {$x + $half}] [expr {$row + 0.3}]
        via 1 [expr {$x - 0.1}] [expr {$row - $w + 0.12}] [expr {$x + 0.1}] [expr {$row - 0.12}]
        lappend ::stubs [list nsd VSS $x 0.2]
        hook nsd VSS $x
    }
}
set stubs {}

# Set out a row of devices from a left edge
proc row {left entries} {
    set x $left
    foreach entry $entries {
        lassign $entry type w l nf
        set half [expr {$nf * ($l + 0.38) / 2.0 + 0.45}]
        set x [expr {$x + $half}]
        lappend ::placed [list $x {*}$entry]
        set x [expr {$x + $half + 0.6}]
    }
    return $x
}

# Measure a row
proc span {entries} {
    set x 0
    foreach entry $entries {
        lassign $entry type w l nf
        set x [expr {$x + $nf * ($l + 0.38) + 0.9 + 0.6}]
    }
    return [expr {$x - 0.6}]
}

# Row lines and the StrongARM's axis
set row_n -23.5
set axis 40.0

# List the StrongARM PMOS row
set kinds {
    X {dummy pmos 0.5 0.13 1 - - -}
    A {logic pmos 0.5 0.13 1 OP CLK VDD}
    B {logic pmos 0.5 0.13 1 ON CLK VDD}
    C {logic pmos 0.5 0.13 1 XP CLK VDD}
    E {logic pmos 0.5 0.13 1 XN CLK VDD}
    I {logic pmos 1 0.13 1 OP ON VDD}
    J {logic pmos 1 0.13 1 ON OP VDD}
}
set pmos_row [lmap kind $pmos_order {
    set entry [dict get $kinds $kind]
    list {*}[lrange $entry 1 end] [string map {logic pair} [lindex $entry 0]]
}]

# List the StrongARM NMOS row
set kinds {
    X {dummy nmos 1 0.13 1 - - -}
    A {logic nmos 1 0.13 1 OP ON XP}
    B {logic nmos 1 0.13 1 ON OP XN}
    I {logic nmos 4 0.26 1 XP VREP TAIL}
    J {logic nmos 4 0.26 1 XN VTH TAIL}
    T {logic nmos 1 0.13 1 TAIL CLK VSS}
}
set nmos_row [lmap kind $nmos_order {
    set entry [dict get $kinds $kind]
    list {*}[lrange $entry 1 end] [string map {logic pair} [lindex $entry 0]]
}]

# List the switches, output inverters and SR latch
# The switches sit at the left ends, next to the spines of the nodes that they pull.
set pmos_left {
    {pmos 2 0.13 1 NG EN VDD logic}
    {pmos 1 0.13 1 NI EN VDD logic}
    {pmos 1 0.13 1 ENB EN VDD logic}
    {pmos 1 0.13 1 SET OP VDD logic}
}
set nmos_left {
    {nmos 5 0.13 8 NI EN IREF logic}
    {nmos 1 0.13 1 VREP ENB VSS logic}
    {nmos 2 0.13 1 NDIV EN VSS logic}
    {nmos 0.5 0.13 1 ENB EN VSS logic}
    {nmos 0.5 0.13 1 SET OP VSS logic}
}
set pmos_right {
    {pmos 1 0.13 1 RST ON VDD logic}
    {pmos 2 0.13 1 NQA RST VDD logic}
    {pmos 2 0.13 1 Q QB NQA logic}
    {pmos 2 0.13 1 NQB SET VDD logic}
    {pmos 2 0.13 1 QB Q NQB logic}
    {pmos 2 0.13 1 OUT QB VDD logic}
}
set nmos_right {
    {nmos 0.5 0.13 1 RST ON VSS logic}
    {nmos 0.5 0.13 1 Q RST VSS logic}
    {nmos 0.5 0.13 1 Q QB VSS logic}
    {nmos 0.5 0.13 1 QB SET VSS logic}
    {nmos 0.5 0.13 1 QB Q VSS logic}
    {nmos 1 0.13 1 OUT QB VSS logic}
}

# Place both rows about the axis
set placed {}
set right 0
foreach {left middle after} [list $pmos_left $pmos_row $pmos_right $nmos_left $nmos_row $nmos_right] {
    set start [expr {$axis - [span $middle] / 2.0}]
    row [expr {$start - 1.5 - [span $left]}] $left
    set end [row $start $middle]
    set right [expr {max($right, [row [expr {$end + 0.9}] $after])}]
}
foreach entry $placed {
    lassign $entry x type w l nf d g s kind
    if {$kind eq "dummy"} {
        dummy $type $x $w $l
    } elseif {$kind eq "logic"} {
        logic $type $x $w $l $nf $d $g $s
    } else {
        logic $type $x $w $l $nf $d $g $s [expr {$x > $axis}]
    }
}
set left [tcl::mathfunc::min {*}[lmap entry $placed {
    lassign $entry x type w l nf
    expr {$x - $nf * ($l + 0.38) / 2.0 - 2.0}
}]]
puts "trim_comparator: placed [llength $placed] logic devices"

# Tie the wells and the substrate
rect nwell [expr {$left - 0.5}] -0.35 [expr {$right + 1.5}] 3.5
ntap [expr {$left + 0.3}] 2.6 [expr {$right + 1.0}] 2.9
ptap [expr {$left + 0.3}] [expr {$row_n - 5.8}] [expr {$right + 1.0}] [expr {$row_n - 5.5}]
foreach x [list [expr {$left + 0.8}] [expr {$right + 0.5}]] {
    via 1 [expr {$x - 0.1}] 2.6 [expr {$x + 0.1}] 2.9
    lappend stubs [list psd VDD $x 0.2]
    hook psd VDD $x
    via 1 [expr {$x - 0.1}] [expr {$row_n - 5.8}] [expr {$x + 0.1}] [expr {$row_n - 5.5}]
    lappend stubs [list nsd VSS $x 0.2]
    hook nsd VSS $x
}

# Lay out the channels' tracks, net and width from the row outwards
set channels {
    psd {up 4.8 {VDD 1.0 NG 0.5 NI 0.5 ENB 0.5 OP 0.5 ON 0.5 XP 0.5 XN 0.5 SET 0.5
        RST 0.5 NQA 0.5 Q 0.5 NQB 0.5 QB 0.5 OUT 0.5}}
    pg {down -2.4 {EN 0.5 CLK 0.5 ON 0.5 OP 0.5 RST 0.5 QB 0.5 SET 0.5 Q 0.5}}
    ng {up -21.7 {EN 0.5 CLK 0.5 VREP 0.5 VTH 0.5 ON 0.5 OP 0.5 RST 0.5 QB 0.5 SET 0.5
        Q 0.5 ENB 0.5}}
    nsd {down -31.0 {VSS 1.0 NI 1.2 IREF 1.2 VREP 0.5 NDIV 0.5 ENB 0.5 OP 0.5 ON 0.5
        XP 0.5 XN 0.5 TAIL 0.5 SET 0.5 RST 0.5 Q 0.5 QB 0.5 OUT 0.5}}
}
set tracks {}
dict for {channel spec} $channels {
    lassign $spec direction edge list
    set sign [expr {$direction eq "up" ? 1 : -1}]
    foreach {net width} $list {
        set near $edge
        set far [expr {$edge + $sign * $width}]
        dict set tracks $channel $net [list [expr {min($near, $far)}] [expr {max($near, $far)}]]
        set edge [expr {$far + $sign * 0.5}]
    }
}

# Set out the spines, centre and width
# The 2 mA paths (NI, NG, VREP, IREF) and VDD get wide spines for electromigration, and
# the StrongARM's own spines stand in mirror pairs about the axis.
set spines {}
set x -2.5
foreach {net width} {NDIV 0.6 VTH 0.6 ENB 0.6 EN 0.6 NI 1.6 NG 1.6 VREP 1.6 IREF 1.6 VSS 1.0 VDD 3.0} {
    set x [expr {$x - $width / 2.0}]
    dict set spines $net [list $x $width]
    set x [expr {$x - $width / 2.0 - 0.8}]
}
set spine_left [expr {$x + 0.8}]
foreach {net offset} {OP -2.0 ON 2.0 XP -3.0 XN 3.0} {
    dict set spines $net [list [expr {$axis + $offset}] 0.6]
}
set x [expr {$right + 2.5}]
foreach net {SET RST Q QB OUT} {
    dict set spines $net [list $x 0.6]
    set x [expr {$x + 1.4}]
}

# Run each stub from its device to its track
foreach stub $stubs {
    lassign $stub channel net x width
    lassign [dict get $tracks $channel $net] y1 y2
    set half [expr {$width / 2.0}]
    if {$channel eq "psd"} {
        rect m2 [expr {$x - $half}] 0.12 [expr {$x + $half}] $y2
    } else {
        rect m2 [expr {$x - $half}] $y1 [expr {$x + $half}] [expr {$row_n - 0.12}]
    }
}
foreach entry $hooks {
    lassign $entry channel net x
    lassign [dict get $tracks $channel $net] y1 y2
    if {$channel eq "pg"} {
        rect m2 [expr {$x - 0.1}] $y1 [expr {$x + 0.1}] -0.75
    } elseif {$channel eq "ng"} {
        rect m2 [expr {$x - 0.1}] [expr {$row_n + 0.75}] [expr {$x + 0.1}] $y2
    }
    set inset [expr {min(0.1, ($y2 - $y1 - 0.2) / 2.0)}]
    if {$y2 - $y1 > 0.9} {
        set inset 0.2
    }
    via 2 [expr {$x - 0.1}] [expr {$y1 + $inset}] [expr {$x + 0.1}] [expr {$y2 - $inset}]
}

# Draw the tracks between their outermost hooks and spines
set reach {}
foreach entry $hooks {
    lassign $entry channel net x
    dict lappend reach "$channel $net" $x
}
dict for {key xs} $reach {
    lassign $key channel net
    if {[dict exists $spines $net]} {
        lassign [dict get $spines $net] x width
        lappend xs [expr {$x - $width / 2.0}] [expr {$x + $width / 2.0}]
    }
    lassign [dict get $tracks $channel $net] y1 y2
    rect m3 [expr {[tcl::mathfunc::min {*}$xs] - 0.5}] $y1 [expr {[tcl::mathfunc::max {*}$xs] + 0.5}] $y2
}

# Join each spine to its tracks
set ends {}
dict for {key xs} $reach {
    lassign $key channel net
    if {![dict exists $spines $net]} continue
    lassign [dict get $spines $net] x width
    lassign [dict get $tracks $channel $net] y1 y2
    set half [expr {$width / 2.0 - 0.1}]
    set inset [expr {$y2 - $y1 > 0.9 ? 0.15 : 0.1}]
    via 3 [expr {$x - $half}] [expr {$y1 + $inset}] [expr {$x + $half}] [expr {$y2 - $inset}]
    dict lappend ends $net $y1 $y2
}
puts "trim_comparator: wired the logic rows"

# Bring CLK up the axis
set clock_top [lindex [dict get $tracks pg CLK] 1]
set bottom [expr {[lindex [dict get $tracks nsd OUT] 0] - 2.0}]
rect m4 [expr {$axis - 0.3}] $bottom [expr {$axis + 0.3}] $clock_top
foreach channel {pg ng} {
    lassign [dict get $tracks $channel CLK] y1 y2
    rect m3 [expr {$axis - 0.5}] $y1 [expr {$axis + 0.5}] $y2
    via 3 [expr {$axis - 0.2}] [expr {$y1 + 0.1}] [expr {$axis + 0.2}] [expr {$y2 - 0.1}]
}
pin CLK m4 [expr {$axis - 0.3}] $bottom [expr {$axis + 0.3}] [expr {$bottom + 1.0}]

# Set out the reference mirror
# The main row has its gates below and the cascode row its gates above, so that each
# unit's drain faces its cascode's source across a Metal3 patch of its own.
set y_main 25.0
set y_casc [expr {$y_main + 7.5}]
set vdd_band [list [expr {$y_main - 2.35}] [expr {$y_main - 0.25}]]
set na_bus [list [expr {$y_main + 1.0}] [expr {$y_main + 2.2}]]
set nb_bus [list [expr {$y_casc - 2.2}] [expr {$y_casc - 1.0}]]
set ng_band [list [expr {$y_casc + 3.9}] [expr {$y_casc + 5.5}]]
set vrep_band [list [expr {$y_casc + 6.0}] [expr {$y_casc + 7.6}]]
set main_cell [mos pmos 5 0.3 16 bottom]          ;# MR1, MO1 unit: 80 um in 16 fingers
set cascode_cell [mos pmos 5 0.13 16 top]          ;# MR2, MO2 unit: 80 um in 16 fingers
set half_cell [mos pmos 4.9667 0.3 3 bottom]       ;# MOX: 14.9 um, half a DAC step

# Centre the slots, MOX's narrow
set x 0.0
set slots {}
foreach kind $mirror_order {
    set width [expr {$kind eq "H" ? 3.2 : 12.0}]
    lappend slots [expr {$x + $width / 2.0}]
    set x [expr {$x + $width}]
}
set mirror_right $x

# Place the main row
foreach kind $mirror_order xs $slots {
    set nf [expr {$kind eq "H" ? 3 : 16}]
    place [expr {$kind eq "H" ? $half_cell : $main_cell}] $xs $y_main

    # Join the sources to the VDD band and the drains to the patch
    set k 0
    foreach c [columns $nf 0.3] {
        set cx [expr {$xs + $c}]
        if {$k % 2 == 0 || $kind eq "X"} {
            set y1 [expr {$y_main - 2.2}]
            set y2 [expr {$y_main - 0.4}]
        } else {
            set y1 [expr {$y_main + 0.4}]
            set y2 [expr {$y_main + 2.4}]
        }
        via 1 [expr {$cx - 0.1}] $y1 [expr {$cx + 0.1}] $y2
        via 2 [expr {$cx - 0.1}] $y1 [expr {$cx + 0.1}] $y2
        incr k
    }
    set first [expr {$xs + [lindex [columns $nf 0.3] 0]}]
    set last [expr {$xs + [lindex [columns $nf 0.3] end]}]

    # Short a dummy onto VDD, gate and all
    if {$kind eq "X"} {
        rect m1 [expr {$first - 0.13}] [expr {$y_main - 2.705}] [expr {$last + 0.13}] [expr {$y_main + 2.525}]
        continue
    }
    rect m1 $first [expr {$y_main - 3.4}] $last [expr {$y_main - 2.545}]

    # Draw the patch and drop it onto its branch's bus
    rect m3 [expr {$first - 0.2}] [expr {$y_main + 0.3}] [expr {$last + 0.2}] [expr {$y_casc - 0.3}]
    set bus [expr {$kind eq "R" ? $na_bus : $nb_bus}]
    via 3 [expr {$first + 0.3}] [expr {[lindex $bus 0] + 0.2}] [expr {$last - 0.3}] [expr {[lindex $bus 1] - 0.2}]
}

# Place the cascode row, with no unit over MOX
set centre [lsearch $mirror_order H]
foreach kind $cascode_order xs [lreplace $slots $centre $centre] {
    place $cascode_cell $xs $y_casc
    set cols [columns 16 0.13]
    set first [expr {$xs + [lindex $cols 0]}]
    set last [expr {$xs + [lindex $cols end]}]

    # Short a dummy onto the ring, gate and all
    if {$kind eq "X"} {
        rect m1 [expr {$first - 0.13}] [expr {$y_casc - 2.525}] [expr {$last + 0.13}] [expr {$y_casc + 2.705}]
        set edge [expr {$xs < $mirror_right / 2.0 ? -1.0 : $mirror_right + 1.0}]
        rect m1 [expr {min($edge, $xs)}] [expr {$y_casc - 1.0}] [expr {max($edge, $xs)}] [expr {$y_casc + 1.0}]
        continue
    }
    rect m1 $first [expr {$y_casc + 2.545}] $last [expr {$y_casc + 3.4}]

    # Join the sources to the patch and the drains to their band
    set band [expr {$kind eq "R" ? $ng_band : $vrep_band}]
    set k 0
    foreach c $cols {
        set cx [expr {$xs + $c}]
        if {$k % 2 == 0} {
            via 1 [expr {$cx - 0.1}] [expr {$y_casc - 2.4}] [expr {$cx + 0.1}] [expr {$y_casc - 0.4}]
            via 2 [expr {$cx - 0.1}] [expr {$y_casc - 2.4}] [expr {$cx + 0.1}] [expr {$y_casc - 0.4}]
        } else {
            via 1 [expr {$cx - 0.1}] [expr {$y_casc + 0.4}] [expr {$cx + 0.1}] [expr {$y_casc + 2.2}]
            rect m2 [expr {$cx - 0.1}] [expr {$y_casc + 0.4}] [expr {$cx + 0.1}] [lindex $band 1]
            via 2 [expr {$cx - 0.1}] [expr {[lindex $band 0] + 0.2}] [expr {$cx + 0.1}] [expr {[lindex $band 1] - 0.2}]
        }
        incr k
    }
}

# Run the gate lines, buses and bands along the mirror
set first_unit [expr {[lindex $slots 1] - 6.0}]
set last_unit [expr {[lindex $slots end-1] + 6.0}]
rect m1 -0.5 [expr {$y_main - 3.4}] [expr {$last_unit - 0.5}] [expr {$y_main - 3.05}]
rect m1 -0.5 [expr {$y_casc + 3.05}] [expr {$last_unit - 0.5}] [expr {$y_casc + 3.4}]
rect m4 $first_unit [lindex $na_bus 0] $last_unit [lindex $na_bus 1]
rect m4 $first_unit [lindex $nb_bus 0] $last_unit [lindex $nb_bus 1]
foreach band [list $vdd_band $ng_band $vrep_band] net {VDD NG VREP} {
    set x [lindex [dict get $spines $net] 0]
    rect m3 [expr {$x - 1.5}] [lindex $band 0] [expr {$mirror_right - 0.5}] [lindex $band 1]
}
rect m4 0.0 [lindex $vdd_band 0] [expr {$mirror_right - 0.5}] [lindex $vdd_band 1]

# Widen the VDD band up to the first unit
# All 4.1 mA of the mirror enters at the left end, which would load 2.1 um of Metal3 to 1.95 mA/um.
set x [lindex [dict get $spines VDD] 0]
rect m3 [expr {$x - 1.5}] [lindex $vdd_band 0] 5.5 [expr {[lindex $vdd_band 1] + 1.0}]
for {set x 1.0} {$x < $mirror_right - 2.0} {set x [expr {$x + 6.0}]} {
    via 3 $x [expr {[lindex $vdd_band 0] + 0.2}] [expr {$x + 2.0}] [expr {[lindex $vdd_band 1] - 0.2}]
}

# Ring the mirror with a well tie on VDD
box values -1.0um [format %.3fum [expr {$y_main - 4.2}]] [format %.3fum [expr {$mirror_right + 1.0}]] [format %.3fum [expr {$y_casc + 8.3}]]
sg13g2::nwell_draw
via 1 -1.1 [expr {[lindex $vdd_band 0] + 0.2}] -0.9 [expr {[lindex $vdd_band 1] - 0.2}]
via 2 -1.1 [expr {[lindex $vdd_band 0] + 0.2}] -0.9 [expr {[lindex $vdd_band 1] - 0.2}]

# Hop the gate lines over the ring on metal2
set ng_hop [list [expr {$y_main - 3.4}] [expr {$y_main - 3.05}]]
set ni_hop [list [expr {$y_casc + 3.05}] [expr {$y_casc + 3.4}]]
foreach hop [list $ng_hop $ni_hop] net {NG NI} {
    lassign $hop y1 y2
    via 1 -0.5 $y1 -0.2 [expr {max($y2, $y1 + 0.3)}]
    set x [lindex [dict get $spines $net] 0]
    rect m2 [expr {$x - 0.6}] $y1 -0.2 [expr {max($y2, $y1 + 0.3)}]
    via 2 [expr {$x - 0.5}] $y1 [expr {$x + 0.5}] [expr {max($y2, $y1 + 0.3)}]
    via 3 [expr {$x - 0.5}] $y1 [expr {$x + 0.5}] [expr {max($y2, $y1 + 0.3)}]
    rect m3 [expr {$x - 0.6}] $y1 [expr {$x + 0.6}] [expr {max($y2, $y1 + 0.3)}]
    dict lappend ends $net $y1 $y2
}
foreach band [list $vdd_band $ng_band $vrep_band] net {VDD NG VREP} {
    lassign [dict get $spines $net] x width
    set half [expr {min($width / 2.0 - 0.1, 1.0)}]
    set top [expr {[lindex $band 1] + ($net eq "VDD" ? 1.0 : 0.0)}]
    via 3 [expr {$x - $half}] [expr {[lindex $band 0] + 0.15}] [expr {$x + $half}] [expr {$top - 0.15}]
    dict lappend ends $net [lindex $band 0] $top
}
puts "trim_comparator: drew the reference mirror"

# Draw the divider strips, RB and CTH
# Resistors take bar 0 (CntB.h1), and the MIM guard 0, which would otherwise make it a cap_rfcmim.
device tc_strip rppd {w 1 l 9.35 bar 0 guard 0 doports 0}    ;# RT and RD unit: 24 make 1.2 V into 20 uA
device tc_rb rppd {w 10 l 4 bar 0 guard 0 doports 0}         ;# RB: 2 mA sets about 0.2 V of Vsd
device tc_cth cap_cmim {w 17 l 17 guard 0 doports 0}         ;# CTH: matches the VREP node for kickback
load trim_comparator -silent

# Place the strips side by side, seven of RT then seventeen of RD in one serpentine
set y_div -25.0
set strip_right [expr {$spine_left - 3.0}]
set strip_left [expr {$strip_right - 2.0 * 23}]
for {set i 0} {$i < 24} {incr i} {
    place tc_strip [expr {$strip_left + 2.0 * $i}] $y_div
}
for {set i 0} {$i < 23} {incr i} {
    set y [expr {$i % 2 == 0 ? $y_div - 5.1 : $y_div + 4.73}]
    set x [expr {$strip_left + 2.0 * $i}]
    rect m2 [expr {$x - 0.43}] $y [expr {$x + 2.43}] [expr {$y + 0.37}]
}

# Take VDD from the first strip's top
set x [lindex [dict get $spines VDD] 0]
rect m3 [expr {$strip_left - 0.5}] [expr {$y_div + 4.5}] [expr {$x + 1.0}] [expr {$y_div + 5.3}]
via 2 [expr {$strip_left - 0.3}] [expr {$y_div + 4.78}] [expr {$strip_left + 0.3}] [expr {$y_div + 5.05}]
via 3 [expr {$x - 1.0}] [expr {$y_div + 4.6}] [expr {$x + 1.0}] [expr {$y_div + 5.2}]
dict lappend ends VDD [expr {$y_div + 4.5}] [expr {$y_div + 5.3}]

# Take VTH from the joint of RT6 and RD0, out to CTH and the spine
set x [expr {$strip_left + 2.0 * 6 + 1.0}]
rect m2 [expr {$x - 0.2}] [expr {$y_div - 5.1}] [expr {$x + 0.2}] [expr {$y_div + 0.3}]
via 2 [expr {$x - 0.2}] [expr {$y_div - 0.3}] [expr {$x + 0.2}] [expr {$y_div + 0.3}]
set stack_x [expr {$strip_left - 2.5}]
set x [lindex [dict get $spines VTH] 0]
rect m3 [expr {$stack_x - 0.6}] [expr {$y_div - 0.4}] [expr {$x + 0.3}] [expr {$y_div + 0.4}]
via 3 [expr {$x - 0.2}] [expr {$y_div - 0.3}] [expr {$x + 0.2}] [expr {$y_div + 0.3}]
dict lappend ends VTH [expr {$y_div - 0.4}] [expr {$y_div + 0.4}]
box values [format %.3fum [expr {$stack_x + 1.0}]] [format %.3fum [expr {$y_div - 0.2}]] \
    [format %.3fum [expr {$stack_x + 1.4}]] [format %.3fum [expr {$y_div + 0.2}]]
label VTH c m3

# Take NDIV from the last strip's top
set x [expr {$strip_left + 2.0 * 23}]
rect m2 [expr {$x - 0.2}] [expr {$y_div - 1.9}] [expr {$x + 0.2}] [expr {$y_div + 5.1}]
via 2 [expr {$x - 0.2}] [expr {$y_div - 1.8}] [expr {$x + 0.2}] [expr {$y_div - 1.2}]
set spine [lindex [dict get $spines NDIV] 0]
rect m3 [expr {$x - 0.3}] [expr {$y_div - 1.9}] [expr {$spine + 0.3}] [expr {$y_div - 1.1}]
via 3 [expr {$spine - 0.2}] [expr {$y_div - 1.8}] [expr {$spine + 0.2}] [expr {$y_div - 1.2}]
dict lappend ends NDIV [expr {$y_div - 1.9}] [expr {$y_div - 1.1}]

# Place CTH beside VTH, its bottom plate on VSS
set cap_x [expr {$stack_x - 1.6 - 9.1}]
place tc_cth $cap_x $y_div
stack 3 6 [expr {$stack_x - 0.5}] [expr {$y_div - 0.5}] [expr {$stack_x + 0.5}] [expr {$y_div + 0.5}]
rect m6 [expr {$cap_x + 6.0}] [expr {$y_div - 1.0}] [expr {$stack_x + 1.0}] [expr {$y_div + 1.0}]
set x [lindex [dict get $spines VSS] 0]
rect m5 [expr {$cap_x + 8.0}] [expr {$y_div - 8.8}] [expr {$x + 0.5}] [expr {$y_div - 7.8}]
via 4 [expr {$x - 0.4}] [expr {$y_div - 8.7}] [expr {$x + 0.4}] [expr {$y_div - 7.9}]
dict lappend ends VSS [expr {$y_div - 8.8}] [expr {$y_div - 7.8}]
puts "trim_comparator: drew the threshold divider"

# Place RB between NG and NI, left of the spines
set rb_x [expr {$spine_left - 8.5}]
set rb_y 1.0
place tc_rb $rb_x $rb_y
foreach side {1 -1} net {NG NI} {
    set y [expr {$rb_y + 2.24 * $side}]
    via 2 [expr {$rb_x - 4.8}] [expr {$y - 0.1}] [expr {$rb_x + 4.8}] [expr {$y + 0.1}]
    set x [lindex [dict get $spines $net] 0]
    rect m3 [expr {$rb_x - 5.0}] [expr {$y - 0.6}] [expr {$x + 0.8}] [expr {$y + 0.6}]
    via 3 [expr {$x - 0.7}] [expr {$y - 0.5}] [expr {$x + 0.7}] [expr {$y + 0.5}]
    dict lappend ends $net [expr {$y - 0.6}] [expr {$y + 0.6}]
}

# Draw the spines, with the external nets down to their pins
foreach net {VDD VSS IREF VREP EN OUT} {
    dict lappend ends $net $bottom
}
dict for {net ys} $ends {
    lassign [dict get $spines $net] x width
    set x1 [expr {$x - $width / 2.0}]
    set x2 [expr {$x + $width / 2.0}]
    rect m4 $x1 [tcl::mathfunc::min {*}$ys] $x2 [tcl::mathfunc::max {*}$ys]
    if {[lsearch {VDD VSS IREF VREP EN OUT} $net] >= 0} {
        pin $net m4 $x1 $bottom $x2 [expr {$bottom + 1.0}]
    }
}

gds write trim_comparator.gds
puts "trim_comparator: wrote trim_comparator.gds"
quit -noprompt
