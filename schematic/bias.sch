v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {devices/iopin.sym} -300 -200 0 1 {name=p1 lab=vdd}
C {devices/lab_pin.sym} -300 -200 0 0 {name=l1 lab=vdd}
C {devices/iopin.sym} -300 -180 0 1 {name=p2 lab=vss}
C {devices/lab_pin.sym} -300 -180 0 0 {name=l2 lab=vss}
C {devices/iopin.sym} -300 -160 0 1 {name=p3 lab=vstart}
C {devices/lab_pin.sym} -300 -160 0 0 {name=l3 lab=vstart}
C {devices/iopin.sym} -300 -140 0 1 {name=p4 lab=ntop}
C {devices/lab_pin.sym} -300 -140 0 0 {name=l4 lab=ntop}
C {devices/iopin.sym} -300 -120 0 1 {name=p5 lab=ncas}
C {devices/lab_pin.sym} -300 -120 0 0 {name=l5 lab=ncas}
C {devices/iopin.sym} -300 -100 0 1 {name=p6 lab=pcas}
C {devices/lab_pin.sym} -300 -100 0 0 {name=l6 lab=pcas}
C {devices/iopin.sym} -300 -80 0 1 {name=p7 lab=pcmp1}
C {devices/lab_pin.sym} -300 -80 0 0 {name=l7 lab=pcmp1}
C {devices/iopin.sym} -300 -60 0 1 {name=p8 lab=pcmp2}
C {devices/lab_pin.sym} -300 -60 0 0 {name=l8 lab=pcmp2}
C {devices/iopin.sym} -300 -40 0 1 {name=p9 lab=ncmp1}
C {devices/lab_pin.sym} -300 -40 0 0 {name=l9 lab=ncmp1}
C {devices/iopin.sym} -300 -20 0 1 {name=p10 lab=ncmp2}
C {devices/lab_pin.sym} -300 -20 0 0 {name=l10 lab=ncmp2}
C {sky130_fd_pr/pfet_01v8.sym} 0 0 0 0 {name=MP4
W="tcleval($bias(wp))"
L="tcleval($bias(lp))"
nf=1
mult="tcleval($bias(fingers))"
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 20 -30 0 0 {name=l11 lab=vdd}
C {devices/lab_pin.sym} -20 0 0 0 {name=l12 lab=PG}
C {devices/lab_pin.sym} 20 30 0 0 {name=l13 lab=PG}
C {devices/lab_pin.sym} 20 0 0 0 {name=l14 lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 150 0 0 0 {name=MP3
W="tcleval($bias(wp))"
L="tcleval($bias(lp))"
nf=1
mult="tcleval($bias(fingers))"
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 170 -30 0 0 {name=l15 lab=vdd}
C {devices/lab_pin.sym} 130 0 0 0 {name=l16 lab=PG}
C {devices/lab_pin.sym} 170 30 0 0 {name=l17 lab=NG}
C {devices/lab_pin.sym} 170 0 0 0 {name=l18 lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 300 0 0 0 {name=MP_pcas
W="tcleval($bias(wp))"
L="tcleval($bias(lp))"
nf=1
mult="tcleval([expr \{$bias_branches(pcas) * $bias(fingers)\}])"
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 320 -30 0 0 {name=l19 lab=vdd}
C {devices/lab_pin.sym} 280 0 0 0 {name=l20 lab=PG}
C {devices/lab_pin.sym} 320 30 0 0 {name=l21 lab=pcas}
C {devices/lab_pin.sym} 320 0 0 0 {name=l22 lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 450 0 0 0 {name=MP_pcmp1
W="tcleval($bias(wp))"
L="tcleval($bias(lp))"
nf=1
mult="tcleval([expr \{$bias_branches(pcmp1) * $bias(fingers)\}])"
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 470 -30 0 0 {name=l23 lab=vdd}
C {devices/lab_pin.sym} 430 0 0 0 {name=l24 lab=PG}
C {devices/lab_pin.sym} 470 30 0 0 {name=l25 lab=pcmp1}
C {devices/lab_pin.sym} 470 0 0 0 {name=l26 lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 600 0 0 0 {name=MP_pcmp2
W="tcleval($bias(wp))"
L="tcleval($bias(lp))"
nf=1
mult="tcleval([expr \{$bias_branches(pcmp2) * $bias(fingers)\}])"
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 620 -30 0 0 {name=l27 lab=vdd}
C {devices/lab_pin.sym} 580 0 0 0 {name=l28 lab=PG}
C {devices/lab_pin.sym} 620 30 0 0 {name=l29 lab=pcmp2}
C {devices/lab_pin.sym} 620 0 0 0 {name=l30 lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 750 0 0 0 {name=MS1
W="tcleval($bias(ws))"
L="tcleval($bias(ls))"
nf=1
mult="tcleval(1)"
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 770 -30 0 0 {name=l31 lab=vstart}
C {devices/lab_pin.sym} 730 0 0 0 {name=l32 lab=NG}
C {devices/lab_pin.sym} 770 30 0 0 {name=l33 lab=SU}
C {devices/lab_pin.sym} 770 0 0 0 {name=l34 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 900 0 0 0 {name=MN1
W="tcleval($bias(wn))"
L="tcleval($bias(ln))"
nf=1
mult="tcleval($bias(fingers))"
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 920 -30 0 0 {name=l35 lab=NG}
C {devices/lab_pin.sym} 880 0 0 0 {name=l36 lab=NG}
C {devices/lab_pin.sym} 920 30 0 0 {name=l37 lab=vss}
C {devices/lab_pin.sym} 920 0 0 0 {name=l38 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 1050 0 0 0 {name=MN2
W="tcleval($bias(wn))"
L="tcleval($bias(ln))"
nf=1
mult="tcleval([expr \{$bias(fingers) * $bias(k)\}])"
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 1070 -30 0 0 {name=l39 lab=PG}
C {devices/lab_pin.sym} 1030 0 0 0 {name=l40 lab=NG}
C {devices/lab_pin.sym} 1070 30 0 0 {name=l41 lab=RS}
C {devices/lab_pin.sym} 1070 0 0 0 {name=l42 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 1200 0 0 0 {name=MS2
W="tcleval($bias(wn))"
L="tcleval($bias(ln))"
nf=1
mult="tcleval($bias(fingers))"
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 1220 -30 0 0 {name=l43 lab=SU}
C {devices/lab_pin.sym} 1180 0 0 0 {name=l44 lab=NG}
C {devices/lab_pin.sym} 1220 30 0 0 {name=l45 lab=vss}
C {devices/lab_pin.sym} 1220 0 0 0 {name=l46 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 1350 0 0 0 {name=MS3
W="tcleval($bias(wn))"
L="tcleval($bias(ln))"
nf=1
mult="tcleval(1)"
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 1370 -30 0 0 {name=l47 lab=PG}
C {devices/lab_pin.sym} 1330 0 0 0 {name=l48 lab=SU}
C {devices/lab_pin.sym} 1370 30 0 0 {name=l49 lab=vss}
C {devices/lab_pin.sym} 1370 0 0 0 {name=l50 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 1500 0 0 0 {name=MN_ntop
W="tcleval($bias(wn))"
L="tcleval($bias(ln))"
nf=1
mult="tcleval([expr \{$bias_branches(ntop) * $bias(fingers)\}])"
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 1520 -30 0 0 {name=l51 lab=ntop}
C {devices/lab_pin.sym} 1480 0 0 0 {name=l52 lab=NG}
C {devices/lab_pin.sym} 1520 30 0 0 {name=l53 lab=vss}
C {devices/lab_pin.sym} 1520 0 0 0 {name=l54 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 1650 0 0 0 {name=MN_ncas
W="tcleval($bias(wn))"
L="tcleval($bias(ln))"
nf=1
mult="tcleval([expr \{$bias_branches(ncas) * $bias(fingers)\}])"
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 1670 -30 0 0 {name=l55 lab=ncas}
C {devices/lab_pin.sym} 1630 0 0 0 {name=l56 lab=NG}
C {devices/lab_pin.sym} 1670 30 0 0 {name=l57 lab=vss}
C {devices/lab_pin.sym} 1670 0 0 0 {name=l58 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 1800 0 0 0 {name=MN_ncmp1
W="tcleval($bias(wn))"
L="tcleval($bias(ln))"
nf=1
mult="tcleval([expr \{$bias_branches(ncmp1) * $bias(fingers)\}])"
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 1820 -30 0 0 {name=l59 lab=ncmp1}
C {devices/lab_pin.sym} 1780 0 0 0 {name=l60 lab=NG}
C {devices/lab_pin.sym} 1820 30 0 0 {name=l61 lab=vss}
C {devices/lab_pin.sym} 1820 0 0 0 {name=l62 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 1950 0 0 0 {name=MN_ncmp2
W="tcleval($bias(wn))"
L="tcleval($bias(ln))"
nf=1
mult="tcleval([expr \{$bias_branches(ncmp2) * $bias(fingers)\}])"
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 1970 -30 0 0 {name=l63 lab=ncmp2}
C {devices/lab_pin.sym} 1930 0 0 0 {name=l64 lab=NG}
C {devices/lab_pin.sym} 1970 30 0 0 {name=l65 lab=vss}
C {devices/lab_pin.sym} 1970 0 0 0 {name=l66 lab=vss}
C {sky130_fd_pr/res_xhigh_po_0p35.sym} 2100 0 0 0 {name=R1
L="tcleval([expr \{$bias(rl) * $bias(rsegments)\}])"
model="tcleval(res_xhigh_po_[string map {. p} [format %.2f $bias(rw)]])"
spiceprefix=X
mult=1
}
C {devices/lab_pin.sym} 2100 -30 0 0 {name=l67 lab=RS}
C {devices/lab_pin.sym} 2100 30 0 0 {name=l68 lab=vss}
C {devices/lab_pin.sym} 2080 0 0 0 {name=l69 lab=vss}
T {Constant-gm bias, K = 4, with res_xhigh_po; sizes bias(...) and branch copies bias_branches(...) from sizing/integrator.tcl} -300 -280 0 0 0.3 0.3 {}
T {Pins: vdd vss vstart, then the branches in the order of bias_branches: ntop ncas pcas pcmp1 pcmp2 ncmp1 ncmp2} -300 -250 0 0 0.3 0.3 {}
