* symmetry_array_spread_over: 2 rows by 3 columns, cell 0,0 1.0201 fF and the others 0.99598 fF, 2.01 % above the mean; written by symmetry_array.py
.subckt puf2x3 WL0 WL1 BL0 BLB0 BL1 BLB1 BL2 BLB2 VDDA VSS
X0 VSS qb_0_0 q_0_0 VSS sky130_fd_pr__nfet_01v8 ad=0.0896 pd=0.92 as=0.09575 ps=0.965 w=0.64 l=0.15
X1 qb_0_0 q_0_0 VSS VSS sky130_fd_pr__nfet_01v8 ad=0.09575 pd=0.965 as=0.0896 ps=0.92 w=0.64 l=0.15
X2 BLB0 WL0 qb_0_0 VSS sky130_fd_pr__nfet_01v8 ad=0.1113 pd=1.37 as=0.09575 ps=0.965 w=0.42 l=0.15
X3 VDDA qb_0_0 q_0_0 VDDA sky130_fd_pr__pfet_01v8 ad=0.1113 pd=1.37 as=0.1302 ps=1.46 w=0.42 l=0.15
X4 qb_0_0 q_0_0 VDDA VDDA sky130_fd_pr__pfet_01v8 ad=0.1302 pd=1.46 as=0.1113 ps=1.37 w=0.42 l=0.15
X5 q_0_0 WL0 BL0 VSS sky130_fd_pr__nfet_01v8 ad=0.09575 pd=0.965 as=0.1113 ps=1.37 w=0.42 l=0.15
X6 VSS qb_0_1 q_0_1 VSS sky130_fd_pr__nfet_01v8 ad=0.0896 pd=0.92 as=0.09575 ps=0.965 w=0.64 l=0.15
X7 qb_0_1 q_0_1 VSS VSS sky130_fd_pr__nfet_01v8 ad=0.09575 pd=0.965 as=0.0896 ps=0.92 w=0.64 l=0.15
X8 BLB1 WL0 qb_0_1 VSS sky130_fd_pr__nfet_01v8 ad=0.1113 pd=1.37 as=0.09575 ps=0.965 w=0.42 l=0.15
X9 VDDA qb_0_1 q_0_1 VDDA sky130_fd_pr__pfet_01v8 ad=0.1113 pd=1.37 as=0.1302 ps=1.46 w=0.42 l=0.15
X10 qb_0_1 q_0_1 VDDA VDDA sky130_fd_pr__pfet_01v8 ad=0.1302 pd=1.46 as=0.1113 ps=1.37 w=0.42 l=0.15
X11 q_0_1 WL0 BL1 VSS sky130_fd_pr__nfet_01v8 ad=0.09575 pd=0.965 as=0.1113 ps=1.37 w=0.42 l=0.15
X12 VSS qb_0_2 q_0_2 VSS sky130_fd_pr__nfet_01v8 ad=0.0896 pd=0.92 as=0.09575 ps=0.965 w=0.64 l=0.15
X13 qb_0_2 q_0_2 VSS VSS sky130_fd_pr__nfet_01v8 ad=0.09575 pd=0.965 as=0.0896 ps=0.92 w=0.64 l=0.15
X14 BLB2 WL0 qb_0_2 VSS sky130_fd_pr__nfet_01v8 ad=0.1113 pd=1.37 as=0.09575 ps=0.965 w=0.42 l=0.15
X15 VDDA qb_0_2 q_0_2 VDDA sky130_fd_pr__pfet_01v8 ad=0.1113 pd=1.37 as=0.1302 ps=1.46 w=0.42 l=0.15
X16 qb_0_2 q_0_2 VDDA VDDA sky130_fd_pr__pfet_01v8 ad=0.1302 pd=1.46 as=0.1113 ps=1.37 w=0.42 l=0.15
X17 q_0_2 WL0 BL2 VSS sky130_fd_pr__nfet_01v8 ad=0.09575 pd=0.965 as=0.1113 ps=1.37 w=0.42 l=0.15
X18 VSS qb_1_0 q_1_0 VSS sky130_fd_pr__nfet_01v8 ad=0.0896 pd=0.92 as=0.09575 ps=0.965 w=0.64 l=0.15
X19 qb_1_0 q_1_0 VSS VSS sky130_fd_pr__nfet_01v8 ad=0.09575 pd=0.965 as=0.0896 ps=0.92 w=0.64 l=0.15
X20 BLB0 WL1 qb_1_0 VSS sky130_fd_pr__nfet_01v8 ad=0.1113 pd=1.37 as=0.09575 ps=0.965 w=0.42 l=0.15
X21 VDDA qb_1_0 q_1_0 VDDA sky130_fd_pr__pfet_01v8 ad=0.1113 pd=1.37 as=0.1302 ps=1.46 w=0.42 l=0.15
X22 qb_1_0 q_1_0 VDDA VDDA sky130_fd_pr__pfet_01v8 ad=0.1302 pd=1.46 as=0.1113 ps=1.37 w=0.42 l=0.15
X23 q_1_0 WL1 BL0 VSS sky130_fd_pr__nfet_01v8 ad=0.09575 pd=0.965 as=0.1113 ps=1.37 w=0.42 l=0.15
X24 VSS qb_1_1 q_1_1 VSS sky130_fd_pr__nfet_01v8 ad=0.0896 pd=0.92 as=0.09575 ps=0.965 w=0.64 l=0.15
X25 qb_1_1 q_1_1 VSS VSS sky130_fd_pr__nfet_01v8 ad=0.09575 pd=0.965 as=0.0896 ps=0.92 w=0.64 l=0.15
X26 BLB1 WL1 qb_1_1 VSS sky130_fd_pr__nfet_01v8 ad=0.1113 pd=1.37 as=0.09575 ps=0.965 w=0.42 l=0.15
X27 VDDA qb_1_1 q_1_1 VDDA sky130_fd_pr__pfet_01v8 ad=0.1113 pd=1.37 as=0.1302 ps=1.46 w=0.42 l=0.15
X28 qb_1_1 q_1_1 VDDA VDDA sky130_fd_pr__pfet_01v8 ad=0.1302 pd=1.46 as=0.1113 ps=1.37 w=0.42 l=0.15
X29 q_1_1 WL1 BL1 VSS sky130_fd_pr__nfet_01v8 ad=0.09575 pd=0.965 as=0.1113 ps=1.37 w=0.42 l=0.15
X30 VSS qb_1_2 q_1_2 VSS sky130_fd_pr__nfet_01v8 ad=0.0896 pd=0.92 as=0.09575 ps=0.965 w=0.64 l=0.15
X31 qb_1_2 q_1_2 VSS VSS sky130_fd_pr__nfet_01v8 ad=0.09575 pd=0.965 as=0.0896 ps=0.92 w=0.64 l=0.15
X32 BLB2 WL1 qb_1_2 VSS sky130_fd_pr__nfet_01v8 ad=0.1113 pd=1.37 as=0.09575 ps=0.965 w=0.42 l=0.15
X33 VDDA qb_1_2 q_1_2 VDDA sky130_fd_pr__pfet_01v8 ad=0.1113 pd=1.37 as=0.1302 ps=1.46 w=0.42 l=0.15
X34 qb_1_2 q_1_2 VDDA VDDA sky130_fd_pr__pfet_01v8 ad=0.1302 pd=1.46 as=0.1113 ps=1.37 w=0.42 l=0.15
X35 q_1_2 WL1 BL2 VSS sky130_fd_pr__nfet_01v8 ad=0.09575 pd=0.965 as=0.1113 ps=1.37 w=0.42 l=0.15
Cw0 q_0_0 qb_0_0 1.5e-16
Cw1 q_0_0 VDDA 1.3e-16
Cw2 q_0_0 VSS 3.801e-16
Cw3 q_0_0 WL0 1.6e-16
Cw4 BL0 q_0_0 2e-16
Cw5 qb_0_0 VDDA 1.3e-16
Cw6 qb_0_0 VSS 3.801e-16
Cw7 qb_0_0 WL0 1.6e-16
Cw8 BLB0 qb_0_0 2e-16
Cw9 q_0_1 qb_0_1 1.5e-16
Cw10 q_0_1 VDDA 1.3e-16
Cw11 q_0_1 VSS 3.5598e-16
Cw12 q_0_1 WL0 1.6e-16
Cw13 BL1 q_0_1 2e-16
Cw14 qb_0_1 VDDA 1.3e-16
Cw15 qb_0_1 VSS 3.5598e-16
Cw16 qb_0_1 WL0 1.6e-16
Cw17 BLB1 qb_0_1 2e-16
Cw18 q_0_2 qb_0_2 1.5e-16
Cw19 q_0_2 VDDA 1.3e-16
Cw20 q_0_2 VSS 3.5598e-16
Cw21 q_0_2 WL0 1.6e-16
Cw22 BL2 q_0_2 2e-16
Cw23 qb_0_2 VDDA 1.3e-16
Cw24 qb_0_2 VSS 3.5598e-16
Cw25 qb_0_2 WL0 1.6e-16
Cw26 BLB2 qb_0_2 2e-16
Cw27 q_1_0 qb_1_0 1.5e-16
Cw28 q_1_0 VDDA 1.3e-16
Cw29 q_1_0 VSS 3.5598e-16
Cw30 q_1_0 WL1 1.6e-16
Cw31 BL0 q_1_0 2e-16
Cw32 qb_1_0 VDDA 1.3e-16
Cw33 qb_1_0 VSS 3.5598e-16
Cw34 qb_1_0 WL1 1.6e-16
Cw35 BLB0 qb_1_0 2e-16
Cw36 q_1_1 qb_1_1 1.5e-16
Cw37 q_1_1 VDDA 1.3e-16
Cw38 q_1_1 VSS 3.5598e-16
Cw39 q_1_1 WL1 1.6e-16
Cw40 BL1 q_1_1 2e-16
Cw41 qb_1_1 VDDA 1.3e-16
Cw42 qb_1_1 VSS 3.5598e-16
Cw43 qb_1_1 WL1 1.6e-16
Cw44 BLB1 qb_1_1 2e-16
Cw45 q_1_2 qb_1_2 1.5e-16
Cw46 q_1_2 VDDA 1.3e-16
Cw47 q_1_2 VSS 3.5598e-16
Cw48 q_1_2 WL1 1.6e-16
Cw49 BL2 q_1_2 2e-16
Cw50 qb_1_2 VDDA 1.3e-16
Cw51 qb_1_2 VSS 3.5598e-16
Cw52 qb_1_2 WL1 1.6e-16
Cw53 BLB2 qb_1_2 2e-16
Cw54 WL0 VSS 2.5e-15
Cw55 WL1 VSS 2.5e-15
Cw56 BL0 VSS 2.5e-15
Cw57 BLB0 VSS 2.5e-15
Cw58 BL1 VSS 2.5e-15
Cw59 BLB1 VSS 2.5e-15
Cw60 BL2 VSS 2.5e-15
Cw61 BLB2 VSS 2.5e-15
Cw62 VDDA VSS 9.9516e-15
.ends puf2x3
