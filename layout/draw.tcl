# Drawing procs shared by the drawn cells

# Paint a rectangle given in um
proc rect {layer x1 y1 x2 y2} {
    box values {*}[lmap v [list $x1 $y1 $x2 $y2] {format %.3fum $v}]
    paint $layer
}

# Label a port on metal, painting the label's area
proc pin {name layer x1 y1 x2 y2} {
    rect $layer $x1 $y1 $x2 $y2
    label $name c $layer
    port make
}

# Draw a via array with the kit's via procs, which expect internal units
proc via {level x1 y1 x2 y2} {
    box values {*}[lmap v [list $x1 $y1 $x2 $y2] {format %.3fum $v}]
    set saved [units]
    units internal
    sg13g2::via${level}_draw
    units {*}$saved
}

# Stack vias from one metal to another over an area, with a pad on every metal
# TopMetal1 pads grow by 0.5 um to meet its 1.64 um width.
proc stack {bottom top x1 y1 x2 y2} {
    for {set level $bottom} {$level <= $top} {incr level} {
        set grow [expr {$level == 6 ? 0.5 : 0.1}]
        rect m$level [expr {$x1 - $grow}] [expr {$y1 - $grow}] \
            [expr {$x2 + $grow}] [expr {$y2 + $grow}]
    }
    for {set level $bottom} {$level < $top} {incr level} {
        via $level $x1 $y1 $x2 $y2
    }
}

# Place a cell by its origin
proc place {cell x y {orient 0}} {
    box values 0 0 0 0
    getcell $cell $orient child 0 0 parent [format %.3fum $x] [format %.3fum $y]
}

# Draw a device into its own cell with the kit's generator
# Nothing is saved as .mag, so a rerun never loads a stale cell from the build folder.
proc device {cell kind parameters} {
    load $cell -silent
    box values 0 0 0 0
    sg13g2::${kind}_draw [dict merge [sg13g2::${kind}_defaults] $parameters]
    puts "drew $cell ($kind)"
}

source [file join [file dirname [info script]] order.tcl]
