v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {devices/iopin.sym} -300 -200 0 1 {name=p1 lab=A}
C {devices/lab_pin.sym} -300 -200 0 0 {name=l1 lab=A}
C {devices/iopin.sym} -300 -180 0 1 {name=p2 lab=Z}
C {devices/lab_pin.sym} -300 -180 0 0 {name=l2 lab=Z}
C {devices/iopin.sym} -300 -160 0 1 {name=p3 lab=CK}
C {devices/lab_pin.sym} -300 -160 0 0 {name=l3 lab=CK}
C {devices/iopin.sym} -300 -140 0 1 {name=p4 lab=vdd}
C {devices/lab_pin.sym} -300 -140 0 0 {name=l4 lab=vdd}
C {devices/iopin.sym} -300 -120 0 1 {name=p5 lab=vss}
C {devices/lab_pin.sym} -300 -120 0 0 {name=l5 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 0 0 0 0 {name=MN
W="tcleval([expr \{$tg(1x,wn) * $tg(1x,nf)\}])"
L="tcleval($tg(1x,l))"
nf="tcleval($tg(1x,nf))"
mult=1
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 20 -30 0 0 {name=l6 lab=Z}
C {devices/lab_pin.sym} -20 0 0 0 {name=l7 lab=CK}
C {devices/lab_pin.sym} 20 30 0 0 {name=l8 lab=A}
C {devices/lab_pin.sym} 20 0 0 0 {name=l9 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 150 0 0 0 {name=MP
W="tcleval([expr \{$tg(1x,wp) * $tg(1x,nf)\}])"
L="tcleval($tg(1x,l))"
nf="tcleval($tg(1x,nf))"
mult=1
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 170 30 0 0 {name=l10 lab=Z}
C {devices/lab_pin.sym} 130 0 0 0 {name=l11 lab=CKB}
C {devices/lab_pin.sym} 170 -30 0 0 {name=l12 lab=A}
C {devices/lab_pin.sym} 170 0 0 0 {name=l13 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 300 0 0 0 {name=MNI
W="tcleval($tg(1x,wni))"
L="0.15"
nf="1"
mult=1
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 320 -30 0 0 {name=l14 lab=CKB}
C {devices/lab_pin.sym} 280 0 0 0 {name=l15 lab=CK}
C {devices/lab_pin.sym} 320 30 0 0 {name=l16 lab=vss}
C {devices/lab_pin.sym} 320 0 0 0 {name=l17 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 450 0 0 0 {name=MPI
W="tcleval($tg(1x,wpi))"
L="0.15"
nf="1"
mult=1
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 470 30 0 0 {name=l18 lab=CKB}
C {devices/lab_pin.sym} 430 0 0 0 {name=l19 lab=CK}
C {devices/lab_pin.sym} 470 -30 0 0 {name=l20 lab=vdd}
C {devices/lab_pin.sym} 470 0 0 0 {name=l21 lab=vdd}
T {Transmission gate with its inverter, sizes from sizing/library.tcl} -300 -260 0 0 0.3 0.3 {}
