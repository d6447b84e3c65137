# OTA, a folded cascode with a switched-capacitor CMFB

source sizing/integrator.tcl
lappend auto_path layout
package require leyden

leyden::cell_begin ota

# Rows from the top: the pfet mirror with the replica MPCD at its right;
# the tail mirror and the replica MNCD; the input pair and the two switch
# banks; the sinks. RN and RP stand right of the middle two rows, with the
# CMFB capacitors over them. A p-tap ring keeps difftap.11 from an nwell
# and difftap.3 from another p-tap ring, since abutting rings would bring
# their contacts too close.
set well_gap [leyden::rule difftap.11]
set tap_gap [leyden::rule difftap.3]

# A via-wide box on a strap at x, and at either end of the strap
proc on_strap {strap x} {
    lassign $strap x0 y0 x1 y1
    if {$x - 0.13 < $x0 - 1e-6 || $x + 0.13 > $x1 + 1e-6} {
        error "ota: x = $x is off the strap $strap"
    }
    return [list [format %.3f [expr {$x - 0.13}]] $y0 [format %.3f [expr {$x + 0.13}]] $y1]
}
proc left_end {strap} {
    return [on_strap $strap [expr {[lindex $strap 0] + 0.13}]]
}
proc right_end {strap} {
    return [on_strap $strap [expr {[lindex $strap 2] - 0.13}]]
}
proc strap {drawn net {which 0}} {
    return [lindex [dict get $drawn straps $net] $which]
}

# Centre of a box along an axis, on the grid
proc middle {box axis} {
    lassign $box x0 y0 x1 y1
    set value [expr {$axis eq "x" ? ($x0 + $x1) / 2.0 : ($y0 + $y1) / 2.0}]
    return [format %.3f [expr {round($value / 0.005) * 0.005}]]
}

# A box whose lower left corner is x y, for place to align a result's top
# left corner on
proc corner {x y} {
    return [list $x $y [format %.3f [expr {$x + 0.005}]] [format %.3f [expr {$y + 0.005}]]]
}

# A band of a box across y (a wire meets a box at its centre)
proc band {box y} {
    lassign $box x0 - x1
    return [list $x0 [format %.3f [expr {$y - 0.15}]] $x1 [format %.3f [expr {$y + 0.15}]]]
}

# The part of a mos gate bar that a via may land on: the via's height up
# from the bar's lower edge, so that it overhangs away from the drain strap
proc gate_landing {device} {
    lassign [dict get $device pins G] x0 y0 x1
    return [list $x0 $y0 $x1 [format %.3f [expr {$y0 + 0.26}]]]
}

# A mos in a guard ring of its kind, the ring's top left corner at x y;
# the result's bbox is the ring's
proc ringed_mos {type w l nf x y} {
    set kind [dict get {nfet p pfet n} $type]
    set margin [expr {[leyden::rule difftap.3] + 0.23 + ($kind eq "n" ? [leyden::rule difftap.10] : 0)}]
    set device [leyden::place [list leyden::mos -type $type -w $w -l $l -nf $nf] \
        -beside [corner [expr {$x + $margin}] [expr {$y - $margin}]] -side below -align left]
    set ring [leyden::guard_ring -kind $kind -box [dict get $device bbox]]
    dict set device ring $ring
    dict set device bbox [dict get $ring bbox]
    return $device
}

# Tie a ring's left side to a strap of its supply
proc tie_left {strap ring} {
    lassign [dict get $ring bbox] x0
    set inset [expr {0.115 + ([dict get $ring kind] eq "n" ? [leyden::rule difftap.10] : 0)}]
    set x [format %.3f [expr {$x0 + $inset}]]
    leyden::wire -from [left_end $strap] -from_layer m2 -to [list $x [middle $strap y]] -to_layer m1 -layer m2
}

# Top mirror: A and B feed the folding nodes fn and fp and drive outn and
# outp, R is the diode that ntop feeds, T feeds the tail. With T first
# and R last, the straps of each output and each folding node have one
# bias net for a neighbour on one side and the other side's on the other.
set top [leyden::pmos_mirror -w $ota(wp) -l $ota(lp) -lc $ota(lpc) \
    -branches [list T $ota(ut) A $ota(up) B $ota(up) R 1] -pattern BCBCBACDCABCBCB -diode R]
lassign [dict get $top bbox] px0 - tx1 ty1

# MPCD right of the top mirror, their nwells joined, so that no nwell of
# the rows below comes within nwell.2a of it
set mpcd [ringed_mos pfet $ota(wp) $ota(lpc) 2 $tx1 $ty1]

# Tail mirror and MNCD
set tail [leyden::place [list leyden::nmos_mirror -w $ota(wn) -l $ota(ln) -lc $ota(lnc) \
    -branches [list D $ota(ut) T $ota(ud)] -pattern BBAABB -diode D] \
    -beside [dict get $top bbox] -side below -space $well_gap -align left]
lassign [dict get $tail bbox] - - lx1 ly1
set mncd [ringed_mos nfet $ota(wn) $ota(lnc) 2 [expr {$lx1 + $tap_gap}] $ly1]

# Input pair and the switch banks, phi1 next to the pair and phi2 next to
# RN. The banks' outer edges are nwell, so they keep only difftap.11 from
# the p-tap rings of the tail and the pair. The columns of each bank, with
# the nets of A and Z:
#   phi1: Sp1 crpb dt,   Sp0 crpt vocm, Sn0 crnt vocm, Sn1 crnb dt
#   phi2: Sp2 crpt outp, Sp3 crpb cmfb, Sn3 crnb cmfb, Sn2 crnt outn
set pair [leyden::place [list leyden::nmos_pair -w $ota(win) -l $ota(lin) -nf $ota(nfin) -pattern ABBA] \
    -beside [dict get $tail bbox] -side below -space $tap_gap -align left]
set bank [list leyden::switch_tg -wn $ota(swn) -wp $ota(swp) -l 0.15 -nf 1 -count 4]
set x [expr {[lindex [dict get $pair bbox] 2] + $well_gap}]
set phi1 [leyden::place $bank -beside [corner $x [expr {[lindex [dict get $tail bbox] 1] - $well_gap}]] -side below -align left]
set phi2 [leyden::place $bank -beside [dict get $phi1 bbox] -side right -space $tap_gap -align top]
set column(phi1) {crpb dt crpt vocm crnt vocm crnb dt}
set column(phi2) {crpt outp crpb cmfb crnb cmfb crnt outn}
set row_bottom [lindex [dict get $phi1 bbox] 1]

# The pin of a bank that carries a net, the nth if several do, and its
# spine and straps
proc bank_pin {bank net {nth 0}} {
    global column
    set found {}
    set k 1
    foreach {a z} $column($bank) {
        if {$a eq $net} {
            lappend found A$k
        }
        if {$z eq $net} {
            lappend found Z$k
        }
        incr k
    }
    return [lindex $found $nth]
}
proc spine {bank net {nth 0}} {
    upvar #0 $bank drawn
    return [dict get $drawn spines [bank_pin $bank $net $nth]]
}
proc bank_strap {bank net {nth 0}} {
    upvar #0 $bank drawn
    return [lindex [dict get $drawn straps [bank_pin $bank $net $nth]] 0]
}

# Join the banks' nwells, which lie closer than nwell.2a
lassign [dict get $phi1 rings n] - wy0 wx0
lassign [dict get $phi2 rings n] wx1 - - wy1
box values ${wx0}um ${wy0}um ${wx1}um ${wy1}um
paint nwell

# Sinks under the pair and the banks
set sinks [leyden::place [list leyden::nmos_mirror -w $ota(wn) -l $ota(ln) -lc $ota(lnc) \
    -branches [list A $ota(un) B $ota(un)] -pattern ABBAABBA] \
    -beside [corner $px0 [expr {$row_bottom - $tap_gap}]] -side below -align left]

# RN and RP right of the banks, level with their bottom
set rn [leyden::place [list leyden::resistor -w $ota(rw) -l $ota(rnl) -segments $ota(rns)] \
    -beside [dict get $phi2 bbox] -side right -space $tap_gap -align bottom]
set rp [leyden::place [list leyden::resistor -w $ota(rw) -l $ota(rpl) -segments $ota(rps)] \
    -beside [dict get $rn bbox] -side right -space $tap_gap -align bottom]

# Met4 tracks over the banks, a track pitch apart: the refresh nets low
# on the A spines, cmfb higher on a Z spine
set track 0.65
set spine_low [lindex [spine phi1 crpb] 1]
foreach net {crpb crpt crnt crnb} k {0 1 2 3} {
    set low($net) [format %.3f [expr {$spine_low + 0.45 + $k * $track}]]
}
set y_cmfb [format %.3f [expr {$low(crnb) + 1.5 * $track}]]

# CMFB capacitors, each centred on its resistor: the sensing ones low,
# their sheets across the cmfb track, the refresh ones above them, CRn at
# capm.11 above CCn and CRp high enough that the tracks to it pass over CRn
set plate [expr {$ota(cunit) + 2 * [leyden::rule capm.3]}]
set keep [leyden::rule capm.11]
proc centred {resistor plate} {
    lassign [dict get $resistor bbox] x0 - x1
    return [format %.3f [expr {round(($x0 + $x1 - $plate) / 2.0 / 0.005) * 0.005}]]
}
set y [format %.3f [expr {$y_cmfb - $plate / 2.0}]]
set cc(n) [leyden::mim_plain -units 1 -unit $ota(cunit) -origin [list [centred $rn $plate] $y]]
set cc(p) [leyden::mim_plain -units 1 -unit $ota(cunit) -origin [list [centred $rp $plate] $y]]
set y [format %.3f [expr {[lindex [dict get $cc(n) cap] 3] + $keep}]]
set cr(n) [leyden::mim_plain -units 1 -unit $ota(cunit) -origin [list [centred $rn $plate] $y]]

# Refresh tracks beside the capacitors: crnb and crnt across CRn, crpt and
# crpb over CRn's sheet and across CRp
set sheet_top [lindex [dict get $cr(n) cap] 3]
set high(crnb) [format %.3f [expr {[lindex [dict get $cr(n) bbox] 1] + 0.6}]]
set high(crnt) [format %.3f [expr {$high(crnb) + 2 * $track}]]
set high(crpt) [format %.3f [expr {$sheet_top + [leyden::rule m4.5b] + 0.155}]]
set high(crpb) [format %.3f [expr {$high(crpt) + $track}]]
set y [format %.3f [expr {$high(crpt) - 0.9}]]
set cr(p) [leyden::mim_plain -units 1 -unit $ota(cunit) -origin [list [centred $rp $plate] $y]]

# Top mirror: S to its ring, and MPCD's ring to the mirror's on met1
tie_left [strap $top S] [dict create kind n bbox [dict get $top bbox]]
proc ring_point {ring side at} {
    lassign $ring x0 y0 x1 y1 kind
    set inset [expr {0.145 + ($kind eq "n" ? [leyden::rule difftap.10] : 0)}]
    switch -- $side {
        left   { return [list [format %.3f [expr {$x0 + $inset}]] $at] }
        right  { return [list [format %.3f [expr {$x1 - $inset}]] $at] }
        bottom { return [list $at [format %.3f [expr {$y0 + $inset}]]] }
        top    { return [list $at [format %.3f [expr {$y1 - $inset}]]] }
    }
}
set y [middle [dict get $mpcd bbox] y]
leyden::wire -from [ring_point [concat [dict get $top bbox] n] right $y] \
    -to [ring_point [concat [dict get $mpcd bbox] n] left $y] -layer m1

# Folding nodes down to the pair's drains
set x_fn [format %.3f [expr {$px0 + 3.0}]]
set x_fp [format %.3f [expr {$px0 + 4.0}]]
leyden::wire -from [on_strap [strap $top M_A] $x_fn] -from_layer m2 -to [on_strap [strap $pair DA] $x_fn] -to_layer m2 -layer m3
leyden::wire -from [on_strap [strap $top M_B] $x_fp] -from_layer m2 -to [on_strap [strap $pair DB] $x_fp] -to_layer m2 -layer m3

# Tail: the tail mirror's output down to the pair's source; S to the ring
set x_tail [format %.3f [expr {$px0 + 6.0}]]
leyden::wire -from [on_strap [strap $tail D_T] $x_tail] -from_layer m2 -to [on_strap [strap $pair S] $x_tail] -to_layer m2 -layer m3 -width 0.5
tie_left [strap $tail S] [dict create kind p bbox [dict get $tail bbox]]
tie_left [strap $sinks S] [dict create kind p bbox [dict get $sinks bbox]]

# pcas: the tail's cascode gates down past the pair to the sinks', and
# across to MNCD, a diode
set x_pcas [format %.3f [expr {$px0 + 1.5}]]
leyden::wire -from [on_strap [strap $tail GC] $x_pcas] -from_layer m2 -to [on_strap [strap $sinks GC] $x_pcas] -to_layer m2 -layer m3
leyden::wire -from [right_end [strap $tail GC]] -from_layer m2 -to [gate_landing $mncd] -to_layer m1 -layer m2
leyden::wire -from [dict get $mncd pins D] -from_layer m1 -to [dict get $mncd pins G] -to_layer m1 -layer m1

# ncas: the top mirror's cascode gates across to MPCD, a diode
leyden::wire -from [right_end [strap $top GC]] -from_layer m2 -to [gate_landing $mpcd] -to_layer m1 -layer m2
leyden::wire -from [dict get $mpcd pins D] -from_layer m1 -to [dict get $mpcd pins G] -to_layer m1 -layer m1

# A spine's met3 run on to a strap outside its bank
proc spine_to {spine strap layer} {
    set x [middle $spine x]
    lassign $spine - y0 - y1
    lassign $strap - sy0
    set end [expr {$sy0 > $y1 ? $y1 : $y0}]
    leyden::wire -from [on_strap $strap $x] -from_layer $layer -to [list $x $end] -layer m3
}

# dt: T's drain to the tail diode and on to both dt gates of phi1
set dt [spine phi1 dt 0]
set x [middle $dt x]
leyden::wire -from [on_strap [strap $top D_T] $x] -from_layer m2 -to [on_strap [strap $tail G] $x] -to_layer m2 -layer m3
spine_to $dt [strap $tail G] m2
spine_to [spine phi1 dt 1] [strap $tail G] m2

# vocm and cmfb: the middle two gates of each bank joined on met2
foreach bank {phi1 phi2} net {vocm cmfb} {
    leyden::wire -from [right_end [bank_strap $bank $net 0]] -from_layer m2 \
        -to [left_end [bank_strap $bank $net 1]] -to_layer m2 -layer m2
}

# Outputs: the top mirror's drains through phi2's output spines to the
# sinks' drains, whose straps run on right to under the sensing
# capacitors. The sinks may end short of the spines, as they do when the
# cascodes are shorter.
proc level {strap x} {
    lassign $strap - y0 - y1
    return [list [format %.3f [expr {$x - 0.13}]] $y0 [format %.3f [expr {$x + 0.13}]] $y1]
}
foreach branch {A B} net {outn outp} side {n p} {
    set drain [strap $sinks D_$branch]
    set x_cap [format %.3f [expr {[middle [dict get $cc($side) bbox] x] + 0.8}]]
    set run [list $x_cap [middle $drain y]]
    leyden::wire -from [right_end $drain] -from_layer m2 -to $run -layer m2 -width 0.28
    lassign [dict get $cc($side) bbox] - cy0
    leyden::wire -from [level $drain $x_cap] -from_layer m2 -to [list $x_cap [format %.3f [expr {$cy0 + 0.15}]]] -layer m3
    set x [middle [spine phi2 $net] x]
    leyden::wire -from [on_strap [strap $top D_$branch] $x] -from_layer m2 -to [level $drain $x] -to_layer m2 -layer m3
}

# cmfb: phi2's sense spine down to the sinks' gates, and a met4 track from
# it across both sensing sheets
set sense [spine phi2 cmfb 0]
spine_to $sense [strap $sinks G] m2
leyden::wire -from [band $sense $y_cmfb] -from_layer m3 -to [list [middle [dict get $cc(p) cap] x] $y_cmfb] -layer m4 -along y

# Refresh nets: a met4 track from phi1's spine to phi2's, and from phi1's
# up and across to the refresh capacitor, to its sheet (T) or to a via3
# left of its plate (B). Each track rises at phi1 left of those that rise
# lower, so none crosses another.
foreach net {crpb crpt crnt crnb} side {p p n n} plate {B T T B} {
    set from [spine phi1 $net]
    set y $low($net)
    leyden::wire -from [band $from $y] -from_layer m3 -to [band [spine phi2 $net] $y] -to_layer m3 -layer m4 -along y
    set start [list [middle $from x] $y]
    lassign [dict get $cr($side) bbox] cx0
    if {$plate eq "T"} {
        leyden::wire -from $start -to [list [middle [dict get $cr($side) cap] x] $high($net)] -layer m4 -bend vh
    } else {
        set x_via [format %.3f [expr {$cx0 - 0.6}]]
        leyden::wire -from $start -to [list $x_via $high($net)] -to_layer m3 -layer m4 -bend vh
        leyden::wire -from [list $x_via $high($net)] -to [list [format %.3f [expr {$cx0 + 0.245}]] $high($net)] -layer m3 -width 0.49
    }
}

# vdd: the top mirror's S to each bank's vdd strap, and from MPCD's ring
# down the right of RP on met4, clear of the capacitors' sheets, to RP
foreach bank {phi1 phi2} {
    set supply [lindex [dict get [set $bank] straps vdd] 0]
    set x [format %.3f [expr {[lindex $supply 0] + 1.2}]]
    leyden::wire -from [on_strap [strap $top S] $x] -from_layer m2 -to [on_strap $supply $x] -to_layer m2 -layer m3
}
lassign [dict get $rp bbox] - qy0
set x_vdd [format %.3f [expr {[lindex [dict get $cc(p) cap] 2] + [leyden::rule m4.5b] + 0.15}]]
set y_vdd [format %.3f [expr {$qy0 - 0.6}]]
leyden::wire -from [ring_point [concat [dict get $mpcd bbox] n] right [middle [dict get $mpcd bbox] y]] -from_layer m1 \
    -to [list $x_vdd $y_vdd] -to_layer m2 -layer m4 -bend hv
leyden::wire -from [list $x_vdd $y_vdd] -from_layer m2 -to [dict get $rp pins A] -to_layer m1 -layer m2

# Replica resistors: rn from MNCD's source, RN's far end to its ring; rp
# from MPCD's source
leyden::wire -from [dict get $mncd pins S] -from_layer m1 -to [dict get $rn pins A] -to_layer m1 -layer m2 -width 0.32
lassign [dict get $rn bbox] - ny0
leyden::wire -from [dict get $rn pins B] -from_layer m1 -to [list [middle [dict get $rn pins B] x] [format %.3f [expr {$ny0 + 0.115}]]] -layer m1
leyden::wire -from [dict get $mpcd pins S] -from_layer m1 -to [dict get $rp pins B] -to_layer m1 -layer m2 -bend vh

# Join the p-tap rings on met1 across their gaps: the tail's to the pair's
# and MNCD's, the banks', the pair's and RN's to the sinks', RN's to RP's
proc link {lower upper x} {
    set y0 [format %.3f [expr {[lindex $lower 3] - 0.115}]]
    set y1 [format %.3f [expr {[lindex $upper 1] + 0.115}]]
    leyden::wire -from [list $x $y0] -to [list $x $y1] -layer m1
}
proc link_across {left right y} {
    set x0 [format %.3f [expr {[lindex $left 2] - 0.115}]]
    set x1 [format %.3f [expr {[lindex $right 0] + 0.115}]]
    leyden::wire -from [list $x0 $y] -to [list $x1 $y] -layer m1
}
link [dict get $pair bbox] [dict get $tail bbox] [format %.3f [expr {$px0 + 8.0}]]
link_across [dict get $tail bbox] [dict get $mncd bbox] [middle [dict get $mncd bbox] y]
foreach block [list $pair $phi1 $phi2] {
    link [dict get $sinks bbox] [dict get $block bbox] [format %.3f [expr {[lindex [dict get $block bbox] 0] + 8.0}]]
}
lassign [dict get $sinks bbox] - - sx1 sy1
lassign [dict get $rn bbox] nx0 ny0
leyden::wire -from [list [format %.3f [expr {$sx1 - 0.115}]] [format %.3f [expr {$sy1 - 0.115}]]] \
    -to [list [format %.3f [expr {$nx0 + 0.6}]] [format %.3f [expr {$ny0 + 0.115}]]] -layer m1
link_across [dict get $rn bbox] [dict get $rp bbox] [format %.3f [expr {$ny0 + 0.115}]]

# Pins on met2
set labels [list \
    vdd   [left_end [strap $top S]] \
    vss   [left_end [strap $tail S]] \
    inp   [dict get $pair pins GA] \
    inn   [dict get $pair pins GB] \
    outp  [left_end [strap $sinks D_B]] \
    outn  [left_end [strap $sinks D_A]] \
    vocm  [left_end [bank_strap phi1 vocm]] \
    phi1  [dict get $phi1 pins CK] \
    phi2  [dict get $phi2 pins CK] \
    ntop  [left_end [strap $top G]] \
    ncas  [left_end [strap $top GC]] \
    pcas  [left_end [strap $tail GC]] \
]
foreach {name box} $labels {
    leyden::label_pin $name m2 $box
}

leyden::cell_end ota
