v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {sky130_fd_pr/nfet_01v8.sym} 0 0 0 0 {name=M1
W="tcleval([expr \{$pair($key,w) * $pair($key,nf)\}])"
L="tcleval($pair($key,l))"
nf="tcleval($pair($key,nf))"
mult=1
model=nfet_01v8
spiceprefix=X
}
C {sky130_fd_pr/nfet_01v8.sym} 200 0 0 0 {name=M2
W="tcleval([expr \{$pair($key,w) * $pair($key,nf)\}])"
L="tcleval($pair($key,l))"
nf="tcleval($pair($key,nf))"
mult=1
model=nfet_01v8
spiceprefix=X
}
C {devices/iopin.sym} 20 -30 0 0 {name=p1 lab=DA}
C {devices/iopin.sym} 220 -30 0 0 {name=p2 lab=DB}
C {devices/iopin.sym} -20 0 0 1 {name=p3 lab=GA}
C {devices/iopin.sym} 180 0 0 1 {name=p4 lab=GB}
C {devices/iopin.sym} 20 30 0 0 {name=p5 lab=S}
C {devices/iopin.sym} 20 0 0 0 {name=p6 lab=B}
C {devices/lab_pin.sym} 220 30 0 0 {name=l1 lab=S}
C {devices/lab_pin.sym} 220 0 0 0 {name=l2 lab=B}
T {Interdigitated nfet input pair, sizes pair(KEY,...) from sizing/library.tcl} -40 -120 0 0 0.3 0.3 {}
