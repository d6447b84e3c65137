v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {sky130_fd_pr/pfet_01v8.sym} 0 0 0 0 {name=M1
W="tcleval([expr \{$lib(p$key,w) * $lib(p$key,nf)\}])"
L="tcleval($lib(p$key,l))"
nf="tcleval($lib(p$key,nf))"
mult=1
model=pfet_01v8
spiceprefix=X
}
C {devices/iopin.sym} 20 30 0 0 {name=p1 lab=D}
C {devices/iopin.sym} -20 0 0 1 {name=p2 lab=G}
C {devices/iopin.sym} 20 -30 0 0 {name=p3 lab=S}
C {devices/iopin.sym} 20 0 0 0 {name=p4 lab=B}
T {mos sample pfet in an n-tap ring, sizes lib(pKEY,...) from sizing/library.tcl} -120 -90 0 0 0.3 0.3 {}
