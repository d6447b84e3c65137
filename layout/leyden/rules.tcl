# SKY130 rules table

namespace eval leyden {
    # Manufacturing grid in um
    variable grid_um 0.005

    # Widths, spacings and enclosures in um, keyed by the kit's rule names
    variable rules [dict create \
        nwell.1     0.84 \
        nwell.2a    1.27 \
        difftap.1   0.15 \
        difftap.2   0.42 \
        difftap.3   0.27 \
        difftap.8   0.18 \
        difftap.9   0.34 \
        difftap.10  0.18 \
        difftap.11  0.13 \
        poly.1a     0.15 \
        poly.2      0.21 \
        poly.4      0.075 \
        poly.5      0.055 \
        poly.7      0.25 \
        poly.8      0.13 \
        poly.9      0.48 \
        licon.1     0.17 \
        licon.1c    2.0 \
        licon.2     0.17 \
        licon.5a    0.04 \
        licon.5c    0.06 \
        licon.7     0.12 \
        licon.8     0.05 \
        licon.8a    0.08 \
        licon.11    0.055 \
        licon.14    0.19 \
        licon.15    0.1 \
        li.1        0.17 \
        li.3        0.17 \
        li.5        0.08 \
        li.6        0.0561 \
        ct.1        0.17 \
        ct.2        0.19 \
        ct.4        0.0 \
        npc.2       0.27 \
        m1.1        0.14 \
        m1.2        0.14 \
        m1.4        0.03 \
        m1.5        0.06 \
        m1.6        0.083 \
        via.1a      0.15 \
        via.2       0.17 \
        via.4a      0.055 \
        via.5a      0.085 \
        m2.1        0.14 \
        m2.2        0.14 \
        m2.4        0.055 \
        m2.5        0.085 \
        m2.6        0.0676 \
        via2.1a     0.2 \
        via2.2      0.2 \
        via2.4      0.04 \
        via2.4a     0.085 \
        m3.1        0.3 \
        m3.2        0.3 \
        m3.4        0.065 \
        m3.6        0.24 \
        via3.1      0.2 \
        via3.2      0.2 \
        via3.4      0.06 \
        via3.5      0.09 \
        m4.1        0.3 \
        m4.2        0.3 \
        m4.3        0.065 \
        m4.4a       0.24 \
        m4.5b       0.4 \
        capm.1      1.0 \
        capm.2a     0.84 \
        capm.3      0.14 \
        capm.4      0.14 \
        capm.5      0.14 \
        capm.8      0.14 \
        capm.11     1.34 \
    ]

    # capm.11 is kept at 1.34 um, the spacing that the kit's Magic rules
    # check between a MIM and unrelated metal3; the kit's KLayout deck asks
    # for less, and signoff runs both.

    # Device ranges of the kit's 1.8 V transistors (per-finger width) and
    # of its 2 kOhm/sq poly resistor: the five widths it models, and the
    # length between the contact slots. The kit's least length is 0.5 um,
    # but that leaves a 0.34 um body between the heads, which Magic's
    # uhrpoly width rule (P+ poly.1a, 0.35 um) refuses, so the least length
    # here is 0.51 um. The longest segment, 100 um, is this library's own.
    variable devices [dict create \
        nfet {model sky130_fd_pr__nfet_01v8 diff ndiff contact ndc w {0.42 100} l {0.15 100}} \
        pfet {model sky130_fd_pr__pfet_01v8 diff pdiff contact pdc w {0.42 100} l {0.15 100}} \
        xhigh_po {model sky130_fd_pr__res_xhigh_po body xpres head xpc w {0.35 0.69 1.41 2.85 5.73} l {0.51 100}} \
    ]
}

# Look up a rule in um
proc leyden::rule {name} {
    variable rules
    if {![dict exists $rules $name]} {
        error "leyden: no rule '$name' in the rules table"
    }
    return [dict get $rules $name]
}

# Look up a rule in grid steps, rounded up
proc leyden::rule_grid {name} {
    variable grid_um
    return [expr {int(ceil([rule $name] / $grid_um - 1e-9))}]
}

proc leyden::device {type key} {
    variable devices
    return [dict get $devices $type $key]
}

# Magic draws via1, via2 and via3 as the cut grown by its lower metal's
# enclosure, so these contact sizes and the enclosures beyond them are
# derived here from the kit's values.
proc leyden::contact_size {via} {
    switch -- $via {
        via1 { return [expr {[rule_grid via.1a] + 2 * [rule_grid via.4a]}] }
        via2 { return [expr {[rule_grid via2.1a] + 2 * [rule_grid via2.4]}] }
        via3 { return [expr {[rule_grid via3.1] + 2 * [rule_grid via3.4]}] }
    }
    error "leyden: no contact size for '$via'"
}

# Metal beyond a via's contact in grid steps: on the metal below it, on
# the metal above it, and the part of the latter needed on every side.
# Magic's contact already holds via.4a, via2.4 or via3.4 on every side.
# via.5a, via2.4a, via3.5 and m2.5 ask for the rest on two opposite sides
# only, m3.4 and m4.3 on every side.
proc leyden::via_over {via} {
    switch -- $via {
        via1 {
            set below [expr {[rule_grid via.5a] - [rule_grid via.4a]}]
            set above [expr {[rule_grid m2.5] - [rule_grid via.4a]}]
            return [list $below $above [expr {[rule_grid m2.4] - [rule_grid via.4a]}]]
        }
        via2 {
            set around [expr {[rule_grid m3.4] - [rule_grid via2.4]}]
            return [list [expr {[rule_grid via2.4a] - [rule_grid via2.4]}] $around $around]
        }
        via3 {
            set around [expr {[rule_grid m4.3] - [rule_grid via3.4]}]
            return [list [expr {[rule_grid via3.5] - [rule_grid via3.4]}] $around $around]
        }
    }
    error "leyden: no enclosure for '$via'"
}

# Length in grid steps of a poly resistor's contact head: one slot
# licon (licon.1c) with the li.5 border that Magic keeps round it inside
# the xpc. The kit measures the resistor's length between the slots'
# inner edges, so the drawn body is two li.5 borders shorter.
proc leyden::res_head {} {
    return [expr {[rule_grid licon.1c] + 2 * [rule_grid li.5]}]
}

# Largest distance in grid steps from a diffusion to a tap contact. LU.2
# and LU.3 ask for 15 um; Magic grows the reach in steps to 14.915 um, and
# half a micron is kept in hand for the ring's own inset.
proc leyden::tap_reach {} {
    variable grid_um
    return [expr {round(14.5 / $grid_um)}]
}

# Largest distance in grid steps from a guard ring's box to the inner edge
# of its contacts. Generators that leave the ring to the caller, such as
# mos, count on it when they place tap strips.
proc leyden::ring_reach {} {
    variable grid_um
    return [expr {round(5.0 / $grid_um)}]
}

# Half the side, in grid steps, of the least square pad that meets an
# area rule such as m3.6
proc leyden::area_pad {name} {
    variable grid_um
    return [expr {int(ceil(sqrt([rule $name]) / 2 / $grid_um))}]
}

# Bottom-plate tab of a MIM unit beyond its capm edge: via2 kept capm.8
# from the capm, the via2 cut and the met3 enclosure of the cut
proc leyden::mim_tab {} {
    return [expr {[rule_grid capm.8] + [rule_grid via2.1a] + [rule_grid m3.4]}]
}

# Width of a top-plate track: a via2 contact with its met3 enclosure, so a
# met3 stub of the same width can carry the via2 at the track's bus
proc leyden::mim_track {} {
    return [expr {[contact_size via2] + 2 * ([rule_grid m3.4] - [rule_grid via2.4])}]
}

# Inset of the top-plate contact and its met4 from the capm edge, deep
# enough that the met4 stays under the 3 um of the wide-metal rule
proc leyden::mim_inset {unit} {
    variable grid_um
    set least [expr {[rule_grid capm.4] - [rule_grid via3.4]}]
    set wide [expr {round(3.0 / $grid_um)}]
    set narrow [expr {int(ceil(($unit + 2 - ($wide - 1)) / 2.0))}]
    return [expr {max($least, $narrow)}]
}

# Unit pitch in grid steps for a capm of the given side (grid steps).
# Across the tabs: capm, tab and capm.11 to the next capm. Between rows:
# capm, the capm.3 plate enclosure and capm.11, or the room for two
# top-plate tracks between the met4 of the units, whichever is more. Both
# are rounded up to an even count so that unit centres lie on the grid.
proc leyden::mim_pitch {unit} {
    set px [expr {$unit + [mim_tab] + [rule_grid capm.11]}]
    set gap [expr {3 * [rule_grid m4.2] + 2 * [mim_track] - 2 * ([mim_inset $unit] - 1)}]
    set py [expr {max($unit + [rule_grid capm.3] + [rule_grid capm.11], $unit + $gap)}]
    return [list [expr {$px + $px % 2}] [expr {$py + $py % 2}]]
}
