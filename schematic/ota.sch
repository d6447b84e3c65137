v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {devices/iopin.sym} -400 -300 0 1 {name=p1 lab=vdd}
C {devices/lab_pin.sym} -400 -300 0 0 {name=l1 lab=vdd}
C {devices/iopin.sym} -400 -280 0 1 {name=p2 lab=vss}
C {devices/lab_pin.sym} -400 -280 0 0 {name=l2 lab=vss}
C {devices/iopin.sym} -400 -260 0 1 {name=p3 lab=inp}
C {devices/lab_pin.sym} -400 -260 0 0 {name=l3 lab=inp}
C {devices/iopin.sym} -400 -240 0 1 {name=p4 lab=inn}
C {devices/lab_pin.sym} -400 -240 0 0 {name=l4 lab=inn}
C {devices/iopin.sym} -400 -220 0 1 {name=p5 lab=outp}
C {devices/lab_pin.sym} -400 -220 0 0 {name=l5 lab=outp}
C {devices/iopin.sym} -400 -200 0 1 {name=p6 lab=outn}
C {devices/lab_pin.sym} -400 -200 0 0 {name=l6 lab=outn}
C {devices/iopin.sym} -400 -180 0 1 {name=p7 lab=vocm}
C {devices/lab_pin.sym} -400 -180 0 0 {name=l7 lab=vocm}
C {devices/iopin.sym} -400 -160 0 1 {name=p8 lab=phi1}
C {devices/lab_pin.sym} -400 -160 0 0 {name=l8 lab=phi1}
C {devices/iopin.sym} -400 -140 0 1 {name=p9 lab=phi2}
C {devices/lab_pin.sym} -400 -140 0 0 {name=l9 lab=phi2}
C {devices/iopin.sym} -400 -120 0 1 {name=p10 lab=ntop}
C {devices/lab_pin.sym} -400 -120 0 0 {name=l10 lab=ntop}
C {devices/iopin.sym} -400 -100 0 1 {name=p11 lab=ncas}
C {devices/lab_pin.sym} -400 -100 0 0 {name=l11 lab=ncas}
C {devices/iopin.sym} -400 -80 0 1 {name=p12 lab=pcas}
C {devices/lab_pin.sym} -400 -80 0 0 {name=l12 lab=pcas}
C {sky130_fd_pr/nfet_01v8.sym} 0 0 0 0 {name=M1
W="tcleval($ota(win))"
L="tcleval($ota(lin))"
nf=1
mult="tcleval($ota(nfin))"
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 20 -30 0 0 {name=l13 lab=fn}
C {devices/lab_pin.sym} -20 0 0 0 {name=l14 lab=inp}
C {devices/lab_pin.sym} 20 30 0 0 {name=l15 lab=tail}
C {devices/lab_pin.sym} 20 0 0 0 {name=l16 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 150 0 0 0 {name=M2
W="tcleval($ota(win))"
L="tcleval($ota(lin))"
nf=1
mult="tcleval($ota(nfin))"
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 170 -30 0 0 {name=l17 lab=fp}
C {devices/lab_pin.sym} 130 0 0 0 {name=l18 lab=inn}
C {devices/lab_pin.sym} 170 30 0 0 {name=l19 lab=tail}
C {devices/lab_pin.sym} 170 0 0 0 {name=l20 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 0 200 0 0 {name=MPA
W="tcleval($ota(wp))"
L="tcleval($ota(lp))"
nf=1
mult="tcleval([expr \{2 * $ota(up)\}])"
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 20 170 0 0 {name=l21 lab=vdd}
C {devices/lab_pin.sym} -20 200 0 0 {name=l22 lab=ntop}
C {devices/lab_pin.sym} 20 230 0 0 {name=l23 lab=fn}
C {devices/lab_pin.sym} 20 200 0 0 {name=l24 lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 0 300 0 0 {name=MCA
W="tcleval($ota(wp))"
L="tcleval($ota(lpc))"
nf=1
mult="tcleval([expr \{2 * $ota(up)\}])"
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 20 270 0 0 {name=l25 lab=fn}
C {devices/lab_pin.sym} -20 300 0 0 {name=l26 lab=ncas}
C {devices/lab_pin.sym} 20 330 0 0 {name=l27 lab=outn}
C {devices/lab_pin.sym} 20 300 0 0 {name=l28 lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 300 200 0 0 {name=MPB
W="tcleval($ota(wp))"
L="tcleval($ota(lp))"
nf=1
mult="tcleval([expr \{2 * $ota(up)\}])"
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 320 170 0 0 {name=l29 lab=vdd}
C {devices/lab_pin.sym} 280 200 0 0 {name=l30 lab=ntop}
C {devices/lab_pin.sym} 320 230 0 0 {name=l31 lab=fp}
C {devices/lab_pin.sym} 320 200 0 0 {name=l32 lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 300 300 0 0 {name=MCB
W="tcleval($ota(wp))"
L="tcleval($ota(lpc))"
nf=1
mult="tcleval([expr \{2 * $ota(up)\}])"
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 320 270 0 0 {name=l33 lab=fp}
C {devices/lab_pin.sym} 280 300 0 0 {name=l34 lab=ncas}
C {devices/lab_pin.sym} 320 330 0 0 {name=l35 lab=outp}
C {devices/lab_pin.sym} 320 300 0 0 {name=l36 lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 600 200 0 0 {name=MPR
W="tcleval($ota(wp))"
L="tcleval($ota(lp))"
nf=1
mult="tcleval(2)"
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 620 170 0 0 {name=l37 lab=vdd}
C {devices/lab_pin.sym} 580 200 0 0 {name=l38 lab=ntop}
C {devices/lab_pin.sym} 620 230 0 0 {name=l39 lab=mr}
C {devices/lab_pin.sym} 620 200 0 0 {name=l40 lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 600 300 0 0 {name=MCR
W="tcleval($ota(wp))"
L="tcleval($ota(lpc))"
nf=1
mult="tcleval(2)"
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 620 270 0 0 {name=l41 lab=mr}
C {devices/lab_pin.sym} 580 300 0 0 {name=l42 lab=ncas}
C {devices/lab_pin.sym} 620 330 0 0 {name=l43 lab=ntop}
C {devices/lab_pin.sym} 620 300 0 0 {name=l44 lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 900 200 0 0 {name=MPT
W="tcleval($ota(wp))"
L="tcleval($ota(lp))"
nf=1
mult="tcleval([expr \{2 * $ota(ut)\}])"
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 920 170 0 0 {name=l45 lab=vdd}
C {devices/lab_pin.sym} 880 200 0 0 {name=l46 lab=ntop}
C {devices/lab_pin.sym} 920 230 0 0 {name=l47 lab=mt}
C {devices/lab_pin.sym} 920 200 0 0 {name=l48 lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 900 300 0 0 {name=MCT
W="tcleval($ota(wp))"
L="tcleval($ota(lpc))"
nf=1
mult="tcleval([expr \{2 * $ota(ut)\}])"
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 920 270 0 0 {name=l49 lab=mt}
C {devices/lab_pin.sym} 880 300 0 0 {name=l50 lab=ncas}
C {devices/lab_pin.sym} 920 330 0 0 {name=l51 lab=dt}
C {devices/lab_pin.sym} 920 300 0 0 {name=l52 lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 1200 300 0 0 {name=MPCD
W="tcleval($ota(wp))"
L="tcleval($ota(lpc))"
nf=1
mult="tcleval(2)"
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 1220 270 0 0 {name=l53 lab=rp}
C {devices/lab_pin.sym} 1180 300 0 0 {name=l54 lab=ncas}
C {devices/lab_pin.sym} 1220 330 0 0 {name=l55 lab=ncas}
C {devices/lab_pin.sym} 1220 300 0 0 {name=l56 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 1350 300 0 0 {name=MNCD
W="tcleval($ota(wn))"
L="tcleval($ota(lnc))"
nf=1
mult="tcleval(2)"
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 1370 270 0 0 {name=l57 lab=pcas}
C {devices/lab_pin.sym} 1330 300 0 0 {name=l58 lab=pcas}
C {devices/lab_pin.sym} 1370 330 0 0 {name=l59 lab=rn}
C {devices/lab_pin.sym} 1370 300 0 0 {name=l60 lab=vss}
C {sky130_fd_pr/res_xhigh_po_0p35.sym} 1200 200 0 0 {name=RP
L="tcleval([format %.3f [expr \{$ota(rpl) * $ota(rps)\}]])"
model="tcleval(res_xhigh_po_[string map \{. p\} [format %.2f $ota(rw)]])"
spiceprefix=X
mult=1
}
C {devices/lab_pin.sym} 1200 170 0 0 {name=l61 lab=vdd}
C {devices/lab_pin.sym} 1200 230 0 0 {name=l62 lab=rp}
C {devices/lab_pin.sym} 1180 200 0 0 {name=l63 lab=vss}
C {sky130_fd_pr/res_xhigh_po_0p35.sym} 1350 200 0 0 {name=RN
L="tcleval([format %.3f [expr \{$ota(rnl) * $ota(rns)\}]])"
model="tcleval(res_xhigh_po_[string map \{. p\} [format %.2f $ota(rw)]])"
spiceprefix=X
mult=1
}
C {devices/lab_pin.sym} 1350 170 0 0 {name=l64 lab=rn}
C {devices/lab_pin.sym} 1350 230 0 0 {name=l65 lab=vss}
C {devices/lab_pin.sym} 1330 200 0 0 {name=l66 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 0 500 0 0 {name=MTCD
W="tcleval($ota(wn))"
L="tcleval($ota(lnc))"
nf=1
mult="tcleval([expr \{2 * $ota(ut)\}])"
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 20 470 0 0 {name=l67 lab=dt}
C {devices/lab_pin.sym} -20 500 0 0 {name=l68 lab=pcas}
C {devices/lab_pin.sym} 20 530 0 0 {name=l69 lab=td}
C {devices/lab_pin.sym} 20 500 0 0 {name=l70 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 0 600 0 0 {name=MTSD
W="tcleval($ota(wn))"
L="tcleval($ota(ln))"
nf=1
mult="tcleval([expr \{2 * $ota(ut)\}])"
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 20 570 0 0 {name=l71 lab=td}
C {devices/lab_pin.sym} -20 600 0 0 {name=l72 lab=dt}
C {devices/lab_pin.sym} 20 630 0 0 {name=l73 lab=vss}
C {devices/lab_pin.sym} 20 600 0 0 {name=l74 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 300 500 0 0 {name=MTCT
W="tcleval($ota(wn))"
L="tcleval($ota(lnc))"
nf=1
mult="tcleval([expr \{2 * $ota(ud)\}])"
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 320 470 0 0 {name=l75 lab=tail}
C {devices/lab_pin.sym} 280 500 0 0 {name=l76 lab=pcas}
C {devices/lab_pin.sym} 320 530 0 0 {name=l77 lab=tt}
C {devices/lab_pin.sym} 320 500 0 0 {name=l78 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 300 600 0 0 {name=MTST
W="tcleval($ota(wn))"
L="tcleval($ota(ln))"
nf=1
mult="tcleval([expr \{2 * $ota(ud)\}])"
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 320 570 0 0 {name=l79 lab=tt}
C {devices/lab_pin.sym} 280 600 0 0 {name=l80 lab=dt}
C {devices/lab_pin.sym} 320 630 0 0 {name=l81 lab=vss}
C {devices/lab_pin.sym} 320 600 0 0 {name=l82 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 600 500 0 0 {name=MNCA
W="tcleval($ota(wn))"
L="tcleval($ota(lnc))"
nf=1
mult="tcleval([expr \{2 * $ota(un)\}])"
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 620 470 0 0 {name=l83 lab=outn}
C {devices/lab_pin.sym} 580 500 0 0 {name=l84 lab=pcas}
C {devices/lab_pin.sym} 620 530 0 0 {name=l85 lab=sa}
C {devices/lab_pin.sym} 620 500 0 0 {name=l86 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 600 600 0 0 {name=MNSA
W="tcleval($ota(wn))"
L="tcleval($ota(ln))"
nf=1
mult="tcleval([expr \{2 * $ota(un)\}])"
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 620 570 0 0 {name=l87 lab=sa}
C {devices/lab_pin.sym} 580 600 0 0 {name=l88 lab=cmfb}
C {devices/lab_pin.sym} 620 630 0 0 {name=l89 lab=vss}
C {devices/lab_pin.sym} 620 600 0 0 {name=l90 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 900 500 0 0 {name=MNCB
W="tcleval($ota(wn))"
L="tcleval($ota(lnc))"
nf=1
mult="tcleval([expr \{2 * $ota(un)\}])"
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 920 470 0 0 {name=l91 lab=outp}
C {devices/lab_pin.sym} 880 500 0 0 {name=l92 lab=pcas}
C {devices/lab_pin.sym} 920 530 0 0 {name=l93 lab=sb}
C {devices/lab_pin.sym} 920 500 0 0 {name=l94 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 900 600 0 0 {name=MNSB
W="tcleval($ota(wn))"
L="tcleval($ota(ln))"
nf=1
mult="tcleval([expr \{2 * $ota(un)\}])"
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 920 570 0 0 {name=l95 lab=sb}
C {devices/lab_pin.sym} 880 600 0 0 {name=l96 lab=cmfb}
C {devices/lab_pin.sym} 920 630 0 0 {name=l97 lab=vss}
C {devices/lab_pin.sym} 920 600 0 0 {name=l98 lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 0 800 0 0 {name=CCp
W="tcleval($ota(cunit))"
L="tcleval($ota(cunit))"
MF=1
model=cap_mim_m3_1
spiceprefix=X
}
C {devices/lab_pin.sym} 0 770 0 0 {name=l99 lab=cmfb}
C {devices/lab_pin.sym} 0 830 0 0 {name=l100 lab=outp}
C {sky130_fd_pr/cap_mim_m3_1.sym} 100 800 0 0 {name=CRp
W="tcleval($ota(cunit))"
L="tcleval($ota(cunit))"
MF=1
model=cap_mim_m3_1
spiceprefix=X
}
C {devices/lab_pin.sym} 100 770 0 0 {name=l101 lab=crpt}
C {devices/lab_pin.sym} 100 830 0 0 {name=l102 lab=crpb}
C {sky130_fd_pr/cap_mim_m3_1.sym} 200 800 0 0 {name=CCn
W="tcleval($ota(cunit))"
L="tcleval($ota(cunit))"
MF=1
model=cap_mim_m3_1
spiceprefix=X
}
C {devices/lab_pin.sym} 200 770 0 0 {name=l103 lab=cmfb}
C {devices/lab_pin.sym} 200 830 0 0 {name=l104 lab=outn}
C {sky130_fd_pr/cap_mim_m3_1.sym} 300 800 0 0 {name=CRn
W="tcleval($ota(cunit))"
L="tcleval($ota(cunit))"
MF=1
model=cap_mim_m3_1
spiceprefix=X
}
C {devices/lab_pin.sym} 300 770 0 0 {name=l105 lab=crnt}
C {devices/lab_pin.sym} 300 830 0 0 {name=l106 lab=crnb}
C {sky130_fd_pr/nfet_01v8.sym} 0 1000 0 0 {name=Sp0N
W="tcleval($ota(swn))"
L="0.15"
nf=1
mult="1"
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 20 970 0 0 {name=l107 lab=vocm}
C {devices/lab_pin.sym} -20 1000 0 0 {name=l108 lab=phi1}
C {devices/lab_pin.sym} 20 1030 0 0 {name=l109 lab=crpt}
C {devices/lab_pin.sym} 20 1000 0 0 {name=l110 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 150 1000 0 0 {name=Sp0P
W="tcleval($ota(swp))"
L="0.15"
nf=1
mult="1"
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 170 970 0 0 {name=l111 lab=crpt}
C {devices/lab_pin.sym} 130 1000 0 0 {name=l112 lab=phi1b}
C {devices/lab_pin.sym} 170 1030 0 0 {name=l113 lab=vocm}
C {devices/lab_pin.sym} 170 1000 0 0 {name=l114 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 300 1000 0 0 {name=Sp1N
W="tcleval($ota(swn))"
L="0.15"
nf=1
mult="1"
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 320 970 0 0 {name=l123 lab=dt}
C {devices/lab_pin.sym} 280 1000 0 0 {name=l124 lab=phi1}
C {devices/lab_pin.sym} 320 1030 0 0 {name=l125 lab=crpb}
C {devices/lab_pin.sym} 320 1000 0 0 {name=l126 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 450 1000 0 0 {name=Sp1P
W="tcleval($ota(swp))"
L="0.15"
nf=1
mult="1"
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 470 970 0 0 {name=l127 lab=crpb}
C {devices/lab_pin.sym} 430 1000 0 0 {name=l128 lab=phi1b}
C {devices/lab_pin.sym} 470 1030 0 0 {name=l129 lab=dt}
C {devices/lab_pin.sym} 470 1000 0 0 {name=l130 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 600 1000 0 0 {name=Sp2N
W="tcleval($ota(swn))"
L="0.15"
nf=1
mult="1"
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 620 970 0 0 {name=l139 lab=outp}
C {devices/lab_pin.sym} 580 1000 0 0 {name=l140 lab=phi2}
C {devices/lab_pin.sym} 620 1030 0 0 {name=l141 lab=crpt}
C {devices/lab_pin.sym} 620 1000 0 0 {name=l142 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 750 1000 0 0 {name=Sp2P
W="tcleval($ota(swp))"
L="0.15"
nf=1
mult="1"
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 770 970 0 0 {name=l143 lab=crpt}
C {devices/lab_pin.sym} 730 1000 0 0 {name=l144 lab=phi2b}
C {devices/lab_pin.sym} 770 1030 0 0 {name=l145 lab=outp}
C {devices/lab_pin.sym} 770 1000 0 0 {name=l146 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 900 1000 0 0 {name=Sp3N
W="tcleval($ota(swn))"
L="0.15"
nf=1
mult="1"
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 920 970 0 0 {name=l155 lab=cmfb}
C {devices/lab_pin.sym} 880 1000 0 0 {name=l156 lab=phi2}
C {devices/lab_pin.sym} 920 1030 0 0 {name=l157 lab=crpb}
C {devices/lab_pin.sym} 920 1000 0 0 {name=l158 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 1050 1000 0 0 {name=Sp3P
W="tcleval($ota(swp))"
L="0.15"
nf=1
mult="1"
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 1070 970 0 0 {name=l159 lab=crpb}
C {devices/lab_pin.sym} 1030 1000 0 0 {name=l160 lab=phi2b}
C {devices/lab_pin.sym} 1070 1030 0 0 {name=l161 lab=cmfb}
C {devices/lab_pin.sym} 1070 1000 0 0 {name=l162 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 0 1250 0 0 {name=Sn0N
W="tcleval($ota(swn))"
L="0.15"
nf=1
mult="1"
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 20 1220 0 0 {name=l171 lab=vocm}
C {devices/lab_pin.sym} -20 1250 0 0 {name=l172 lab=phi1}
C {devices/lab_pin.sym} 20 1280 0 0 {name=l173 lab=crnt}
C {devices/lab_pin.sym} 20 1250 0 0 {name=l174 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 150 1250 0 0 {name=Sn0P
W="tcleval($ota(swp))"
L="0.15"
nf=1
mult="1"
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 170 1220 0 0 {name=l175 lab=crnt}
C {devices/lab_pin.sym} 130 1250 0 0 {name=l176 lab=phi1b}
C {devices/lab_pin.sym} 170 1280 0 0 {name=l177 lab=vocm}
C {devices/lab_pin.sym} 170 1250 0 0 {name=l178 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 300 1250 0 0 {name=Sn1N
W="tcleval($ota(swn))"
L="0.15"
nf=1
mult="1"
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 320 1220 0 0 {name=l187 lab=dt}
C {devices/lab_pin.sym} 280 1250 0 0 {name=l188 lab=phi1}
C {devices/lab_pin.sym} 320 1280 0 0 {name=l189 lab=crnb}
C {devices/lab_pin.sym} 320 1250 0 0 {name=l190 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 450 1250 0 0 {name=Sn1P
W="tcleval($ota(swp))"
L="0.15"
nf=1
mult="1"
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 470 1220 0 0 {name=l191 lab=crnb}
C {devices/lab_pin.sym} 430 1250 0 0 {name=l192 lab=phi1b}
C {devices/lab_pin.sym} 470 1280 0 0 {name=l193 lab=dt}
C {devices/lab_pin.sym} 470 1250 0 0 {name=l194 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 600 1250 0 0 {name=Sn2N
W="tcleval($ota(swn))"
L="0.15"
nf=1
mult="1"
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 620 1220 0 0 {name=l203 lab=outn}
C {devices/lab_pin.sym} 580 1250 0 0 {name=l204 lab=phi2}
C {devices/lab_pin.sym} 620 1280 0 0 {name=l205 lab=crnt}
C {devices/lab_pin.sym} 620 1250 0 0 {name=l206 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 750 1250 0 0 {name=Sn2P
W="tcleval($ota(swp))"
L="0.15"
nf=1
mult="1"
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 770 1220 0 0 {name=l207 lab=crnt}
C {devices/lab_pin.sym} 730 1250 0 0 {name=l208 lab=phi2b}
C {devices/lab_pin.sym} 770 1280 0 0 {name=l209 lab=outn}
C {devices/lab_pin.sym} 770 1250 0 0 {name=l210 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 900 1250 0 0 {name=Sn3N
W="tcleval($ota(swn))"
L="0.15"
nf=1
mult="1"
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 920 1220 0 0 {name=l219 lab=cmfb}
C {devices/lab_pin.sym} 880 1250 0 0 {name=l220 lab=phi2}
C {devices/lab_pin.sym} 920 1280 0 0 {name=l221 lab=crnb}
C {devices/lab_pin.sym} 920 1250 0 0 {name=l222 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 1050 1250 0 0 {name=Sn3P
W="tcleval($ota(swp))"
L="0.15"
nf=1
mult="1"
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 1070 1220 0 0 {name=l223 lab=crnb}
C {devices/lab_pin.sym} 1030 1250 0 0 {name=l224 lab=phi2b}
C {devices/lab_pin.sym} 1070 1280 0 0 {name=l225 lab=cmfb}
C {devices/lab_pin.sym} 1070 1250 0 0 {name=l226 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 0 1500 0 0 {name=I1N
W="0.42"
L="0.15"
nf=1
mult="1"
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 20 1470 0 0 {name=l235 lab=phi1b}
C {devices/lab_pin.sym} -20 1500 0 0 {name=l236 lab=phi1}
C {devices/lab_pin.sym} 20 1530 0 0 {name=l237 lab=vss}
C {devices/lab_pin.sym} 20 1500 0 0 {name=l238 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 150 1500 0 0 {name=I1P
W="0.84"
L="0.15"
nf=1
mult="1"
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 170 1470 0 0 {name=l239 lab=vdd}
C {devices/lab_pin.sym} 130 1500 0 0 {name=l240 lab=phi1}
C {devices/lab_pin.sym} 170 1530 0 0 {name=l241 lab=phi1b}
C {devices/lab_pin.sym} 170 1500 0 0 {name=l242 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 300 1500 0 0 {name=I2N
W="0.42"
L="0.15"
nf=1
mult="1"
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 320 1470 0 0 {name=l243 lab=phi2b}
C {devices/lab_pin.sym} 280 1500 0 0 {name=l244 lab=phi2}
C {devices/lab_pin.sym} 320 1530 0 0 {name=l245 lab=vss}
C {devices/lab_pin.sym} 320 1500 0 0 {name=l246 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 450 1500 0 0 {name=I2P
W="0.84"
L="0.15"
nf=1
mult="1"
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 470 1470 0 0 {name=l247 lab=vdd}
C {devices/lab_pin.sym} 430 1500 0 0 {name=l248 lab=phi2}
C {devices/lab_pin.sym} 470 1530 0 0 {name=l249 lab=phi2b}
C {devices/lab_pin.sym} 470 1500 0 0 {name=l250 lab=vdd}
T {Folded-cascode OTA with a switched-capacitor CMFB; sizes ota(...) from sizing/integrator.tcl.
The switches are two switch_tg banks of four, on phi1 and on phi2, each driven by one inverter
(I1N and I1P, I2N and I2P) of the generator's default 0.42 um and 0.84 um.} -400 -400 0 0 0.3 0.3 {}
