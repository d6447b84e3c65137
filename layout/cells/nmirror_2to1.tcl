# Sample cell nmirror_2to1, an nfet cascode mirror in its p-tap ring

source sizing/library.tcl
lappend auto_path layout
package require leyden

leyden::cell_begin nmirror_2to1
set drawn [leyden::nmos_mirror -w $nmirror(2to1,w) -l $nmirror(2to1,l) -lc $nmirror(2to1,lc) \
    -branches $nmirror(2to1,branches) -pattern $nmirror(2to1,pattern)]

# Pins: straps on met2, the ring on met1
dict for {pin box} [dict get $drawn pins] {
    leyden::label_pin $pin [expr {$pin eq "B" ? "m1" : "m2"}] $box
}

leyden::cell_end nmirror_2to1
