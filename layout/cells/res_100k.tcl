# Sample cell res_100k, an xhigh_po resistor in its p-tap ring

source sizing/library.tcl
lappend auto_path layout
package require leyden

leyden::cell_begin res_100k
set drawn [leyden::resistor -w $res(100k,w) -l $res(100k,l) -segments $res(100k,segments)]

# Pins on met1: the ends A and B, the ring sub
dict for {pin box} [dict get $drawn pins] {
    leyden::label_pin $pin m1 $box
}

leyden::cell_end res_100k
