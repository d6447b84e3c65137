v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 0 0 0 0 {name=C1
W="tcleval($mim(ab,unit))"
L="tcleval($mim(ab,unit))"
MF="tcleval([dict get $mim(ab,caps) ca])"
model=cap_mim_m3_1
spiceprefix=X
}
C {sky130_fd_pr/cap_mim_m3_1.sym} 150 0 0 0 {name=C2
W="tcleval($mim(ab,unit))"
L="tcleval($mim(ab,unit))"
MF="tcleval([dict get $mim(ab,caps) cb])"
model=cap_mim_m3_1
spiceprefix=X
}
C {sky130_fd_pr/cap_mim_m3_1.sym} 300 0 0 0 {name=C3
W="tcleval($mim(ab,unit))"
L="tcleval($mim(ab,unit))"
MF="tcleval($mim(ab,dummies))"
model=cap_mim_m3_1
spiceprefix=X
}
C {devices/iopin.sym} 0 -30 0 0 {name=p1 lab=ca_top}
C {devices/iopin.sym} 0 30 0 0 {name=p2 lab=ca_bot}
C {devices/iopin.sym} 150 -30 0 0 {name=p3 lab=cb_top}
C {devices/iopin.sym} 150 30 0 0 {name=p4 lab=cb_bot}
C {devices/iopin.sym} 300 -30 0 0 {name=p5 lab=dum}
C {devices/lab_pin.sym} 300 30 0 0 {name=l1 lab=dum}
T {Two capacitors of four units with the dummy ring, sizes from sizing/library.tcl} -40 -120 0 0 0.3 0.3 {}
