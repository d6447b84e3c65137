# Generator mim_array

# cap_mim_m3_1 units of several capacitors in a common-centroid pattern,
# inside a ring of dummy units whose plates are all tied to one net.
#
# -caps is a list of name and unit count pairs; the capacitors take the
# letters A, B, C and so on in that order. -pattern lists the rows of the
# active array from the top, one letter a unit. Every capacitor's units must
# have their centroid at the array's centre, and a row may hold at most two
# capacitors, since its units reach the top-plate tracks above and below it.
#
# Top plates: each unit's met4 runs to a met4 track in the channel below its
# row, if it belongs to the capacitor of the row's first unit, or above it.
# The pattern therefore decides which nets share a channel.
# Every track spans the array and drops through via3 to a met3 stub that
# crosses all top-plate buses (vertical met2, left of the array).
# Bottom plates: each unit has a met3 tab on its right with a via2 to a met2
# stub that crosses one met1 track per capacitor in the channel, in -caps
# order and mirrored in every other channel, and every track runs down
# across all bottom-plate buses (horizontal met2, below the array). Stubs,
# tracks and buses have the same length for every capacitor.
#
# Returns a dict: bbox, centre, pitch (um), units (for each capacitor a list
# of dicts with row, col, box of the capm and via, the via2 of its tab),
# dummies (capm boxes), pins (NAME,top and NAME,bottom on met2, dummy on
# met3), tie (a via2 box in the dummy ring right above the bottom-plate buses)
# and buses (x of each top-plate bus, y of each bottom-plate bus, in -caps
# order).
proc leyden::mim_array {args} {
    set spec [dict create \
        caps    {caps {} {}} \
        pattern {rows {} {}} \
        unit    {um 3.4 {2 30}} \
        origin  {point {0 0} {}} \
    ]
    set options [parse_options mim_array $spec $args]
    dict with options {}

    set letters [check_pattern mim_array $caps $pattern]
    set names [dict keys $caps]
    set count [llength $names]
    set R [llength $pattern]
    set C [string length [lindex $pattern 0]]

    # Units and pitch
    set U [steps $unit]
    lassign [mim_pitch $U] px py
    set tab [mim_tab]
    set track [mim_track]
    set inset [mim_inset $U]
    set v1 [contact_size via1]
    set v2 [contact_size via2]
    set v3 [contact_size via3]
    foreach name {capm.3 capm.5 capm.8 capm.11 m2.2 m3.4 via2.4 via2.4a via3.4 via3.5 m4.2 m4.3 via.4a via.5a m2.5 m2.4} {
        set r($name) [rule_grid $name]
    }
    set m3_over_v2 [expr {$r(m3.4) - $r(via2.4)}]
    set m2_over_v2 [expr {$r(via2.4a) - $r(via2.4)}]
    set m3_over_v3 [expr {$r(via3.5) - $r(via3.4)}]
    set m4_over_v3 [expr {$r(m4.3) - $r(via3.4)}]
    set m1_over_v1 [expr {$r(via.5a) - $r(via.4a)}]
    set m2_over_v1 [expr {$r(m2.5) - $r(m2.4)}]
    set v2_from_capm [expr {$r(capm.8) - $r(via2.4)}]
    set v3_from_capm [expr {$r(capm.5) - $r(via3.4)}]
    # Keep the long tracks and buses 0.3 um apart, about twice the met1 and
    # met2 spacing, which halves their coupling for little area
    set space [expr {max([rule_grid m1.2], $r(m2.2), [steps 0.3])}]
    set pitch1 [expr {$v1 + $space}]
    set bus2 [expr {$v2 + $space}]
    set bus1 [expr {$v1 + $space}]

    # Left region: buses, then the via3 drops, then capm.11 to the dummies
    set bus_right [expr {$m3_over_v2 + ($count - 1) * $bus2 + $v2}]
    set drop_left [expr {$bus_right + $r(m2.2)}]
    set drop_right [expr {$drop_left + $v3}]
    set x0 [expr {$drop_right + $m3_over_v3 + $r(capm.11)}]

    # Bottom region: buses below the dummy row's plate
    set bottom_extent [expr {$m1_over_v1 + ($count - 1) * $bus1 + $v1}]
    set y0 [expr {$bottom_extent + $r(m2.2) + $r(capm.3)}]

    # Place the bounding box at the origin
    set width [expr {$x0 + ($C + 1) * $px + $U + max($r(capm.3), $v3_from_capm + $v3 + $m4_over_v3)}]
    set height [expr {$y0 + ($R + 1) * $py + $U + $r(capm.3)}]
    set ox [steps [lindex $origin 0]]
    set oy [steps [lindex $origin 1]]

    # Capm corner of grid unit (row i, column j); rows and columns 0 and
    # R + 1, C + 1 are the dummy ring
    set cx [lmap j [range [expr {$C + 2}]] {expr {$ox + $x0 + $j * $px}}]
    set cy [lmap i [range [expr {$R + 2}]] {expr {$oy + $y0 + $i * $py}}]

    # Row nets: the capacitor of a row's first unit goes down
    set down {}
    set up {}
    for {set i 1} {$i <= $R} {incr i} {
        set row [lindex $pattern [expr {$R - $i}]]
        set first [string index $row 0]
        set other [string map [list $first ""] $row]
        lappend down $first
        lappend up [expr {$other eq "" ? $first : [string index $other 0]}]
    }

    pushbox
    set saved_snap [snap]
    snap internal

    # Draw every unit: plate, capm, top contact and its met4
    set units [dict create]
    foreach name $names {
        dict set units $name {}
    }
    set dummies {}
    for {set i 0} {$i <= $R + 1} {incr i} {
        for {set j 0} {$j <= $C + 1} {incr j} {
            set xa [lindex $cx $j]
            set ya [lindex $cy $i]
            set xb [expr {$xa + $U}]
            set yb [expr {$ya + $U}]
            set yc [expr {$ya + $U / 2}]
            paint_rect m3 {*}[grow [list $xa $ya $xb $yb] $r(capm.3)]
            paint_rect mimcap $xa $ya $xb $yb
            paint_rect mimcc {*}[grow [list $xa $ya $xb $yb] -$inset]
            paint_rect m4 {*}[grow [list $xa $ya $xb $yb] [expr {1 - $inset}]]
            set box [box_um [list $xa $ya $xb $yb]]

            if {$i == 0 || $j == 0 || $i == $R + 1 || $j == $C + 1} {
                # Tie a dummy's top plate to its bottom plate with a via3 in the tab
                set h [expr {$v3 / 2}]
                paint_rect m3 $xb [expr {$yc - $h - $m3_over_v3}] [expr {$xb + $v3_from_capm + $v3}] [expr {$yc + $h + $m3_over_v3}]
                paint_rect via3 [expr {$xb + $v3_from_capm}] [expr {$yc - $h}] [expr {$xb + $v3_from_capm + $v3}] [expr {$yc + $h}]
                paint_rect m4 [expr {$xb - $inset - $v3}] [expr {$yc - $h - $m4_over_v3}] \
                    [expr {$xb + $v3_from_capm + $v3 + $m4_over_v3}] [expr {$yc + $h + $m4_over_v3}]
                lappend dummies $box
                continue
            }

            # Active unit
            set letter [string index [lindex $pattern [expr {$R - $i}]] [expr {$j - 1}]]
            set k [lsearch $letters $letter]
            set name [lindex $names $k]

            # Bottom plate: tab, via2 and the met2 stub across the channel's tracks
            set h [expr {$v2 / 2}]
            paint_rect m3 $xb [expr {$yc - $h - $m3_over_v2}] [expr {$xb + $tab}] [expr {$yc + $h + $m3_over_v2}]
            set via [list [expr {$xb + $v2_from_capm}] [expr {$yc - $h}] [expr {$xb + $v2_from_capm + $v2}] [expr {$yc + $h}]]
            paint_rect via2 {*}$via
            set first [expr {[lindex $via 2] + $r(m2.2) + $m2_over_v2}]
            set track_x [expr {$first + [track_slot $j $k $count] * $pitch1}]
            paint_rect m2 [expr {[lindex $via 0] - $m2_over_v2}] [expr {$yc - $h}] \
                [expr {$first + ($count - 1) * $pitch1 + $v1 + $m2_over_v1}] [expr {$yc + $h}]
            paint_rect via1 $track_x [expr {$yc - $v1 / 2}] [expr {$track_x + $v1}] [expr {$yc - $v1 / 2 + $v1}]

            # Top plate: met4 from the unit to its track
            set xm [expr {$xa + $U / 2 - $track / 2}]
            if {$letter eq [lindex $down [expr {$i - 1}]]} {
                set ty [track_y $cy [expr {$i - 1}] upper $U $inset $track $r(m4.2)]
                paint_rect m4 $xm $ty [expr {$xm + $track}] [expr {$ya + $inset}]
            } else {
                set ty [track_y $cy $i lower $U $inset $track $r(m4.2)]
                paint_rect m4 $xm [expr {$yb - $inset}] [expr {$xm + $track}] [expr {$ty + $track}]
            }

            dict lappend units $name [dict create row $i col $j box $box via [box_um $via]]
        }
    }

    # Fill the dummy ring's plates into one met3 ring
    set last_x [lindex $cx end]
    set last_y [lindex $cy end]
    foreach ya [list [lindex $cy 0] $last_y] {
        paint_rect m3 [expr {[lindex $cx 0] + $U}] [expr {$ya - $r(capm.3)}] $last_x [expr {$ya + $U + $r(capm.3)}]
    }
    foreach xa [list [lindex $cx 0] $last_x] {
        paint_rect m3 [expr {$xa - $r(capm.3)}] [expr {[lindex $cy 0] + $U}] [expr {$xa + $U + $r(capm.3)}] $last_y
    }

    # Top-plate tracks, their via3 drops and met3 stubs to the buses
    set left [expr {$ox}]
    set right [expr {$last_x + $U}]
    set bus_x [lmap k [range $count] {expr {$ox + $m3_over_v2 + ($count - 1 - $k) * $bus2}}]
    set track_ys {}
    for {set i 0} {$i <= $R} {incr i} {
        foreach side {lower upper} row [list $i [expr {$i + 1}]] nets [list $up $down] {
            if {$row < 1 || $row > $R} {
                continue
            }
            set letter [lindex $nets [expr {$row - 1}]]
            set k [lsearch $letters $letter]
            set ty [track_y $cy $i $side $U $inset $track $r(m4.2)]
            lappend track_ys $ty
            set drop [expr {$ox + $drop_left}]
            paint_rect m4 [expr {$drop - $m4_over_v3}] $ty $right [expr {$ty + $track}]
            paint_rect via3 $drop [expr {$ty + ($track - $v3) / 2}] [expr {$drop + $v3}] [expr {$ty + ($track - $v3) / 2 + $v3}]
            paint_rect m3 $left $ty [expr {$drop + $v3 + $m3_over_v3}] [expr {$ty + $track}]
            set bx [lindex $bus_x $k]
            paint_rect via2 $bx [expr {$ty + $m3_over_v2}] [expr {$bx + $v2}] [expr {$ty + $m3_over_v2 + $v2}]
        }
    }

    # Top-plate buses, with room above the last track for the pin
    set bus_bottom [expr {[tcl::mathfunc::min {*}$track_ys] + $m3_over_v2 - $m2_over_v2}]
    set bus_top [expr {[lindex $cy end] + $U}]
    set pins [dict create]
    foreach name $names bx $bus_x {
        paint_rect m2 $bx $bus_bottom [expr {$bx + $v2}] $bus_top
        dict set pins $name,top [box_um [list $bx [expr {$bus_top - $v2}] [expr {$bx + $v2}] $bus_top]]
    }

    # Bottom-plate tracks down each channel and the buses they cross
    set bus_y [lmap k [range $count] {expr {$oy + $m1_over_v1 + ($count - 1 - $k) * $bus1}}]
    set track_top [expr {[lindex $cy $R] + $U / 2 + $v1 / 2 + $m1_over_v1}]
    set track_bottom [expr {[lindex $bus_y end] - $m1_over_v1}]
    set track_left {}
    for {set j 1} {$j <= $C} {incr j} {
        set first [expr {[lindex $cx $j] + $U + $v2_from_capm + $v2 + $r(m2.2) + $m2_over_v2}]
        for {set k 0} {$k < $count} {incr k} {
            set tx [expr {$first + [track_slot $j $k $count] * $pitch1}]
            lappend track_left $tx
            paint_rect m1 $tx $track_bottom [expr {$tx + $v1}] $track_top
            set by [lindex $bus_y $k]
            paint_rect via1 $tx $by [expr {$tx + $v1}] [expr {$by + $v1}]
        }
    }
    set bus_left [expr {[tcl::mathfunc::min {*}$track_left] - $m2_over_v1}]
    foreach name $names by $bus_y {
        paint_rect m2 $bus_left $by $right [expr {$by + $v1}]
        dict set pins $name,bottom [box_um [list [expr {$right - $v1}] $by $right [expr {$by + $v1}]]]
    }
    snap $saved_snap
    popbox

    # Dummy pin on the ring's lower left plate, and a place in the ring, in
    # the gap right of the first active column where the bottom-plate buses
    # run below, clear of every capm, for a via2 down to the first bus
    set xa [lindex $cx 0]
    set ya [lindex $cy 0]
    dict set pins dummy [box_um [list $xa $ya [expr {$xa + $U}] [expr {$ya + $U}]]]
    set tx [expr {([lindex $cx 1] + $U + [lindex $cx 2]) / 2 - $v2 / 2}]
    set tie [box_um [list $tx [expr {$ya + $U / 4 - $v2 / 2}] [expr {$tx + $v2}] [expr {$ya + $U / 4 - $v2 / 2 + $v2}]]]

    # Centre of the active units
    set centre [list [expr {([lindex $cx 1] + [lindex $cx $C] + $U) / 2.0}] \
                     [expr {([lindex $cy 1] + [lindex $cy $R] + $U) / 2.0}]]
    return [dict create \
        bbox [box_um [list $ox $oy [expr {$ox + $width}] [expr {$oy + $height}]]] \
        centre [box_um $centre] \
        pitch [box_um [list $px $py]] \
        units $units dummies $dummies pins $pins tie $tie \
        buses [dict create top [lmap x $bus_x {um $x}] bottom [lmap y $bus_y {um $y}]]]
}

# Lower edge of a top-plate track in the channel above grid row i: the
# lower track serves row i, the upper one row i + 1
proc leyden::track_y {cy i side unit inset track space} {
    set below [expr {[lindex $cy $i] + $unit - $inset + 1}]
    set above [expr {[lindex $cy [expr {$i + 1}]] + $inset - 1}]
    if {$side eq "lower"} {
        return [expr {$below + $space}]
    }
    return [expr {$above - $space - $track}]
}

# Slot of capacitor k's bottom-plate track in the channel right of column j
proc leyden::track_slot {j k count} {
    return [expr {$j % 2 ? $k : $count - 1 - $k}]
}

proc leyden::range {count} {
    set values {}
    for {set i 0} {$i < $count} {incr i} {
        lappend values $i
    }
    return $values
}

# Check a MIM pattern: common centroid, and two capacitors a row at most
proc leyden::check_pattern {caller caps pattern} {
    set letters [check_centroid $caller $caps $pattern capacitor]
    set r 0
    foreach row $pattern {
        incr r
        set present [lsort -unique [split $row ""]]
        if {[llength $present] > 2} {
            error "$caller: option -pattern: row $r '$row' holds [llength $present] capacitors; a row may hold two, one for the track below it and one above"
        }
    }
    return $letters
}
