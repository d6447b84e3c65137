v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {devices/iopin.sym} -400 -400 0 1 {name=p1 lab=vdd}
C {devices/lab_pin.sym} -400 -400 0 0 {name=l1 lab=vdd}
C {devices/iopin.sym} -400 -380 0 1 {name=p2 lab=vss}
C {devices/lab_pin.sym} -400 -380 0 0 {name=l2 lab=vss}
C {devices/iopin.sym} -400 -360 0 1 {name=p3 lab=yp}
C {devices/lab_pin.sym} -400 -360 0 0 {name=l3 lab=yp}
C {devices/iopin.sym} -400 -340 0 1 {name=p4 lab=yn}
C {devices/lab_pin.sym} -400 -340 0 0 {name=l4 lab=yn}
C {devices/iopin.sym} -400 -320 0 1 {name=p5 lab=xp}
C {devices/lab_pin.sym} -400 -320 0 0 {name=l5 lab=xp}
C {devices/iopin.sym} -400 -300 0 1 {name=p6 lab=xn}
C {devices/lab_pin.sym} -400 -300 0 0 {name=l6 lab=xn}
C {devices/iopin.sym} -400 -280 0 1 {name=p7 lab=vcm}
C {devices/lab_pin.sym} -400 -280 0 0 {name=l7 lab=vcm}
C {devices/iopin.sym} -400 -260 0 1 {name=p8 lab=vrefn}
C {devices/lab_pin.sym} -400 -260 0 0 {name=l8 lab=vrefn}
C {devices/iopin.sym} -400 -240 0 1 {name=p9 lab=vcmi}
C {devices/lab_pin.sym} -400 -240 0 0 {name=l9 lab=vcmi}
C {devices/iopin.sym} -400 -220 0 1 {name=p10 lab=phi1d}
C {devices/lab_pin.sym} -400 -220 0 0 {name=l10 lab=phi1d}
C {devices/iopin.sym} -400 -200 0 1 {name=p11 lab=phi2}
C {devices/lab_pin.sym} -400 -200 0 0 {name=l11 lab=phi2}
C {devices/iopin.sym} -400 -180 0 1 {name=p12 lab=phi2d}
C {devices/lab_pin.sym} -400 -180 0 0 {name=l12 lab=phi2d}
C {devices/iopin.sym} -400 -160 0 1 {name=p13 lab=op}
C {devices/lab_pin.sym} -400 -160 0 0 {name=l13 lab=op}
C {devices/iopin.sym} -400 -140 0 1 {name=p14 lab=on}
C {devices/lab_pin.sym} -400 -140 0 0 {name=l14 lab=on}
C {devices/iopin.sym} -400 -120 0 1 {name=p15 lab=up}
C {devices/lab_pin.sym} -400 -120 0 0 {name=l15 lab=up}
C {devices/iopin.sym} -400 -100 0 1 {name=p16 lab=un}
C {devices/lab_pin.sym} -400 -100 0 0 {name=l16 lab=un}
C {sky130_fd_pr/cap_mim_m3_1.sym} 0 -200 0 0 {name=CYOP
W="tcleval($estimator(cunit))"
L="tcleval($estimator(cunit))"
MF=1
model=cap_mim_m3_1
spiceprefix=X
}
C {devices/lab_pin.sym} 0 -230 0 0 {name=l17 lab=op}
C {devices/lab_pin.sym} 0 -170 0 0 {name=l18 lab=yop}
C {sky130_fd_pr/cap_mim_m3_1.sym} 150 -200 0 0 {name=CXOP
W="tcleval($estimator(cunit))"
L="tcleval($estimator(cunit))"
MF=1
model=cap_mim_m3_1
spiceprefix=X
}
C {devices/lab_pin.sym} 150 -230 0 0 {name=l19 lab=op}
C {devices/lab_pin.sym} 150 -170 0 0 {name=l20 lab=xa}
C {sky130_fd_pr/cap_mim_m3_1.sym} 300 -200 0 0 {name=CYON
W="tcleval($estimator(cunit))"
L="tcleval($estimator(cunit))"
MF=1
model=cap_mim_m3_1
spiceprefix=X
}
C {devices/lab_pin.sym} 300 -230 0 0 {name=l21 lab=on}
C {devices/lab_pin.sym} 300 -170 0 0 {name=l22 lab=yon}
C {sky130_fd_pr/cap_mim_m3_1.sym} 450 -200 0 0 {name=CXON
W="tcleval($estimator(cunit))"
L="tcleval($estimator(cunit))"
MF=1
model=cap_mim_m3_1
spiceprefix=X
}
C {devices/lab_pin.sym} 450 -230 0 0 {name=l23 lab=on}
C {devices/lab_pin.sym} 450 -170 0 0 {name=l24 lab=xb}
C {sky130_fd_pr/cap_mim_m3_1.sym} 600 -200 0 0 {name=CYUP
W="tcleval($estimator(cunit))"
L="tcleval($estimator(cunit))"
MF=1
model=cap_mim_m3_1
spiceprefix=X
}
C {devices/lab_pin.sym} 600 -230 0 0 {name=l25 lab=up}
C {devices/lab_pin.sym} 600 -170 0 0 {name=l26 lab=yup}
C {sky130_fd_pr/cap_mim_m3_1.sym} 750 -200 0 0 {name=CXUP
W="tcleval($estimator(cunit))"
L="tcleval($estimator(cunit))"
MF=1
model=cap_mim_m3_1
spiceprefix=X
}
C {devices/lab_pin.sym} 750 -230 0 0 {name=l27 lab=up}
C {devices/lab_pin.sym} 750 -170 0 0 {name=l28 lab=xb}
C {sky130_fd_pr/cap_mim_m3_1.sym} 900 -200 0 0 {name=CYUN
W="tcleval($estimator(cunit))"
L="tcleval($estimator(cunit))"
MF=1
model=cap_mim_m3_1
spiceprefix=X
}
C {devices/lab_pin.sym} 900 -230 0 0 {name=l29 lab=un}
C {devices/lab_pin.sym} 900 -170 0 0 {name=l30 lab=yun}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1050 -200 0 0 {name=CXUN
W="tcleval($estimator(cunit))"
L="tcleval($estimator(cunit))"
MF=1
model=cap_mim_m3_1
spiceprefix=X
}
C {devices/lab_pin.sym} 1050 -230 0 0 {name=l31 lab=un}
C {devices/lab_pin.sym} 1050 -170 0 0 {name=l32 lab=xa}
C {sky130_fd_pr/nfet_01v8.sym} 0 100 0 0 {name=I1N
W="0.42"
L="0.15"
nf=1
mult="1"
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 20 70 0 0 {name=l33 lab=phi1db}
C {devices/lab_pin.sym} -20 100 0 0 {name=l34 lab=phi1d}
C {devices/lab_pin.sym} 20 130 0 0 {name=l35 lab=vss}
C {devices/lab_pin.sym} 20 100 0 0 {name=l36 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 150 100 0 0 {name=I1P
W="0.84"
L="0.15"
nf=1
mult="1"
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 170 70 0 0 {name=l37 lab=vdd}
C {devices/lab_pin.sym} 130 100 0 0 {name=l38 lab=phi1d}
C {devices/lab_pin.sym} 170 130 0 0 {name=l39 lab=phi1db}
C {devices/lab_pin.sym} 170 100 0 0 {name=l40 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 300 100 0 0 {name=S1yopN
W="tcleval($estimator(swn))"
L="0.15"
nf=1
mult="1"
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 320 70 0 0 {name=l41 lab=yp}
C {devices/lab_pin.sym} 280 100 0 0 {name=l42 lab=phi1d}
C {devices/lab_pin.sym} 320 130 0 0 {name=l43 lab=yop}
C {devices/lab_pin.sym} 320 100 0 0 {name=l44 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 450 100 0 0 {name=S1yopP
W="tcleval($estimator(swp))"
L="0.15"
nf=1
mult="1"
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 470 70 0 0 {name=l45 lab=yop}
C {devices/lab_pin.sym} 430 100 0 0 {name=l46 lab=phi1db}
C {devices/lab_pin.sym} 470 130 0 0 {name=l47 lab=yp}
C {devices/lab_pin.sym} 470 100 0 0 {name=l48 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 600 100 0 0 {name=S1xaN
W="tcleval($estimator(swn))"
L="0.15"
nf=1
mult="1"
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 620 70 0 0 {name=l49 lab=xp}
C {devices/lab_pin.sym} 580 100 0 0 {name=l50 lab=phi1d}
C {devices/lab_pin.sym} 620 130 0 0 {name=l51 lab=xa}
C {devices/lab_pin.sym} 620 100 0 0 {name=l52 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 750 100 0 0 {name=S1xaP
W="tcleval($estimator(swp))"
L="0.15"
nf=1
mult="1"
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 770 70 0 0 {name=l53 lab=xa}
C {devices/lab_pin.sym} 730 100 0 0 {name=l54 lab=phi1db}
C {devices/lab_pin.sym} 770 130 0 0 {name=l55 lab=xp}
C {devices/lab_pin.sym} 770 100 0 0 {name=l56 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 900 100 0 0 {name=S1yunN
W="tcleval($estimator(swn))"
L="0.15"
nf=1
mult="1"
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 920 70 0 0 {name=l57 lab=yp}
C {devices/lab_pin.sym} 880 100 0 0 {name=l58 lab=phi1d}
C {devices/lab_pin.sym} 920 130 0 0 {name=l59 lab=yun}
C {devices/lab_pin.sym} 920 100 0 0 {name=l60 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 1050 100 0 0 {name=S1yunP
W="tcleval($estimator(swp))"
L="0.15"
nf=1
mult="1"
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 1070 70 0 0 {name=l61 lab=yun}
C {devices/lab_pin.sym} 1030 100 0 0 {name=l62 lab=phi1db}
C {devices/lab_pin.sym} 1070 130 0 0 {name=l63 lab=yp}
C {devices/lab_pin.sym} 1070 100 0 0 {name=l64 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 1200 100 0 0 {name=S1yupN
W="tcleval($estimator(swn))"
L="0.15"
nf=1
mult="1"
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 1220 70 0 0 {name=l65 lab=yn}
C {devices/lab_pin.sym} 1180 100 0 0 {name=l66 lab=phi1d}
C {devices/lab_pin.sym} 1220 130 0 0 {name=l67 lab=yup}
C {devices/lab_pin.sym} 1220 100 0 0 {name=l68 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 1350 100 0 0 {name=S1yupP
W="tcleval($estimator(swp))"
L="0.15"
nf=1
mult="1"
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 1370 70 0 0 {name=l69 lab=yup}
C {devices/lab_pin.sym} 1330 100 0 0 {name=l70 lab=phi1db}
C {devices/lab_pin.sym} 1370 130 0 0 {name=l71 lab=yn}
C {devices/lab_pin.sym} 1370 100 0 0 {name=l72 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 1500 100 0 0 {name=S1xbN
W="tcleval($estimator(swn))"
L="0.15"
nf=1
mult="1"
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 1520 70 0 0 {name=l73 lab=xn}
C {devices/lab_pin.sym} 1480 100 0 0 {name=l74 lab=phi1d}
C {devices/lab_pin.sym} 1520 130 0 0 {name=l75 lab=xb}
C {devices/lab_pin.sym} 1520 100 0 0 {name=l76 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 1650 100 0 0 {name=S1xbP
W="tcleval($estimator(swp))"
L="0.15"
nf=1
mult="1"
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 1670 70 0 0 {name=l77 lab=xb}
C {devices/lab_pin.sym} 1630 100 0 0 {name=l78 lab=phi1db}
C {devices/lab_pin.sym} 1670 130 0 0 {name=l79 lab=xn}
C {devices/lab_pin.sym} 1670 100 0 0 {name=l80 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 1800 100 0 0 {name=S1yonN
W="tcleval($estimator(swn))"
L="0.15"
nf=1
mult="1"
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 1820 70 0 0 {name=l81 lab=yn}
C {devices/lab_pin.sym} 1780 100 0 0 {name=l82 lab=phi1d}
C {devices/lab_pin.sym} 1820 130 0 0 {name=l83 lab=yon}
C {devices/lab_pin.sym} 1820 100 0 0 {name=l84 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 1950 100 0 0 {name=S1yonP
W="tcleval($estimator(swp))"
L="0.15"
nf=1
mult="1"
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 1970 70 0 0 {name=l85 lab=yon}
C {devices/lab_pin.sym} 1930 100 0 0 {name=l86 lab=phi1db}
C {devices/lab_pin.sym} 1970 130 0 0 {name=l87 lab=yn}
C {devices/lab_pin.sym} 1970 100 0 0 {name=l88 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 0 350 0 0 {name=I2N
W="0.42"
L="0.15"
nf=1
mult="1"
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 20 320 0 0 {name=l89 lab=phi2db}
C {devices/lab_pin.sym} -20 350 0 0 {name=l90 lab=phi2d}
C {devices/lab_pin.sym} 20 380 0 0 {name=l91 lab=vss}
C {devices/lab_pin.sym} 20 350 0 0 {name=l92 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 150 350 0 0 {name=I2P
W="0.84"
L="0.15"
nf=1
mult="1"
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 170 320 0 0 {name=l93 lab=vdd}
C {devices/lab_pin.sym} 130 350 0 0 {name=l94 lab=phi2d}
C {devices/lab_pin.sym} 170 380 0 0 {name=l95 lab=phi2db}
C {devices/lab_pin.sym} 170 350 0 0 {name=l96 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 300 350 0 0 {name=S2yopN
W="tcleval($estimator(swn))"
L="0.15"
nf=1
mult="1"
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 320 320 0 0 {name=l97 lab=vcm}
C {devices/lab_pin.sym} 280 350 0 0 {name=l98 lab=phi2d}
C {devices/lab_pin.sym} 320 380 0 0 {name=l99 lab=yop}
C {devices/lab_pin.sym} 320 350 0 0 {name=l100 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 450 350 0 0 {name=S2yopP
W="tcleval($estimator(swp))"
L="0.15"
nf=1
mult="1"
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 470 320 0 0 {name=l101 lab=yop}
C {devices/lab_pin.sym} 430 350 0 0 {name=l102 lab=phi2db}
C {devices/lab_pin.sym} 470 380 0 0 {name=l103 lab=vcm}
C {devices/lab_pin.sym} 470 350 0 0 {name=l104 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 600 350 0 0 {name=S2xaN
W="tcleval($estimator(swn))"
L="0.15"
nf=1
mult="1"
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 620 320 0 0 {name=l105 lab=vcm}
C {devices/lab_pin.sym} 580 350 0 0 {name=l106 lab=phi2d}
C {devices/lab_pin.sym} 620 380 0 0 {name=l107 lab=xa}
C {devices/lab_pin.sym} 620 350 0 0 {name=l108 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 750 350 0 0 {name=S2xaP
W="tcleval($estimator(swp))"
L="0.15"
nf=1
mult="1"
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 770 320 0 0 {name=l109 lab=xa}
C {devices/lab_pin.sym} 730 350 0 0 {name=l110 lab=phi2db}
C {devices/lab_pin.sym} 770 380 0 0 {name=l111 lab=vcm}
C {devices/lab_pin.sym} 770 350 0 0 {name=l112 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 900 350 0 0 {name=S2yunN
W="tcleval($estimator(swn))"
L="0.15"
nf=1
mult="1"
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 920 320 0 0 {name=l113 lab=vrefn}
C {devices/lab_pin.sym} 880 350 0 0 {name=l114 lab=phi2d}
C {devices/lab_pin.sym} 920 380 0 0 {name=l115 lab=yun}
C {devices/lab_pin.sym} 920 350 0 0 {name=l116 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 1050 350 0 0 {name=S2yunP
W="tcleval($estimator(swp))"
L="0.15"
nf=1
mult="1"
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 1070 320 0 0 {name=l117 lab=yun}
C {devices/lab_pin.sym} 1030 350 0 0 {name=l118 lab=phi2db}
C {devices/lab_pin.sym} 1070 380 0 0 {name=l119 lab=vrefn}
C {devices/lab_pin.sym} 1070 350 0 0 {name=l120 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 1200 350 0 0 {name=S2yupN
W="tcleval($estimator(swn))"
L="0.15"
nf=1
mult="1"
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 1220 320 0 0 {name=l121 lab=vcm}
C {devices/lab_pin.sym} 1180 350 0 0 {name=l122 lab=phi2d}
C {devices/lab_pin.sym} 1220 380 0 0 {name=l123 lab=yup}
C {devices/lab_pin.sym} 1220 350 0 0 {name=l124 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 1350 350 0 0 {name=S2yupP
W="tcleval($estimator(swp))"
L="0.15"
nf=1
mult="1"
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 1370 320 0 0 {name=l125 lab=yup}
C {devices/lab_pin.sym} 1330 350 0 0 {name=l126 lab=phi2db}
C {devices/lab_pin.sym} 1370 380 0 0 {name=l127 lab=vcm}
C {devices/lab_pin.sym} 1370 350 0 0 {name=l128 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 1500 350 0 0 {name=S2xbN
W="tcleval($estimator(swn))"
L="0.15"
nf=1
mult="1"
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 1520 320 0 0 {name=l129 lab=vcm}
C {devices/lab_pin.sym} 1480 350 0 0 {name=l130 lab=phi2d}
C {devices/lab_pin.sym} 1520 380 0 0 {name=l131 lab=xb}
C {devices/lab_pin.sym} 1520 350 0 0 {name=l132 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 1650 350 0 0 {name=S2xbP
W="tcleval($estimator(swp))"
L="0.15"
nf=1
mult="1"
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 1670 320 0 0 {name=l133 lab=xb}
C {devices/lab_pin.sym} 1630 350 0 0 {name=l134 lab=phi2db}
C {devices/lab_pin.sym} 1670 380 0 0 {name=l135 lab=vcm}
C {devices/lab_pin.sym} 1670 350 0 0 {name=l136 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 1800 350 0 0 {name=S2yonN
W="tcleval($estimator(swn))"
L="0.15"
nf=1
mult="1"
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 1820 320 0 0 {name=l137 lab=vrefn}
C {devices/lab_pin.sym} 1780 350 0 0 {name=l138 lab=phi2d}
C {devices/lab_pin.sym} 1820 380 0 0 {name=l139 lab=yon}
C {devices/lab_pin.sym} 1820 350 0 0 {name=l140 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 1950 350 0 0 {name=S2yonP
W="tcleval($estimator(swp))"
L="0.15"
nf=1
mult="1"
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 1970 320 0 0 {name=l141 lab=yon}
C {devices/lab_pin.sym} 1930 350 0 0 {name=l142 lab=phi2db}
C {devices/lab_pin.sym} 1970 380 0 0 {name=l143 lab=vrefn}
C {devices/lab_pin.sym} 1970 350 0 0 {name=l144 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 0 600 0 0 {name=IRN
W="0.42"
L="0.15"
nf=1
mult="1"
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 20 570 0 0 {name=l145 lab=phi2b}
C {devices/lab_pin.sym} -20 600 0 0 {name=l146 lab=phi2}
C {devices/lab_pin.sym} 20 630 0 0 {name=l147 lab=vss}
C {devices/lab_pin.sym} 20 600 0 0 {name=l148 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 150 600 0 0 {name=IRP
W="0.84"
L="0.15"
nf=1
mult="1"
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 170 570 0 0 {name=l149 lab=vdd}
C {devices/lab_pin.sym} 130 600 0 0 {name=l150 lab=phi2}
C {devices/lab_pin.sym} 170 630 0 0 {name=l151 lab=phi2b}
C {devices/lab_pin.sym} 170 600 0 0 {name=l152 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 300 600 0 0 {name=SRdummy1N
W="tcleval($estimator(rwn))"
L="0.15"
nf=1
mult="1"
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 320 570 0 0 {name=l153 lab=vcmi}
C {devices/lab_pin.sym} 280 600 0 0 {name=l154 lab=phi2}
C {devices/lab_pin.sym} 320 630 0 0 {name=l155 lab=vcmi}
C {devices/lab_pin.sym} 320 600 0 0 {name=l156 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 450 600 0 0 {name=SRdummy1P
W="tcleval($estimator(rwp))"
L="0.15"
nf=1
mult="1"
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 470 570 0 0 {name=l157 lab=vcmi}
C {devices/lab_pin.sym} 430 600 0 0 {name=l158 lab=phi2b}
C {devices/lab_pin.sym} 470 630 0 0 {name=l159 lab=vcmi}
C {devices/lab_pin.sym} 470 600 0 0 {name=l160 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 600 600 0 0 {name=SRopN
W="tcleval($estimator(rwn))"
L="0.15"
nf=1
mult="1"
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 620 570 0 0 {name=l161 lab=vcmi}
C {devices/lab_pin.sym} 580 600 0 0 {name=l162 lab=phi2}
C {devices/lab_pin.sym} 620 630 0 0 {name=l163 lab=op}
C {devices/lab_pin.sym} 620 600 0 0 {name=l164 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 750 600 0 0 {name=SRopP
W="tcleval($estimator(rwp))"
L="0.15"
nf=1
mult="1"
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 770 570 0 0 {name=l165 lab=op}
C {devices/lab_pin.sym} 730 600 0 0 {name=l166 lab=phi2b}
C {devices/lab_pin.sym} 770 630 0 0 {name=l167 lab=vcmi}
C {devices/lab_pin.sym} 770 600 0 0 {name=l168 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 900 600 0 0 {name=SRonN
W="tcleval($estimator(rwn))"
L="0.15"
nf=1
mult="1"
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 920 570 0 0 {name=l169 lab=vcmi}
C {devices/lab_pin.sym} 880 600 0 0 {name=l170 lab=phi2}
C {devices/lab_pin.sym} 920 630 0 0 {name=l171 lab=on}
C {devices/lab_pin.sym} 920 600 0 0 {name=l172 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 1050 600 0 0 {name=SRonP
W="tcleval($estimator(rwp))"
L="0.15"
nf=1
mult="1"
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 1070 570 0 0 {name=l173 lab=on}
C {devices/lab_pin.sym} 1030 600 0 0 {name=l174 lab=phi2b}
C {devices/lab_pin.sym} 1070 630 0 0 {name=l175 lab=vcmi}
C {devices/lab_pin.sym} 1070 600 0 0 {name=l176 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 1200 600 0 0 {name=SRdummy4N
W="tcleval($estimator(rwn))"
L="0.15"
nf=1
mult="1"
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 1220 570 0 0 {name=l177 lab=vcmi}
C {devices/lab_pin.sym} 1180 600 0 0 {name=l178 lab=phi2}
C {devices/lab_pin.sym} 1220 630 0 0 {name=l179 lab=vcmi}
C {devices/lab_pin.sym} 1220 600 0 0 {name=l180 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 1350 600 0 0 {name=SRdummy4P
W="tcleval($estimator(rwp))"
L="0.15"
nf=1
mult="1"
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 1370 570 0 0 {name=l181 lab=vcmi}
C {devices/lab_pin.sym} 1330 600 0 0 {name=l182 lab=phi2b}
C {devices/lab_pin.sym} 1370 630 0 0 {name=l183 lab=vcmi}
C {devices/lab_pin.sym} 1370 600 0 0 {name=l184 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 1500 600 0 0 {name=SRupN
W="tcleval($estimator(rwn))"
L="0.15"
nf=1
mult="1"
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 1520 570 0 0 {name=l185 lab=vcmi}
C {devices/lab_pin.sym} 1480 600 0 0 {name=l186 lab=phi2}
C {devices/lab_pin.sym} 1520 630 0 0 {name=l187 lab=up}
C {devices/lab_pin.sym} 1520 600 0 0 {name=l188 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 1650 600 0 0 {name=SRupP
W="tcleval($estimator(rwp))"
L="0.15"
nf=1
mult="1"
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 1670 570 0 0 {name=l189 lab=up}
C {devices/lab_pin.sym} 1630 600 0 0 {name=l190 lab=phi2b}
C {devices/lab_pin.sym} 1670 630 0 0 {name=l191 lab=vcmi}
C {devices/lab_pin.sym} 1670 600 0 0 {name=l192 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 1800 600 0 0 {name=SRunN
W="tcleval($estimator(rwn))"
L="0.15"
nf=1
mult="1"
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 1820 570 0 0 {name=l193 lab=vcmi}
C {devices/lab_pin.sym} 1780 600 0 0 {name=l194 lab=phi2}
C {devices/lab_pin.sym} 1820 630 0 0 {name=l195 lab=un}
C {devices/lab_pin.sym} 1820 600 0 0 {name=l196 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 1950 600 0 0 {name=SRunP
W="tcleval($estimator(rwp))"
L="0.15"
nf=1
mult="1"
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 1970 570 0 0 {name=l197 lab=un}
C {devices/lab_pin.sym} 1930 600 0 0 {name=l198 lab=phi2b}
C {devices/lab_pin.sym} 1970 630 0 0 {name=l199 lab=vcmi}
C {devices/lab_pin.sym} 1970 600 0 0 {name=l200 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 2100 600 0 0 {name=SRdummy7N
W="tcleval($estimator(rwn))"
L="0.15"
nf=1
mult="1"
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 2120 570 0 0 {name=l201 lab=vcmi}
C {devices/lab_pin.sym} 2080 600 0 0 {name=l202 lab=phi2}
C {devices/lab_pin.sym} 2120 630 0 0 {name=l203 lab=vcmi}
C {devices/lab_pin.sym} 2120 600 0 0 {name=l204 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 2250 600 0 0 {name=SRdummy7P
W="tcleval($estimator(rwp))"
L="0.15"
nf=1
mult="1"
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 2270 570 0 0 {name=l205 lab=vcmi}
C {devices/lab_pin.sym} 2230 600 0 0 {name=l206 lab=phi2b}
C {devices/lab_pin.sym} 2270 630 0 0 {name=l207 lab=vcmi}
C {devices/lab_pin.sym} 2270 600 0 0 {name=l208 lab=vdd}
T {Overload estimator: eight MIM units of cunit from sizing/integrator.tcl, their bottom plates switched
to the signals by phi1d and to the phase-2 levels by phi2d (gates of swn and swp), their top plates
reset to vcmi by phi2 (gates of rwn and rwp).
Each clock drives a switch_tg bank through its own inverter (I1, I2, IR) of the generator's
default 0.42 um and 0.84 um. The reset bank's first, middle and last gates are dummies on vcmi.} -400 -500 0 0 0.3 0.3 {}
