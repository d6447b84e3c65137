# Integrator block sizes

# Constant-gm bias. Every nfet of the core, of the start-up detector XS2
# and of the sunk branches is fingers fingers of wn by ln, MN2 has k times
# as many, and the start-up injector XS3 is one such finger. Every pfet of
# the core and of the sourced branches is fingers fingers of wp by lp. The
# start-up pull-up XS1 is one finger of ws by ls. The resistor is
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
