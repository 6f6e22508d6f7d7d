* Made-up standard cells for tests/test_yosys2spice.py: pins deliberately in an order that
* differs from the netlist's connection order, one .subckt line continued with '+'.
.subckt fake_inv VNB Y VPWR A VGND VPB
X0 Y A VGND VNB fake_nmos
X1 Y A VPWR VPB fake_pmos
.ends
.subckt fake_dff Q VPWR D VGND
+ CLK VNB VPB
X0 Q D CLK VGND VNB VPB VPWR fake_core
.ends
