v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {devices/iopin.sym} -300 -200 0 1 {name=p1 lab=IN}
C {devices/lab_pin.sym} -300 -200 0 0 {name=l1 lab=IN}
C {devices/iopin.sym} -300 -180 0 1 {name=p2 lab=OUT}
C {devices/lab_pin.sym} -300 -180 0 0 {name=l2 lab=OUT}
C {devices/iopin.sym} -300 -160 0 1 {name=p3 lab=CK}
C {devices/lab_pin.sym} -300 -160 0 0 {name=l3 lab=CK}
C {devices/iopin.sym} -300 -140 0 1 {name=p4 lab=vdd}
C {devices/lab_pin.sym} -300 -140 0 0 {name=l4 lab=vdd}
C {devices/iopin.sym} -300 -120 0 1 {name=p5 lab=vss}
C {devices/lab_pin.sym} -300 -120 0 0 {name=l5 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 0 0 0 0 {name=M3
W="tcleval($leyden::boot_size(M3,w))"
L="tcleval($leyden::boot_size(M3,l))"
nf="1"
mult=1
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 20 -30 0 0 {name=l6 lab=vdd}
C {devices/lab_pin.sym} -20 0 0 0 {name=l7 lab=Gn}
C {devices/lab_pin.sym} 20 30 0 0 {name=l8 lab=T}
C {devices/lab_pin.sym} 20 0 0 0 {name=l9 lab=T}
C {sky130_fd_pr/pfet_01v8.sym} 150 0 0 0 {name=M4
W="tcleval($leyden::boot_size(M4,w))"
L="tcleval($leyden::boot_size(M4,l))"
nf="1"
mult=1
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 170 -30 0 0 {name=l10 lab=vdd}
C {devices/lab_pin.sym} 130 0 0 0 {name=l11 lab=CK}
C {devices/lab_pin.sym} 170 30 0 0 {name=l12 lab=P}
C {devices/lab_pin.sym} 170 0 0 0 {name=l13 lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 300 0 0 0 {name=M5
W="tcleval($leyden::boot_size(M5,w))"
L="tcleval($leyden::boot_size(M5,l))"
nf="1"
mult=1
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 320 -30 0 0 {name=l14 lab=T}
C {devices/lab_pin.sym} 280 0 0 0 {name=l15 lab=P}
C {devices/lab_pin.sym} 320 30 0 0 {name=l16 lab=Gn}
C {devices/lab_pin.sym} 320 0 0 0 {name=l17 lab=T}
C {sky130_fd_pr/nfet_01v8.sym} 450 0 0 0 {name=M6
W="tcleval($leyden::boot_size(M6,w))"
L="tcleval($leyden::boot_size(M6,l))"
nf="1"
mult=1
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 470 -30 0 0 {name=l18 lab=P}
C {devices/lab_pin.sym} 430 0 0 0 {name=l19 lab=CK}
C {devices/lab_pin.sym} 470 30 0 0 {name=l20 lab=Bt}
C {devices/lab_pin.sym} 470 0 0 0 {name=l21 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 600 0 0 0 {name=M7
W="tcleval($leyden::boot_size(M7,w))"
L="tcleval($leyden::boot_size(M7,l))"
nf="1"
mult=1
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 620 -30 0 0 {name=l22 lab=Gn}
C {devices/lab_pin.sym} 580 0 0 0 {name=l23 lab=vdd}
C {devices/lab_pin.sym} 620 30 0 0 {name=l24 lab=X}
C {devices/lab_pin.sym} 620 0 0 0 {name=l25 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 750 0 0 0 {name=M8
W="tcleval($leyden::boot_size(M8,w))"
L="tcleval($leyden::boot_size(M8,l))"
nf="1"
mult=1
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 770 -30 0 0 {name=l26 lab=P}
C {devices/lab_pin.sym} 730 0 0 0 {name=l27 lab=Gn}
C {devices/lab_pin.sym} 770 30 0 0 {name=l28 lab=Bt}
C {devices/lab_pin.sym} 770 0 0 0 {name=l29 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 900 0 0 0 {name=M9
W="tcleval($leyden::boot_size(M9,w))"
L="tcleval($leyden::boot_size(M9,l))"
nf="1"
mult=1
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 920 -30 0 0 {name=l30 lab=Bt}
C {devices/lab_pin.sym} 880 0 0 0 {name=l31 lab=Gn}
C {devices/lab_pin.sym} 920 30 0 0 {name=l32 lab=IN}
C {devices/lab_pin.sym} 920 0 0 0 {name=l33 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 1050 0 0 0 {name=M10
W="tcleval($leyden::boot_size(M10,w))"
L="tcleval($leyden::boot_size(M10,l))"
nf="1"
mult=1
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 1070 -30 0 0 {name=l34 lab=X}
C {devices/lab_pin.sym} 1030 0 0 0 {name=l35 lab=CKB}
C {devices/lab_pin.sym} 1070 30 0 0 {name=l36 lab=vss}
C {devices/lab_pin.sym} 1070 0 0 0 {name=l37 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 1200 0 0 0 {name=M12
W="tcleval($leyden::boot_size(M12,w))"
L="tcleval($leyden::boot_size(M12,l))"
nf="1"
mult=1
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 1220 -30 0 0 {name=l38 lab=Bt}
C {devices/lab_pin.sym} 1180 0 0 0 {name=l39 lab=CKB}
C {devices/lab_pin.sym} 1220 30 0 0 {name=l40 lab=vss}
C {devices/lab_pin.sym} 1220 0 0 0 {name=l41 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 1350 0 0 0 {name=MNI
W="tcleval($leyden::boot_size(MNI,w))"
L="tcleval($leyden::boot_size(MNI,l))"
nf="1"
mult=1
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 1370 -30 0 0 {name=l42 lab=CKB}
C {devices/lab_pin.sym} 1330 0 0 0 {name=l43 lab=CK}
C {devices/lab_pin.sym} 1370 30 0 0 {name=l44 lab=vss}
C {devices/lab_pin.sym} 1370 0 0 0 {name=l45 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 1500 0 0 0 {name=MPI
W="tcleval($leyden::boot_size(MPI,w))"
L="tcleval($leyden::boot_size(MPI,l))"
nf="1"
mult=1
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 1520 -30 0 0 {name=l46 lab=vdd}
C {devices/lab_pin.sym} 1480 0 0 0 {name=l47 lab=CK}
C {devices/lab_pin.sym} 1520 30 0 0 {name=l48 lab=CKB}
C {devices/lab_pin.sym} 1520 0 0 0 {name=l49 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 1650 0 0 0 {name=M11
W="tcleval([expr \{$boot($key,w) * $boot($key,nf)\}])"
L="tcleval($boot($key,l))"
nf="tcleval($boot($key,nf))"
mult=1
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 1670 -30 0 0 {name=l50 lab=OUT}
C {devices/lab_pin.sym} 1630 0 0 0 {name=l51 lab=Gn}
C {devices/lab_pin.sym} 1670 30 0 0 {name=l52 lab=IN}
C {devices/lab_pin.sym} 1670 0 0 0 {name=l53 lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1800 0 0 0 {name=C3
W="tcleval($boot($key,cunit))"
L="tcleval($boot($key,cunit))"
MF="tcleval($boot($key,cunits))"
model=cap_mim_m3_1
spiceprefix=X
}
C {devices/lab_pin.sym} 1800 -30 0 0 {name=l54 lab=T}
C {devices/lab_pin.sym} 1800 30 0 0 {name=l55 lab=Bt}
C {sky130_fd_pr/pfet_01v8.sym} 3000 0 0 0 {name=M13
W="tcleval($leyden::boot_size(M13,w))"
L="tcleval($leyden::boot_size(M13,l))"
nf="1"
mult=1
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 3020 -30 0 0 {name=l90 lab=vdd}
C {devices/lab_pin.sym} 2980 0 0 0 {name=l91 lab=CKB}
C {devices/lab_pin.sym} 3020 30 0 0 {name=l92 lab=X}
C {devices/lab_pin.sym} 3020 0 0 0 {name=l93 lab=vdd}
T {Bootstrapped switch after Abo and Gray; helper sizes from layout/leyden/switch_boot_sizes.tcl, M11 and C3 from boot(KEY,...) in sizing/library.tcl} -300 -260 0 0 0.3 0.3 {}
