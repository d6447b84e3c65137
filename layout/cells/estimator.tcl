# Overload estimator, a passive switched-capacitor network

source sizing/integrator.tcl
lappend auto_path layout
package require leyden

leyden::cell_begin estimator

# From the bottom: the signal tracks, the phi1d bank, the phi2d bank, the
# level tracks, the bottom-node tracks, one row of the eight capacitors and
# the phi2 reset bank with the top-node pins above it. The two lower banks
# have the same columns, so each bottom node's Z spines line up and join
# through the phi2d bank. Supply rails run up the left side on met4.
set track_pitch 0.6
set track_width 0.3
set half [expr {$track_width / 2}]
set leg_width 0.33

# Bottom nodes of the lower banks' columns, with their phase-1 signal
# (phi1d) and phase-2 level (phi2d)
set columns {yop yon xa xb yup yun}
array set signal {yop yp yup yn xa xp xb xn yun yp yon yn}
array set level {yop vcm yup vcm xa vcm xb vcm yun vrefn yon vrefn}

# The capacitors left to right, each with its top and bottom node: over's
# two top nodes on the left, under's on the right, the row mirrored about
# its middle (op and un, on and up, xa and xa, xb and xb). The two
# capacitors of xb meet in the middle, so their plates merge.
set caps {
    CYOP op yop
    CXOP op xa
    CYON on yon
    CXON on xb
    CXUP up xb
    CYUP up yup
    CXUN un xa
    CYUN un yun
}
set tops {op on up un}

# Track level of each bottom node above the level tracks; nodes whose runs
# do not overlap share a level
array set node_level {xa 2 xb 3 yun 3 yop 4 yon 4 yup 4}


# Round a value to the grid
proc grid {value} {
    return [format %.3f [expr {round($value / 0.005) * 0.005}]]
}


# A met3 leg: paint it and keep it for the spacing check at the end
set legs {}
proc leg {net x0 y0 y1} {
    global legs leg_width
    set box [list $x0 [grid [expr {min($y0, $y1)}]] [grid [expr {$x0 + $leg_width}]] [grid [expr {max($y0, $y1)}]]]
    leyden::paint_box m3 $box
    lappend legs [list $net $box]
}

# A via from a met3 leg down to a met2 track or up to met4 at height y
proc leg_via {x0 y layer} {
    global leg_width
    set box [list $x0 [grid [expr {$y - 0.3}]] [grid [expr {$x0 + $leg_width}]] [grid [expr {$y + 0.3}]]]
    leyden::wire -from $box -from_layer m3 -to [list [leyden::middle $box x] $y] -layer $layer -along y -width 0.3
}

# A met2 track at height y from x0 to x1
proc track {x0 x1 y} {
    global track_width
    leyden::wire -from [list [grid $x0] $y] -to [list [grid $x1] $y] -layer m2 -width $track_width
}

# Draw the lower banks, phi1d under phi2d
set bank [list leyden::switch_tg -wn $estimator(swn) -wp $estimator(swp) -l 0.15 -nf 1]
set phi1d [{*}$bank -count 6]
set phi2d [leyden::place [concat $bank -count 6] -beside [dict get $phi1d bbox] -side above \
    -space [leyden::rule difftap.11] -align left]
lassign [dict get $phi1d bbox] left bottom
lassign [dict get $phi2d bbox] - - - upper_top

proc spine {bank pin} {
    upvar #0 $bank drawn
    return [dict get $drawn spines $pin]
}

# Signal tracks under phi1d, each A spine down to its own
set y_track {}
foreach net {yp yn xp xn} k {0 1 2 3} {
    dict set y_track $net [grid [expr {$bottom - 0.5 - $k * $track_pitch}]]
}
set reach [dict create]
foreach node $columns k {1 2 3 4 5 6} {
    set net $signal($node)
    lassign [spine phi1d A$k] x0 y0
    set y [dict get $y_track $net]
    leg $net $x0 [expr {$y - 0.3}] $y0
    leg_via $x0 $y m2
    dict lappend reach $net [expr {$x0 + $leg_width / 2}]
}
foreach net {yp yn xp xn} {
    track $left [tcl::mathfunc::max {*}[dict get $reach $net]] [dict get $y_track $net]
}

# Join each column's Z spines across the gap between the banks
foreach k {1 2 3 4 5 6} {
    lassign [spine phi1d Z$k] x0 - x1 y1
    lassign [spine phi2d Z$k] - y0
    leyden::paint_box m3 [list $x0 $y1 $x1 $y0]
}

# Level tracks over phi2d, each A spine up to its own
foreach net {vcm vrefn} k {0 1} {
    dict set y_track $net [grid [expr {$upper_top + 0.5 + $k * $track_pitch}]]
}
foreach k {2 3 4} {
    set y_node($k) [grid [expr {$upper_top + 0.5 + $k * $track_pitch}]]
}
set reach [dict create]
set level_legs {}
foreach node $columns k {1 2 3 4 5 6} {
    set net $level($node)
    lassign [spine phi2d A$k] x0 - - y1
    lappend level_legs $net $x0
    set y [dict get $y_track $net]
    leg $net $x0 $y1 [expr {$y + 0.3}]
    leg_via $x0 $y m2
    dict lappend reach $net [expr {$x0 + $leg_width / 2}]
}
foreach net {vcm vrefn} {
    track $left [tcl::mathfunc::max {*}[dict get $reach $net]] [dict get $y_track $net]
}

# Capacitors in one row, their capm clear of every leg that rises to the
# top track level by capm.11. Magic holds a capm capm.11 from another
# plate, so plates of different nodes stand that far from each other's
# capm. Two plates of one node merge; their sheets belong to different
# comparators, so a met4 shield on vss stands between them, at met4.5b
# from each sheet. A top node that couples to the other comparator's top
# node takes part of that node's swing, which its partner does not, and
# that moves the trip point.
set unit $estimator(cunit)
set margin [leyden::rule capm.3]
set keep [leyden::rule capm.11]
set shield_width [leyden::rule m4.1]
set shield_gap [expr {2 * [leyden::rule m4.5b] + $shield_width}]
set y_top_track [expr {$y_node(4) + 0.3}]
set plate_y [grid [expr {$y_top_track + $keep + 0.1 - $margin}]]
set x 1.5
set drawn_caps {}
set shields {}
set previous {}
foreach {name top node} $caps {
    if {$previous ne ""} {
        set gap [expr {$node eq $previous ? $shield_gap : $keep + $margin}]
        set x [grid [expr {[lindex [dict get [lindex $drawn_caps end] cap] 2] + $gap - $margin}]]
    }
    set drawn [leyden::mim_plain -units 1 -unit $unit -origin [list $x $plate_y]]
    if {$node eq $previous} {
        lassign [dict get [lindex $drawn_caps end] bbox] - y0 x0 y1
        leyden::paint_box m3 [list $x0 $y0 [lindex [dict get $drawn bbox] 0] $y1]
        set sheet_edge [lindex [dict get [lindex $drawn_caps end] cap] 2]
        lappend shields [grid [expr {($sheet_edge + [lindex [dict get $drawn cap] 0]) / 2.0}]]
    }
    lappend drawn_caps $drawn
    set previous $node
}

# Shields down to a met4 bar under the row, which joins the vss rail
lassign [dict get [lindex $drawn_caps 0] cap] - capm_bottom - capm_top
set y_bar [grid [expr {$capm_bottom - 0.7}]]
set shield_half [expr {$shield_width / 2}]
foreach xs $shields {
    leyden::paint_box m4 [list [grid [expr {$xs - $shield_half}]] [grid [expr {$y_bar - $shield_half}]] \
        [grid [expr {$xs + $shield_half}]] $capm_top]
}
set rail_x [grid [expr {[lindex [lindex [dict get $phi2d straps vss] 0] 0] + 1.0}]]
leyden::wire -from [list $rail_x $y_bar] -to [list [lindex $shields end] $y_bar] -layer m4 -width $shield_width

# Each Z spine of phi2d up to its node's track
set reach [dict create]
foreach node $columns k {1 2 3 4 5 6} {
    lassign [spine phi2d Z$k] x0 - - y1
    set y $y_node($node_level($node))
    leg $node $x0 $y1 [expr {$y + 0.3}]
    leg_via $x0 $y m2
    dict set column_x $node $x0
    dict lappend reach $node [expr {$x0 + $leg_width / 2}]
}

# Each plate down to its node's track, on a leg under the plate as near
# the node's Z spine as the plate allows. A leg keeps m3.2 from every
# other node's Z spine and from the level legs, and from its own node's
# spine unless it merges with it.
set apart [expr {$leg_width + [leyden::rule m3.2]}]
foreach {name top node} $caps drawn $drawn_caps {
    lassign [dict get $drawn bbox] cx0 cy0 cx1
    set want [dict get $column_x $node]
    set found {}
    for {set x0 [grid $cx0]} {$x0 <= $cx1 - $leg_width + 1e-6} {set x0 [grid [expr {$x0 + 0.05}]]} {
        set clear 1
        foreach {other zx} [concat [dict get $column_x] $level_legs] {
            set off [expr {abs($x0 - $zx)}]
            if {$off < $apart - 1e-6 && ($other ne $node || $off > 1e-6)} {
                set clear 0
            }
        }
        if {$clear && ($found eq "" || abs($x0 - $want) < abs($found - $want))} {
            set found $x0
        }
    }
    if {$found eq ""} {
        error "estimator: no room for the leg of $name under its plate"
    }
    set x0 [grid $found]
    set y $y_node($node_level($node))
    lassign [dict get $drawn bbox] - py0
    leg $node $x0 [expr {$y - 0.3}] $py0
    leyden::paint_box m3 [list $x0 $py0 [grid [expr {$x0 + $leg_width}]] [grid [expr {$py0 + 0.3}]]]
    leg_via $x0 $y m2
    dict lappend reach $node [expr {$x0 + $leg_width / 2}]
}

# Bottom-node tracks, labelled with their node's name
set runs {}
foreach node $columns {
    set xs [dict get $reach $node]
    set x0 [tcl::mathfunc::min {*}$xs]
    set x1 [tcl::mathfunc::max {*}$xs]
    set y $y_node($node_level($node))
    foreach {other ox0 ox1 oy} $runs {
        if {$oy == $y && $x0 < $ox1 + 0.6 && $ox0 < $x1 + 0.6} {
            error "estimator: the tracks of $node and $other overlap on one level"
        }
    }
    lappend runs $node $x0 $x1 $y
    track $x0 $x1 $y
    box values [grid $x0]um [grid [expr {$y - $half}]]um [grid [expr {$x0 + 0.3}]]um [grid [expr {$y + $half}]]um
    label $node FreeSans 0.1um 0 0 0 c m2
}

# Join the sheets of the two capacitors of each top node on met4
set sheets {}
foreach {name top node} $caps drawn $drawn_caps {
    dict lappend sheets $top [dict get $drawn cap]
}
foreach top $tops {
    lassign [dict get $sheets $top] first second
    lassign $first - y0 x0 y1
    leyden::paint_box m4 [list $x0 $y0 [lindex $second 0] $y1]
    dict set join_x $top [grid [expr {($x0 + [lindex $second 0]) / 2.0}]]
    dict set join_y $top [grid [expr {$y1 - 0.5}]]
}

# Reset bank over the row, its top nodes' Z spines centred on the row.
# Its first gate stands next to the inverter, whose CKB strap ends beside
# that gate's Z strap, and its last gate has no neighbour on its right, so
# the two see more and less phi2b than the others. Both are dummies with A
# and Z on vcmi. The Z straps of neighbouring gates meet end to end, so a
# third dummy stands between over's gates and under's. Each top node runs
# on met4 from its pair's join up to its Z spine; the outer pairs turn
# higher than the inner ones, so that no run crosses another.
set y_inner [grid [expr {$capm_top + $keep + 0.5}]]
set y_outer [grid [expr {$y_inner + 0.8}]]
set reset_call [list leyden::switch_tg -wn $estimator(rwn) -wp $estimator(rwp) -l 0.15 -nf 1 -count 7]
set reset_gates {2 3 5 6}
set dummies {1 4 7}
set probed [leyden::probe [linsert $reset_call end -origin {0 0}]]
set z_mean 0.0
foreach k $reset_gates {
    set z_mean [expr {$z_mean + [leyden::middle [dict get $probed spines Z$k] x] / 4.0}]
}
lassign [dict get [lindex $drawn_caps 0] bbox] row_x0
lassign [dict get [lindex $drawn_caps end] bbox] - - row_x1
set reset_x [grid [expr {($row_x0 + $row_x1) / 2.0 - $z_mean}]]
set reset_y [grid [expr {$y_outer + 0.8 - [lindex [dict get $probed bbox] 1]}]]
set phi2 [{*}$reset_call -origin [list $reset_x $reset_y]]
lassign [dict get $phi2 bbox] - - - cell_top

foreach top $tops k $reset_gates y [list $y_outer $y_inner $y_inner $y_outer] {
    lassign [spine phi2 Z$k] x0 y0 x1 y1
    leg $top $x0 [expr {$y - 0.3}] $y0
    set box [list $x0 [grid [expr {$y - 0.3}]] $x1 [grid [expr {$y + 0.3}]]]
    leyden::wire -from $box -from_layer m3 -to [list [dict get $join_x $top] [dict get $join_y $top]] \
        -layer m4 -along y -width 0.5
    leyden::paint_box m3 [list $x0 $y1 $x1 $cell_top]
    dict set pin_box $top [list $x0 [grid [expr {$cell_top - 0.5}]] $x1 $cell_top]
}

# Tie each dummy gate's Z spine to its A spine, where the two stand side
# by side
foreach k $dummies {
    lassign [spine phi2 A$k] - ay0 ax1 ay1
    lassign [spine phi2 Z$k] zx0 zy0
    leyden::paint_box m3 [list $ax1 $zy0 $zx0 $ay1]
}

# vcmi: the reset bank's A straps joined along its pfet row
foreach k {1 2 3 4 5 6} {
    set this [lindex [dict get $phi2 straps A$k] 0]
    set next [lindex [dict get $phi2 straps A[expr {$k + 1}]] 0]
    leyden::paint_box m2 [list [lindex $this 2] [lindex $this 1] [lindex $next 0] [lindex $this 3]]
}

# Supply rails on met4: vdd on each bank's pin, vss on its strap 1 um in
proc supply_point {bank net} {
    upvar #0 $bank drawn
    set pin [dict get $drawn pins $net]
    if {$net eq "vdd"} {
        return $pin
    }
    lassign [lindex [dict get $drawn straps vss] 0] x0 y0 x1 y1
    set x [expr {$x0 + 1.0}]
    return [list [grid [expr {$x - 0.13}]] $y0 [grid [expr {$x + 0.13}]] $y1]
}
foreach net {vdd vss} {
    leyden::wire -from [supply_point phi1d $net] -from_layer m2 -to [supply_point phi2d $net] -to_layer m2 -layer m4
    leyden::wire -from [supply_point phi2d $net] -from_layer m2 -to [supply_point phi2 $net] -to_layer m2 \
        -layer m4 -bend vh
}

# Refuse two legs of different nets that come closer than m3.2 where they
# overlap in height; the via pads are no wider than a leg
set space [leyden::rule m3.2]
foreach a $legs {
    lassign $a net_a box_a
    lassign $box_a ax0 ay0 ax1 ay1
    foreach b $legs {
        lassign $b net_b box_b
        lassign $box_b bx0 by0 bx1 by1
        if {$net_a eq $net_b || $ay0 >= $by1 + 0.3 || $by0 >= $ay1 + 0.3} {
            continue
        }
        if {$ax0 < $bx1 + $space - 1e-6 && $bx0 < $ax1 + $space - 1e-6} {
            error "estimator: the legs of $net_a and $net_b stand closer than m3.2"
        }
    }
}

# Pins
proc track_end {net} {
    global y_track left half
    set y [dict get $y_track $net]
    return [list $left [grid [expr {$y - $half}]] [grid [expr {$left + 0.3}]] [grid [expr {$y + $half}]]]
}
set labels [list \
    vdd   m2 [dict get $phi1d pins vdd] \
    vss   m2 [dict get $phi1d pins vss] \
    yp    m2 [track_end yp] \
    yn    m2 [track_end yn] \
    xp    m2 [track_end xp] \
    xn    m2 [track_end xn] \
    vcm   m2 [track_end vcm] \
    vrefn m2 [track_end vrefn] \
    vcmi  m2 [dict get $phi2 pins A1] \
    phi1d m2 [dict get $phi1d pins CK] \
    phi2  m2 [dict get $phi2 pins CK] \
    phi2d m2 [dict get $phi2d pins CK] \
    op    m3 [dict get $pin_box op] \
    on    m3 [dict get $pin_box on] \
    up    m3 [dict get $pin_box up] \
    un    m3 [dict get $pin_box un] \
]
foreach {name layer box} $labels {
    leyden::label_pin $name $layer $box
}

leyden::cell_end estimator
