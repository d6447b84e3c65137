# Leyden cells generator package

namespace eval leyden {
    variable home [file dirname [file normalize [info script]]]
}

foreach part {rules options draw mos guard_ring mim_array mim_plain finger_row nmos_pair mirror switch_tg switch_boot_sizes switch_boot resistor compose} {
    source [file join $leyden::home $part.tcl]
}

package provide leyden 0.1
