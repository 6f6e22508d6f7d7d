v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {bitcell8t.sch   8T bitcell: 6T store and 2T read port} -400 -520 0 0 0.25 0.25 {}
C {devices/ipin.sym} -400 -400 0 0 {name=p1 lab=WWL}
C {devices/ipin.sym} -400 -360 0 0 {name=p2 lab=RWL}
C {devices/iopin.sym} -400 -320 0 0 {name=p3 lab=WBL}
C {devices/iopin.sym} -400 -280 0 0 {name=p4 lab=WBLB}
C {devices/iopin.sym} -400 -240 0 0 {name=p5 lab=RBL}
C {devices/iopin.sym} -400 -200 0 0 {name=p6 lab=VDD}
C {devices/iopin.sym} -400 -160 0 0 {name=p7 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 0 -200 0 0 {name=MPU1 L=0.15 W=0.42 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 -170 2 0 {name=l1 lab=Q}
C {devices/lab_pin.sym} -20 -200 0 0 {name=l2 lab=QB}
C {devices/lab_pin.sym} 20 -230 2 0 {name=l3 lab=VDD}
C {devices/lab_pin.sym} 20 -200 2 0 {name=l4 lab=VDD}
T {MPU1: minimum pfet; the equal-W NMOS pass gate (saturated drive 2.4x at tt, 1.9x at fs_cold) overpowers it: shortest write 0.17 ns at fs_cold} 60 -210 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 0 0 0 {name=MPD1 L=0.15 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 -30 2 0 {name=l5 lab=Q}
C {devices/lab_pin.sym} -20 0 0 0 {name=l6 lab=QB}
C {devices/lab_pin.sym} 20 30 2 0 {name=l7 lab=VSS}
C {devices/lab_pin.sym} 20 0 2 0 {name=l8 lab=VSS}
T {MPD1: minimum; no read goes through Q (8T), so no ratio to the pass gate is needed for read stability} 60 -10 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 600 -200 0 0 {name=MPU2 L=0.15 W=0.42 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 620 -170 2 0 {name=l9 lab=QB}
C {devices/lab_pin.sym} 580 -200 0 0 {name=l10 lab=Q}
C {devices/lab_pin.sym} 620 -230 2 0 {name=l11 lab=VDD}
C {devices/lab_pin.sym} 620 -200 2 0 {name=l12 lab=VDD}
T {MPU2: as MPU1 (symmetric cell); off at ff_hot it leaks 3.7 nA, nearly all of the cell's 3.7 nA} 660 -210 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 600 0 0 0 {name=MPD2 L=0.15 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 620 -30 2 0 {name=l13 lab=QB}
C {devices/lab_pin.sym} 580 0 0 0 {name=l14 lab=Q}
C {devices/lab_pin.sym} 620 30 2 0 {name=l15 lab=VSS}
C {devices/lab_pin.sym} 620 0 2 0 {name=l16 lab=VSS}
T {MPD2: as MPD1; also gates nothing on RBL, so it sees no read disturb} 660 -10 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 200 0 0 {name=MPG1 L=0.15 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 170 2 0 {name=l17 lab=WBL}
C {devices/lab_pin.sym} -20 200 0 0 {name=l18 lab=WWL}
C {devices/lab_pin.sym} 20 230 2 0 {name=l19 lab=Q}
C {devices/lab_pin.sym} 20 200 2 0 {name=l20 lab=VSS}
T {MPG1: minimum; writes Q against MPU1 (every write drives all 16 bits: no half-selected cell)} 60 190 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 600 200 0 0 {name=MPG2 L=0.15 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 620 170 2 0 {name=l21 lab=WBLB}
C {devices/lab_pin.sym} 580 200 0 0 {name=l22 lab=WWL}
C {devices/lab_pin.sym} 620 230 2 0 {name=l23 lab=QB}
C {devices/lab_pin.sym} 620 200 2 0 {name=l24 lab=VSS}
T {MPG2: as MPG1, writes QB; wider would only load WWL (32 pass gates a row)} 660 190 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 1200 -100 0 0 {name=MRA L=0.15 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1220 -130 2 0 {name=l25 lab=RBL}
C {devices/lab_pin.sym} 1180 -100 0 0 {name=l26 lab=RWL}
C {devices/lab_pin.sym} 1220 -70 2 0 {name=l27 lab=RM}
C {devices/lab_pin.sym} 1220 -100 2 0 {name=l28 lab=VSS}
T {MRA: read access, minimum: about 100 uA read current in the stack at tt, RWL load 16 gates a row} 1260 -110 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 1200 100 0 0 {name=MRD L=0.15 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1220 70 2 0 {name=l29 lab=RM}
C {devices/lab_pin.sym} 1180 100 0 0 {name=l30 lab=QB}
C {devices/lab_pin.sym} 1220 130 2 0 {name=l31 lab=VSS}
C {devices/lab_pin.sym} 1220 100 2 0 {name=l32 lab=VSS}
T {MRD: read stack bottom, gate QB: stored 0 discharges RBL; the port never loads Q/QB beyond one gate} 1260 90 0 0 0.15 0.15 {}
