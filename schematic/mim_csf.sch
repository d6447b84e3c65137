v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 0 0 0 0 {name=C1
W="tcleval($mim(csf,unit))"
L="tcleval($mim(csf,unit))"
MF="tcleval([dict get $mim(csf,caps) csp])"
model=cap_mim_m3_1
spiceprefix=X
}
C {sky130_fd_pr/cap_mim_m3_1.sym} 150 0 0 0 {name=C2
W="tcleval($mim(csf,unit))"
L="tcleval($mim(csf,unit))"
MF="tcleval([dict get $mim(csf,caps) cfp])"
model=cap_mim_m3_1
spiceprefix=X
}
C {sky130_fd_pr/cap_mim_m3_1.sym} 300 0 0 0 {name=C3
W="tcleval($mim(csf,unit))"
L="tcleval($mim(csf,unit))"
MF="tcleval([dict get $mim(csf,caps) csn])"
model=cap_mim_m3_1
spiceprefix=X
}
C {sky130_fd_pr/cap_mim_m3_1.sym} 450 0 0 0 {name=C4
W="tcleval($mim(csf,unit))"
L="tcleval($mim(csf,unit))"
MF="tcleval([dict get $mim(csf,caps) cfn])"
model=cap_mim_m3_1
spiceprefix=X
}
C {sky130_fd_pr/cap_mim_m3_1.sym} 600 0 0 0 {name=C5
W="tcleval($mim(csf,unit))"
L="tcleval($mim(csf,unit))"
MF="tcleval($mim(csf,dummies))"
model=cap_mim_m3_1
spiceprefix=X
}
C {devices/iopin.sym} 0 -30 0 0 {name=p1 lab=csp_top}
C {devices/iopin.sym} 0 30 0 0 {name=p2 lab=csp_bot}
C {devices/iopin.sym} 150 -30 0 0 {name=p3 lab=cfp_top}
C {devices/iopin.sym} 150 30 0 0 {name=p4 lab=cfp_bot}
C {devices/iopin.sym} 300 -30 0 0 {name=p5 lab=csn_top}
C {devices/iopin.sym} 300 30 0 0 {name=p6 lab=csn_bot}
C {devices/iopin.sym} 450 -30 0 0 {name=p7 lab=cfn_top}
C {devices/iopin.sym} 450 30 0 0 {name=p8 lab=cfn_bot}
C {devices/iopin.sym} 600 -30 0 0 {name=p9 lab=dum}
C {devices/lab_pin.sym} 600 30 0 0 {name=l1 lab=dum}
T {Cs and Cf of both halves with the dummy ring, sizes from sizing/library.tcl} -40 -120 0 0 0.3 0.3 {}
