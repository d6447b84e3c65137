v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {sky130_fd_pr/nfet_01v8.sym} 0 100 0 0 {name=M1
W="tcleval([expr \{$nmirror($key,w) * 2 * [dict get $nmirror($key,branches) ref]\}])"
L="tcleval($nmirror($key,l))"
nf="tcleval([expr \{2 * [dict get $nmirror($key,branches) ref]\}])"
mult=1
model=nfet_01v8
spiceprefix=X
}
C {sky130_fd_pr/nfet_01v8.sym} 0 0 0 0 {name=M2
W="tcleval([expr \{$nmirror($key,w) * 2 * [dict get $nmirror($key,branches) ref]\}])"
L="tcleval($nmirror($key,lc))"
nf="tcleval([expr \{2 * [dict get $nmirror($key,branches) ref]\}])"
mult=1
model=nfet_01v8
spiceprefix=X
}
C {sky130_fd_pr/nfet_01v8.sym} 300 100 0 0 {name=M3
W="tcleval([expr \{$nmirror($key,w) * 2 * [dict get $nmirror($key,branches) out]\}])"
L="tcleval($nmirror($key,l))"
nf="tcleval([expr \{2 * [dict get $nmirror($key,branches) out]\}])"
mult=1
model=nfet_01v8
spiceprefix=X
}
C {sky130_fd_pr/nfet_01v8.sym} 300 0 0 0 {name=M4
W="tcleval([expr \{$nmirror($key,w) * 2 * [dict get $nmirror($key,branches) out]\}])"
L="tcleval($nmirror($key,lc))"
nf="tcleval([expr \{2 * [dict get $nmirror($key,branches) out]\}])"
mult=1
model=nfet_01v8
spiceprefix=X
}
C {devices/iopin.sym} -200 -100 0 1 {name=p1 lab=D_ref}
C {devices/iopin.sym} -200 -80 0 1 {name=p2 lab=D_out}
C {devices/iopin.sym} -200 -60 0 1 {name=p3 lab=M_ref}
C {devices/iopin.sym} -200 -40 0 1 {name=p4 lab=M_out}
C {devices/iopin.sym} -200 -20 0 1 {name=p5 lab=G}
C {devices/iopin.sym} -200 0 0 1 {name=p6 lab=GC}
C {devices/iopin.sym} -200 20 0 1 {name=p7 lab=S}
C {devices/iopin.sym} -200 40 0 1 {name=p8 lab=B}
C {devices/lab_pin.sym} 20 70 0 0 {name=l1 lab=M_ref}
C {devices/lab_pin.sym} -20 100 0 0 {name=l2 lab=G}
C {devices/lab_pin.sym} 20 130 0 0 {name=l3 lab=S}
C {devices/lab_pin.sym} 20 100 0 0 {name=l4 lab=B}
C {devices/lab_pin.sym} 20 -30 0 0 {name=l5 lab=D_ref}
C {devices/lab_pin.sym} -20 0 0 0 {name=l6 lab=GC}
C {devices/lab_pin.sym} 20 30 0 0 {name=l7 lab=M_ref}
C {devices/lab_pin.sym} 20 0 0 0 {name=l8 lab=B}
C {devices/lab_pin.sym} 320 70 0 0 {name=l9 lab=M_out}
C {devices/lab_pin.sym} 280 100 0 0 {name=l10 lab=G}
C {devices/lab_pin.sym} 320 130 0 0 {name=l11 lab=S}
C {devices/lab_pin.sym} 320 100 0 0 {name=l12 lab=B}
C {devices/lab_pin.sym} 320 -30 0 0 {name=l13 lab=D_out}
C {devices/lab_pin.sym} 280 0 0 0 {name=l14 lab=GC}
C {devices/lab_pin.sym} 320 30 0 0 {name=l15 lab=M_out}
C {devices/lab_pin.sym} 320 0 0 0 {name=l16 lab=B}
T {nfet cascode mirror, sizes nmirror(KEY,...) from sizing/library.tcl} -200 -160 0 0 0.3 0.3 {}
