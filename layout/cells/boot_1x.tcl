# Sample cell boot_1x, a bootstrapped sampling switch

source sizing/library.tcl
lappend auto_path layout
package require leyden

leyden::cell_begin boot_1x
set drawn [leyden::switch_boot -w $boot(1x,w) -l $boot(1x,l) -nf $boot(1x,nf) \
    -cunits $boot(1x,cunits) -cunit $boot(1x,cunit)]

# Pins on met2
dict for {pin box} [dict get $drawn pins] {
    leyden::label_pin $pin m2 $box
}

leyden::cell_end boot_1x
