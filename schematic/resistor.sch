v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {sky130_fd_pr/res_xhigh_po_0p69.sym} 0 0 0 0 {name=R1
L="tcleval([format %.3f [expr \{$res($key,l) * $res($key,segments)\}]])"
model="tcleval(res_xhigh_po_[string map \{. p\} [format %.2f $res($key,w)]])"
spiceprefix=X
mult=1
}
C {devices/iopin.sym} 0 -30 0 0 {name=p1 lab=A}
C {devices/iopin.sym} 0 30 0 0 {name=p2 lab=B}
C {devices/iopin.sym} -20 0 0 1 {name=p3 lab=sub}
T {xhigh_po resistor sample in a p-tap ring, sizes res(KEY,...) from sizing/library.tcl;
the segments in series are drawn as one resistor of their summed length} -160 -100 0 0 0.3 0.3 {}
