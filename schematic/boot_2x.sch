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
C {sky130_fd_pr/nfet_01v8.sym} 0 0 0 0 {name=M1
W="0.42"
L="0.15"
nf="1"
mult=1
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 20 -30 0 0 {name=l6 lab=vdd}
C {devices/lab_pin.sym} -20 0 0 0 {name=l7 lab=D}
C {devices/lab_pin.sym} 20 30 0 0 {name=l8 lab=E}
C {devices/lab_pin.sym} 20 0 0 0 {name=l9 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 150 0 0 0 {name=M2
W="0.42"
L="0.15"
nf="1"
mult=1
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 170 -30 0 0 {name=l10 lab=vdd}
C {devices/lab_pin.sym} 130 0 0 0 {name=l11 lab=E}
C {devices/lab_pin.sym} 170 30 0 0 {name=l12 lab=D}
C {devices/lab_pin.sym} 170 0 0 0 {name=l13 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 300 0 0 0 {name=M3
W="1.0"
L="0.15"
nf="1"
mult=1
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 320 -30 0 0 {name=l14 lab=vdd}
C {devices/lab_pin.sym} 280 0 0 0 {name=l15 lab=D}
C {devices/lab_pin.sym} 320 30 0 0 {name=l16 lab=T}
C {devices/lab_pin.sym} 320 0 0 0 {name=l17 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 450 0 0 0 {name=M4
W="0.42"
L="0.15"
nf="1"
mult=1
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 470 30 0 0 {name=l18 lab=P}
C {devices/lab_pin.sym} 430 0 0 0 {name=l19 lab=CK}
C {devices/lab_pin.sym} 470 -30 0 0 {name=l20 lab=vdd}
C {devices/lab_pin.sym} 470 0 0 0 {name=l21 lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 600 0 0 0 {name=M5
W="0.42"
L="0.15"
nf="1"
mult=1
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 620 30 0 0 {name=l22 lab=Gn}
C {devices/lab_pin.sym} 580 0 0 0 {name=l23 lab=P}
C {devices/lab_pin.sym} 620 -30 0 0 {name=l24 lab=T}
C {devices/lab_pin.sym} 620 0 0 0 {name=l25 lab=T}
C {sky130_fd_pr/nfet_01v8.sym} 750 0 0 0 {name=M6
W="1.5"
L="0.15"
nf="1"
mult=1
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 770 -30 0 0 {name=l26 lab=P}
C {devices/lab_pin.sym} 730 0 0 0 {name=l27 lab=CK}
C {devices/lab_pin.sym} 770 30 0 0 {name=l28 lab=Bt}
C {devices/lab_pin.sym} 770 0 0 0 {name=l29 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 900 0 0 0 {name=M7
W="1.0"
L="0.15"
nf="1"
mult=1
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 920 -30 0 0 {name=l30 lab=Gn}
C {devices/lab_pin.sym} 880 0 0 0 {name=l31 lab=vdd}
C {devices/lab_pin.sym} 920 30 0 0 {name=l32 lab=X}
C {devices/lab_pin.sym} 920 0 0 0 {name=l33 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 1050 0 0 0 {name=M8
W="1.5"
L="0.15"
nf="1"
mult=1
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 1070 -30 0 0 {name=l34 lab=P}
C {devices/lab_pin.sym} 1030 0 0 0 {name=l35 lab=Gn}
C {devices/lab_pin.sym} 1070 30 0 0 {name=l36 lab=Bt}
C {devices/lab_pin.sym} 1070 0 0 0 {name=l37 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 1200 0 0 0 {name=M9
W="1.0"
L="0.15"
nf="1"
mult=1
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 1220 -30 0 0 {name=l38 lab=Bt}
C {devices/lab_pin.sym} 1180 0 0 0 {name=l39 lab=Gn}
C {devices/lab_pin.sym} 1220 30 0 0 {name=l40 lab=IN}
C {devices/lab_pin.sym} 1220 0 0 0 {name=l41 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 1350 0 0 0 {name=M10
W="0.42"
L="0.15"
nf="1"
mult=1
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 1370 -30 0 0 {name=l42 lab=X}
C {devices/lab_pin.sym} 1330 0 0 0 {name=l43 lab=CKB}
C {devices/lab_pin.sym} 1370 30 0 0 {name=l44 lab=vss}
C {devices/lab_pin.sym} 1370 0 0 0 {name=l45 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 1500 0 0 0 {name=M12
W="1.0"
L="0.15"
nf="1"
mult=1
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 1520 -30 0 0 {name=l46 lab=Bt}
C {devices/lab_pin.sym} 1480 0 0 0 {name=l47 lab=CKB}
C {devices/lab_pin.sym} 1520 30 0 0 {name=l48 lab=vss}
C {devices/lab_pin.sym} 1520 0 0 0 {name=l49 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 1650 0 0 0 {name=MNI
W="2.0"
L="0.15"
nf="1"
mult=1
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 1670 -30 0 0 {name=l50 lab=CKB}
C {devices/lab_pin.sym} 1630 0 0 0 {name=l51 lab=CK}
C {devices/lab_pin.sym} 1670 30 0 0 {name=l52 lab=vss}
C {devices/lab_pin.sym} 1670 0 0 0 {name=l53 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 1800 0 0 0 {name=MPI
W="4.0"
L="0.15"
nf="1"
mult=1
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 1820 30 0 0 {name=l54 lab=CKB}
C {devices/lab_pin.sym} 1780 0 0 0 {name=l55 lab=CK}
C {devices/lab_pin.sym} 1820 -30 0 0 {name=l56 lab=vdd}
C {devices/lab_pin.sym} 1820 0 0 0 {name=l57 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 1950 0 0 0 {name=M11
W="tcleval([expr \{$boot(2x,w) * $boot(2x,nf)\}])"
L="tcleval($boot(2x,l))"
nf="tcleval($boot(2x,nf))"
mult=1
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 1970 -30 0 0 {name=l58 lab=OUT}
C {devices/lab_pin.sym} 1930 0 0 0 {name=l59 lab=Gn}
C {devices/lab_pin.sym} 1970 30 0 0 {name=l60 lab=IN}
C {devices/lab_pin.sym} 1970 0 0 0 {name=l61 lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2100 0 0 0 {name=C1
W="3.0"
L="3.0"
MF="4"
model=cap_mim_m3_1
spiceprefix=X
}
C {devices/lab_pin.sym} 2100 -30 0 0 {name=l62 lab=E}
C {devices/lab_pin.sym} 2100 30 0 0 {name=l63 lab=CK}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2250 0 0 0 {name=C2
W="3.0"
L="3.0"
MF="4"
model=cap_mim_m3_1
spiceprefix=X
}
C {devices/lab_pin.sym} 2250 -30 0 0 {name=l64 lab=D}
C {devices/lab_pin.sym} 2250 30 0 0 {name=l65 lab=CKB}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2400 0 0 0 {name=C3
W="tcleval($boot(2x,cunit))"
L="tcleval($boot(2x,cunit))"
MF="tcleval($boot(2x,cunits))"
model=cap_mim_m3_1
spiceprefix=X
}
C {devices/lab_pin.sym} 2400 -30 0 0 {name=l66 lab=T}
C {devices/lab_pin.sym} 2400 30 0 0 {name=l67 lab=Bt}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2550 0 0 0 {name=C4
W="tcleval($boot(2x,cunit))"
L="tcleval($boot(2x,cunit))"
MF="tcleval([expr \{($boot(2x,cunits) / 4 + 2) * 6 - $boot(2x,cunits)\}])"
model=cap_mim_m3_1
spiceprefix=X
}
C {devices/lab_pin.sym} 2550 -30 0 0 {name=l68 lab=Bt}
C {devices/lab_pin.sym} 2550 30 0 0 {name=l69 lab=Bt}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2700 0 0 0 {name=C5
W="3.0"
L="3.0"
MF="16"
model=cap_mim_m3_1
spiceprefix=X
}
C {devices/lab_pin.sym} 2700 -30 0 0 {name=l70 lab=CK}
C {devices/lab_pin.sym} 2700 30 0 0 {name=l71 lab=CK}
T {Bootstrapped switch after Abo and Gray; helper sizes are fixed by switch_boot; C4 and C5 are the MIM dummy rings} -300 -260 0 0 0.3 0.3 {}
