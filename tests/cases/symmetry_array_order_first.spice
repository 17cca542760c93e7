* symmetry_array_order_first: cell 0,0 q 1.05 qb 1.03 fF written first, cell 1,1 q 0.97 qb 1.00 fF; written by symmetry_array.py
.subckt puf2x2 WL0 WL1 BL0 BLB0 BL1 BLB1 VDDA VSS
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
X12 VSS qb_1_0 q_1_0 VSS sky130_fd_pr__nfet_01v8 ad=0.0896 pd=0.92 as=0.09575 ps=0.965 w=0.64 l=0.15
X13 qb_1_0 q_1_0 VSS VSS sky130_fd_pr__nfet_01v8 ad=0.09575 pd=0.965 as=0.0896 ps=0.92 w=0.64 l=0.15
X14 BLB0 WL1 qb_1_0 VSS sky130_fd_pr__nfet_01v8 ad=0.1113 pd=1.37 as=0.09575 ps=0.965 w=0.42 l=0.15
X15 VDDA qb_1_0 q_1_0 VDDA sky130_fd_pr__pfet_01v8 ad=0.1113 pd=1.37 as=0.1302 ps=1.46 w=0.42 l=0.15
X16 qb_1_0 q_1_0 VDDA VDDA sky130_fd_pr__pfet_01v8 ad=0.1302 pd=1.46 as=0.1113 ps=1.37 w=0.42 l=0.15
X17 q_1_0 WL1 BL0 VSS sky130_fd_pr__nfet_01v8 ad=0.09575 pd=0.965 as=0.1113 ps=1.37 w=0.42 l=0.15
X18 VSS qb_1_1 q_1_1 VSS sky130_fd_pr__nfet_01v8 ad=0.0896 pd=0.92 as=0.09575 ps=0.965 w=0.64 l=0.15
X19 qb_1_1 q_1_1 VSS VSS sky130_fd_pr__nfet_01v8 ad=0.09575 pd=0.965 as=0.0896 ps=0.92 w=0.64 l=0.15
X20 BLB1 WL1 qb_1_1 VSS sky130_fd_pr__nfet_01v8 ad=0.1113 pd=1.37 as=0.09575 ps=0.965 w=0.42 l=0.15
X21 VDDA qb_1_1 q_1_1 VDDA sky130_fd_pr__pfet_01v8 ad=0.1113 pd=1.37 as=0.1302 ps=1.46 w=0.42 l=0.15
X22 qb_1_1 q_1_1 VDDA VDDA sky130_fd_pr__pfet_01v8 ad=0.1302 pd=1.46 as=0.1113 ps=1.37 w=0.42 l=0.15
X23 q_1_1 WL1 BL1 VSS sky130_fd_pr__nfet_01v8 ad=0.09575 pd=0.965 as=0.1113 ps=1.37 w=0.42 l=0.15
Cw0 q_0_0 qb_0_0 1.5e-16
Cw1 q_0_0 VDDA 1.3e-16
Cw2 q_0_0 VSS 4.1e-16
Cw3 q_0_0 WL0 1.6e-16
Cw4 BL0 q_0_0 2e-16
Cw5 qb_0_0 VDDA 1.3e-16
Cw6 qb_0_0 VSS 3.9e-16
Cw7 qb_0_0 WL0 1.6e-16
Cw8 BLB0 qb_0_0 2e-16
Cw9 q_0_1 qb_0_1 1.5e-16
Cw10 q_0_1 VDDA 1.3e-16
Cw11 q_0_1 VSS 3.6e-16
Cw12 q_0_1 WL0 1.6e-16
Cw13 BL1 q_0_1 2e-16
Cw14 qb_0_1 VDDA 1.3e-16
Cw15 qb_0_1 VSS 3.6e-16
Cw16 qb_0_1 WL0 1.6e-16
Cw17 BLB1 qb_0_1 2e-16
Cw18 q_1_0 qb_1_0 1.5e-16
Cw19 q_1_0 VDDA 1.3e-16
Cw20 q_1_0 VSS 3.6e-16
Cw21 q_1_0 WL1 1.6e-16
Cw22 BL0 q_1_0 2e-16
Cw23 qb_1_0 VDDA 1.3e-16
Cw24 qb_1_0 VSS 3.6e-16
Cw25 qb_1_0 WL1 1.6e-16
Cw26 BLB0 qb_1_0 2e-16
Cw27 q_1_1 qb_1_1 1.5e-16
Cw28 q_1_1 VDDA 1.3e-16
Cw29 q_1_1 VSS 3.3e-16
Cw30 q_1_1 WL1 1.6e-16
Cw31 BL1 q_1_1 2e-16
Cw32 qb_1_1 VDDA 1.3e-16
Cw33 qb_1_1 VSS 3.6e-16
Cw34 qb_1_1 WL1 1.6e-16
Cw35 BLB1 qb_1_1 2e-16
Cw36 WL0 VSS 2.5e-15
Cw37 WL1 VSS 2.5e-15
Cw38 BL0 VSS 2.5e-15
Cw39 BLB0 VSS 2.5e-15
Cw40 BL1 VSS 2.5e-15
Cw41 BLB1 VSS 2.5e-15
Cw42 VDDA VSS 6.6344e-15
.ends puf2x2
