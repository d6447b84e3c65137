# Option handling

# Parse "-name value" pairs against a spec of {name {kind default range}}.
# kind is um, choice (one of the listed lengths in um), int, enum, point,
# box, end (a point or a box) or name; a default of {} makes the option
# required. Every value is checked before the caller draws anything.
proc leyden::parse_options {caller spec arguments} {
    set accepted [lmap name [dict keys $spec] {string cat - $name}]
    set values [dict create]

    # Read the pairs
    set count [llength $arguments]
    for {set i 0} {$i < $count} {incr i 2} {
        set flag [lindex $arguments $i]
        set name [string range $flag 1 end]
        if {[string index $flag 0] ne "-" || ![dict exists $spec $name]} {
            error "$caller: unknown option '$flag' (accepted: [join $accepted { }])"
        }
        if {$i + 1 >= $count} {
            error "$caller: option $flag needs a value ([describe [dict get $spec $name]])"
        }
        dict set values $name [lindex $arguments [expr {$i + 1}]]
    }

    # Check each value, or take its default
    set result [dict create]
    dict for {name entry} $spec {
        lassign $entry kind default range
        if {[dict exists $values $name]} {
            set value [dict get $values $name]
        } elseif {$default ne ""} {
            set value $default
        } else {
            error "$caller: option -$name is required ([describe $entry])"
        }
        dict set result $name [check_value $caller $name $entry $value]
    }
    return $result
}

# Text of an option's accepted range
proc leyden::describe {entry} {
    variable grid_um
    lassign $entry kind default range
    switch -- $kind {
        um    { return "[lindex $range 0] to [lindex $range 1] um on the $grid_um um grid" }
        choice { return "one of [join $range {, }] um" }
        int   { return "an integer from [lindex $range 0] to [lindex $range 1]" }
        enum  { return "one of [join $range {, }]" }
        point { return "x y in um on the $grid_um um grid" }
        caps  { return "name and unit count pairs for two or more capacitors, names of letters, digits and _, counts from 1 to 1000" }
        rows  { return "one or more rows of capacitor letters, top row first" }
        name  { return "a name of letters, digits and _, or - for none" }
        box   { return "x0 y0 x1 y1 in um on the $grid_um um grid, with x1 > x0 and y1 > y0" }
        end   { return "a point x y or a box x0 y0 x1 y1 in um on the $grid_um um grid, with x1 > x0 and y1 > y0" }
    }
    error "leyden: option kind '$kind' is unknown"
}

proc leyden::check_value {caller name entry value} {
    lassign $entry kind default range
    set accepted [describe $entry]
    switch -- $kind {
        um {
            set length [on_grid $caller $name $value $accepted]
            lassign $range low high
            if {$length < $low - 1e-9 || $length > $high + 1e-9} {
                error "$caller: option -$name: $value is outside the accepted range ($accepted)"
            }
            return $length
        }
        choice {
            set length [on_grid $caller $name $value $accepted]
            foreach allowed $range {
                if {abs($length - $allowed) < 1e-9} {
                    return $length
                }
            }
            error "$caller: option -$name: $value is not accepted ($accepted)"
        }
        int {
            if {![string is integer -strict $value]} {
                error "$caller: option -$name: '$value' is not an integer ($accepted)"
            }
            lassign $range low high
            if {$value < $low || $value > $high} {
                error "$caller: option -$name: $value is outside the accepted range ($accepted)"
            }
            return [expr {int($value)}]
        }
        enum {
            if {$value ni $range} {
                error "$caller: option -$name: '$value' is not accepted ($accepted)"
            }
            return $value
        }
        caps {
            if {[catch {dict size $value} size] || $size < 2 || $size * 2 != [llength $value]} {
                error "$caller: option -$name: '$value' is not $accepted"
            }
            dict for {cap units} $value {
                if {![regexp {^[A-Za-z_][A-Za-z0-9_]*$} $cap] || ![string is integer -strict $units] || $units < 1 || $units > 1000} {
                    error "$caller: option -$name: '$cap $units' is not accepted ($accepted)"
                }
            }
            return $value
        }
        name {
            if {$value ne "-" && ![regexp {^[A-Za-z_][A-Za-z0-9_]*$} $value]} {
                error "$caller: option -$name: '$value' is not accepted ($accepted)"
            }
            return $value
        }
        rows {
            if {[catch {llength $value} length] || $length < 1} {
                error "$caller: option -$name: '$value' is not accepted ($accepted)"
            }
            foreach row $value {
                if {![regexp {^[A-Z]+$} $row]} {
                    error "$caller: option -$name: row '$row' is not accepted ($accepted)"
                }
            }
            return $value
        }
        point - box - end {
            set sizes [dict get {point 2 box 4 end {2 4}} $kind]
            if {[catch {llength $value} length] || $length ni $sizes} {
                error "$caller: option -$name: '$value' is not $accepted"
            }
            set lengths [lmap item $value {on_grid $caller $name $item $accepted}]
            if {$length == 4} {
                lassign $lengths x0 y0 x1 y1
                if {$x1 <= $x0 || $y1 <= $y0} {
                    error "$caller: option -$name: '$value' is empty or reversed ($accepted)"
                }
            }
            return $lengths
        }
    }
    error "leyden: option kind '$kind' is unknown"
}

# Check that a value is a length on the grid, and return it
proc leyden::on_grid {caller name value accepted} {
    variable grid_um
    if {![string is double -strict $value]} {
        error "$caller: option -$name: '$value' is not a length in um ($accepted)"
    }
    set steps [expr {$value / $grid_um}]
    if {abs($steps - round($steps)) > 1e-6} {
        error "$caller: option -$name: $value is off the $grid_um um grid ($accepted)"
    }
    return [expr {round($steps) * $grid_um}]
}

# Check a pattern of letters against named unit counts: rows of equal
# length, letters that name an entry, the counts asked for, and every
# entry's centroid at the pattern's centre. Returns the letters in order.
proc leyden::check_centroid {caller counts pattern noun} {
    set names [dict keys $counts]
    set letters [lrange {A B C D E F G H I J K L M N O P Q R S T U V W X Y Z} 0 [expr {[llength $names] - 1}]]
    set R [llength $pattern]
    set C [string length [lindex $pattern 0]]

    # Count each letter and sum its positions, in half-steps from the centre
    foreach letter $letters {
        set found($letter) 0
        set sum_x($letter) 0
        set sum_y($letter) 0
    }
    set r 0
    foreach row $pattern {
        if {[string length $row] != $C} {
            error "$caller: option -pattern: row [expr {$r + 1}] '$row' has [string length $row] units, the first row $C"
        }
        for {set c 0} {$c < $C} {incr c} {
            set letter [string index $row $c]
            if {$letter ni $letters} {
                error "$caller: option -pattern: '$letter' in row [expr {$r + 1}] names no $noun (accepted: [join $letters {, }] for [join $names {, }])"
            }
            incr found($letter)
            incr sum_x($letter) [expr {2 * $c - ($C - 1)}]
            incr sum_y($letter) [expr {($R - 1) - 2 * $r}]
        }
        incr r
    }

    foreach name $names letter $letters {
        set wanted [dict get $counts $name]
        if {$found($letter) != $wanted} {
            error "$caller: option -pattern: $noun $name ($letter) has $found($letter) units in the pattern and $wanted asked for"
        }
        if {$sum_x($letter) != 0 || $sum_y($letter) != 0} {
            error "$caller: option -pattern: $noun $name ($letter) is not common-centroid; its centroid lies [format %.3f [expr {$sum_x($letter) / (2.0 * $wanted)}]] columns and [format %.3f [expr {$sum_y($letter) / (2.0 * $wanted)}]] rows from the centre"
        }
    }
    return $letters
}
