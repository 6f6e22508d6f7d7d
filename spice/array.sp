* ----------------------------------------------------------------------------
* array.sp   16 x 16 bitcell8t array, generated
* ----------------------------------------------------------------------------
* Written by tools/gen_array.py; edit the script, not this file.
* Row r is word r, column c is bit c. Wire loads are estimates before layout:
*   wordline  (RWL, WWL)   16 x 3.68 um = 58.9 um   8.83f each
*   read bitline (RBL)     16 x 2.0 um = 32.0 um   4.80f each
*   write bitlines         32.0 um + 10 um to the driver    6.30f each
* Wire resistance (metal1, some 40 ohm end to end) is left out: under 1 ps with these loads.
.subckt array RWL0 RWL1 RWL2 RWL3 RWL4 RWL5 RWL6 RWL7 RWL8 RWL9 RWL10 RWL11 RWL12 RWL13 RWL14 RWL15
+ WWL0 WWL1 WWL2 WWL3 WWL4 WWL5 WWL6 WWL7 WWL8 WWL9 WWL10 WWL11 WWL12 WWL13 WWL14 WWL15 WBL0 WBL1
+ WBL2 WBL3 WBL4 WBL5 WBL6 WBL7 WBL8 WBL9 WBL10 WBL11 WBL12 WBL13 WBL14 WBL15 WBLB0 WBLB1 WBLB2
+ WBLB3 WBLB4 WBLB5 WBLB6 WBLB7 WBLB8 WBLB9 WBLB10 WBLB11 WBLB12 WBLB13 WBLB14 WBLB15 RBL0 RBL1 RBL2
+ RBL3 RBL4 RBL5 RBL6 RBL7 RBL8 RBL9 RBL10 RBL11 RBL12 RBL13 RBL14 RBL15 VDD VSS
* row 0
xr0c0 WWL0 RWL0 WBL0 WBLB0 RBL0 VDD VSS bitcell8t
xr0c1 WWL0 RWL0 WBL1 WBLB1 RBL1 VDD VSS bitcell8t
xr0c2 WWL0 RWL0 WBL2 WBLB2 RBL2 VDD VSS bitcell8t
xr0c3 WWL0 RWL0 WBL3 WBLB3 RBL3 VDD VSS bitcell8t
xr0c4 WWL0 RWL0 WBL4 WBLB4 RBL4 VDD VSS bitcell8t
xr0c5 WWL0 RWL0 WBL5 WBLB5 RBL5 VDD VSS bitcell8t
xr0c6 WWL0 RWL0 WBL6 WBLB6 RBL6 VDD VSS bitcell8t
xr0c7 WWL0 RWL0 WBL7 WBLB7 RBL7 VDD VSS bitcell8t
xr0c8 WWL0 RWL0 WBL8 WBLB8 RBL8 VDD VSS bitcell8t
xr0c9 WWL0 RWL0 WBL9 WBLB9 RBL9 VDD VSS bitcell8t
xr0c10 WWL0 RWL0 WBL10 WBLB10 RBL10 VDD VSS bitcell8t
xr0c11 WWL0 RWL0 WBL11 WBLB11 RBL11 VDD VSS bitcell8t
xr0c12 WWL0 RWL0 WBL12 WBLB12 RBL12 VDD VSS bitcell8t
xr0c13 WWL0 RWL0 WBL13 WBLB13 RBL13 VDD VSS bitcell8t
xr0c14 WWL0 RWL0 WBL14 WBLB14 RBL14 VDD VSS bitcell8t
xr0c15 WWL0 RWL0 WBL15 WBLB15 RBL15 VDD VSS bitcell8t
* row 1
xr1c0 WWL1 RWL1 WBL0 WBLB0 RBL0 VDD VSS bitcell8t
xr1c1 WWL1 RWL1 WBL1 WBLB1 RBL1 VDD VSS bitcell8t
xr1c2 WWL1 RWL1 WBL2 WBLB2 RBL2 VDD VSS bitcell8t
xr1c3 WWL1 RWL1 WBL3 WBLB3 RBL3 VDD VSS bitcell8t
xr1c4 WWL1 RWL1 WBL4 WBLB4 RBL4 VDD VSS bitcell8t
xr1c5 WWL1 RWL1 WBL5 WBLB5 RBL5 VDD VSS bitcell8t
xr1c6 WWL1 RWL1 WBL6 WBLB6 RBL6 VDD VSS bitcell8t
xr1c7 WWL1 RWL1 WBL7 WBLB7 RBL7 VDD VSS bitcell8t
xr1c8 WWL1 RWL1 WBL8 WBLB8 RBL8 VDD VSS bitcell8t
xr1c9 WWL1 RWL1 WBL9 WBLB9 RBL9 VDD VSS bitcell8t
xr1c10 WWL1 RWL1 WBL10 WBLB10 RBL10 VDD VSS bitcell8t
xr1c11 WWL1 RWL1 WBL11 WBLB11 RBL11 VDD VSS bitcell8t
xr1c12 WWL1 RWL1 WBL12 WBLB12 RBL12 VDD VSS bitcell8t
xr1c13 WWL1 RWL1 WBL13 WBLB13 RBL13 VDD VSS bitcell8t
xr1c14 WWL1 RWL1 WBL14 WBLB14 RBL14 VDD VSS bitcell8t
xr1c15 WWL1 RWL1 WBL15 WBLB15 RBL15 VDD VSS bitcell8t
* row 2
xr2c0 WWL2 RWL2 WBL0 WBLB0 RBL0 VDD VSS bitcell8t
xr2c1 WWL2 RWL2 WBL1 WBLB1 RBL1 VDD VSS bitcell8t
xr2c2 WWL2 RWL2 WBL2 WBLB2 RBL2 VDD VSS bitcell8t
xr2c3 WWL2 RWL2 WBL3 WBLB3 RBL3 VDD VSS bitcell8t
xr2c4 WWL2 RWL2 WBL4 WBLB4 RBL4 VDD VSS bitcell8t
xr2c5 WWL2 RWL2 WBL5 WBLB5 RBL5 VDD VSS bitcell8t
xr2c6 WWL2 RWL2 WBL6 WBLB6 RBL6 VDD VSS bitcell8t
xr2c7 WWL2 RWL2 WBL7 WBLB7 RBL7 VDD VSS bitcell8t
xr2c8 WWL2 RWL2 WBL8 WBLB8 RBL8 VDD VSS bitcell8t
xr2c9 WWL2 RWL2 WBL9 WBLB9 RBL9 VDD VSS bitcell8t
xr2c10 WWL2 RWL2 WBL10 WBLB10 RBL10 VDD VSS bitcell8t
xr2c11 WWL2 RWL2 WBL11 WBLB11 RBL11 VDD VSS bitcell8t
xr2c12 WWL2 RWL2 WBL12 WBLB12 RBL12 VDD VSS bitcell8t
xr2c13 WWL2 RWL2 WBL13 WBLB13 RBL13 VDD VSS bitcell8t
xr2c14 WWL2 RWL2 WBL14 WBLB14 RBL14 VDD VSS bitcell8t
xr2c15 WWL2 RWL2 WBL15 WBLB15 RBL15 VDD VSS bitcell8t
* row 3
xr3c0 WWL3 RWL3 WBL0 WBLB0 RBL0 VDD VSS bitcell8t
xr3c1 WWL3 RWL3 WBL1 WBLB1 RBL1 VDD VSS bitcell8t
xr3c2 WWL3 RWL3 WBL2 WBLB2 RBL2 VDD VSS bitcell8t
xr3c3 WWL3 RWL3 WBL3 WBLB3 RBL3 VDD VSS bitcell8t
xr3c4 WWL3 RWL3 WBL4 WBLB4 RBL4 VDD VSS bitcell8t
xr3c5 WWL3 RWL3 WBL5 WBLB5 RBL5 VDD VSS bitcell8t
xr3c6 WWL3 RWL3 WBL6 WBLB6 RBL6 VDD VSS bitcell8t
xr3c7 WWL3 RWL3 WBL7 WBLB7 RBL7 VDD VSS bitcell8t
xr3c8 WWL3 RWL3 WBL8 WBLB8 RBL8 VDD VSS bitcell8t
xr3c9 WWL3 RWL3 WBL9 WBLB9 RBL9 VDD VSS bitcell8t
xr3c10 WWL3 RWL3 WBL10 WBLB10 RBL10 VDD VSS bitcell8t
xr3c11 WWL3 RWL3 WBL11 WBLB11 RBL11 VDD VSS bitcell8t
xr3c12 WWL3 RWL3 WBL12 WBLB12 RBL12 VDD VSS bitcell8t
xr3c13 WWL3 RWL3 WBL13 WBLB13 RBL13 VDD VSS bitcell8t
xr3c14 WWL3 RWL3 WBL14 WBLB14 RBL14 VDD VSS bitcell8t
xr3c15 WWL3 RWL3 WBL15 WBLB15 RBL15 VDD VSS bitcell8t
* row 4
xr4c0 WWL4 RWL4 WBL0 WBLB0 RBL0 VDD VSS bitcell8t
xr4c1 WWL4 RWL4 WBL1 WBLB1 RBL1 VDD VSS bitcell8t
xr4c2 WWL4 RWL4 WBL2 WBLB2 RBL2 VDD VSS bitcell8t
xr4c3 WWL4 RWL4 WBL3 WBLB3 RBL3 VDD VSS bitcell8t
xr4c4 WWL4 RWL4 WBL4 WBLB4 RBL4 VDD VSS bitcell8t
xr4c5 WWL4 RWL4 WBL5 WBLB5 RBL5 VDD VSS bitcell8t
xr4c6 WWL4 RWL4 WBL6 WBLB6 RBL6 VDD VSS bitcell8t
xr4c7 WWL4 RWL4 WBL7 WBLB7 RBL7 VDD VSS bitcell8t
xr4c8 WWL4 RWL4 WBL8 WBLB8 RBL8 VDD VSS bitcell8t
xr4c9 WWL4 RWL4 WBL9 WBLB9 RBL9 VDD VSS bitcell8t
xr4c10 WWL4 RWL4 WBL10 WBLB10 RBL10 VDD VSS bitcell8t
xr4c11 WWL4 RWL4 WBL11 WBLB11 RBL11 VDD VSS bitcell8t
xr4c12 WWL4 RWL4 WBL12 WBLB12 RBL12 VDD VSS bitcell8t
xr4c13 WWL4 RWL4 WBL13 WBLB13 RBL13 VDD VSS bitcell8t
xr4c14 WWL4 RWL4 WBL14 WBLB14 RBL14 VDD VSS bitcell8t
xr4c15 WWL4 RWL4 WBL15 WBLB15 RBL15 VDD VSS bitcell8t
* row 5
xr5c0 WWL5 RWL5 WBL0 WBLB0 RBL0 VDD VSS bitcell8t
xr5c1 WWL5 RWL5 WBL1 WBLB1 RBL1 VDD VSS bitcell8t
xr5c2 WWL5 RWL5 WBL2 WBLB2 RBL2 VDD VSS bitcell8t
xr5c3 WWL5 RWL5 WBL3 WBLB3 RBL3 VDD VSS bitcell8t
xr5c4 WWL5 RWL5 WBL4 WBLB4 RBL4 VDD VSS bitcell8t
xr5c5 WWL5 RWL5 WBL5 WBLB5 RBL5 VDD VSS bitcell8t
xr5c6 WWL5 RWL5 WBL6 WBLB6 RBL6 VDD VSS bitcell8t
xr5c7 WWL5 RWL5 WBL7 WBLB7 RBL7 VDD VSS bitcell8t
xr5c8 WWL5 RWL5 WBL8 WBLB8 RBL8 VDD VSS bitcell8t
xr5c9 WWL5 RWL5 WBL9 WBLB9 RBL9 VDD VSS bitcell8t
xr5c10 WWL5 RWL5 WBL10 WBLB10 RBL10 VDD VSS bitcell8t
xr5c11 WWL5 RWL5 WBL11 WBLB11 RBL11 VDD VSS bitcell8t
xr5c12 WWL5 RWL5 WBL12 WBLB12 RBL12 VDD VSS bitcell8t
xr5c13 WWL5 RWL5 WBL13 WBLB13 RBL13 VDD VSS bitcell8t
xr5c14 WWL5 RWL5 WBL14 WBLB14 RBL14 VDD VSS bitcell8t
xr5c15 WWL5 RWL5 WBL15 WBLB15 RBL15 VDD VSS bitcell8t
* row 6
xr6c0 WWL6 RWL6 WBL0 WBLB0 RBL0 VDD VSS bitcell8t
xr6c1 WWL6 RWL6 WBL1 WBLB1 RBL1 VDD VSS bitcell8t
xr6c2 WWL6 RWL6 WBL2 WBLB2 RBL2 VDD VSS bitcell8t
xr6c3 WWL6 RWL6 WBL3 WBLB3 RBL3 VDD VSS bitcell8t
xr6c4 WWL6 RWL6 WBL4 WBLB4 RBL4 VDD VSS bitcell8t
xr6c5 WWL6 RWL6 WBL5 WBLB5 RBL5 VDD VSS bitcell8t
xr6c6 WWL6 RWL6 WBL6 WBLB6 RBL6 VDD VSS bitcell8t
xr6c7 WWL6 RWL6 WBL7 WBLB7 RBL7 VDD VSS bitcell8t
xr6c8 WWL6 RWL6 WBL8 WBLB8 RBL8 VDD VSS bitcell8t
xr6c9 WWL6 RWL6 WBL9 WBLB9 RBL9 VDD VSS bitcell8t
xr6c10 WWL6 RWL6 WBL10 WBLB10 RBL10 VDD VSS bitcell8t
xr6c11 WWL6 RWL6 WBL11 WBLB11 RBL11 VDD VSS bitcell8t
xr6c12 WWL6 RWL6 WBL12 WBLB12 RBL12 VDD VSS bitcell8t
xr6c13 WWL6 RWL6 WBL13 WBLB13 RBL13 VDD VSS bitcell8t
xr6c14 WWL6 RWL6 WBL14 WBLB14 RBL14 VDD VSS bitcell8t
xr6c15 WWL6 RWL6 WBL15 WBLB15 RBL15 VDD VSS bitcell8t
* row 7
xr7c0 WWL7 RWL7 WBL0 WBLB0 RBL0 VDD VSS bitcell8t
xr7c1 WWL7 RWL7 WBL1 WBLB1 RBL1 VDD VSS bitcell8t
xr7c2 WWL7 RWL7 WBL2 WBLB2 RBL2 VDD VSS bitcell8t
xr7c3 WWL7 RWL7 WBL3 WBLB3 RBL3 VDD VSS bitcell8t
xr7c4 WWL7 RWL7 WBL4 WBLB4 RBL4 VDD VSS bitcell8t
xr7c5 WWL7 RWL7 WBL5 WBLB5 RBL5 VDD VSS bitcell8t
xr7c6 WWL7 RWL7 WBL6 WBLB6 RBL6 VDD VSS bitcell8t
xr7c7 WWL7 RWL7 WBL7 WBLB7 RBL7 VDD VSS bitcell8t
xr7c8 WWL7 RWL7 WBL8 WBLB8 RBL8 VDD VSS bitcell8t
xr7c9 WWL7 RWL7 WBL9 WBLB9 RBL9 VDD VSS bitcell8t
xr7c10 WWL7 RWL7 WBL10 WBLB10 RBL10 VDD VSS bitcell8t
xr7c11 WWL7 RWL7 WBL11 WBLB11 RBL11 VDD VSS bitcell8t
xr7c12 WWL7 RWL7 WBL12 WBLB12 RBL12 VDD VSS bitcell8t
xr7c13 WWL7 RWL7 WBL13 WBLB13 RBL13 VDD VSS bitcell8t
xr7c14 WWL7 RWL7 WBL14 WBLB14 RBL14 VDD VSS bitcell8t
xr7c15 WWL7 RWL7 WBL15 WBLB15 RBL15 VDD VSS bitcell8t
* row 8
xr8c0 WWL8 RWL8 WBL0 WBLB0 RBL0 VDD VSS bitcell8t
xr8c1 WWL8 RWL8 WBL1 WBLB1 RBL1 VDD VSS bitcell8t
xr8c2 WWL8 RWL8 WBL2 WBLB2 RBL2 VDD VSS bitcell8t
xr8c3 WWL8 RWL8 WBL3 WBLB3 RBL3 VDD VSS bitcell8t
xr8c4 WWL8 RWL8 WBL4 WBLB4 RBL4 VDD VSS bitcell8t
xr8c5 WWL8 RWL8 WBL5 WBLB5 RBL5 VDD VSS bitcell8t
xr8c6 WWL8 RWL8 WBL6 WBLB6 RBL6 VDD VSS bitcell8t
xr8c7 WWL8 RWL8 WBL7 WBLB7 RBL7 VDD VSS bitcell8t
xr8c8 WWL8 RWL8 WBL8 WBLB8 RBL8 VDD VSS bitcell8t
xr8c9 WWL8 RWL8 WBL9 WBLB9 RBL9 VDD VSS bitcell8t
xr8c10 WWL8 RWL8 WBL10 WBLB10 RBL10 VDD VSS bitcell8t
xr8c11 WWL8 RWL8 WBL11 WBLB11 RBL11 VDD VSS bitcell8t
xr8c12 WWL8 RWL8 WBL12 WBLB12 RBL12 VDD VSS bitcell8t
xr8c13 WWL8 RWL8 WBL13 WBLB13 RBL13 VDD VSS bitcell8t
xr8c14 WWL8 RWL8 WBL14 WBLB14 RBL14 VDD VSS bitcell8t
xr8c15 WWL8 RWL8 WBL15 WBLB15 RBL15 VDD VSS bitcell8t
* row 9
xr9c0 WWL9 RWL9 WBL0 WBLB0 RBL0 VDD VSS bitcell8t
xr9c1 WWL9 RWL9 WBL1 WBLB1 RBL1 VDD VSS bitcell8t
xr9c2 WWL9 RWL9 WBL2 WBLB2 RBL2 VDD VSS bitcell8t
xr9c3 WWL9 RWL9 WBL3 WBLB3 RBL3 VDD VSS bitcell8t
xr9c4 WWL9 RWL9 WBL4 WBLB4 RBL4 VDD VSS bitcell8t
xr9c5 WWL9 RWL9 WBL5 WBLB5 RBL5 VDD VSS bitcell8t
xr9c6 WWL9 RWL9 WBL6 WBLB6 RBL6 VDD VSS bitcell8t
xr9c7 WWL9 RWL9 WBL7 WBLB7 RBL7 VDD VSS bitcell8t
xr9c8 WWL9 RWL9 WBL8 WBLB8 RBL8 VDD VSS bitcell8t
xr9c9 WWL9 RWL9 WBL9 WBLB9 RBL9 VDD VSS bitcell8t
xr9c10 WWL9 RWL9 WBL10 WBLB10 RBL10 VDD VSS bitcell8t
xr9c11 WWL9 RWL9 WBL11 WBLB11 RBL11 VDD VSS bitcell8t
xr9c12 WWL9 RWL9 WBL12 WBLB12 RBL12 VDD VSS bitcell8t
xr9c13 WWL9 RWL9 WBL13 WBLB13 RBL13 VDD VSS bitcell8t
xr9c14 WWL9 RWL9 WBL14 WBLB14 RBL14 VDD VSS bitcell8t
xr9c15 WWL9 RWL9 WBL15 WBLB15 RBL15 VDD VSS bitcell8t
* row 10
xr10c0 WWL10 RWL10 WBL0 WBLB0 RBL0 VDD VSS bitcell8t
xr10c1 WWL10 RWL10 WBL1 WBLB1 RBL1 VDD VSS bitcell8t
xr10c2 WWL10 RWL10 WBL2 WBLB2 RBL2 VDD VSS bitcell8t
xr10c3 WWL10 RWL10 WBL3 WBLB3 RBL3 VDD VSS bitcell8t
xr10c4 WWL10 RWL10 WBL4 WBLB4 RBL4 VDD VSS bitcell8t
xr10c5 WWL10 RWL10 WBL5 WBLB5 RBL5 VDD VSS bitcell8t
xr10c6 WWL10 RWL10 WBL6 WBLB6 RBL6 VDD VSS bitcell8t
xr10c7 WWL10 RWL10 WBL7 WBLB7 RBL7 VDD VSS bitcell8t
xr10c8 WWL10 RWL10 WBL8 WBLB8 RBL8 VDD VSS bitcell8t
xr10c9 WWL10 RWL10 WBL9 WBLB9 RBL9 VDD VSS bitcell8t
xr10c10 WWL10 RWL10 WBL10 WBLB10 RBL10 VDD VSS bitcell8t
xr10c11 WWL10 RWL10 WBL11 WBLB11 RBL11 VDD VSS bitcell8t
xr10c12 WWL10 RWL10 WBL12 WBLB12 RBL12 VDD VSS bitcell8t
xr10c13 WWL10 RWL10 WBL13 WBLB13 RBL13 VDD VSS bitcell8t
xr10c14 WWL10 RWL10 WBL14 WBLB14 RBL14 VDD VSS bitcell8t
xr10c15 WWL10 RWL10 WBL15 WBLB15 RBL15 VDD VSS bitcell8t
* row 11
xr11c0 WWL11 RWL11 WBL0 WBLB0 RBL0 VDD VSS bitcell8t
xr11c1 WWL11 RWL11 WBL1 WBLB1 RBL1 VDD VSS bitcell8t
xr11c2 WWL11 RWL11 WBL2 WBLB2 RBL2 VDD VSS bitcell8t
xr11c3 WWL11 RWL11 WBL3 WBLB3 RBL3 VDD VSS bitcell8t
xr11c4 WWL11 RWL11 WBL4 WBLB4 RBL4 VDD VSS bitcell8t
xr11c5 WWL11 RWL11 WBL5 WBLB5 RBL5 VDD VSS bitcell8t
xr11c6 WWL11 RWL11 WBL6 WBLB6 RBL6 VDD VSS bitcell8t
xr11c7 WWL11 RWL11 WBL7 WBLB7 RBL7 VDD VSS bitcell8t
xr11c8 WWL11 RWL11 WBL8 WBLB8 RBL8 VDD VSS bitcell8t
xr11c9 WWL11 RWL11 WBL9 WBLB9 RBL9 VDD VSS bitcell8t
xr11c10 WWL11 RWL11 WBL10 WBLB10 RBL10 VDD VSS bitcell8t
xr11c11 WWL11 RWL11 WBL11 WBLB11 RBL11 VDD VSS bitcell8t
xr11c12 WWL11 RWL11 WBL12 WBLB12 RBL12 VDD VSS bitcell8t
xr11c13 WWL11 RWL11 WBL13 WBLB13 RBL13 VDD VSS bitcell8t
xr11c14 WWL11 RWL11 WBL14 WBLB14 RBL14 VDD VSS bitcell8t
xr11c15 WWL11 RWL11 WBL15 WBLB15 RBL15 VDD VSS bitcell8t
* row 12
xr12c0 WWL12 RWL12 WBL0 WBLB0 RBL0 VDD VSS bitcell8t
xr12c1 WWL12 RWL12 WBL1 WBLB1 RBL1 VDD VSS bitcell8t
xr12c2 WWL12 RWL12 WBL2 WBLB2 RBL2 VDD VSS bitcell8t
xr12c3 WWL12 RWL12 WBL3 WBLB3 RBL3 VDD VSS bitcell8t
xr12c4 WWL12 RWL12 WBL4 WBLB4 RBL4 VDD VSS bitcell8t
xr12c5 WWL12 RWL12 WBL5 WBLB5 RBL5 VDD VSS bitcell8t
xr12c6 WWL12 RWL12 WBL6 WBLB6 RBL6 VDD VSS bitcell8t
xr12c7 WWL12 RWL12 WBL7 WBLB7 RBL7 VDD VSS bitcell8t
xr12c8 WWL12 RWL12 WBL8 WBLB8 RBL8 VDD VSS bitcell8t
xr12c9 WWL12 RWL12 WBL9 WBLB9 RBL9 VDD VSS bitcell8t
xr12c10 WWL12 RWL12 WBL10 WBLB10 RBL10 VDD VSS bitcell8t
xr12c11 WWL12 RWL12 WBL11 WBLB11 RBL11 VDD VSS bitcell8t
xr12c12 WWL12 RWL12 WBL12 WBLB12 RBL12 VDD VSS bitcell8t
xr12c13 WWL12 RWL12 WBL13 WBLB13 RBL13 VDD VSS bitcell8t
xr12c14 WWL12 RWL12 WBL14 WBLB14 RBL14 VDD VSS bitcell8t
xr12c15 WWL12 RWL12 WBL15 WBLB15 RBL15 VDD VSS bitcell8t
* row 13
xr13c0 WWL13 RWL13 WBL0 WBLB0 RBL0 VDD VSS bitcell8t
xr13c1 WWL13 RWL13 WBL1 WBLB1 RBL1 VDD VSS bitcell8t
xr13c2 WWL13 RWL13 WBL2 WBLB2 RBL2 VDD VSS bitcell8t
xr13c3 WWL13 RWL13 WBL3 WBLB3 RBL3 VDD VSS bitcell8t
xr13c4 WWL13 RWL13 WBL4 WBLB4 RBL4 VDD VSS bitcell8t
xr13c5 WWL13 RWL13 WBL5 WBLB5 RBL5 VDD VSS bitcell8t
xr13c6 WWL13 RWL13 WBL6 WBLB6 RBL6 VDD VSS bitcell8t
xr13c7 WWL13 RWL13 WBL7 WBLB7 RBL7 VDD VSS bitcell8t
xr13c8 WWL13 RWL13 WBL8 WBLB8 RBL8 VDD VSS bitcell8t
xr13c9 WWL13 RWL13 WBL9 WBLB9 RBL9 VDD VSS bitcell8t
xr13c10 WWL13 RWL13 WBL10 WBLB10 RBL10 VDD VSS bitcell8t
xr13c11 WWL13 RWL13 WBL11 WBLB11 RBL11 VDD VSS bitcell8t
xr13c12 WWL13 RWL13 WBL12 WBLB12 RBL12 VDD VSS bitcell8t
xr13c13 WWL13 RWL13 WBL13 WBLB13 RBL13 VDD VSS bitcell8t
xr13c14 WWL13 RWL13 WBL14 WBLB14 RBL14 VDD VSS bitcell8t
xr13c15 WWL13 RWL13 WBL15 WBLB15 RBL15 VDD VSS bitcell8t
* row 14
xr14c0 WWL14 RWL14 WBL0 WBLB0 RBL0 VDD VSS bitcell8t
xr14c1 WWL14 RWL14 WBL1 WBLB1 RBL1 VDD VSS bitcell8t
xr14c2 WWL14 RWL14 WBL2 WBLB2 RBL2 VDD VSS bitcell8t
xr14c3 WWL14 RWL14 WBL3 WBLB3 RBL3 VDD VSS bitcell8t
xr14c4 WWL14 RWL14 WBL4 WBLB4 RBL4 VDD VSS bitcell8t
xr14c5 WWL14 RWL14 WBL5 WBLB5 RBL5 VDD VSS bitcell8t
xr14c6 WWL14 RWL14 WBL6 WBLB6 RBL6 VDD VSS bitcell8t
xr14c7 WWL14 RWL14 WBL7 WBLB7 RBL7 VDD VSS bitcell8t
xr14c8 WWL14 RWL14 WBL8 WBLB8 RBL8 VDD VSS bitcell8t
xr14c9 WWL14 RWL14 WBL9 WBLB9 RBL9 VDD VSS bitcell8t
xr14c10 WWL14 RWL14 WBL10 WBLB10 RBL10 VDD VSS bitcell8t
xr14c11 WWL14 RWL14 WBL11 WBLB11 RBL11 VDD VSS bitcell8t
xr14c12 WWL14 RWL14 WBL12 WBLB12 RBL12 VDD VSS bitcell8t
xr14c13 WWL14 RWL14 WBL13 WBLB13 RBL13 VDD VSS bitcell8t
xr14c14 WWL14 RWL14 WBL14 WBLB14 RBL14 VDD VSS bitcell8t
xr14c15 WWL14 RWL14 WBL15 WBLB15 RBL15 VDD VSS bitcell8t
* row 15
xr15c0 WWL15 RWL15 WBL0 WBLB0 RBL0 VDD VSS bitcell8t
xr15c1 WWL15 RWL15 WBL1 WBLB1 RBL1 VDD VSS bitcell8t
xr15c2 WWL15 RWL15 WBL2 WBLB2 RBL2 VDD VSS bitcell8t
xr15c3 WWL15 RWL15 WBL3 WBLB3 RBL3 VDD VSS bitcell8t
xr15c4 WWL15 RWL15 WBL4 WBLB4 RBL4 VDD VSS bitcell8t
xr15c5 WWL15 RWL15 WBL5 WBLB5 RBL5 VDD VSS bitcell8t
xr15c6 WWL15 RWL15 WBL6 WBLB6 RBL6 VDD VSS bitcell8t
xr15c7 WWL15 RWL15 WBL7 WBLB7 RBL7 VDD VSS bitcell8t
xr15c8 WWL15 RWL15 WBL8 WBLB8 RBL8 VDD VSS bitcell8t
xr15c9 WWL15 RWL15 WBL9 WBLB9 RBL9 VDD VSS bitcell8t
xr15c10 WWL15 RWL15 WBL10 WBLB10 RBL10 VDD VSS bitcell8t
xr15c11 WWL15 RWL15 WBL11 WBLB11 RBL11 VDD VSS bitcell8t
xr15c12 WWL15 RWL15 WBL12 WBLB12 RBL12 VDD VSS bitcell8t
xr15c13 WWL15 RWL15 WBL13 WBLB13 RBL13 VDD VSS bitcell8t
xr15c14 WWL15 RWL15 WBL14 WBLB14 RBL14 VDD VSS bitcell8t
xr15c15 WWL15 RWL15 WBL15 WBLB15 RBL15 VDD VSS bitcell8t
* wordline wire loads
Cw_rwl0 RWL0 VSS 8.83f
Cw_wwl0 WWL0 VSS 8.83f
Cw_rwl1 RWL1 VSS 8.83f
Cw_wwl1 WWL1 VSS 8.83f
Cw_rwl2 RWL2 VSS 8.83f
Cw_wwl2 WWL2 VSS 8.83f
Cw_rwl3 RWL3 VSS 8.83f
Cw_wwl3 WWL3 VSS 8.83f
Cw_rwl4 RWL4 VSS 8.83f
Cw_wwl4 WWL4 VSS 8.83f
Cw_rwl5 RWL5 VSS 8.83f
Cw_wwl5 WWL5 VSS 8.83f
Cw_rwl6 RWL6 VSS 8.83f
Cw_wwl6 WWL6 VSS 8.83f
Cw_rwl7 RWL7 VSS 8.83f
Cw_wwl7 WWL7 VSS 8.83f
Cw_rwl8 RWL8 VSS 8.83f
Cw_wwl8 WWL8 VSS 8.83f
Cw_rwl9 RWL9 VSS 8.83f
Cw_wwl9 WWL9 VSS 8.83f
Cw_rwl10 RWL10 VSS 8.83f
Cw_wwl10 WWL10 VSS 8.83f
Cw_rwl11 RWL11 VSS 8.83f
Cw_wwl11 WWL11 VSS 8.83f
Cw_rwl12 RWL12 VSS 8.83f
Cw_wwl12 WWL12 VSS 8.83f
Cw_rwl13 RWL13 VSS 8.83f
Cw_wwl13 WWL13 VSS 8.83f
Cw_rwl14 RWL14 VSS 8.83f
Cw_wwl14 WWL14 VSS 8.83f
Cw_rwl15 RWL15 VSS 8.83f
Cw_wwl15 WWL15 VSS 8.83f
* bitline wire loads
Cw_rbl0 RBL0 VSS 4.80f
Cw_wbl0 WBL0 VSS 6.30f
Cw_wblb0 WBLB0 VSS 6.30f
Cw_rbl1 RBL1 VSS 4.80f
Cw_wbl1 WBL1 VSS 6.30f
Cw_wblb1 WBLB1 VSS 6.30f
Cw_rbl2 RBL2 VSS 4.80f
Cw_wbl2 WBL2 VSS 6.30f
Cw_wblb2 WBLB2 VSS 6.30f
Cw_rbl3 RBL3 VSS 4.80f
Cw_wbl3 WBL3 VSS 6.30f
Cw_wblb3 WBLB3 VSS 6.30f
Cw_rbl4 RBL4 VSS 4.80f
Cw_wbl4 WBL4 VSS 6.30f
Cw_wblb4 WBLB4 VSS 6.30f
Cw_rbl5 RBL5 VSS 4.80f
Cw_wbl5 WBL5 VSS 6.30f
Cw_wblb5 WBLB5 VSS 6.30f
Cw_rbl6 RBL6 VSS 4.80f
Cw_wbl6 WBL6 VSS 6.30f
Cw_wblb6 WBLB6 VSS 6.30f
Cw_rbl7 RBL7 VSS 4.80f
Cw_wbl7 WBL7 VSS 6.30f
Cw_wblb7 WBLB7 VSS 6.30f
Cw_rbl8 RBL8 VSS 4.80f
Cw_wbl8 WBL8 VSS 6.30f
Cw_wblb8 WBLB8 VSS 6.30f
Cw_rbl9 RBL9 VSS 4.80f
Cw_wbl9 WBL9 VSS 6.30f
Cw_wblb9 WBLB9 VSS 6.30f
Cw_rbl10 RBL10 VSS 4.80f
Cw_wbl10 WBL10 VSS 6.30f
Cw_wblb10 WBLB10 VSS 6.30f
Cw_rbl11 RBL11 VSS 4.80f
Cw_wbl11 WBL11 VSS 6.30f
Cw_wblb11 WBLB11 VSS 6.30f
Cw_rbl12 RBL12 VSS 4.80f
Cw_wbl12 WBL12 VSS 6.30f
Cw_wblb12 WBLB12 VSS 6.30f
Cw_rbl13 RBL13 VSS 4.80f
Cw_wbl13 WBL13 VSS 6.30f
Cw_wblb13 WBLB13 VSS 6.30f
Cw_rbl14 RBL14 VSS 4.80f
Cw_wbl14 WBL14 VSS 6.30f
Cw_wblb14 WBLB14 VSS 6.30f
Cw_rbl15 RBL15 VSS 4.80f
Cw_wbl15 WBL15 VSS 6.30f
Cw_wblb15 WBLB15 VSS 6.30f
.ends array
