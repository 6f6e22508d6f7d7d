v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {write_driver.sch   Write bitline driver with keepers} -600 -520 0 0 0.25 0.25 {}
C {devices/ipin.sym} -600 -400 0 0 {name=p1 lab=WEN}
C {devices/ipin.sym} -600 -360 0 0 {name=p2 lab=D}
C {devices/iopin.sym} -600 -320 0 0 {name=p3 lab=WBL}
C {devices/iopin.sym} -600 -280 0 0 {name=p4 lab=WBLB}
C {devices/iopin.sym} -600 -240 0 0 {name=p5 lab=VDDP}
C {devices/iopin.sym} -600 -200 0 0 {name=p6 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} -300 -100 0 0 {name=MPI L=0.15 W=0.84 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} -280 -70 2 0 {name=l1 lab=DB}
C {devices/lab_pin.sym} -320 -100 0 0 {name=l2 lab=D}
C {devices/lab_pin.sym} -280 -130 2 0 {name=l3 lab=VDDP}
C {devices/lab_pin.sym} -280 -100 2 0 {name=l4 lab=VDDP}
T {MPI: D->DB inverter pull-up, 2x MNI for equal edges; drives one 1.0 gate (MND1)} -240 -110 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} -300 100 0 0 {name=MNI L=0.15 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} -280 70 2 0 {name=l5 lab=DB}
C {devices/lab_pin.sym} -320 100 0 0 {name=l6 lab=D}
C {devices/lab_pin.sym} -280 130 2 0 {name=l7 lab=VSS}
C {devices/lab_pin.sym} -280 100 2 0 {name=l8 lab=VSS}
T {MNI: minimum} -240 90 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 200 -300 0 0 {name=MPX1 L=0.15 W=0.42 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 220 -270 2 0 {name=l9 lab=WBL}
C {devices/lab_pin.sym} 180 -300 0 0 {name=l10 lab=WBLB}
C {devices/lab_pin.sym} 220 -330 2 0 {name=l11 lab=VDDP}
C {devices/lab_pin.sym} 220 -300 2 0 {name=l12 lab=VDDP}
T {MPX1: cross-coupled keeper, minimum: holds WBL at VDDP against the cell's 0 (dip to 1.36 V at fs_cold) yet never fights the stack long} 260 -310 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 200 -100 0 0 {name=MPR1 L=0.15 W=0.84 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 220 -70 2 0 {name=l13 lab=WBL}
C {devices/lab_pin.sym} 180 -100 0 0 {name=l14 lab=WEN}
C {devices/lab_pin.sym} 220 -130 2 0 {name=l15 lab=VDDP}
C {devices/lab_pin.sym} 220 -100 2 0 {name=l16 lab=VDDP}
T {MPR1: precharge while WEN is low; 0.84 restores WBL (6.3 fF + 16 cells) to 90% in 0.40 ns at fs_cold} 260 -110 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 200 100 0 0 {name=MNE1 L=0.15 W=1.0 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 220 70 2 0 {name=l17 lab=WBL}
C {devices/lab_pin.sym} 180 100 0 0 {name=l18 lab=WEN}
C {devices/lab_pin.sym} 220 130 2 0 {name=l19 lab=N1}
C {devices/lab_pin.sym} 220 100 2 0 {name=l20 lab=VSS}
T {MNE1: enable, 1.0 (the stack of two pulls like a 0.5 device, still above the cell's pass gate)} 260 90 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 200 300 0 0 {name=MND1 L=0.15 W=1.0 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 220 270 2 0 {name=l21 lab=N1}
C {devices/lab_pin.sym} 180 300 0 0 {name=l22 lab=DB}
C {devices/lab_pin.sym} 220 330 2 0 {name=l23 lab=VSS}
C {devices/lab_pin.sym} 220 300 2 0 {name=l24 lab=VSS}
T {MND1: data pull-down, 1.0: the driven line falls 90-10% in 0.16 ns at fs_cold} 260 290 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 800 -300 0 0 {name=MPX2 L=0.15 W=0.42 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 820 -270 2 0 {name=l25 lab=WBLB}
C {devices/lab_pin.sym} 780 -300 0 0 {name=l26 lab=WBL}
C {devices/lab_pin.sym} 820 -330 2 0 {name=l27 lab=VDDP}
C {devices/lab_pin.sym} 820 -300 2 0 {name=l28 lab=VDDP}
T {MPX2: as MPX1, for WBLB} 860 -310 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 800 -100 0 0 {name=MPR2 L=0.15 W=0.84 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 820 -70 2 0 {name=l29 lab=WBLB}
C {devices/lab_pin.sym} 780 -100 0 0 {name=l30 lab=WEN}
C {devices/lab_pin.sym} 820 -130 2 0 {name=l31 lab=VDDP}
C {devices/lab_pin.sym} 820 -100 2 0 {name=l32 lab=VDDP}
T {MPR2: as MPR1, for WBLB} 860 -110 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 800 100 0 0 {name=MNE2 L=0.15 W=1.0 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 820 70 2 0 {name=l33 lab=WBLB}
C {devices/lab_pin.sym} 780 100 0 0 {name=l34 lab=WEN}
C {devices/lab_pin.sym} 820 130 2 0 {name=l35 lab=N2}
C {devices/lab_pin.sym} 820 100 2 0 {name=l36 lab=VSS}
T {MNE2: as MNE1} 860 90 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 800 300 0 0 {name=MND2 L=0.15 W=1.0 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 820 270 2 0 {name=l37 lab=N2}
C {devices/lab_pin.sym} 780 300 0 0 {name=l38 lab=D}
C {devices/lab_pin.sym} 820 330 2 0 {name=l39 lab=VSS}
C {devices/lab_pin.sym} 820 300 2 0 {name=l40 lab=VSS}
T {MND2: as MND1, gate D: pulls WBLB low to write Q = 1} 860 290 0 0 0.15 0.15 {}
