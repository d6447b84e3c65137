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
        licon.1     0.17 \
        licon.2     0.17 \
        licon.5a    0.04 \
        licon.5c    0.06 \
        licon.7     0.12 \
        licon.8     0.05 \
        licon.8a    0.08 \
        licon.11    0.055 \
        licon.14    0.19 \
        li.1        0.17 \
        li.3        0.17 \
        li.5        0.08 \
        li.6        0.0561 \
        ct.1        0.17 \
        ct.2        0.19 \
        ct.4        0.0 \
        m1.1        0.14 \
        m1.2        0.14 \
        m1.4        0.03 \
        m1.5        0.06 \
        m1.6        0.083 \
    ]

    # Device ranges of the kit's 1.8 V transistors (per-finger width)
    variable devices [dict create \
        nfet {model sky130_fd_pr__nfet_01v8 diff ndiff contact ndc w {0.42 100} l {0.15 100}} \
        pfet {model sky130_fd_pr__pfet_01v8 diff pdiff contact pdc w {0.42 100} l {0.15 100}} \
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
