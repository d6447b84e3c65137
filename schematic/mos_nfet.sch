v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {sky130_fd_pr/nfet_01v8.sym} 0 0 0 0 {name=M1
W="tcleval([expr \{$lib(n$key,w) * $lib(n$key,nf)\}])"
L="tcleval($lib(n$key,l))"
nf="tcleval($lib(n$key,nf))"
mult=1
model=nfet_01v8
spiceprefix=X
}
C {devices/iopin.sym} 20 -30 0 0 {name=p1 lab=D}
C {devices/iopin.sym} -20 0 0 1 {name=p2 lab=G}
C {devices/iopin.sym} 20 30 0 0 {name=p3 lab=S}
C {devices/iopin.sym} 20 0 0 0 {name=p4 lab=B}
T {mos sample nfet in a p-tap ring, sizes lib(nKEY,...) from sizing/library.tcl} -120 -90 0 0 0.3 0.3 {}
