# Sample cell pair_1row, an interdigitated nfet input pair in its p-tap ring

source sizing/library.tcl
lappend auto_path layout
package require leyden

leyden::cell_begin pair_1row
set drawn [leyden::nmos_pair -w $pair(1row,w) -l $pair(1row,l) -nf $pair(1row,nf) -pattern $pair(1row,pattern)]

# Pins: straps on met2, the ring on met1
dict for {pin box} [dict get $drawn pins] {
    leyden::label_pin $pin [expr {$pin eq "B" ? "m1" : "m2"}] $box
}

leyden::cell_end pair_1row
