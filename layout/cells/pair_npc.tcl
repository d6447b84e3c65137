# Sample cell pair_npc, a pair drawn off the origin

source sizing/library.tcl
lappend auto_path layout
package require leyden

leyden::cell_begin pair_npc
set drawn [leyden::nmos_pair -w $pair(npc,w) -l $pair(npc,l) -nf $pair(npc,nf) -pattern $pair(npc,pattern) -origin $pair(npc,origin)]

# Pins: straps on met2, the ring on met1
dict for {pin box} [dict get $drawn pins] {
    leyden::label_pin $pin [expr {$pin eq "B" ? "m1" : "m2"}] $box
}

leyden::cell_end pair_npc
