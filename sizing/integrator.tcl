# Integrator block sizes

# Constant-gm bias. Every nfet of the core, of the start-up detector MS2
# and of the sunk branches is fingers fingers of wn by ln, MN2 has k times
# as many, and the start-up injector MS3 is one such finger. Every pfet of
# the core and of the sourced branches is fingers fingers of wp by lp. The
# start-up pull-up MS1 is one finger of ws by ls. The resistor is
# rsegments segments of rl by rw of res_xhigh_po in series.
array set bias {
    wn        0.63
    ln        2.0
    wp        0.42
    lp        2.0
    fingers   2
    k         4
    ws        0.42
    ls        15.0
    rw        0.35
    rl        8.0
    rsegments 2
}

# Output branches of the bias, each copies times a core device of its kind,
# so it carries copies times the reference current. A sourced branch (a
# pfet, named p...) feeds an nfet of its user, a sunk branch (an nfet,
# named n...) a pfet. ntop feeds the OTA's top mirror, ncas and pcas its
# cascode-gate replicas, and the cmp branches the comparators.
array set bias_branches {
    ntop  2
    ncas  2
    pcas  2
    pcmp1 1
    pcmp2 1
    ncmp1 1
    ncmp2 1
}

# Folded-cascode OTA. The input pair is nfin fingers of win by lin per
# device. The top pfet mirror has units of two stacks, each a source
# finger of wp by lp and a cascode finger of wp by lpc: up units for each
# output branch, one unit for the reference diode fed by ntop, and ut units
# that feed the tail. The tail mirror and the sinks are nfet units of wn by
# ln and wn by lnc: ut units in the tail's diode, ud in the tail, un in
# each sink. Each cascode gate comes from two fingers of its cascode in
# a diode over a res_xhigh_po of rw width: rps segments of rpl for the
# pfet side, rns of rnl for the nfet side. The CMFB has one MIM unit of
# cunit a side for sensing and one for refresh, switched by transmission
# gates of swn and swp.
array set ota {
    win   2.0
    lin   1.0
    nfin  4
    wp    2.0
    lp    1.0
    lpc   0.3
    up    10
    ut    2
    wn    2.0
    ln    2.0
    lnc   0.5
    ud    8
    un    6
    rw    0.35
    rpl   9.25
    rps   3
    rnl   8.65
    rns   4
    cunit 3.4
    swn   0.42
    swp   0.84
}

# Overload estimator. Eight MIM capacitors of one unit of cunit a side,
# their bottom plates switched by two banks of six transmission gates of
# swn and swp (phi1d to the signals, phi2d to the phase-2 levels) and
# their top plates reset to vcmi by a bank of rwn and rwp (phi2). The
# bottom-plate gates pass levels near mid-rail, where the smallest gates
# leave the plates unsettled at ss, -40 C and 1.62 V and move the trip
# points by more than the estimator's 50 mV (Estimator figures, Sizes), so
# they are the size of tg_1x. The reset gates pass vcmi, which their pfet
# passes at every corner.
array set estimator {
    cunit 3.4
    swn   2.0
    swp   4.0
    rwn   0.42
    rwp   0.84
}

# OLE comparator: a preamplifier, a clocked regenerative latch, an
# inverter on each of its outputs and a set-reset latch of NOR gates. The
# preamplifier's pair is nfin fingers of win by lin per device; its tail
# is ut fingers of wt by lt, mirrored from one such finger that the
# bias's pcmp1 branch feeds. Each side's
# load is rs segments of rl by rw of res_xhigh_po, the bias's own
# material, so that the gain gm R follows neither the resistor corner
# nor the bias current. The latch's input devices are ni fingers of wi by
# li each, its tail and the clock inverter's nfet one finger of wk each.
# Its cross-coupled devices, the inverters and the set-reset latch are
# fingers of wc, the latch's reset pfets and the clock inverter's pfet
# fingers of wr, all at the least length.
array set comparator {
    win   4.0
    lin   0.5
    nfin  4
    wt    1.0
    lt    0.5
    ut    6
    rw    0.35
    rl    6.75
    rs    4
    wi    4.0
    li    0.5
    ni    2
    wk    2.0
    wc    1.0
    wr    0.84
}
