# Sample cell boot_2x, a bootstrapped sampling switch

source sizing/library.tcl
lappend auto_path layout
package require leyden

leyden::cell_begin boot_2x
set drawn [leyden::switch_boot -w $boot(2x,w) -l $boot(2x,l) -nf $boot(2x,nf) \
    -cunits $boot(2x,cunits) -cunit $boot(2x,cunit)]

# Pins on met2
dict for {pin box} [dict get $drawn pins] {
    leyden::label_pin $pin m2 $box
}

leyden::cell_end boot_2x
