# Finger row shared by the matched-device generators

# Draws one row of gate fingers on a shared diffusion. The row is described
# by a dict with keys:
#   type      nfet or pfet
#   w         finger width in grid steps
#   columns   net of each contact column, left to right (one more than fingers)
#   fingers   {side length} of each finger in grid steps; side is top or
#             bottom for the gate bar it joins, or dummy. The first and last
#             fingers must be dummies: the left one is tied below to column 0,
#             the right one above to the last column.
#   top       nets of the met2 straps above the row, nearest first
#   bottom    nets of the straps below the row, nearest first
#   gates     {top NET bottom NET}, the nets of the two gate bars
#   x, y      lower left corner of the diffusion in grid steps
#   taps      optional: indices of inner columns where the diffusion breaks
#             for a contacted tap strip of the body's kind; the column is
#             drawn on both sides of the strip
# Every column runs on met1 to the straps of its net, above, below or both.
# The top gate bar leaves through a met1 riser left of the row, the bottom
# bar through one right of it, so the row looks the same turned by 180
# degrees. Returns a dict in grid steps: bbox, diff, well (pfet),
# straps (net -> list of boxes), centres (x centre of each finger),
# columns (x of each drawn contact column) and strips (tap strip boxes).
proc leyden::finger_row {row} {
    dict with row {}

    foreach name {licon.1 licon.7 licon.11 licon.5c licon.8 licon.8a li.3 li.5 m1.2 m1.4 m1.5 m2.2 poly.2 poly.8 difftap.3 difftap.8 nwell.1} {
        set r($name) [rule_grid $name]
    }
    set cut $r(licon.1)
    set v1 [contact_size via1]
    set m1_over_v1 [expr {[rule_grid via.5a] - [rule_grid via.4a]}]
    set n [llength $fingers]
    if {![info exists taps]} {
        set taps {}
    }

    # Columns and fingers along x; a tap strip splits the diffusion at its
    # column, which is drawn on each side of it
    set tap_width [expr {$cut + 2 * $r(licon.7)}]
    set column_x {}
    set column_net {}
    set finger_x {}
    set groups {}
    set strips {}
    set start 0
    set x0 $r(licon.5c)
    foreach finger $fingers net [lrange $columns 0 end-1] index [range $n] {
        lappend column_x $x0
        lappend column_net $net
        if {$index in $taps} {
            set end [expr {$x0 + $cut + $r(licon.5c)}]
            lappend groups [list $start $end]
            set sx [expr {$end + $r(difftap.3)}]
            lappend strips [list $sx [expr {$sx + $tap_width}]]
            set start [expr {$sx + $tap_width + $r(difftap.3)}]
            set x0 [expr {$start + $r(licon.5c)}]
            lappend column_x $x0
            lappend column_net $net
        }
        set begin [expr {$x0 + $cut + $r(licon.11)}]
        lappend finger_x $begin
        set x0 [expr {$begin + [lindex $finger 1] + $r(licon.11)}]
    }
    lappend column_x $x0
    lappend column_net [lindex $columns end]
    set xd [expr {$x0 + $cut + $r(licon.5c)}]
    lappend groups [list $start $xd]

    # Levels: contacts, bars and the first straps
    set cy0 $r(licon.5c)
    set cy1 [expr {$w - $r(licon.5c)}]
    set li_bottom [expr {$cy0 - $r(li.5)}]
    set li_top [expr {$cy1 + $r(li.5)}]
    set endcap $r(poly.8)
    set bar_in [expr {$endcap + $r(poly.2)}]
    set row_in [expr {$bar_in + $r(licon.8)}]
    set bar_out [expr {$row_in + $cut + $r(licon.8)}]
    set strap_in [expr {$bar_out + $r(li.3)}]

    # Straps are tall enough for a via2, so rows can be joined by spines
    set strap [expr {max($v1, [contact_size via2])}]
    set pitch [expr {$strap + $r(m2.2)}]

    # Gate risers beyond the outer columns' via pads
    set margin [expr {($v1 - $cut) / 2 + $r(m1.2)}]
    set left_riser [expr {[lindex $column_x 0] - $margin - $v1}]
    set right_riser [expr {[lindex $column_x end] + $cut + $margin}]
    set m2_over_v1 [expr {[rule_grid m2.5] - [rule_grid m2.4]}]
    set xl [expr {$x + $left_riser - $m2_over_v1}]
    set xr [expr {$x + $right_riser + $v1 + $m2_over_v1}]

    # Straps
    set straps [dict create]
    set k 0
    foreach net $top {
        set y0 [expr {$y + $w + $strap_in + $k * $pitch}]
        dict lappend straps $net [list $xl $y0 $xr [expr {$y0 + $strap}]]
        incr k
    }
    set top_edge [expr {$y + $w + $strap_in + max(0, $k * $pitch - $r(m2.2)) + $m1_over_v1}]
    set k 0
    foreach net $bottom {
        set y1 [expr {$y - $strap_in - $k * $pitch}]
        dict lappend straps $net [list $xl [expr {$y1 - $strap}] $xr $y1]
        incr k
    }
    set bottom_edge [expr {$y - $strap_in - max(0, $k * $pitch - $r(m2.2)) - $m1_over_v1}]
    dict for {net boxes} $straps {
        foreach box $boxes {
            paint_rect m2 {*}$box
        }
    }

    set diff [device $type diff]
    set contact [device $type contact]

    # Diffusion, tap strips and fingers
    foreach group $groups {
        lassign $group g0 g1
        paint_rect $diff [expr {$x + $g0}] $y [expr {$x + $g1}] [expr {$y + $w}]
    }
    set tap [expr {$type eq "nfet" ? "psd" : "nsd"}]
    set tap_contact [expr {$type eq "nfet" ? "psc" : "nsc"}]
    set strip_boxes {}
    foreach strip $strips {
        lassign $strip s0 s1
        set s0 [expr {$x + $s0}]
        set s1 [expr {$x + $s1}]
        paint_rect $tap $s0 $y $s1 [expr {$y + $w}]
        set cx [expr {$s0 + $r(licon.7)}]
        paint_rect $tap_contact $cx [expr {$y + $cy0}] [expr {$cx + $cut}] [expr {$y + $cy1}]
        paint_rect li $cx [expr {$y + $li_bottom}] [expr {$cx + $cut}] [expr {$y + $li_top}]
        lappend strip_boxes [list $s0 $y $s1 [expr {$y + $w}]]
    }
    set centres {}
    foreach finger $fingers fx $finger_x {
        lassign $finger side length
        set fx [expr {$x + $fx}]
        lappend centres [expr {$fx + $length / 2}]
        switch -- $side {
            top    { paint_rect poly $fx [expr {$y - $endcap}] [expr {$fx + $length}] [expr {$y + $w + $bar_in}] }
            bottom { paint_rect poly $fx [expr {$y - $bar_in}] [expr {$fx + $length}] [expr {$y + $w + $endcap}] }
        }
    }

    # Tie the dummies: the left one below to column 0, the right one above to the last column
    set pad [expr {$cut + 2 * $r(licon.8a)}]
    foreach index [list 0 [expr {$n - 1}]] column [list 0 end] below {1 0} {
        set fx [expr {$x + [lindex $finger_x $index]}]
        set length [lindex $fingers $index 1]
        set cx [expr {$x + [lindex $column_x $column]}]
        if {$below} {
            set pad_x0 [expr {min($fx, $fx + $length - $pad)}]
            set pad_x1 [expr {$fx + $length}]
            paint_rect poly $fx [expr {$y - $bar_in}] [expr {$fx + $length}] [expr {$y + $w + $endcap}]
            set py0 [expr {$y - $bar_out}]
            set py1 [expr {$y - $bar_in}]
            set li [list $cx [expr {$y - $row_in - $cut}] $pad_x1 [expr {$y - $row_in}]]
            paint_rect li $cx [lindex $li 1] [expr {$cx + $cut}] [expr {$y + $li_bottom}]
        } else {
            set pad_x0 $fx
            set pad_x1 [expr {max($fx + $length, $fx + $pad)}]
            paint_rect poly $fx [expr {$y - $endcap}] [expr {$fx + $length}] [expr {$y + $w + $bar_in}]
            set py0 [expr {$y + $w + $bar_in}]
            set py1 [expr {$y + $w + $bar_out}]
            set li [list $pad_x0 [expr {$y + $w + $row_in}] [expr {$cx + $cut}] [expr {$y + $w + $row_in + $cut}]]
            paint_rect li $cx [expr {$y + $li_top}] [expr {$cx + $cut}] [lindex $li 3]
        }
        paint_rect poly $pad_x0 $py0 $pad_x1 $py1
        paint_rect pc [expr {$pad_x0 + $r(licon.8a)}] [expr {$py0 + $r(licon.8)}] [expr {$pad_x1 - $r(licon.8a)}] [expr {$py1 - $r(licon.8)}]
        paint_rect li {*}$li
    }

    # Gate bars over the active fingers, each led out to its riser; a side
    # that no finger uses has no bar
    set active [lrange $finger_x 1 end-1]
    set first [expr {$x + [lindex $active 0]}]
    set last [expr {$x + [lindex $active end] + [lindex $fingers end-1 1]}]
    set sides [lsort -unique [lmap finger [lrange $fingers 1 end-1] {lindex $finger 0}]]

    # Each bar's contact stops short of the dummy pad at its end by as much
    # as keeps their nitride cuts npc.2 apart wherever Magic puts the cuts
    # in the bar: the pad holds exactly one cut, and a cut in the bar may
    # sit at the contact's edge
    set npc_gap [expr {$first - ($x + [lindex $finger_x 0] + [lindex $fingers 0 1]) + 2 * $r(licon.8a)}]
    set trim [expr {max(0, [rule_grid npc.2] + 2 * [rule_grid licon.15] - $npc_gap)}]
    foreach side $sides {
        # A bar shorter than its contact grows away from the other side's dummy pad
        if {$side eq "top"} {
            set px0 [expr {min($first, $last - $pad - $trim)}]
            set px1 $last
            set pc0 [expr {$px0 + $r(licon.8a)}]
            set pc1 [expr {$px1 - $r(licon.8a) - $trim}]
            set py0 [expr {$y + $w + $bar_in}]
            set rx [expr {$x + $left_riser}]
            set lx0 $rx
            set lx1 [expr {$px1 - $r(licon.8a) + $r(li.5)}]
        } else {
            set px0 $first
            set px1 [expr {max($last, $first + $pad + $trim)}]
            set pc0 [expr {$px0 + $r(licon.8a) + $trim}]
            set pc1 [expr {$px1 - $r(licon.8a)}]
            set py0 [expr {$y - $bar_out}]
            set rx [expr {$x + $right_riser}]
            set lx0 [expr {$px0 + $r(licon.8a) - $r(li.5)}]
            set lx1 [expr {$rx + $v1}]
        }
        set py1 [expr {$py0 + $bar_out - $bar_in}]
        set ly0 [expr {$py0 + $r(licon.8)}]
        set ly1 [expr {$ly0 + $cut}]
        paint_rect poly $px0 $py0 $px1 $py1
        paint_rect pc $pc0 $ly0 $pc1 $ly1
        paint_rect li $lx0 $ly0 $lx1 $ly1

        # Riser from the bar's li to the gate's strap
        set mx0 [expr {$rx + ($v1 - $cut) / 2}]
        paint_rect mcon $mx0 $ly0 [expr {$mx0 + $cut}] $ly1
        set strap [lindex [dict get $straps [dict get $gates $side]] 0]
        riser $rx $v1 [list [expr {$ly0 - $r(m1.5)}] [expr {$ly1 + $r(m1.5)}]] $strap $m1_over_v1
    }

    # Contact columns and their met1 to the straps
    foreach net $column_net cx $column_x {
        set cx [expr {$x + $cx}]
        paint_rect $contact $cx [expr {$y + $cy0}] [expr {$cx + $cut}] [expr {$y + $cy1}]
        paint_rect mcon $cx [expr {$y + $cy0}] [expr {$cx + $cut}] [expr {$y + $cy1}]
        paint_rect li $cx [expr {$y + $li_bottom}] [expr {$cx + $cut}] [expr {$y + $li_top}]
        paint_rect m1 [expr {$cx - $r(m1.4)}] [expr {$y + $cy0 - $r(m1.5)}] [expr {$cx + $cut + $r(m1.4)}] [expr {$y + $cy1 + $r(m1.5)}]
        set rx [expr {$cx + $cut / 2 - $v1 / 2}]
        foreach strap [dict get $straps $net] {
            riser $rx $v1 [list [expr {$y + $cy0}] [expr {$y + $cy1}]] $strap $m1_over_v1 [expr {$cut + 2 * $r(m1.4)}]
        }
    }

    # A pfet row's nwell
    set result [dict create]
    if {$type eq "pfet"} {
        set well [grow [list $x $y [expr {$x + $xd}] [expr {$y + $w}]] $r(difftap.8)]
        lassign $well wx0 wy0 wx1 wy1
        set grow_y [expr {max(0, ($r(nwell.1) - ($wy1 - $wy0) + 1) / 2)}]
        set well [list $wx0 [expr {$wy0 - $grow_y}] $wx1 [expr {$wy1 + $grow_y}]]
        paint_rect nwell {*}$well
        dict set result well $well
    }

    dict set result bbox [list $xl $bottom_edge $xr $top_edge]
    dict set result diff [list $x $y [expr {$x + $xd}] [expr {$y + $w}]]
    dict set result straps $straps
    dict set result centres $centres
    dict set result columns [lmap cx $column_x {expr {$x + $cx}}]
    dict set result strips $strip_boxes
    return $result
}

# Centres of the units in rows drawn by draw_rows: pattern gives each
# row's letters from the left, and each letter stands for `per` fingers in
# turn after the row's first dummy. A unit's x is the middle of its two
# middle fingers (of its one finger when per is 1), its y the middle of the
# row's diffusion. Returns letter -> list of {x y} in um.
proc leyden::unit_centres {drawn pattern per} {
    set centres [dict create]
    set a [expr {($per - 1) / 2}]
    set b [expr {$per / 2}]
    foreach text $pattern row [dict get $drawn rows] {
        lassign [dict get $row diff] - y0 - y1
        set y [um [expr {($y0 + $y1) / 2}]]
        set xs [lrange [dict get $row centres] 1 end-1]
        set i 0
        foreach letter [split $text ""] {
            set x [expr {([lindex $xs [expr {$i + $a}]] + [lindex $xs [expr {$i + $b}]]) / 2}]
            dict lappend centres $letter [list [um $x] $y]
            incr i $per
        }
    }
    return $centres
}

# Probe rows (bottom row first) with every layer locked. Returns each
# row's shift to its place and height, the widest row's width, each row's
# placed diffusion band, contact columns and strip contacts (grid steps),
# and the top of the stack.
proc leyden::probe_rows {rows ox oy gap} {
    set sizes {}
    set width 0
    set probes {}
    foreach row $rows {
        set probe [probe {finger_row [dict merge $row {x 0 y 0}]}]
        lassign [dict get $probe bbox] x0 y0 x1 y1
        lappend sizes [list [expr {-$x0}] [expr {-$y0}] [expr {$y1 - $y0}]]
        set width [expr {max($width, $x1 - $x0)}]
        lappend probes $probe
    }
    set bands {}
    set y $oy
    foreach row $rows size $sizes probe $probes {
        lassign $size dx dy height
        if {[dict exists $row space] && $y > $oy} {
            set y [expr {$y + [dict get $row space]}]
        }
        set columns [lmap c [dict get $probe columns] {expr {$ox + $c + $dx}}]
        set strips [lmap b [dict get $probe strips] {expr {$ox + [lindex $b 0] + $dx + [rule_grid licon.7]}}]
        lappend bands [list [expr {$y + $dy}] [dict get $row w] $columns $strips]
        set y [expr {$y + $height + $gap}]
    }
    return [list $sizes $width $bands [expr {$y - $gap}]]
}

# Latch-up: every diffusion column must lie within tap_reach of a tap
# contact. The caller's ring is taken round the whole stack and width (the
# widest row and its spines), so the real ring of a group of rows is as
# close or closer. A row
# whose band the ring's top and bottom do not reach gets a tap strip
# wherever its columns are out of reach of the ring's sides and of earlier
# strips, each at the farthest column that still reaches the first column
# it must cover; a row with key symmetric gets the mirrored strips too.
# Returns the rows with their taps.
proc leyden::plan_taps {rows bands ox oy width top} {
    set reach [tap_reach]
    set edge [expr {[rule_grid difftap.3] + [rule_grid licon.7]}]
    set margin [rule_grid licon.11]
    set cut [rule_grid licon.1]
    set to_contact [expr {$cut + [rule_grid licon.5c] + [rule_grid difftap.3] + [rule_grid licon.7]}]
    set extra [expr {2 * ($cut + [rule_grid licon.5c] + [rule_grid difftap.3] + [rule_grid licon.7])}]
    set low [expr {$oy - $edge + $reach}]
    set high [expr {$top + $edge - $reach}]
    set left [expr {$ox - $edge}]
    set right [expr {$ox + $width + $edge}]
    set result {}
    foreach row $rows band $bands {
        lassign $band y w drawn strips
        set taps [expr {[dict exists $row taps] ? [dict get $row taps] : {}}]
        set last [expr {[llength [dict get $row columns]] - 1}]
        if {$high <= $low || $y + $w <= $low || $y >= $high} {
            lappend result $row
            continue
        }

        # Original index of each drawn column; a tap's column appears twice
        set index {}
        for {set k 0} {$k <= $last} {incr k} {
            lappend index $k
            if {$k in $taps} {
                lappend index $k
            }
        }
        set xs $drawn

        # Walk the columns; each new strip moves the columns after it, and
        # may move the ring's right side as far
        set added {}
        set grow 0
        for {set i 0} {$i < [llength $xs]} {incr i} {
            set x [lindex $xs $i]
            set covered [expr {$x + $cut + $margin - $left <= $reach || $right + $grow - ($x - $margin) <= $reach}]
            foreach sx $strips {
                if {($sx <= $x && $x + $margin - $sx <= $reach) || ($sx > $x && $sx - ($x - $margin) <= $reach)} {
                    set covered 1
                }
            }
            if {$covered} {
                continue
            }

            # The farthest inner column whose strip still reaches this one
            set best -1
            for {set j $i} {$j < [llength $xs]} {incr j} {
                set k [lindex $index $j]
                if {$k < 1 || $k >= $last || $k in $taps || $k in $added} {
                    continue
                }
                if {[lindex $xs $j] + $to_contact - ($x - $margin) <= $reach} {
                    set best $j
                }
            }
            if {$best < 0} {
                error "leyden: no column of a row lets a tap strip reach its column [lindex $index $i]"
            }
            lappend added [lindex $index $best]
            lappend strips [expr {[lindex $xs $best] + $to_contact}]
            set xs [concat [lrange $xs 0 $best] [lmap v [lrange $xs [expr {$best + 1}] end] {expr {$v + $extra}}]]
            incr grow $extra
        }
        if {$added eq ""} {
            lappend result $row
            continue
        }
        set taps [lsort -integer -unique [concat $taps $added]]
        if {[dict exists $row symmetric] && [dict get $row symmetric]} {
            set taps [lsort -integer -unique [concat $taps [lmap k $taps {expr {$last - $k}}]]]
        }
        lappend result [dict replace $row taps $taps]
    }
    return $result
}

# Draw finger rows one above another, join each net's straps with a
# spine right of the rows when there is more than one row (a net with a
# single strap gets one only if it is in always, for the caller to extend
# and reach from elsewhere), and return the rows (each with its bbox in grid
# steps), the spines (net -> box in grid steps), the bbox, a met2 pin on
# the first strap of each net from the top row down, every strap (net ->
# boxes, top row first), each row's diffusion and dummy finger centres,
# and the tap strips (boxes), all in um. Spines are on met3, or on met1
# to leave met3 free over the rows; clear is extra room in grid steps
# between the rows and the first spine, such as for a guard ring.
proc leyden::draw_rows {rows origin nets {always {}} {layer m3} {clear 0}} {
    lassign $origin ox oy
    set gap [rule_grid m1.2]

    # Spine geometry: the via, the metal beside it and beyond its ends,
    # the spacing, and the strap's enclosure of the via along the strap
    switch -- $layer {
        m3 {
            set via via2
            set side [expr {[rule_grid m3.4] - [rule_grid via2.4]}]
            set end_over $side
            set space [rule_grid m3.2]
            set strap_over [expr {[rule_grid via2.4a] - [rule_grid via2.4]}]
        }
        m1 {
            set via via1
            set side 0
            set end_over [expr {[rule_grid via.5a] - [rule_grid via.4a]}]
            set space [rule_grid m1.2]
            set strap_over [expr {[rule_grid m2.5] - [rule_grid m2.4]}]
        }
        default {
            error "leyden: no spine layer '$layer'"
        }
    }
    set cut [contact_size $via]
    set spine [expr {$cut + 2 * $side}]
    set spine_pitch [expr {$spine + $space}]

    # Lay out the rows bottom up with the top row first in the list: draw
    # each once with every layer locked to learn its size. A row's key
    # space adds room below it, for a ring between groups of rows. Then
    # give rows the tap strips that latch-up needs, and measure again.
    pushbox
    set saved_snap [snap]
    snap internal
    set rows [lreverse $rows]
    set count 0
    if {[llength $rows] > 1} {
        foreach net $nets {
            set straps [llength [lsearch -all -exact [concat {*}[lmap row $rows {concat [dict get $row top] [dict get $row bottom]}]] $net]]
            if {$straps > 1 || $net in $always} {
                incr count
            }
        }
    }
    set beyond [expr {$clear + $count * $spine_pitch}]
    set planned {}
    while {$planned ne $rows} {
        set planned $rows
        lassign [probe_rows $rows $ox $oy $gap] sizes width bands top
        set rows [plan_taps $rows $bands $ox $oy [expr {$width + $beyond}] $top]
    }
    set drawn {}
    set y $oy
    foreach row $rows size $sizes {
        lassign $size dx dy height
        if {[dict exists $row space] && $y > $oy} {
            set y [expr {$y + [dict get $row space]}]
        }
        lappend drawn [finger_row [dict merge $row [dict create x [expr {$ox + $dx}] y [expr {$y + $dy}]]]]
        set y [expr {$y + $height + $gap}]
    }
    set drawn [lreverse $drawn]
    set top [expr {$y - $gap}]
    set right [expr {$ox + $width}]

    # Join the rows with spines
    set spines [dict create]
    set first [expr {$ox + $width + $clear + $space}]
    if {[llength $rows] > 1} {
        set k 0
        foreach net $nets {
            set sx [expr {$first + $k * $spine_pitch}]
            set ys {}
            set count 0
            foreach row $drawn {
                if {[dict exists $row straps $net]} {
                    incr count [llength [dict get $row straps $net]]
                }
            }

            # A net with one strap needs no spine, unless the caller asks
            if {$count < 2 && $net ni $always} {
                continue
            }
            foreach row $drawn {
                if {![dict exists $row straps $net]} {
                    continue
                }
                foreach strap [dict get $row straps $net] {
                    lassign $strap x0 y0 x1 y1
                    set cy [expr {($y0 + $y1) / 2}]
                    set vx [expr {$sx + $side}]
                    lappend ys $cy
                    paint_rect $via $vx [expr {$cy - $cut / 2}] [expr {$vx + $cut}] [expr {$cy - $cut / 2 + $cut}]
                }
            }
            set box [list $sx [expr {[tcl::mathfunc::min {*}$ys] - $cut / 2 - $end_over}] \
                [expr {$sx + $spine}] [expr {[tcl::mathfunc::max {*}$ys] - $cut / 2 + $cut + $end_over}]]
            paint_rect $layer {*}$box
            dict set spines $net $box
            incr k
        }

        # Run every strap across all spines
        set end [expr {$first - $space + $k * $spine_pitch - $side + $strap_over}]
        foreach row $drawn {
            dict for {net straps} [dict get $row straps] {
                foreach strap $straps {
                    lassign $strap x0 y0 x1 y1
                    paint_rect m2 $x1 $y0 $end $y1
                }
            }
        }
        set right [expr {max($end, $first - $space + $k * $spine_pitch - $space)}]
    }
    snap $saved_snap
    popbox

    # Pins on the first strap of each net, from the top row down
    set pins [dict create]
    set v1 [contact_size via1]
    foreach net $nets {
        foreach row $drawn {
            if {[dict exists $row straps $net]} {
                lassign [lindex [dict get $row straps $net] 0] x0 y0 x1 y1
                dict set pins $net [box_um [list $x0 $y0 [expr {$x0 + $v1}] $y1]]
                break
            }
        }
    }

    # Diffusion and dummy finger centres of each row, top first
    set diffs {}
    set dummies {}
    foreach row $drawn {
        lappend diffs [box_um [dict get $row diff]]
        lassign [dict get $row diff] - y0 - y1
        foreach x [list [lindex [dict get $row centres] 0] [lindex [dict get $row centres] end]] {
            lappend dummies [list [um $x] [um [expr {($y0 + $y1) / 2}]]]
        }
    }
    set strips {}
    foreach row $drawn {
        lappend strips {*}[lmap box [dict get $row strips] {box_um $box}]
    }

    # Every strap as drawn, run out over the spines where there are any
    set straps [dict create]
    foreach row $drawn {
        dict for {net boxes} [dict get $row straps] {
            foreach box $boxes {
                if {[llength $rows] > 1} {
                    lset box 2 $end
                }
                dict lappend straps $net [box_um $box]
            }
        }
    }
    return [dict create rows $drawn pins $pins diffs $diffs dummies $dummies spines $spines straps $straps \
        strips $strips bbox [list [um $ox] [um $oy] [um $right] [um $top]]]
}

# Run met1 from a span at x (width wide, the via1's width) to a strap, with
# a via1 in the strap's middle. Away from the via the met1 may be narrower
# (thin), as on a contact column.
proc leyden::riser {x width span strap over {thin 0}} {
    lassign $span s0 s1
    lassign $strap - y0 - y1
    if {$thin == 0} {
        set thin $width
    }
    set v0 [expr {($y0 + $y1) / 2 - $width / 2}]
    set v1 [expr {$v0 + $width}]
    set tx [expr {$x + ($width - $thin) / 2}]
    if {$y0 >= $s1} {
        paint_rect m1 $tx $s0 [expr {$tx + $thin}] $v0
    } else {
        paint_rect m1 $tx $v1 [expr {$tx + $thin}] $s1
    }
    paint_rect m1 $x [expr {$v0 - $over}] [expr {$x + $width}] [expr {$v1 + $over}]
    paint_rect via1 $x $v0 [expr {$x + $width}] $v1
}
