# Drawing helpers on the grid

# Convert um to grid steps; the value must already lie on the grid
proc leyden::steps {um} {
    variable grid_um
    set steps [expr {$um / $grid_um}]
    if {abs($steps - round($steps)) > 1e-6} {
        error "leyden: $um um is off the $grid_um um grid"
    }
    return [expr {int(round($steps))}]
}

# Convert grid steps to um, as text that Magic reads exactly
proc leyden::um {steps} {
    variable grid_um
    return [format %.3f [expr {$steps * $grid_um}]]
}

proc leyden::box_um {box} {
    return [lmap value $box {expr {double([um $value])}}]
}

# Paint one rectangle given in grid steps
proc leyden::paint_rect {layer x0 y0 x1 y1} {
    if {$x1 <= $x0 || $y1 <= $y0} {
        error "leyden: empty $layer rectangle $x0 $y0 $x1 $y1"
    }
    box values [um $x0]um [um $y0]um [um $x1]um [um $y1]um
    paint $layer
}

# Centre of a box given in um along x or y, on the grid
proc leyden::middle {box axis} {
    variable grid_um
    lassign $box x0 y0 x1 y1
    set value [expr {$axis eq "x" ? ($x0 + $x1) / 2.0 : ($y0 + $y1) / 2.0}]
    return [format %.3f [expr {round($value / $grid_um) * $grid_um}]]
}

# Paint one rectangle given in um
proc leyden::paint_box {layer box} {
    lassign [lmap value $box {format %.3f $value}] x0 y0 x1 y1
    box values ${x0}um ${y0}um ${x1}um ${y1}um
    paint $layer
}

# Grow a box by d steps on every side
proc leyden::grow {box d} {
    lassign $box x0 y0 x1 y1
    return [list [expr {$x0 - $d}] [expr {$y0 - $d}] [expr {$x1 + $d}] [expr {$y1 + $d}]]
}

proc leyden::union {a b} {
    lassign $a ax0 ay0 ax1 ay1
    lassign $b bx0 by0 bx1 by1
    return [list [expr {min($ax0, $bx0)}] [expr {min($ay0, $by0)}] \
                 [expr {max($ax1, $bx1)}] [expr {max($ay1, $by1)}]]
}

# Label a pin on metal and make it a port
proc leyden::label_pin {name layer box} {
    lassign $box x0 y0 x1 y1
    box values ${x0}um ${y0}um ${x1}um ${y1}um
    label $name FreeSans 0.1um 0 0 0 c $layer
    port make
}

# Run a script with every layer locked, so that it paints nothing, and
# put back the locks it found. tech revert would unlock every layer, so a
# generator that probes its rows could not itself be probed.
proc leyden::probe {script} {
    set locked [tech lock]
    tech lock *
    set failed [catch {uplevel 1 $script} result details]
    tech unlock *
    if {$locked ne ""} {
        tech lock [join $locked ,]
    }
    return -options $details $result
}

# Start a new cell for drawing
proc leyden::cell_begin {name} {
    snap internal
    load $name -silent
    select top cell
    erase *
    select clear
}

# Save the cell as .mag and write its GDS into the build folder
proc leyden::cell_end {name {build build}} {
    set build [file normalize $build]
    file mkdir [file join $build mag] [file join $build gds]
    select clear
    cellname filepath $name [file join $build mag]
    save
    gds write [file join $build gds $name.gds]
}

# Least width in grid steps of a strip of a given height that meets an area rule
proc leyden::area_width {rule height} {
    variable grid_um
    set area [rule $rule]
    return [expr {int(ceil($area / ($height * $grid_um) / $grid_um - 1e-9))}]
}
