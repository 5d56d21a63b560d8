# bias_gen layout

source [file join [file dirname [info script]] draw.tcl]

set drawn [dict create]
set tracks {}
set track_width 0.6
set supply_width 1.2
set track_gap 0.4

# Nets that carry the DAC's output, the tail current or a supply get wide tracks
set wide {VDD VSS VB NS VX DS3 DS4 DF ITAIL}

# Draw a MOS unit and note where its stubs leave it
# Stripes 0, 2, ... rise as pin a, stripes 1, 3, ... as pin b, and the joined gate drops as pin g.
proc mos {cell kind w l nf} {
    device $cell $kind [list w $w l $l nf $nf guard 0 topc 0 botc 1 conn_gates 1 \
        viasrc 0 viadrn 0 viagate 0 doports 0]
    set pitch [expr {$l + 0.38}]
    set top [expr {$w / 2.0 + 0.025}]
    set bar [expr {-$w / 2.0 - 0.045}]
    set pins {}
    for {set k 0} {$k <= $nf} {incr k} {
        set role [expr {$k % 2 ? "b" : "a"}]
        lappend pins [list [expr {($k - $nf / 2.0) * $pitch}] [expr {$top - 0.1}] $role up 0.26]
    }
    lappend pins [list 0 $bar g down 0.26]
    dict set ::drawn $cell [dict create half [expr {$nf * $pitch / 2.0 + 0.5}] \
        top $top bottom [expr {$bar - 0.16}] pins $pins]
}

# Draw a resistor, pin a on its top contact and pin b on its bottom one
proc resistor {cell kind w l} {
    device $cell $kind [list w $w l $l bar 0 guard 0 doports 0]
    set edge [expr {$l / 2.0 + ($kind eq "rppd" ? 0.385 : 0.305)}]
    set inner [expr {$l / 2.0 + 0.15}]
    set width [expr {min($w - 0.4, 2.0)}]
    dict set ::drawn $cell [dict create half [expr {$w / 2.0 + 0.8}] top $edge bottom -$edge \
        pins [list [list 0 $inner a up $width] [list 0 -$inner b down $width]]]
}

# Paint a tie strip
proc tie {type x1 y1 x2 y2} {
    set contact [dict get {p psc n nsc} $type]
    set diffusion [dict get {p psd n nsd} $type]
    rect $contact $x1 $y1 $x2 $y2
    rect $diffusion [expr {$x1 - 0.07}] [expr {$y1 - 0.07}] [expr {$x2 + 0.07}] [expr {$y2 + 0.07}]
    rect m1 [expr {$x1 - 0.05}] $y1 [expr {$x2 + 0.05}] $y2
}

# Draw a tie unit that stands in a row between devices, its strip rising to the supply track
proc tie_unit {cell type} {
    load $cell -silent
    tie $type -0.15 -2.0 0.15 0
    dict set ::drawn $cell {half 0.9 top 0 bottom -2.0 pins {{0 -0.1 a up 0.26}}}
}

# Lay out a stack of tracks from y downwards, the first one a supply
proc stack_tracks {nets y} {
    set spans {}
    foreach net $nets {
        set height [expr {[dict size $spans] && $net ni $::wide ? $::track_width : $::supply_width}]
        dict set spans $net [list [expr {$y - $height}] $y]
        set y [expr {$y - $height - $::track_gap}]
    }
    return $spans
}

# Draw one row of units between its tracks and return the y below it
# Each unit is {cell nets}, nets mapping pins a, b and g to net names. The row's supply
# tracks, the first above and the last below, carry a tie strip of the given doping
# (n for a PMOS row, which then sits in one well).
proc row {type y upper lower units} {
    set above [stack_tracks $upper $y]
    set top [expr {[lindex [dict get $above [lindex $upper end]] 0] - 0.8}]

    # Place the units along the row
    set x 2.0
    set placed {}
    set bottom $top
    foreach unit $units {
        lassign $unit cell nets
        set geometry [dict get $::drawn $cell]
        set x [expr {$x + [dict get $geometry half]}]
        set yc [expr {$top - [dict get $geometry top]}]
        place $cell $x $yc
        lappend placed [list $x $yc $geometry $nets]
        set bottom [expr {min($bottom, $yc + [dict get $geometry bottom])}]
        set x [expr {$x + [dict get $geometry half]}]
    }
    set end $x
    set below {}
    set y [expr {$bottom - 0.8}]
    foreach net $lower {
        set height [expr {$net eq [lindex $lower end] || $net in $::wide ? $::supply_width : $::track_width}]
        dict set below $net [list [expr {$y - $height}] $y]
        set y [expr {$y - $height - $::track_gap}]
    }

    # Run a stub from every pin to its track
    foreach unit $placed {
        lassign $unit x yc geometry nets
        foreach pin [dict get $geometry pins] {
            lassign $pin dx dy role direction width
            set net [dict get $nets $role]
            set spans [expr {$direction eq "up" ? $above : $below}]
            if {![dict exists $spans $net]} {
                error "row at $y: no track for $net"
            }
            lassign [dict get $spans $net] y1 y2
            set x1 [expr {$x + $dx - $width / 2.0}]
            set x2 [expr {$x + $dx + $width / 2.0}]
            if {$direction eq "up"} {
                rect m1 $x1 [expr {$yc + $dy}] $x2 $y2
            } else {
                rect m1 $x1 $y1 $x2 [expr {$yc + $dy}]
            }
            via 1 [expr {$x1 + 0.03}] [expr {$y1 + 0.1}] [expr {$x2 - 0.03}] [expr {$y2 - 0.1}]
        }
    }

    # Tie the supply tracks down
    foreach spans [list $above $below] net [list [lindex $upper 0] [lindex $lower end]] {
        lassign [dict get $spans $net] y1 y2
        tie $type 2.0 [expr {$y1 + 0.3}] $end [expr {$y2 - 0.3}]
        via 1 2.0 [expr {$y1 + 0.3}] $end [expr {$y2 - 0.3}]
    }
    if {$type eq "n"} {
        rect nwell 0.8 [expr {$y + $::track_gap - 0.8}] [expr {$end + 1.2}] \
            [expr {[lindex [dict get $above [lindex $upper 0]] 1] + 0.8}]
    }

    # Note the tracks for the bus
    dict for {net span} $above {
        lappend ::tracks [list $net {*}$span $end]
    }
    dict for {net span} $below {
        lappend ::tracks [list $net {*}$span $end]
    }
    puts "bias_gen: row of [llength $units] units, [format %.1f $end] um long"
    return [expr {$y + $::track_gap}]
}

# Put a tie unit at both ends of a list of units and after every few of them
proc with_ties {units tie every} {
    set result [list $tie]
    set count 0
    foreach unit $units {
        lappend result $unit
        if {[incr count] % $every == 0} {
            lappend result $tie
        }
    }
    if {[lindex $result end] ne $tie} {
        lappend result $tie
    }
    return $result
}

# Expand an order list into units
proc expand {order kinds} {
    lmap kind $order {dict get $kinds $kind}
}

# Draw the units
# Each unit is one schematic unit at the schematic's size, so the reasons stay in its notes.
mos bias_gen_mirror sg13_lv_pmos 12 3 1      ;# MP1, MP2, MQ: 3 um long for mirror error
mos bias_gen_dac sg13_lv_pmos 5.06 1 3       ;# MD0 to MD4: one 3.1% step a unit
mos bias_gen_gate sg13_lv_pmos 4 1 1         ;# MP3: low-impedance gate line
mos bias_gen_tail sg13_lv_pmos 4.045 1 1     ;# MTF, MTS: one 3.1 uA finger
mos bias_gen_mk sg13_lv_pmos 4 1 3           ;# MK: keeps VX alive at code 31
mos bias_gen_pswitch sg13_lv_pmos 1 0.13 1   ;# holds and inverters
mos bias_gen_mtwf sg13_lv_pmos 1 0.13 19     ;# MTWF: the steering switches' drop
mos bias_gen_mtw sg13_lv_pmos 1 0.13 13      ;# MTW, MTX: one finger for two units
mos bias_gen_mwf sg13_lv_pmos 2.1 0.13 42    ;# MWF in two halves
foreach bit {0 1 2 3 4} {
    mos bias_gen_sw$bit sg13_lv_pmos 2 0.13 [expr {3 << $bit}]   ;# MW, MX: scaled with the cell
}
mos bias_gen_core sg13_lv_nmos 16 4 1        ;# MN1, MN2, MN3: 4 um long for offset
mos bias_gen_cascode sg13_lv_nmos 8 0.5 1    ;# MC2, MC3
mos bias_gen_inverter sg13_lv_nmos 0.5 0.13 1
mos bias_gen_nswitch sg13_lv_nmos 1 0.13 1   ;# MHN, MHB, MHT
mos bias_gen_ms2 sg13_lv_nmos 1 1 1
mos bias_gen_ms3 sg13_lv_nmos 1 0.5 1
mos bias_gen_mss sg13_lv_nmos 2 0.13 1
mos bias_gen_mq1 sg13_lv_nmos 1 2 1          ;# VC one Vgs above VN
mos bias_gen_mqs sg13_lv_nmos 4 0.13 1
mos bias_gen_mq0 sg13_lv_nmos 4 1 1
mos bias_gen_mtd sg13_lv_nmos 1.625 0.3 2    ;# MTD: M7's density
mos bias_gen_rf sg13_lv_nmos 2.75 0.13 1     ;# MB: one finger of M1's unit each
mos bias_gen_mdx sg13_lv_nmos 2.75 0.13 3    ;# MDX: three fingers like MB
resistor bias_gen_r1 rppd 2 30.4             ;# R1: 2 um wide for matching
resistor bias_gen_rs rsil 4.43 1.44          ;# RS: 4.3 ohm, the source coil's drop

# Draw MF as fourteen half cells of six fingers
# Each end of the DAC array then holds seven. LVS adds the widths, which gives the
# schematic's seven cells of twelve fingers.
mos bias_gen_fixed sg13_lv_pmos 3.615 1 6

# Draw the tie units
tie_unit bias_gen_ntie n
tie_unit bias_gen_ptie p

# Draw MS1 with its gate contact moved off the diffusion
# At 0.15 um wide the generator dogbones the diffusion, and its own gate contact then
# sits 0.145 um from the source and drain pads (M1.b), so the gate is contacted on a poly tab.
device bias_gen_ms1 sg13_lv_pmos {w 0.15 l 10 nf 1 guard 0 topc 0 botc 0
    viasrc 0 viadrn 0 viagate 0 doports 0}
rect poly -0.3 -1.1 0.3 -0.2
rect pc -0.08 -0.9 0.08 -0.74
rect m1 -0.13 -0.95 0.13 -0.69
dict set drawn bias_gen_ms1 {half 5.9 top 0.08 bottom -1.1
    pins {{-5.22 0.0 a up 0.26} {5.22 0.0 b up 0.26} {0 -0.74 g down 0.26}}}

load bias_gen -silent

# Check the order lists
set mirror_order {D A B B A A B B A A B B A A B B A D}
check_order "MP row" $mirror_order {D 2 A 8 B 8}
set core_order {C D B B A B B D C}
check_order "MN row" $core_order {A 1 B 4 C 2 D 2}
set dac_order {D F F F F F F F P 3 P 2 P 3 P 1 P 3 P 2 P 3 P 4 4 4 4 4 4 4 4 0
    4 4 4 4 4 4 4 4 P 3 P 2 P 3 P 1 P 3 P 2 P 3 P F F F F F F F D}
check_order "DAC array" $dac_order {D 2 F 14 P 16 0 1 1 2 2 4 3 8 4 16}
set tail_order {D F F S F S F F S F S F F S F S F F S F S F F S F S F F S F S F S
    S F S F S F F S F S F F S F S F F S F S F F S F S F F S F S F F D}
check_order "tail reference" $tail_order {D 2 F 38 S 26}

# Draw the core mirror row with the holds on its nodes
set kinds {
    A {bias_gen_mirror {a VN b VDD g VP}}
    B {bias_gen_mirror {a VP b VDD g VP}}
    D {bias_gen_mirror {a VDD b VDD g VDD}}
}
set y [row n 0 {VDD VP VN VC S} {VP PDB VSS VDD} [concat \
    [list {bias_gen_pswitch {a VP b VDD g PDB}}] \
    [expand $mirror_order $kinds] \
    [list {bias_gen_mirror {a VC b VDD g VP}} {bias_gen_pswitch {a VC b VDD g PDB}} \
        {bias_gen_pswitch {a S b VDD g PDB}} {bias_gen_ms1 {a S b VDD g VSS}}]]]

# Draw the DAC array
set kinds {
    0 {bias_gen_dac {a DS0 b VDD g VPD}}
    1 {bias_gen_dac {a DS1 b VDD g VPD}}
    2 {bias_gen_dac {a DS2 b VDD g VPD}}
    3 {bias_gen_dac {a DS3 b VDD g VPD}}
    4 {bias_gen_dac {a DS4 b VDD g VPD}}
    F {bias_gen_fixed {a DF b VDD g VPD}}
    P {bias_gen_gate {a VPD b VDD g VPD}}
    D {bias_gen_dac {a VDD b VDD g VDD}}
}
set y [row n [expr {$y - 3.0}] {VDD DS4 DS3 DS2 DS1 DS0 DF VPD} {VPD VDD} \
    [expand $dac_order $kinds]]

# Draw the tail reference on the same gate line, with MK and VPD's hold
set kinds {
    F {bias_gen_tail {a DTF b VDD g VPD}}
    S {bias_gen_tail {a DTS b VDD g VPD}}
    D {bias_gen_tail {a VDD b VDD g VDD}}
}
set y [row n [expr {$y - 3.0}] {VDD DTF DTS VX VPD} {VPD PDB VDD} [concat \
    [expand $tail_order $kinds] \
    [list {bias_gen_mk {a VX b VDD g VPD}} {bias_gen_pswitch {a VPD b VDD g PDB}}]]]

# Draw the switches and the PMOS half of the logic
# A tie stands after every unit, because the row's own ties lie beyond 25 tracks (LU.a).
set units {}
foreach bit {0 1 2 3 4} {
    lappend units [list bias_gen_sw$bit [list a VB b DS$bit g CB$bit]]
    lappend units [list bias_gen_sw$bit [list a VX b DS$bit g CT$bit]]
    lappend units [list bias_gen_pswitch [list a CB$bit b VDD g CODE$bit]]
    lappend units [list bias_gen_pswitch [list a CT$bit b VDD g CB$bit]]
}
lappend units {bias_gen_mwf {a VB b DF g VSS}} {bias_gen_mwf {a VB b DF g VSS}} \
    {bias_gen_mtwf {a ITAIL b DTF g VSS}} {bias_gen_mtw {a ITAIL b DTS g LP}} {bias_gen_mtw {a VTD b DTS g LPB}} \
    {bias_gen_pswitch {a PDB b VDD g PD}} {bias_gen_pswitch {a LPB b VDD g LP}}
set y [row n [expr {$y - 3.0}] \
    {VDD VB VX DS0 DS1 DS2 DS3 DS4 DF ITAIL DTF DTS VTD CB0 CB1 CB2 CB3 CB4 CT0 CT1 CT2 CT3 CT4 PDB LPB} \
    {CB0 CB1 CB2 CB3 CB4 CT0 CT1 CT2 CT3 CT4 CODE0 CODE1 CODE2 CODE3 CODE4 LP LPB PD VSS VDD} \
    [with_ties $units {bias_gen_ntie {a VDD}} 1]]

# Draw the bias device, the NMOS half of the logic and the small NMOS
set units {{bias_gen_nswitch {a VB b VSS g PD}}}
foreach unit {1 2 3} {
    lappend units {bias_gen_rf {a VB b NS g VB}}
}
lappend units {bias_gen_rs {a NS b VSS}} {bias_gen_mdx {a VX b VSS g VX}} \
    {bias_gen_mtd {a VTD b VSS g VTD}} {bias_gen_nswitch {a ITAIL b VSS g PD}}
foreach bit {0 1 2 3 4} {
    lappend units [list bias_gen_inverter [list a CB$bit b VSS g CODE$bit]]
    lappend units [list bias_gen_inverter [list a CT$bit b VSS g CB$bit]]
}
lappend units {bias_gen_inverter {a PDB b VSS g PD}} {bias_gen_inverter {a LPB b VSS g LP}} \
    {bias_gen_cascode {a VP b NC2 g VC}} {bias_gen_cascode {a VPD b NC3 g VC}} \
    {bias_gen_mq1 {a VC b NQS g VC}} {bias_gen_mqs {a NQS b NQ g PDB}} {bias_gen_mq0 {a NQ b VSS g NQ}} \
    {bias_gen_ms3 {a VP b NS3 g S}} {bias_gen_mss {a NS3 b VSS g PDB}} {bias_gen_ms2 {a S b VSS g VN}} \
    {bias_gen_nswitch {a VN b VSS g PD}}
set y [row p [expr {$y - 3.0}] \
    {VSS VB NS VX VTD ITAIL CB0 CB1 CB2 CB3 CB4 CT0 CT1 CT2 CT3 CT4 PDB LPB VP NC2 VPD NC3 VC NQS NQ NS3 S VN} \
    {VB VX VTD CODE0 CODE1 CODE2 CODE3 CODE4 CB0 CB1 CB2 CB3 CB4 PD LP VC PDB NQ S VN VSS} \
    [with_ties $units {bias_gen_ptie {a VSS}} 6]]

# Draw the core row
set kinds {
    A {bias_gen_core {a VN b VSS g VN}}
    B {bias_gen_core {a NC2 b NR g VN}}
    C {bias_gen_core {a NC3 b VSS g VN}}
    D {bias_gen_core {a VSS b VSS g VSS}}
}
set y [row p [expr {$y - 3.0}] {VSS VN NC2 NC3 NR} {VN VSS} [expand $core_order $kinds]]

# Draw R1 between its dummy strips
set y [row p [expr {$y - 3.0}] {VSS NR} {VSS} \
    {{bias_gen_r1 {a VSS b VSS}} {bias_gen_r1 {a NR b VSS}} {bias_gen_r1 {a VSS b VSS}}}]
set bottom [expr {$y - 2.0}]

# Join every track to its own vertical bus line on metal3
set ports {CODE4 CODE3 CODE2 CODE1 CODE0 PD LP VB ITAIL VDD VSS}
set widths {VDD 3.0 VSS 3.0 VB 1.2 NS 1.2 VX 1.2 DS3 1.2 DS4 1.2 DF 1.2 ITAIL 1.2}
set x -1.0
set bus {}
foreach track $tracks {
    set net [lindex $track 0]
    if {[dict exists $bus $net]} continue
    set width [expr {[dict exists $widths $net] ? [dict get $widths $net] : 0.6}]
    dict set bus $net [list [expr {$x - $width}] $x]
    set x [expr {$x - $width - 0.5}]
}
set spans {}
foreach track $tracks {
    lassign $track net y1 y2 end
    lassign [dict get $bus $net] x1 x2
    rect m2 $x1 $y1 $end $y2
    via 2 [expr {$x1 + 0.1}] [expr {$y1 + 0.1}] [expr {$x2 - 0.1}] [expr {$y2 - 0.1}]
    if {[dict exists $spans $net]} {
        lassign [dict get $spans $net] low high
        dict set spans $net [list [expr {min($low, $y1)}] [expr {max($high, $y2)}]]
    } else {
        dict set spans $net [list $y1 $y2]
    }
}
dict for {net span} $spans {
    lassign $span low high
    lassign [dict get $bus $net] x1 x2
    if {$net in $ports} {
        set low $bottom
    }
    rect m3 $x1 $low $x2 $high
}
puts "bias_gen: [dict size $bus] bus lines"

# Label the ports at the foot of their bus lines
foreach net $ports {
    lassign [dict get $bus $net] x1 x2
    pin $net m3 $x1 $bottom $x2 [expr {$bottom + 1.0}]
}

gds write bias_gen.gds
puts "bias_gen: wrote bias_gen.gds"
quit -noprompt
