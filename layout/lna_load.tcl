# lna_load layout

# Paint a rectangle given in um
proc rect {layer x1 y1 x2 y2} {
    box values {*}[lmap v [list $x1 $y1 $x2 $y2] {format %.3fum $v}]
    paint $layer
}

# Label a port on metal
proc pin {name layer x1 y1 x2 y2} {
    rect $layer $x1 $y1 $x2 $y2
    label $name c $layer
    port make
}

# Draw a via array with the kit's via procs, which expect internal units
proc via {level x1 y1 x2 y2} {
    box values {*}[lmap v [list $x1 $y1 $x2 $y2] {format %.3fum $v}]
    units internal
    sg13g2::via${level}_draw
    units microns
}

# Stack vias from one metal to another over an area, with a pad on every metal
proc stack {bottom top x1 y1 x2 y2} {
    for {set level $bottom} {$level <= $top} {incr level} {
        rect m$level [expr {$x1 - 0.1}] [expr {$y1 - 0.1}] [expr {$x2 + 0.1}] [expr {$y2 + 0.1}]
    }
    for {set level $bottom} {$level < $top} {incr level} {
        via $level $x1 $y1 $x2 $y2
    }
}

# Place a cell by its origin
proc place {cell x y} {
    box values 0 0 0 0
    getcell $cell child 0 0 parent [format %.3fum $x] [format %.3fum $y]
}

# Draw a device into its own cell
proc device {cell kind parameters} {
    load $cell -silent
    box values 0 0 0 0
    sg13g2::${kind}_draw [dict merge [sg13g2::${kind}_defaults] $parameters]
    puts "lna_load: drew $cell ($kind)"
}

# Draw the devices
# The MIM takes guard 0, which would otherwise make it a cap_rfcmim.
device lna_load_c1 cap_cmim {w 18.57 l 18.57 guard 0 doports 0}
device lna_load_r2 rppd {w 4 l 1.4406 bar 0 guard 0 doports 0}

load lna_load -silent

# Place C1 with R2 under it
place lna_load_c1 0 0
place lna_load_r2 0 -14

# Join the bottom plate to R2's top end on a metal5 strap
rect m5 -1.93 -12.5 1.93 -9.5
rect m2 -1.93 -12.9 1.93 -11.4
stack 2 5 -1.6 -12.6 1.6 -11.6

# Tie R2's bottom end and the substrate to VSS
box values -1.8um -17.8um 1.8um -17.3um
sg13g2::subconn_draw
rect m1 -1.93 -17.9 1.93 -14.9
pin VSS m1 -1.93 -17.9 1.93 -17.2

# Bring A out on the top plate
pin A m6 -2 9 2 12

gds write lna_load.gds
puts "lna_load: wrote lna_load.gds"
quit -noprompt
