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
C {devices/iopin.sym} -400 -220 0 1 {name=p5 lab=phi1}
C {devices/lab_pin.sym} -400 -220 0 0 {name=l5 lab=phi1}
C {devices/iopin.sym} -400 -200 0 1 {name=p6 lab=ibn}
C {devices/lab_pin.sym} -400 -200 0 0 {name=l6 lab=ibn}
C {devices/iopin.sym} -400 -180 0 1 {name=p7 lab=out}
C {devices/lab_pin.sym} -400 -180 0 0 {name=l7 lab=out}
C {sky130_fd_pr/nfet_01v8.sym} 0 0 0 0 {name=M1
W="tcleval($comparator(win))"
L="tcleval($comparator(lin))"
nf=1
mult="tcleval($comparator(nfin))"
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 20 -30 0 0 {name=l8 lab=pa}
C {devices/lab_pin.sym} -20 0 0 0 {name=l9 lab=inp}
C {devices/lab_pin.sym} 20 30 0 0 {name=l10 lab=tail}
C {devices/lab_pin.sym} 20 0 0 0 {name=l11 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 200 0 0 0 {name=M2
W="tcleval($comparator(win))"
L="tcleval($comparator(lin))"
nf=1
mult="tcleval($comparator(nfin))"
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 220 -30 0 0 {name=l12 lab=pb}
C {devices/lab_pin.sym} 180 0 0 0 {name=l13 lab=inn}
C {devices/lab_pin.sym} 220 30 0 0 {name=l14 lab=tail}
C {devices/lab_pin.sym} 220 0 0 0 {name=l15 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 400 0 0 0 {name=MD
W="tcleval($comparator(wt))"
L="tcleval($comparator(lt))"
nf=1
mult=1
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 420 -30 0 0 {name=l16 lab=ibn}
C {devices/lab_pin.sym} 380 0 0 0 {name=l17 lab=ibn}
C {devices/lab_pin.sym} 420 30 0 0 {name=l18 lab=vss}
C {devices/lab_pin.sym} 420 0 0 0 {name=l19 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 600 0 0 0 {name=MT
W="tcleval($comparator(wt))"
L="tcleval($comparator(lt))"
nf=1
mult="tcleval($comparator(ut))"
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 620 -30 0 0 {name=l20 lab=tail}
C {devices/lab_pin.sym} 580 0 0 0 {name=l21 lab=ibn}
C {devices/lab_pin.sym} 620 30 0 0 {name=l22 lab=vss}
C {devices/lab_pin.sym} 620 0 0 0 {name=l23 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 800 0 0 0 {name=MIP
W="tcleval($comparator(wr))"
L=0.15
nf=1
mult=2
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 820 -30 0 0 {name=l24 lab=vdd}
C {devices/lab_pin.sym} 780 0 0 0 {name=l25 lab=phi1}
C {devices/lab_pin.sym} 820 30 0 0 {name=l26 lab=clkb}
C {devices/lab_pin.sym} 820 0 0 0 {name=l27 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 1000 0 0 0 {name=MIN
W="tcleval($comparator(wk))"
L=0.15
nf=1
mult=1
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 1020 -30 0 0 {name=l28 lab=clkb}
C {devices/lab_pin.sym} 980 0 0 0 {name=l29 lab=phi1}
C {devices/lab_pin.sym} 1020 30 0 0 {name=l30 lab=vss}
C {devices/lab_pin.sym} 1020 0 0 0 {name=l31 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 0 150 0 0 {name=MS
W="tcleval($comparator(wk))"
L=0.15
nf=1
mult=1
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 20 120 0 0 {name=l32 lab=s}
C {devices/lab_pin.sym} -20 150 0 0 {name=l33 lab=clkb}
C {devices/lab_pin.sym} 20 180 0 0 {name=l34 lab=vss}
C {devices/lab_pin.sym} 20 150 0 0 {name=l35 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 200 150 0 0 {name=MNA
W="tcleval($comparator(wi))"
L="tcleval($comparator(li))"
nf=1
mult="tcleval($comparator(ni))"
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 220 120 0 0 {name=l36 lab=x}
C {devices/lab_pin.sym} 180 150 0 0 {name=l37 lab=pa}
C {devices/lab_pin.sym} 220 180 0 0 {name=l38 lab=s}
C {devices/lab_pin.sym} 220 150 0 0 {name=l39 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 400 150 0 0 {name=MNB
W="tcleval($comparator(wi))"
L="tcleval($comparator(li))"
nf=1
mult="tcleval($comparator(ni))"
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 420 120 0 0 {name=l40 lab=y}
C {devices/lab_pin.sym} 380 150 0 0 {name=l41 lab=pb}
C {devices/lab_pin.sym} 420 180 0 0 {name=l42 lab=s}
C {devices/lab_pin.sym} 420 150 0 0 {name=l43 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 600 150 0 0 {name=MCA
W="tcleval($comparator(wc))"
L=0.15
nf=1
mult=2
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 620 120 0 0 {name=l44 lab=oa}
C {devices/lab_pin.sym} 580 150 0 0 {name=l45 lab=ob}
C {devices/lab_pin.sym} 620 180 0 0 {name=l46 lab=x}
C {devices/lab_pin.sym} 620 150 0 0 {name=l47 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 800 150 0 0 {name=MCB
W="tcleval($comparator(wc))"
L=0.15
nf=1
mult=2
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 820 120 0 0 {name=l48 lab=ob}
C {devices/lab_pin.sym} 780 150 0 0 {name=l49 lab=oa}
C {devices/lab_pin.sym} 820 180 0 0 {name=l50 lab=y}
C {devices/lab_pin.sym} 820 150 0 0 {name=l51 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 1000 150 0 0 {name=MPA
W="tcleval($comparator(wc))"
L=0.15
nf=1
mult=2
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 1020 120 0 0 {name=l52 lab=vdd}
C {devices/lab_pin.sym} 980 150 0 0 {name=l53 lab=ob}
C {devices/lab_pin.sym} 1020 180 0 0 {name=l54 lab=oa}
C {devices/lab_pin.sym} 1020 150 0 0 {name=l55 lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 0 300 0 0 {name=MPB
W="tcleval($comparator(wc))"
L=0.15
nf=1
mult=2
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 20 270 0 0 {name=l56 lab=vdd}
C {devices/lab_pin.sym} -20 300 0 0 {name=l57 lab=oa}
C {devices/lab_pin.sym} 20 330 0 0 {name=l58 lab=ob}
C {devices/lab_pin.sym} 20 300 0 0 {name=l59 lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 200 300 0 0 {name=MRA
W="tcleval($comparator(wr))"
L=0.15
nf=1
mult=2
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 220 270 0 0 {name=l60 lab=vdd}
C {devices/lab_pin.sym} 180 300 0 0 {name=l61 lab=clkb}
C {devices/lab_pin.sym} 220 330 0 0 {name=l62 lab=oa}
C {devices/lab_pin.sym} 220 300 0 0 {name=l63 lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 400 300 0 0 {name=MRB
W="tcleval($comparator(wr))"
L=0.15
nf=1
mult=2
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 420 270 0 0 {name=l64 lab=vdd}
C {devices/lab_pin.sym} 380 300 0 0 {name=l65 lab=clkb}
C {devices/lab_pin.sym} 420 330 0 0 {name=l66 lab=ob}
C {devices/lab_pin.sym} 420 300 0 0 {name=l67 lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 600 300 0 0 {name=MRX
W="tcleval($comparator(wr))"
L=0.15
nf=1
mult=1
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 620 270 0 0 {name=l68 lab=vdd}
C {devices/lab_pin.sym} 580 300 0 0 {name=l69 lab=clkb}
C {devices/lab_pin.sym} 620 330 0 0 {name=l70 lab=x}
C {devices/lab_pin.sym} 620 300 0 0 {name=l71 lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 800 300 0 0 {name=MRY
W="tcleval($comparator(wr))"
L=0.15
nf=1
mult=1
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 820 270 0 0 {name=l72 lab=vdd}
C {devices/lab_pin.sym} 780 300 0 0 {name=l73 lab=clkb}
C {devices/lab_pin.sym} 820 330 0 0 {name=l74 lab=y}
C {devices/lab_pin.sym} 820 300 0 0 {name=l75 lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 1000 300 0 0 {name=MVPA
W="tcleval($comparator(wc))"
L=0.15
nf=1
mult=1
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 1020 270 0 0 {name=l200 lab=vdd}
C {devices/lab_pin.sym} 980 300 0 0 {name=l201 lab=oa}
C {devices/lab_pin.sym} 1020 330 0 0 {name=l202 lab=ia}
C {devices/lab_pin.sym} 1020 300 0 0 {name=l203 lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 0 450 0 0 {name=MVPB
W="tcleval($comparator(wc))"
L=0.15
nf=1
mult=1
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 20 420 0 0 {name=l204 lab=vdd}
C {devices/lab_pin.sym} -20 450 0 0 {name=l205 lab=ob}
C {devices/lab_pin.sym} 20 480 0 0 {name=l206 lab=ib}
C {devices/lab_pin.sym} 20 450 0 0 {name=l207 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 200 450 0 0 {name=MVNA
W="tcleval($comparator(wc))"
L=0.15
nf=1
mult=1
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 220 420 0 0 {name=l208 lab=ia}
C {devices/lab_pin.sym} 180 450 0 0 {name=l209 lab=oa}
C {devices/lab_pin.sym} 220 480 0 0 {name=l210 lab=vss}
C {devices/lab_pin.sym} 220 450 0 0 {name=l211 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 400 450 0 0 {name=MVNB
W="tcleval($comparator(wc))"
L=0.15
nf=1
mult=1
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 420 420 0 0 {name=l212 lab=ib}
C {devices/lab_pin.sym} 380 450 0 0 {name=l213 lab=ob}
C {devices/lab_pin.sym} 420 480 0 0 {name=l214 lab=vss}
C {devices/lab_pin.sym} 420 450 0 0 {name=l215 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 600 450 0 0 {name=MQP1
W="tcleval($comparator(wc))"
L=0.15
nf=1
mult=1
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 620 420 0 0 {name=l216 lab=vdd}
C {devices/lab_pin.sym} 580 450 0 0 {name=l217 lab=ib}
C {devices/lab_pin.sym} 620 480 0 0 {name=l218 lab=na}
C {devices/lab_pin.sym} 620 450 0 0 {name=l219 lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 800 450 0 0 {name=MQP2
W="tcleval($comparator(wc))"
L=0.15
nf=1
mult=1
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 820 420 0 0 {name=l220 lab=na}
C {devices/lab_pin.sym} 780 450 0 0 {name=l221 lab=out}
C {devices/lab_pin.sym} 820 480 0 0 {name=l222 lab=q}
C {devices/lab_pin.sym} 820 450 0 0 {name=l223 lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 1000 450 0 0 {name=MOP1
W="tcleval($comparator(wc))"
L=0.15
nf=1
mult=1
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 1020 420 0 0 {name=l224 lab=vdd}
C {devices/lab_pin.sym} 980 450 0 0 {name=l225 lab=ia}
C {devices/lab_pin.sym} 1020 480 0 0 {name=l226 lab=nb}
C {devices/lab_pin.sym} 1020 450 0 0 {name=l227 lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 0 600 0 0 {name=MOP2
W="tcleval($comparator(wc))"
L=0.15
nf=1
mult=1
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 20 570 0 0 {name=l228 lab=nb}
C {devices/lab_pin.sym} -20 600 0 0 {name=l229 lab=q}
C {devices/lab_pin.sym} 20 630 0 0 {name=l230 lab=out}
C {devices/lab_pin.sym} 20 600 0 0 {name=l231 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 200 600 0 0 {name=MQN1
W="tcleval($comparator(wc))"
L=0.15
nf=1
mult=1
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 220 570 0 0 {name=l232 lab=q}
C {devices/lab_pin.sym} 180 600 0 0 {name=l233 lab=ib}
C {devices/lab_pin.sym} 220 630 0 0 {name=l234 lab=vss}
C {devices/lab_pin.sym} 220 600 0 0 {name=l235 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 400 600 0 0 {name=MQN2
W="tcleval($comparator(wc))"
L=0.15
nf=1
mult=1
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 420 570 0 0 {name=l236 lab=q}
C {devices/lab_pin.sym} 380 600 0 0 {name=l237 lab=out}
C {devices/lab_pin.sym} 420 630 0 0 {name=l238 lab=vss}
C {devices/lab_pin.sym} 420 600 0 0 {name=l239 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 600 600 0 0 {name=MON1
W="tcleval($comparator(wc))"
L=0.15
nf=1
mult=1
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 620 570 0 0 {name=l240 lab=out}
C {devices/lab_pin.sym} 580 600 0 0 {name=l241 lab=ia}
C {devices/lab_pin.sym} 620 630 0 0 {name=l242 lab=vss}
C {devices/lab_pin.sym} 620 600 0 0 {name=l243 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 800 600 0 0 {name=MON2
W="tcleval($comparator(wc))"
L=0.15
nf=1
mult=1
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 820 570 0 0 {name=l244 lab=out}
C {devices/lab_pin.sym} 780 600 0 0 {name=l245 lab=q}
C {devices/lab_pin.sym} 820 630 0 0 {name=l246 lab=vss}
C {devices/lab_pin.sym} 820 600 0 0 {name=l247 lab=vss}
C {sky130_fd_pr/res_xhigh_po_0p35.sym} 1400 0 0 0 {name=RA
L="tcleval([format %.3f [expr \{$comparator(rl) * $comparator(rs)\}]])"
model="tcleval(res_xhigh_po_[string map \{. p\} [format %.2f $comparator(rw)]])"
spiceprefix=X
mult=1
}
C {devices/lab_pin.sym} 1400 -30 0 0 {name=l108 lab=vdd}
C {devices/lab_pin.sym} 1400 30 0 0 {name=l109 lab=pa}
C {devices/lab_pin.sym} 1380 0 0 0 {name=l110 lab=vss}
C {sky130_fd_pr/res_xhigh_po_0p35.sym} 1600 0 0 0 {name=RB
L="tcleval([format %.3f [expr \{$comparator(rl) * $comparator(rs)\}]])"
model="tcleval(res_xhigh_po_[string map \{. p\} [format %.2f $comparator(rw)]])"
spiceprefix=X
mult=1
}
C {devices/lab_pin.sym} 1600 -30 0 0 {name=l111 lab=vdd}
C {devices/lab_pin.sym} 1600 30 0 0 {name=l112 lab=pb}
C {devices/lab_pin.sym} 1580 0 0 0 {name=l113 lab=vss}
T {OLE comparator: a preamplifier with res_xhigh_po loads, a clocked regenerative latch
reset while phi1 is high, equal inverters on its outputs, and a set-reset latch of NOR gates whose output out is high
when inp was above inn as phi1 fell; sizes comparator(...) from sizing/integrator.tcl.} -400 -400 0 0 0.3 0.3 {}
