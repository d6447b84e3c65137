# Library sample sizes

# Per-finger width w and length l in um, and finger count nf. p58 is tall
# enough to need tap strips inside it.
array set lib {
    n1,w  1.0   n1,l  0.15  n1,nf 1
    p1,w  2.0   p1,l  0.15  p1,nf 1
    n4,w  1.0   n4,l  0.5   n4,nf 4
    p4,w  1.0   p4,l  0.35  p4,nf 4
    p58,w 58.095 p58,l 5.915 p58,nf 6
}

# MIM array samples: unit side in um, capacitors with their unit counts, and
# pattern rows from the top (letters A, B, ... in the order of the caps)
array set mim {
    csf,unit    3.4
    csf,caps    {cfp 12 csp 12 csn 12 cfn 12}
    csf,pattern {DCDCDC BABABA ABABAB CDCDCD ABABAB CDCDCD DCDCDC BABABA}
    ab,unit     4.0
    ab,caps     {ca 4 cb 4}
    ab,pattern  {ABBA BAAB}
}

# Dummy units of the ring around each array
foreach key {csf ab} {
    set rows [llength $mim($key,pattern)]
    set columns [string length [lindex $mim($key,pattern) 0]]
    set mim($key,dummies) [expr {2 * ($rows + $columns) + 4}]
}
unset key rows columns

# Input-pair samples: per-finger width, length, fingers of each device,
# pattern rows from the top, and where a sample is drawn off the origin
array set pair {
    1row,w  1.0  1row,l  0.5  1row,nf  4  1row,pattern ABBA
    2row,w  2.0  2row,l  1.0  2row,nf  8  2row,pattern {ABBA BAAB}
    long,w  39.47  long,l  0.15  long,nf  88  long,pattern {ABBA BAAB}
    npc,w   2.275  npc,l   0.15  npc,nf   64  npc,pattern {BBAAABAB BABAAABB}  npc,origin {22.505 -66.255}
}

# Cascode-mirror samples: per-finger width, source and cascode lengths,
# branches with their unit counts (two stacks a unit) and pattern rows
array set mirror {
    4to3,w  1.0  4to3,l  0.5  4to3,lc  0.5  4to3,branches {ref 3 out 4}  4to3,pattern BABABAB
    3to1,w  2.0  3to1,l  1.0  3to1,lc  0.5  3to1,branches {ref 2 out 6}  3to1,pattern {BABB BBAB}
}

# nfet cascode-mirror samples, keyed as the pfet ones: 4to1 a bias branch
# that makes 12 uA from the core's 3 uA, 2to1 an OTA sink that makes the
# folded branch's 10 uA from a 5 uA reference. The sink's larger fingers
# halve its spread, which adds to the OTA's offset.
array set nmirror {
    4to1,w  2.0  4to1,l  2.0  4to1,lc  0.5  4to1,branches {ref 1 out 4}  4to1,pattern BBABB
    2to1,w  4.0  2to1,l  4.0  2to1,lc  0.5  2to1,branches {ref 2 out 4}  2to1,pattern {BAB BAB}
}

# Switch samples. Transmission gates: switch nfet and pfet widths per
# finger, length, fingers, and the inverter's nfet and pfet widths.
array set tg {
    1x,wn 1.0  1x,wp 2.0  1x,l 0.15  1x,nf 1  1x,wni 0.42  1x,wpi 0.84
    2x,wn 2.0  2x,wp 4.0  2x,l 0.15  2x,nf 2  2x,wni 0.42  2x,wpi 0.84
}

# Bootstrapped switches: main switch width per finger, length and fingers,
# and the bootstrap capacitor's MIM units and unit side. The helper devices'
# sizes are the generator's own, in layout/leyden/switch_boot_sizes.tcl.
array set boot {
    1x,w 1.0  1x,l 0.15  1x,nf 1  1x,cunits 8   1x,cunit 3.0
    2x,w 2.0  2x,l 0.15  2x,nf 2  2x,cunits 12  2x,cunit 3.0
}

# Resistor samples: width (one of the kit's five), length of each segment
# between its contact slots, and segments in series. 10k comes to about
# 10 kOhm, 100k to about 100 kOhm at tt.
array set res {
    10k,w   1.41  10k,l   3.35   10k,segments  2
    100k,w  0.69  100k,l  5.285  100k,segments 6
}
