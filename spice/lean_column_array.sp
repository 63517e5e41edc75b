* BIT CELL
.subckt lean_column_array_cell BL BLB WL VDD VSS
Xaccess_bl BL WL q VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum width, sets the read current
Xdown_q q qb VSS VSS sky130_fd_pr__nfet_01v8 w=0.64 l=0.15 ad=0.1856 as=0.1856 pd=1.86 ps=1.86 $ cell ratio 1.52 against the access device
Xup_q q qb VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.22 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ long and narrow for hold leakage and the strong-PMOS write
Xaccess_blb BLB WL qb VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum width, sets the read current
Xdown_qb qb q VSS VSS sky130_fd_pr__nfet_01v8 w=0.64 l=0.15 ad=0.1856 as=0.1856 pd=1.86 ps=1.86 $ cell ratio 1.52 against the access device
Xup_qb qb q VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.22 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ long and narrow for hold leakage and the strong-PMOS write
.ends

* REPLICA CELL
* The pull-down gate is tied to VDD instead of qb, so q stays at 0 through every read.
.subckt lean_column_array_replica RBL WL VDD VSS
Xaccess RBL WL q VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ as the bit cell
Xdown q VDD VSS VSS sky130_fd_pr__nfet_01v8 w=0.64 l=0.15 ad=0.1856 as=0.1856 pd=1.86 ps=1.86 $ as the bit cell
Xup q VDD VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.22 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ as the bit cell, off, loads q like a real cell
.ends

.subckt lean_column_array WL0 WL1 WL2 WL3 WL4 WL5 WL6 WL7 WL8 WL9 WL10 WL11 WL12 WL13 WL14 WL15 BL0 BL1 BL2 BL3 BL4 BL5 BL6
+ BL7 BL8 BL9 BL10 BL11 BL12 BL13 BL14 BL15 BLB0 BLB1 BLB2 BLB3 BLB4 BLB5 BLB6 BLB7 BLB8 BLB9 BLB10
+ BLB11 BLB12 BLB13 BLB14 BLB15 RBL VDD VSS

* CELLS
xr0c0 BL0 BLB0 WL0 VDD VSS lean_column_array_cell
xr0c1 BL1 BLB1 WL0 VDD VSS lean_column_array_cell
xr0c2 BL2 BLB2 WL0 VDD VSS lean_column_array_cell
xr0c3 BL3 BLB3 WL0 VDD VSS lean_column_array_cell
xr0c4 BL4 BLB4 WL0 VDD VSS lean_column_array_cell
xr0c5 BL5 BLB5 WL0 VDD VSS lean_column_array_cell
xr0c6 BL6 BLB6 WL0 VDD VSS lean_column_array_cell
xr0c7 BL7 BLB7 WL0 VDD VSS lean_column_array_cell
xr0c8 BL8 BLB8 WL0 VDD VSS lean_column_array_cell
xr0c9 BL9 BLB9 WL0 VDD VSS lean_column_array_cell
xr0c10 BL10 BLB10 WL0 VDD VSS lean_column_array_cell
xr0c11 BL11 BLB11 WL0 VDD VSS lean_column_array_cell
xr0c12 BL12 BLB12 WL0 VDD VSS lean_column_array_cell
xr0c13 BL13 BLB13 WL0 VDD VSS lean_column_array_cell
xr0c14 BL14 BLB14 WL0 VDD VSS lean_column_array_cell
xr0c15 BL15 BLB15 WL0 VDD VSS lean_column_array_cell
xr1c0 BL0 BLB0 WL1 VDD VSS lean_column_array_cell
xr1c1 BL1 BLB1 WL1 VDD VSS lean_column_array_cell
xr1c2 BL2 BLB2 WL1 VDD VSS lean_column_array_cell
xr1c3 BL3 BLB3 WL1 VDD VSS lean_column_array_cell
xr1c4 BL4 BLB4 WL1 VDD VSS lean_column_array_cell
xr1c5 BL5 BLB5 WL1 VDD VSS lean_column_array_cell
xr1c6 BL6 BLB6 WL1 VDD VSS lean_column_array_cell
xr1c7 BL7 BLB7 WL1 VDD VSS lean_column_array_cell
xr1c8 BL8 BLB8 WL1 VDD VSS lean_column_array_cell
xr1c9 BL9 BLB9 WL1 VDD VSS lean_column_array_cell
xr1c10 BL10 BLB10 WL1 VDD VSS lean_column_array_cell
xr1c11 BL11 BLB11 WL1 VDD VSS lean_column_array_cell
xr1c12 BL12 BLB12 WL1 VDD VSS lean_column_array_cell
xr1c13 BL13 BLB13 WL1 VDD VSS lean_column_array_cell
xr1c14 BL14 BLB14 WL1 VDD VSS lean_column_array_cell
xr1c15 BL15 BLB15 WL1 VDD VSS lean_column_array_cell
xr2c0 BL0 BLB0 WL2 VDD VSS lean_column_array_cell
xr2c1 BL1 BLB1 WL2 VDD VSS lean_column_array_cell
xr2c2 BL2 BLB2 WL2 VDD VSS lean_column_array_cell
xr2c3 BL3 BLB3 WL2 VDD VSS lean_column_array_cell
xr2c4 BL4 BLB4 WL2 VDD VSS lean_column_array_cell
xr2c5 BL5 BLB5 WL2 VDD VSS lean_column_array_cell
xr2c6 BL6 BLB6 WL2 VDD VSS lean_column_array_cell
xr2c7 BL7 BLB7 WL2 VDD VSS lean_column_array_cell
xr2c8 BL8 BLB8 WL2 VDD VSS lean_column_array_cell
xr2c9 BL9 BLB9 WL2 VDD VSS lean_column_array_cell
xr2c10 BL10 BLB10 WL2 VDD VSS lean_column_array_cell
xr2c11 BL11 BLB11 WL2 VDD VSS lean_column_array_cell
xr2c12 BL12 BLB12 WL2 VDD VSS lean_column_array_cell
xr2c13 BL13 BLB13 WL2 VDD VSS lean_column_array_cell
xr2c14 BL14 BLB14 WL2 VDD VSS lean_column_array_cell
xr2c15 BL15 BLB15 WL2 VDD VSS lean_column_array_cell
xr3c0 BL0 BLB0 WL3 VDD VSS lean_column_array_cell
xr3c1 BL1 BLB1 WL3 VDD VSS lean_column_array_cell
xr3c2 BL2 BLB2 WL3 VDD VSS lean_column_array_cell
xr3c3 BL3 BLB3 WL3 VDD VSS lean_column_array_cell
xr3c4 BL4 BLB4 WL3 VDD VSS lean_column_array_cell
xr3c5 BL5 BLB5 WL3 VDD VSS lean_column_array_cell
xr3c6 BL6 BLB6 WL3 VDD VSS lean_column_array_cell
xr3c7 BL7 BLB7 WL3 VDD VSS lean_column_array_cell
xr3c8 BL8 BLB8 WL3 VDD VSS lean_column_array_cell
xr3c9 BL9 BLB9 WL3 VDD VSS lean_column_array_cell
xr3c10 BL10 BLB10 WL3 VDD VSS lean_column_array_cell
xr3c11 BL11 BLB11 WL3 VDD VSS lean_column_array_cell
xr3c12 BL12 BLB12 WL3 VDD VSS lean_column_array_cell
xr3c13 BL13 BLB13 WL3 VDD VSS lean_column_array_cell
xr3c14 BL14 BLB14 WL3 VDD VSS lean_column_array_cell
xr3c15 BL15 BLB15 WL3 VDD VSS lean_column_array_cell
xr4c0 BL0 BLB0 WL4 VDD VSS lean_column_array_cell
xr4c1 BL1 BLB1 WL4 VDD VSS lean_column_array_cell
xr4c2 BL2 BLB2 WL4 VDD VSS lean_column_array_cell
xr4c3 BL3 BLB3 WL4 VDD VSS lean_column_array_cell
xr4c4 BL4 BLB4 WL4 VDD VSS lean_column_array_cell
xr4c5 BL5 BLB5 WL4 VDD VSS lean_column_array_cell
xr4c6 BL6 BLB6 WL4 VDD VSS lean_column_array_cell
xr4c7 BL7 BLB7 WL4 VDD VSS lean_column_array_cell
xr4c8 BL8 BLB8 WL4 VDD VSS lean_column_array_cell
xr4c9 BL9 BLB9 WL4 VDD VSS lean_column_array_cell
xr4c10 BL10 BLB10 WL4 VDD VSS lean_column_array_cell
xr4c11 BL11 BLB11 WL4 VDD VSS lean_column_array_cell
xr4c12 BL12 BLB12 WL4 VDD VSS lean_column_array_cell
xr4c13 BL13 BLB13 WL4 VDD VSS lean_column_array_cell
xr4c14 BL14 BLB14 WL4 VDD VSS lean_column_array_cell
xr4c15 BL15 BLB15 WL4 VDD VSS lean_column_array_cell
xr5c0 BL0 BLB0 WL5 VDD VSS lean_column_array_cell
xr5c1 BL1 BLB1 WL5 VDD VSS lean_column_array_cell
xr5c2 BL2 BLB2 WL5 VDD VSS lean_column_array_cell
xr5c3 BL3 BLB3 WL5 VDD VSS lean_column_array_cell
xr5c4 BL4 BLB4 WL5 VDD VSS lean_column_array_cell
xr5c5 BL5 BLB5 WL5 VDD VSS lean_column_array_cell
xr5c6 BL6 BLB6 WL5 VDD VSS lean_column_array_cell
xr5c7 BL7 BLB7 WL5 VDD VSS lean_column_array_cell
xr5c8 BL8 BLB8 WL5 VDD VSS lean_column_array_cell
xr5c9 BL9 BLB9 WL5 VDD VSS lean_column_array_cell
xr5c10 BL10 BLB10 WL5 VDD VSS lean_column_array_cell
xr5c11 BL11 BLB11 WL5 VDD VSS lean_column_array_cell
xr5c12 BL12 BLB12 WL5 VDD VSS lean_column_array_cell
xr5c13 BL13 BLB13 WL5 VDD VSS lean_column_array_cell
xr5c14 BL14 BLB14 WL5 VDD VSS lean_column_array_cell
xr5c15 BL15 BLB15 WL5 VDD VSS lean_column_array_cell
xr6c0 BL0 BLB0 WL6 VDD VSS lean_column_array_cell
xr6c1 BL1 BLB1 WL6 VDD VSS lean_column_array_cell
xr6c2 BL2 BLB2 WL6 VDD VSS lean_column_array_cell
xr6c3 BL3 BLB3 WL6 VDD VSS lean_column_array_cell
xr6c4 BL4 BLB4 WL6 VDD VSS lean_column_array_cell
xr6c5 BL5 BLB5 WL6 VDD VSS lean_column_array_cell
xr6c6 BL6 BLB6 WL6 VDD VSS lean_column_array_cell
xr6c7 BL7 BLB7 WL6 VDD VSS lean_column_array_cell
xr6c8 BL8 BLB8 WL6 VDD VSS lean_column_array_cell
xr6c9 BL9 BLB9 WL6 VDD VSS lean_column_array_cell
xr6c10 BL10 BLB10 WL6 VDD VSS lean_column_array_cell
xr6c11 BL11 BLB11 WL6 VDD VSS lean_column_array_cell
xr6c12 BL12 BLB12 WL6 VDD VSS lean_column_array_cell
xr6c13 BL13 BLB13 WL6 VDD VSS lean_column_array_cell
xr6c14 BL14 BLB14 WL6 VDD VSS lean_column_array_cell
xr6c15 BL15 BLB15 WL6 VDD VSS lean_column_array_cell
xr7c0 BL0 BLB0 WL7 VDD VSS lean_column_array_cell
xr7c1 BL1 BLB1 WL7 VDD VSS lean_column_array_cell
xr7c2 BL2 BLB2 WL7 VDD VSS lean_column_array_cell
xr7c3 BL3 BLB3 WL7 VDD VSS lean_column_array_cell
xr7c4 BL4 BLB4 WL7 VDD VSS lean_column_array_cell
xr7c5 BL5 BLB5 WL7 VDD VSS lean_column_array_cell
xr7c6 BL6 BLB6 WL7 VDD VSS lean_column_array_cell
xr7c7 BL7 BLB7 WL7 VDD VSS lean_column_array_cell
xr7c8 BL8 BLB8 WL7 VDD VSS lean_column_array_cell
xr7c9 BL9 BLB9 WL7 VDD VSS lean_column_array_cell
xr7c10 BL10 BLB10 WL7 VDD VSS lean_column_array_cell
xr7c11 BL11 BLB11 WL7 VDD VSS lean_column_array_cell
xr7c12 BL12 BLB12 WL7 VDD VSS lean_column_array_cell
xr7c13 BL13 BLB13 WL7 VDD VSS lean_column_array_cell
xr7c14 BL14 BLB14 WL7 VDD VSS lean_column_array_cell
xr7c15 BL15 BLB15 WL7 VDD VSS lean_column_array_cell
xr8c0 BL0 BLB0 WL8 VDD VSS lean_column_array_cell
xr8c1 BL1 BLB1 WL8 VDD VSS lean_column_array_cell
xr8c2 BL2 BLB2 WL8 VDD VSS lean_column_array_cell
xr8c3 BL3 BLB3 WL8 VDD VSS lean_column_array_cell
xr8c4 BL4 BLB4 WL8 VDD VSS lean_column_array_cell
xr8c5 BL5 BLB5 WL8 VDD VSS lean_column_array_cell
xr8c6 BL6 BLB6 WL8 VDD VSS lean_column_array_cell
xr8c7 BL7 BLB7 WL8 VDD VSS lean_column_array_cell
xr8c8 BL8 BLB8 WL8 VDD VSS lean_column_array_cell
xr8c9 BL9 BLB9 WL8 VDD VSS lean_column_array_cell
xr8c10 BL10 BLB10 WL8 VDD VSS lean_column_array_cell
xr8c11 BL11 BLB11 WL8 VDD VSS lean_column_array_cell
xr8c12 BL12 BLB12 WL8 VDD VSS lean_column_array_cell
xr8c13 BL13 BLB13 WL8 VDD VSS lean_column_array_cell
xr8c14 BL14 BLB14 WL8 VDD VSS lean_column_array_cell
xr8c15 BL15 BLB15 WL8 VDD VSS lean_column_array_cell
xr9c0 BL0 BLB0 WL9 VDD VSS lean_column_array_cell
xr9c1 BL1 BLB1 WL9 VDD VSS lean_column_array_cell
xr9c2 BL2 BLB2 WL9 VDD VSS lean_column_array_cell
xr9c3 BL3 BLB3 WL9 VDD VSS lean_column_array_cell
xr9c4 BL4 BLB4 WL9 VDD VSS lean_column_array_cell
xr9c5 BL5 BLB5 WL9 VDD VSS lean_column_array_cell
xr9c6 BL6 BLB6 WL9 VDD VSS lean_column_array_cell
xr9c7 BL7 BLB7 WL9 VDD VSS lean_column_array_cell
xr9c8 BL8 BLB8 WL9 VDD VSS lean_column_array_cell
xr9c9 BL9 BLB9 WL9 VDD VSS lean_column_array_cell
xr9c10 BL10 BLB10 WL9 VDD VSS lean_column_array_cell
xr9c11 BL11 BLB11 WL9 VDD VSS lean_column_array_cell
xr9c12 BL12 BLB12 WL9 VDD VSS lean_column_array_cell
xr9c13 BL13 BLB13 WL9 VDD VSS lean_column_array_cell
xr9c14 BL14 BLB14 WL9 VDD VSS lean_column_array_cell
xr9c15 BL15 BLB15 WL9 VDD VSS lean_column_array_cell
xr10c0 BL0 BLB0 WL10 VDD VSS lean_column_array_cell
xr10c1 BL1 BLB1 WL10 VDD VSS lean_column_array_cell
xr10c2 BL2 BLB2 WL10 VDD VSS lean_column_array_cell
xr10c3 BL3 BLB3 WL10 VDD VSS lean_column_array_cell
xr10c4 BL4 BLB4 WL10 VDD VSS lean_column_array_cell
xr10c5 BL5 BLB5 WL10 VDD VSS lean_column_array_cell
xr10c6 BL6 BLB6 WL10 VDD VSS lean_column_array_cell
xr10c7 BL7 BLB7 WL10 VDD VSS lean_column_array_cell
xr10c8 BL8 BLB8 WL10 VDD VSS lean_column_array_cell
xr10c9 BL9 BLB9 WL10 VDD VSS lean_column_array_cell
xr10c10 BL10 BLB10 WL10 VDD VSS lean_column_array_cell
xr10c11 BL11 BLB11 WL10 VDD VSS lean_column_array_cell
xr10c12 BL12 BLB12 WL10 VDD VSS lean_column_array_cell
xr10c13 BL13 BLB13 WL10 VDD VSS lean_column_array_cell
xr10c14 BL14 BLB14 WL10 VDD VSS lean_column_array_cell
xr10c15 BL15 BLB15 WL10 VDD VSS lean_column_array_cell
xr11c0 BL0 BLB0 WL11 VDD VSS lean_column_array_cell
xr11c1 BL1 BLB1 WL11 VDD VSS lean_column_array_cell
xr11c2 BL2 BLB2 WL11 VDD VSS lean_column_array_cell
xr11c3 BL3 BLB3 WL11 VDD VSS lean_column_array_cell
xr11c4 BL4 BLB4 WL11 VDD VSS lean_column_array_cell
xr11c5 BL5 BLB5 WL11 VDD VSS lean_column_array_cell
xr11c6 BL6 BLB6 WL11 VDD VSS lean_column_array_cell
xr11c7 BL7 BLB7 WL11 VDD VSS lean_column_array_cell
xr11c8 BL8 BLB8 WL11 VDD VSS lean_column_array_cell
xr11c9 BL9 BLB9 WL11 VDD VSS lean_column_array_cell
xr11c10 BL10 BLB10 WL11 VDD VSS lean_column_array_cell
xr11c11 BL11 BLB11 WL11 VDD VSS lean_column_array_cell
xr11c12 BL12 BLB12 WL11 VDD VSS lean_column_array_cell
xr11c13 BL13 BLB13 WL11 VDD VSS lean_column_array_cell
xr11c14 BL14 BLB14 WL11 VDD VSS lean_column_array_cell
xr11c15 BL15 BLB15 WL11 VDD VSS lean_column_array_cell
xr12c0 BL0 BLB0 WL12 VDD VSS lean_column_array_cell
xr12c1 BL1 BLB1 WL12 VDD VSS lean_column_array_cell
xr12c2 BL2 BLB2 WL12 VDD VSS lean_column_array_cell
xr12c3 BL3 BLB3 WL12 VDD VSS lean_column_array_cell
xr12c4 BL4 BLB4 WL12 VDD VSS lean_column_array_cell
xr12c5 BL5 BLB5 WL12 VDD VSS lean_column_array_cell
xr12c6 BL6 BLB6 WL12 VDD VSS lean_column_array_cell
xr12c7 BL7 BLB7 WL12 VDD VSS lean_column_array_cell
xr12c8 BL8 BLB8 WL12 VDD VSS lean_column_array_cell
xr12c9 BL9 BLB9 WL12 VDD VSS lean_column_array_cell
xr12c10 BL10 BLB10 WL12 VDD VSS lean_column_array_cell
xr12c11 BL11 BLB11 WL12 VDD VSS lean_column_array_cell
xr12c12 BL12 BLB12 WL12 VDD VSS lean_column_array_cell
xr12c13 BL13 BLB13 WL12 VDD VSS lean_column_array_cell
xr12c14 BL14 BLB14 WL12 VDD VSS lean_column_array_cell
xr12c15 BL15 BLB15 WL12 VDD VSS lean_column_array_cell
xr13c0 BL0 BLB0 WL13 VDD VSS lean_column_array_cell
xr13c1 BL1 BLB1 WL13 VDD VSS lean_column_array_cell
xr13c2 BL2 BLB2 WL13 VDD VSS lean_column_array_cell
xr13c3 BL3 BLB3 WL13 VDD VSS lean_column_array_cell
xr13c4 BL4 BLB4 WL13 VDD VSS lean_column_array_cell
xr13c5 BL5 BLB5 WL13 VDD VSS lean_column_array_cell
xr13c6 BL6 BLB6 WL13 VDD VSS lean_column_array_cell
xr13c7 BL7 BLB7 WL13 VDD VSS lean_column_array_cell
xr13c8 BL8 BLB8 WL13 VDD VSS lean_column_array_cell
xr13c9 BL9 BLB9 WL13 VDD VSS lean_column_array_cell
xr13c10 BL10 BLB10 WL13 VDD VSS lean_column_array_cell
xr13c11 BL11 BLB11 WL13 VDD VSS lean_column_array_cell
xr13c12 BL12 BLB12 WL13 VDD VSS lean_column_array_cell
xr13c13 BL13 BLB13 WL13 VDD VSS lean_column_array_cell
xr13c14 BL14 BLB14 WL13 VDD VSS lean_column_array_cell
xr13c15 BL15 BLB15 WL13 VDD VSS lean_column_array_cell
xr14c0 BL0 BLB0 WL14 VDD VSS lean_column_array_cell
xr14c1 BL1 BLB1 WL14 VDD VSS lean_column_array_cell
xr14c2 BL2 BLB2 WL14 VDD VSS lean_column_array_cell
xr14c3 BL3 BLB3 WL14 VDD VSS lean_column_array_cell
xr14c4 BL4 BLB4 WL14 VDD VSS lean_column_array_cell
xr14c5 BL5 BLB5 WL14 VDD VSS lean_column_array_cell
xr14c6 BL6 BLB6 WL14 VDD VSS lean_column_array_cell
xr14c7 BL7 BLB7 WL14 VDD VSS lean_column_array_cell
xr14c8 BL8 BLB8 WL14 VDD VSS lean_column_array_cell
xr14c9 BL9 BLB9 WL14 VDD VSS lean_column_array_cell
xr14c10 BL10 BLB10 WL14 VDD VSS lean_column_array_cell
xr14c11 BL11 BLB11 WL14 VDD VSS lean_column_array_cell
xr14c12 BL12 BLB12 WL14 VDD VSS lean_column_array_cell
xr14c13 BL13 BLB13 WL14 VDD VSS lean_column_array_cell
xr14c14 BL14 BLB14 WL14 VDD VSS lean_column_array_cell
xr14c15 BL15 BLB15 WL14 VDD VSS lean_column_array_cell
xr15c0 BL0 BLB0 WL15 VDD VSS lean_column_array_cell
xr15c1 BL1 BLB1 WL15 VDD VSS lean_column_array_cell
xr15c2 BL2 BLB2 WL15 VDD VSS lean_column_array_cell
xr15c3 BL3 BLB3 WL15 VDD VSS lean_column_array_cell
xr15c4 BL4 BLB4 WL15 VDD VSS lean_column_array_cell
xr15c5 BL5 BLB5 WL15 VDD VSS lean_column_array_cell
xr15c6 BL6 BLB6 WL15 VDD VSS lean_column_array_cell
xr15c7 BL7 BLB7 WL15 VDD VSS lean_column_array_cell
xr15c8 BL8 BLB8 WL15 VDD VSS lean_column_array_cell
xr15c9 BL9 BLB9 WL15 VDD VSS lean_column_array_cell
xr15c10 BL10 BLB10 WL15 VDD VSS lean_column_array_cell
xr15c11 BL11 BLB11 WL15 VDD VSS lean_column_array_cell
xr15c12 BL12 BLB12 WL15 VDD VSS lean_column_array_cell
xr15c13 BL13 BLB13 WL15 VDD VSS lean_column_array_cell
xr15c14 BL14 BLB14 WL15 VDD VSS lean_column_array_cell
xr15c15 BL15 BLB15 WL15 VDD VSS lean_column_array_cell

* REPLICA COLUMN
xrep0 RBL WL0 VDD VSS lean_column_array_replica
xrep1 RBL WL1 VDD VSS lean_column_array_replica
xrep2 RBL WL2 VDD VSS lean_column_array_replica
xrep3 RBL WL3 VDD VSS lean_column_array_replica
xrep4 RBL WL4 VDD VSS lean_column_array_replica
xrep5 RBL WL5 VDD VSS lean_column_array_replica
xrep6 RBL WL6 VDD VSS lean_column_array_replica
xrep7 RBL WL7 VDD VSS lean_column_array_replica
xrep8 RBL WL8 VDD VSS lean_column_array_replica
xrep9 RBL WL9 VDD VSS lean_column_array_replica
xrep10 RBL WL10 VDD VSS lean_column_array_replica
xrep11 RBL WL11 VDD VSS lean_column_array_replica
xrep12 RBL WL12 VDD VSS lean_column_array_replica
xrep13 RBL WL13 VDD VSS lean_column_array_replica
xrep14 RBL WL14 VDD VSS lean_column_array_replica
xrep15 RBL WL15 VDD VSS lean_column_array_replica

* WIRE LOADS
* Estimated from a cell pitch of 3.0 um along the wordline and 2.0 um along the bitline at 0.2 fF/um.
* A wordline crosses 17 cells (51 um, 10.2 fF), a bitline or RBL 16 cells (32 um, 6.4 fF).
Cwl0 WL0 VSS 10.2f
Cwl1 WL1 VSS 10.2f
Cwl2 WL2 VSS 10.2f
Cwl3 WL3 VSS 10.2f
Cwl4 WL4 VSS 10.2f
Cwl5 WL5 VSS 10.2f
Cwl6 WL6 VSS 10.2f
Cwl7 WL7 VSS 10.2f
Cwl8 WL8 VSS 10.2f
Cwl9 WL9 VSS 10.2f
Cwl10 WL10 VSS 10.2f
Cwl11 WL11 VSS 10.2f
Cwl12 WL12 VSS 10.2f
Cwl13 WL13 VSS 10.2f
Cwl14 WL14 VSS 10.2f
Cwl15 WL15 VSS 10.2f
Cbl0 BL0 VSS 6.4f
Cblb0 BLB0 VSS 6.4f
Cbl1 BL1 VSS 6.4f
Cblb1 BLB1 VSS 6.4f
Cbl2 BL2 VSS 6.4f
Cblb2 BLB2 VSS 6.4f
Cbl3 BL3 VSS 6.4f
Cblb3 BLB3 VSS 6.4f
Cbl4 BL4 VSS 6.4f
Cblb4 BLB4 VSS 6.4f
Cbl5 BL5 VSS 6.4f
Cblb5 BLB5 VSS 6.4f
Cbl6 BL6 VSS 6.4f
Cblb6 BLB6 VSS 6.4f
Cbl7 BL7 VSS 6.4f
Cblb7 BLB7 VSS 6.4f
Cbl8 BL8 VSS 6.4f
Cblb8 BLB8 VSS 6.4f
Cbl9 BL9 VSS 6.4f
Cblb9 BLB9 VSS 6.4f
Cbl10 BL10 VSS 6.4f
Cblb10 BLB10 VSS 6.4f
Cbl11 BL11 VSS 6.4f
Cblb11 BLB11 VSS 6.4f
Cbl12 BL12 VSS 6.4f
Cblb12 BLB12 VSS 6.4f
Cbl13 BL13 VSS 6.4f
Cblb13 BLB13 VSS 6.4f
Cbl14 BL14 VSS 6.4f
Cblb14 BLB14 VSS 6.4f
Cbl15 BL15 VSS 6.4f
Cblb15 BLB15 VSS 6.4f
Crbl RBL VSS 6.4f
.ends
