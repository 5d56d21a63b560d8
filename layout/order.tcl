# Order list checks

# Stop unless an arrangement has the planned count of each kind and mirrors about its centre
# A swap that keeps the counts still passes LVS and moves a centroid, so only this catches it.
# swap maps each kind to the kind that its mirror position must hold (A B B A: none;
# a pair row whose halves exchange: {A B B A}). A grid is given row by row, flattened,
# so that the reversed list is the grid turned by 180 degrees.
proc check_order {what order counts {swap {}}} {
    set seen [dict create]
    foreach kind $order {
        if {![dict exists $counts $kind]} {
            error "$what: unknown kind $kind in the order list"
        }
        dict incr seen $kind
    }
    dict for {kind count} $counts {
        set found [expr {[dict exists $seen $kind] ? [dict get $seen $kind] : 0}]
        if {$found != $count} {
            error "$what: $kind has $found units in the order list, $count planned"
        }
    }

    set last [expr {[llength $order] - 1}]
    for {set i 0} {$i <= $last} {incr i} {
        set kind [lindex $order $i]
        set mirror [lindex $order [expr {$last - $i}]]
        set want [expr {[dict exists $swap $kind] ? [dict get $swap $kind] : $kind}]
        if {$mirror ne $want} {
            error "$what: position $i holds $kind, so position [expr {$last - $i}] must hold $want, not $mirror"
        }
    }
    puts "$what: order of [llength $order] checked"
}
