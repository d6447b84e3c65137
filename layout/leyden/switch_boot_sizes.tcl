# Helper devices of switch_boot

# Width and length in um of each helper device. The generator draws these
# sizes, and the switch_boot schematic reads the same array, so a change
# here reaches both. Devices drawn in one row share a width: M3 and M5,
# M4 and M13, M7 and M10, M9 and M12, M6 and M8.
namespace eval leyden {
    variable boot_size
    array set boot_size {
        M3,w  2.0   M3,l  0.15
        M4,w  1.0   M4,l  0.15
        M5,w  2.0   M5,l  0.15
        M6,w  0.42  M6,l  0.15
        M7,w  1.0   M7,l  0.15
        M8,w  0.42  M8,l  0.15
        M9,w  1.0   M9,l  0.15
        M10,w 1.0   M10,l 0.15
        M12,w 1.0   M12,l 0.15
        M13,w 1.0   M13,l 0.15
        MNI,w 2.0   MNI,l 0.15
        MPI,w 4.0   MPI,l 0.15
    }
}
