v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {devices/ipin.sym} -600 -400 0 0 {name=p1 lab=HDR_B}
C {devices/iopin.sym} -600 -360 0 0 {name=p2 lab=VDD}
C {devices/iopin.sym} -600 -320 0 0 {name=p3 lab=VDDP}
C {devices/iopin.sym} -600 -280 0 0 {name=p4 lab=VSS}
T {header.sch   Soft-started VDD to VDDP power switch} -600 -700 0 0 0.25 0.25 {}
T {Soft start: the four main gates (HG, about 2.1 pF) are fed from HDR_B through RG, so they fall with a time constant near 32 ns at tt,} -600 -660 0 0 0.25 0.25 {}
T {and MT, a small switch on HDR_B itself, starts the charge: VDDP rises 10-90 % in about 10 ns at tt, peak 2.0 mA (30 mA with the gates driven hard).} -600 -620 0 0 0.25 0.25 {}
T {Decap across the switch (VDD to VDDP), not to VSS: VDD is the stiff rail, so a burst on VDDP is} -600 -580 0 0 0.25 0.25 {}
T {drawn through the capacitor from VDD, and a step on VDD reaches VDDP at once (VDDP tracks VDD ripple).} -600 -540 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8.sym} -200 -200 0 0 {name=MH1 L=0.18 W=300 nf=60 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} -180 -230 2 0 {name=l1 lab=VDD}
C {devices/lab_pin.sym} -220 -200 0 0 {name=l2 lab=HG}
C {devices/lab_pin.sym} -180 -170 2 0 {name=l3 lab=VDDP}
C {devices/lab_pin.sym} -180 -200 2 0 {name=l4 lab=VDD}
T {MH1..MH4: 4 x W300 (60 fingers of 5 um) L0.18 = 1200 um: on-resistance 3.6 ohm at tt, 4.4 at ss_cold;} -140 -260 0 0 0.15 0.15 {}
T {L0.18, not 0.15: the kit's 0.15 bin leaks 300x more at ff_hot (47 vs 0.16 nA/um), 1200 um off leaks 0.2 uA} -140 -240 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 300 -200 0 0 {name=MH2 L=0.18 W=300 nf=60 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 320 -230 2 0 {name=l5 lab=VDD}
C {devices/lab_pin.sym} 280 -200 0 0 {name=l6 lab=HG}
C {devices/lab_pin.sym} 320 -170 2 0 {name=l7 lab=VDDP}
C {devices/lab_pin.sym} 320 -200 2 0 {name=l8 lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 800 -200 0 0 {name=MH3 L=0.18 W=300 nf=60 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 820 -230 2 0 {name=l9 lab=VDD}
C {devices/lab_pin.sym} 780 -200 0 0 {name=l10 lab=HG}
C {devices/lab_pin.sym} 820 -170 2 0 {name=l11 lab=VDDP}
C {devices/lab_pin.sym} 820 -200 2 0 {name=l12 lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 1300 -200 0 0 {name=MH4 L=0.18 W=300 nf=60 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1320 -230 2 0 {name=l13 lab=VDD}
C {devices/lab_pin.sym} 1280 -200 0 0 {name=l14 lab=HG}
C {devices/lab_pin.sym} 1320 -170 2 0 {name=l15 lab=VDDP}
C {devices/lab_pin.sym} 1320 -200 2 0 {name=l16 lab=VDD}
C {sky130_fd_pr/cap_mim_m3_1.sym} -200 200 0 0 {name=CD1 model=cap_mim_m3_1 W=30 L=30 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} -200 170 2 0 {name=l17 lab=VDD}
C {devices/lab_pin.sym} -200 230 2 0 {name=l18 lab=VDDP}
T {CD1..CD3: MIM 30 x 30 um each, 5.5 pF in all at tt, on metal3/4 over the periphery: with the header's 3.6 ohm} -140 160 0 0 0.15 0.15 {}
T {it filters edges below about 20 ps; a 5 mA, 0.6 ns burst droops VDDP 17 mV at tt, 20 mV at ss_cold, mostly I x R} -140 180 0 0 0.15 0.15 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 300 200 0 0 {name=CD2 model=cap_mim_m3_1 W=30 L=30 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 300 170 2 0 {name=l19 lab=VDD}
C {devices/lab_pin.sym} 300 230 2 0 {name=l20 lab=VDDP}
C {sky130_fd_pr/cap_mim_m3_1.sym} 800 200 0 0 {name=CD3 model=cap_mim_m3_1 W=30 L=30 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 800 170 2 0 {name=l21 lab=VDD}
C {devices/lab_pin.sym} 800 230 2 0 {name=l22 lab=VDDP}
C {sky130_fd_pr/nfet_01v8.sym} 1300 200 0 0 {name=MDIS L=1 W=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1320 170 2 0 {name=l23 lab=VDDP}
C {devices/lab_pin.sym} 1280 200 0 0 {name=l24 lab=HDR_B}
C {devices/lab_pin.sym} 1320 230 2 0 {name=l25 lab=VSS}
C {devices/lab_pin.sym} 1320 200 2 0 {name=l26 lab=VSS}
T {MDIS: VDDP discharge while the header is off (HDR_B high): W 1 L 1, estimated (hand calculation) some 0.2 mA, 5.5 pF to 0 V in about 40 ns; power-down} 1360 180 0 0 0.15 0.15 {}
T {always settles at one defined state (VDDP 0 V, the header holding the whole VDD, as the standby figure assumes) and every wake starts from a collapsed VDDP} 1360 200 0 0 0.15 0.15 {}
T {(R8): standby shows VDDP at 0.49 mV at ff_hot. Estimated, not simulated apart: on together with the header only while HDR_B switches} 1360 220 0 0 0.15 0.15 {}
C {sky130_fd_pr/res_high_po_0p35.sym} -400 0 0 0 {name=RG L=20 model=res_high_po_0p35 spiceprefix=X mult=1}
C {devices/lab_pin.sym} -400 -30 2 0 {name=l27 lab=HDR_B}
C {devices/lab_pin.sym} -400 30 2 0 {name=l28 lab=HG}
C {devices/lab_pin.sym} -420 0 0 0 {name=l29 lab=VSS}
T {RG: high-resistance poly 0.35 x 20 um, about 15 kohm with the 2.1 pF of the main gates: tau 32 ns at tt. VDDP reaches 99 % 20.0 ns after HDR_B falls at tt} -360 -20 0 0 0.15 0.15 {}
T {and 29.9 ns at ss_cold, before ISO falls one cycle (40 ns) later; the gates are within 0.19 V of 0 by READY (80 ns after HDR_B falls). Entry:} -360 0 0 0 0.15 0.15 {}
T {the main gates rise with the same tau, so the switch turns off over some 50 ns (estimate) while MDIS is already on; VDDP is at 77 mV 300 ns after HDR_B rises.} -360 20 0 0 0.15 0.15 {}
T {Figures from the header_ramp bench (benches/header_ramp.sp, signoff sim at tt and ss_cold; schematic, 8 pF of periphery) unless named an estimate} -360 40 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 1800 -200 0 0 {name=MT L=0.18 W=2 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1820 -230 2 0 {name=l30 lab=VDD}
C {devices/lab_pin.sym} 1780 -200 0 0 {name=l31 lab=HDR_B}
C {devices/lab_pin.sym} 1820 -170 2 0 {name=l32 lab=VDDP}
C {devices/lab_pin.sym} 1820 -200 2 0 {name=l33 lab=VDD}
T {MT: W2 L0.18 on HDR_B directly, about 1 mA into a collapsed VDDP: it starts the ramp before the main gates cross threshold} 1860 -210 0 0 0.15 0.15 {}
