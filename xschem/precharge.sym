v {xschem version=3.4.5 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=xpc"
}
V {}
S {}
E {}
L 4 -130 -70 130 -70 {}
L 4 -130 70 130 70 {}
L 4 -130 -70 -130 70 {}
L 4 130 -70 130 70 {}
L 4 -150 -50 -130 -50 {}
L 4 -150 -30 -130 -30 {}
L 4 -150 -10 -130 -10 {}
L 4 -150 10 -130 10 {}
L 7 -150 30 -130 30 {}
L 7 -150 50 -130 50 {}
B 5 -152.5 -52.5 -147.5 -47.5 {name=PRE_B dir=in}
B 5 -152.5 -32.5 -147.5 -27.5 {name=VREF dir=inout}
B 5 -152.5 -12.5 -147.5 -7.5 {name=RBL dir=inout}
B 5 -152.5 7.5 -147.5 12.5 {name=RREF dir=inout}
B 5 -152.5 27.5 -147.5 32.5 {name=VDD dir=inout}
B 5 -152.5 47.5 -147.5 52.5 {name=VSS dir=inout}
T {@symname} -40 -10 0 0 0.3 0.3 {}
T {@name} 135 -82 0 0 0.2 0.2 {}
T {PRE_B} -125 -54 0 0 0.2 0.2 {}
T {VREF} -125 -34 0 0 0.2 0.2 {}
T {RBL} -125 -14 0 0 0.2 0.2 {}
T {RREF} -125 6 0 0 0.2 0.2 {}
T {VDD} -125 26 0 0 0.2 0.2 {}
T {VSS} -125 46 0 0 0.2 0.2 {}
