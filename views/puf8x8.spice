* puf6t, written by kutsel array puf6t --rows 8 --cols 8 from the circuit model of kutsel
.subckt puf6t BL BLB WL VDDA VSS Q QB
XPU1 Q QB VDDA VDDA sky130_fd_pr__pfet_01v8 w=0.42 l=0.15
XPU2 QB Q VDDA VDDA sky130_fd_pr__pfet_01v8 w=0.42 l=0.15
XPD1 Q QB VSS VSS sky130_fd_pr__nfet_01v8 w=0.64 l=0.15
XPD2 QB Q VSS VSS sky130_fd_pr__nfet_01v8 w=0.64 l=0.15
XPG1 BL WL Q VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XPG2 BLB WL QB VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
.ends puf6t

* puf6t_dummy, written by kutsel array puf6t --rows 8 --cols 8 from the circuit model of kutsel
.subckt puf6t_dummy BL BLB VDDA VSS
XPU1 Q QB VSS VDDA sky130_fd_pr__pfet_01v8 w=0.42 l=0.15
XPU2 QB Q VSS VDDA sky130_fd_pr__pfet_01v8 w=0.42 l=0.15
XPD1 Q QB VSS VSS sky130_fd_pr__nfet_01v8 w=0.64 l=0.15
XPD2 QB Q VSS VSS sky130_fd_pr__nfet_01v8 w=0.64 l=0.15
XPG1 BL VSS Q VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XPG2 BLB VSS QB VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
.ends puf6t_dummy

* tap_row, written by kutsel array puf6t --rows 8 --cols 8 from the circuit model of kutsel
.subckt tap_row VDDA VSS
.ends tap_row

* puf8x8, written by kutsel array puf6t --rows 8 --cols 8 from the circuit model of kutsel
.subckt puf8x8 WL0 WL1 WL2 WL3 WL4 WL5 WL6 WL7 BL0 BLB0 BL1 BLB1 BL2 BLB2 BL3 BLB3 BL4 BLB4 BL5 BLB5 BL6 BLB6 BL7 BLB7 VDDA VSS
Xd_0_0 VSS VSS VDDA VSS puf6t_dummy
Xd_0_1 BL0 BLB0 VDDA VSS puf6t_dummy
Xd_0_2 BL1 BLB1 VDDA VSS puf6t_dummy
Xd_0_3 BL2 BLB2 VDDA VSS puf6t_dummy
Xd_0_4 BL3 BLB3 VDDA VSS puf6t_dummy
Xd_0_5 BL4 BLB4 VDDA VSS puf6t_dummy
Xd_0_6 BL5 BLB5 VDDA VSS puf6t_dummy
Xd_0_7 BL6 BLB6 VDDA VSS puf6t_dummy
Xd_0_8 BL7 BLB7 VDDA VSS puf6t_dummy
Xd_0_9 VSS VSS VDDA VSS puf6t_dummy
Xd_1_0 VSS VSS VDDA VSS puf6t_dummy
Xc_0_0 BL0 BLB0 WL0 VDDA VSS q_0_0 qb_0_0 puf6t
Xc_0_1 BL1 BLB1 WL0 VDDA VSS q_0_1 qb_0_1 puf6t
Xc_0_2 BL2 BLB2 WL0 VDDA VSS q_0_2 qb_0_2 puf6t
Xc_0_3 BL3 BLB3 WL0 VDDA VSS q_0_3 qb_0_3 puf6t
Xc_0_4 BL4 BLB4 WL0 VDDA VSS q_0_4 qb_0_4 puf6t
Xc_0_5 BL5 BLB5 WL0 VDDA VSS q_0_5 qb_0_5 puf6t
Xc_0_6 BL6 BLB6 WL0 VDDA VSS q_0_6 qb_0_6 puf6t
Xc_0_7 BL7 BLB7 WL0 VDDA VSS q_0_7 qb_0_7 puf6t
Xd_1_9 VSS VSS VDDA VSS puf6t_dummy
Xd_2_0 VSS VSS VDDA VSS puf6t_dummy
Xc_1_0 BL0 BLB0 WL1 VDDA VSS q_1_0 qb_1_0 puf6t
Xc_1_1 BL1 BLB1 WL1 VDDA VSS q_1_1 qb_1_1 puf6t
Xc_1_2 BL2 BLB2 WL1 VDDA VSS q_1_2 qb_1_2 puf6t
Xc_1_3 BL3 BLB3 WL1 VDDA VSS q_1_3 qb_1_3 puf6t
Xc_1_4 BL4 BLB4 WL1 VDDA VSS q_1_4 qb_1_4 puf6t
Xc_1_5 BL5 BLB5 WL1 VDDA VSS q_1_5 qb_1_5 puf6t
Xc_1_6 BL6 BLB6 WL1 VDDA VSS q_1_6 qb_1_6 puf6t
Xc_1_7 BL7 BLB7 WL1 VDDA VSS q_1_7 qb_1_7 puf6t
Xd_2_9 VSS VSS VDDA VSS puf6t_dummy
Xd_3_0 VSS VSS VDDA VSS puf6t_dummy
Xc_2_0 BL0 BLB0 WL2 VDDA VSS q_2_0 qb_2_0 puf6t
Xc_2_1 BL1 BLB1 WL2 VDDA VSS q_2_1 qb_2_1 puf6t
Xc_2_2 BL2 BLB2 WL2 VDDA VSS q_2_2 qb_2_2 puf6t
Xc_2_3 BL3 BLB3 WL2 VDDA VSS q_2_3 qb_2_3 puf6t
Xc_2_4 BL4 BLB4 WL2 VDDA VSS q_2_4 qb_2_4 puf6t
Xc_2_5 BL5 BLB5 WL2 VDDA VSS q_2_5 qb_2_5 puf6t
Xc_2_6 BL6 BLB6 WL2 VDDA VSS q_2_6 qb_2_6 puf6t
Xc_2_7 BL7 BLB7 WL2 VDDA VSS q_2_7 qb_2_7 puf6t
Xd_3_9 VSS VSS VDDA VSS puf6t_dummy
Xd_4_0 VSS VSS VDDA VSS puf6t_dummy
Xc_3_0 BL0 BLB0 WL3 VDDA VSS q_3_0 qb_3_0 puf6t
Xc_3_1 BL1 BLB1 WL3 VDDA VSS q_3_1 qb_3_1 puf6t
Xc_3_2 BL2 BLB2 WL3 VDDA VSS q_3_2 qb_3_2 puf6t
Xc_3_3 BL3 BLB3 WL3 VDDA VSS q_3_3 qb_3_3 puf6t
Xc_3_4 BL4 BLB4 WL3 VDDA VSS q_3_4 qb_3_4 puf6t
Xc_3_5 BL5 BLB5 WL3 VDDA VSS q_3_5 qb_3_5 puf6t
Xc_3_6 BL6 BLB6 WL3 VDDA VSS q_3_6 qb_3_6 puf6t
Xc_3_7 BL7 BLB7 WL3 VDDA VSS q_3_7 qb_3_7 puf6t
Xd_4_9 VSS VSS VDDA VSS puf6t_dummy
Xd_5_0 VSS VSS VDDA VSS puf6t_dummy
Xc_4_0 BL0 BLB0 WL4 VDDA VSS q_4_0 qb_4_0 puf6t
Xc_4_1 BL1 BLB1 WL4 VDDA VSS q_4_1 qb_4_1 puf6t
Xc_4_2 BL2 BLB2 WL4 VDDA VSS q_4_2 qb_4_2 puf6t
Xc_4_3 BL3 BLB3 WL4 VDDA VSS q_4_3 qb_4_3 puf6t
Xc_4_4 BL4 BLB4 WL4 VDDA VSS q_4_4 qb_4_4 puf6t
Xc_4_5 BL5 BLB5 WL4 VDDA VSS q_4_5 qb_4_5 puf6t
Xc_4_6 BL6 BLB6 WL4 VDDA VSS q_4_6 qb_4_6 puf6t
Xc_4_7 BL7 BLB7 WL4 VDDA VSS q_4_7 qb_4_7 puf6t
Xd_5_9 VSS VSS VDDA VSS puf6t_dummy
Xd_6_0 VSS VSS VDDA VSS puf6t_dummy
Xc_5_0 BL0 BLB0 WL5 VDDA VSS q_5_0 qb_5_0 puf6t
Xc_5_1 BL1 BLB1 WL5 VDDA VSS q_5_1 qb_5_1 puf6t
Xc_5_2 BL2 BLB2 WL5 VDDA VSS q_5_2 qb_5_2 puf6t
Xc_5_3 BL3 BLB3 WL5 VDDA VSS q_5_3 qb_5_3 puf6t
Xc_5_4 BL4 BLB4 WL5 VDDA VSS q_5_4 qb_5_4 puf6t
Xc_5_5 BL5 BLB5 WL5 VDDA VSS q_5_5 qb_5_5 puf6t
Xc_5_6 BL6 BLB6 WL5 VDDA VSS q_5_6 qb_5_6 puf6t
Xc_5_7 BL7 BLB7 WL5 VDDA VSS q_5_7 qb_5_7 puf6t
Xd_6_9 VSS VSS VDDA VSS puf6t_dummy
Xd_7_0 VSS VSS VDDA VSS puf6t_dummy
Xc_6_0 BL0 BLB0 WL6 VDDA VSS q_6_0 qb_6_0 puf6t
Xc_6_1 BL1 BLB1 WL6 VDDA VSS q_6_1 qb_6_1 puf6t
Xc_6_2 BL2 BLB2 WL6 VDDA VSS q_6_2 qb_6_2 puf6t
Xc_6_3 BL3 BLB3 WL6 VDDA VSS q_6_3 qb_6_3 puf6t
Xc_6_4 BL4 BLB4 WL6 VDDA VSS q_6_4 qb_6_4 puf6t
Xc_6_5 BL5 BLB5 WL6 VDDA VSS q_6_5 qb_6_5 puf6t
Xc_6_6 BL6 BLB6 WL6 VDDA VSS q_6_6 qb_6_6 puf6t
Xc_6_7 BL7 BLB7 WL6 VDDA VSS q_6_7 qb_6_7 puf6t
Xd_7_9 VSS VSS VDDA VSS puf6t_dummy
Xd_8_0 VSS VSS VDDA VSS puf6t_dummy
Xc_7_0 BL0 BLB0 WL7 VDDA VSS q_7_0 qb_7_0 puf6t
Xc_7_1 BL1 BLB1 WL7 VDDA VSS q_7_1 qb_7_1 puf6t
Xc_7_2 BL2 BLB2 WL7 VDDA VSS q_7_2 qb_7_2 puf6t
Xc_7_3 BL3 BLB3 WL7 VDDA VSS q_7_3 qb_7_3 puf6t
Xc_7_4 BL4 BLB4 WL7 VDDA VSS q_7_4 qb_7_4 puf6t
Xc_7_5 BL5 BLB5 WL7 VDDA VSS q_7_5 qb_7_5 puf6t
Xc_7_6 BL6 BLB6 WL7 VDDA VSS q_7_6 qb_7_6 puf6t
Xc_7_7 BL7 BLB7 WL7 VDDA VSS q_7_7 qb_7_7 puf6t
Xd_8_9 VSS VSS VDDA VSS puf6t_dummy
Xd_9_0 VSS VSS VDDA VSS puf6t_dummy
Xd_9_1 BL0 BLB0 VDDA VSS puf6t_dummy
Xd_9_2 BL1 BLB1 VDDA VSS puf6t_dummy
Xd_9_3 BL2 BLB2 VDDA VSS puf6t_dummy
Xd_9_4 BL3 BLB3 VDDA VSS puf6t_dummy
Xd_9_5 BL4 BLB4 VDDA VSS puf6t_dummy
Xd_9_6 BL5 BLB5 VDDA VSS puf6t_dummy
Xd_9_7 BL6 BLB6 VDDA VSS puf6t_dummy
Xd_9_8 BL7 BLB7 VDDA VSS puf6t_dummy
Xd_9_9 VSS VSS VDDA VSS puf6t_dummy
Xtap_bottom VDDA VSS tap_row
Xtap_top VDDA VSS tap_row
.ends puf8x8
