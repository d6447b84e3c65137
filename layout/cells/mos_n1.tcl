# Sample cell mos_n1, nfet with nf = 1 in a p-tap ring

source sizing/library.tcl
lappend auto_path layout
package require leyden

leyden::cell_begin mos_n1
set device [leyden::mos -type nfet -w $lib(n1,w) -l $lib(n1,l) -nf $lib(n1,nf)]
set ring [leyden::guard_ring -kind p -box [dict get $device bbox]]

# Pins
dict for {pin box} [dict get $device pins] {
    leyden::label_pin $pin m1 $box
}
leyden::label_pin B m1 [dict get $ring pins B]

leyden::cell_end mos_n1
