# Generator mim_plain

# A capacitor of cap_mim_m3_1 units that needs no matching, drawn by
# mim_block: the units at the least capm spacing in rows of -columns, on
# one met3 bottom plate under one met4 top-plate sheet, without dummies.
# The origin is the plate's lower left corner. Nothing else is drawn, so
# the caller keeps unrelated met3 capm.11 away and joins the plates from
# outside. Returns a dict: bbox (the plate), cap (the units' box) and pins
# T (the met4 sheet) and B (the met3 plate), in um.
proc leyden::mim_plain {args} {
    set spec [dict create \
        units   {int 1 {1 64}} \
        unit    {um 3.4 {2 30}} \
        columns {int 1 {1 64}} \
        origin  {point {0 0} {}} \
    ]
    set options [parse_options mim_plain $spec $args]
    dict with options {}
    if {$columns > $units} {
        error "mim_plain: option -columns: $columns columns for $units units (accepted: 1 to $units)"
    }

    set side [steps $unit]
    set space [rule_grid capm.2a]
    set plate [rule_grid capm.3]
    set rows [expr {($units + $columns - 1) / $columns}]
    lassign [lmap value $origin {steps $value}] ox oy
    set x0 [expr {$ox + $plate}]
    set y1 [expr {$oy + $plate + $rows * $side + ($rows - 1) * $space}]

    pushbox
    set saved_snap [snap]
    snap internal
    set cap [mim_block $units $side $columns $x0 $y1]
    snap $saved_snap
    popbox

    set sheet [box_um $cap]
    set bottom [box_um [grow $cap $plate]]
    return [dict create bbox $bottom cap $sheet pins [dict create T $sheet B $bottom]]
}
