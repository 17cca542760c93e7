* res_6 from build/extracted/res_6.spice with its ports swapped to R1 R0 B
.subckt res_6 R1 R0 B
X0 R1 R1 B sky130_fd_pr__res_xhigh_po_0p35 l=10
X1 net_2_69_12_815 net_1_86_0_815 B sky130_fd_pr__res_xhigh_po_0p35 l=10
X2 R0 R0 B sky130_fd_pr__res_xhigh_po_0p35 l=10
X3 net_4_35_12_815 R1 B sky130_fd_pr__res_xhigh_po_0p35 l=10
X4 net_1_03_12_815 R0 B sky130_fd_pr__res_xhigh_po_0p35 l=10
X5 net_2_69_12_815 net_3_52_0_815 B sky130_fd_pr__res_xhigh_po_0p35 l=10
X6 net_1_03_12_815 net_1_86_0_815 B sky130_fd_pr__res_xhigh_po_0p35 l=10
X7 net_4_35_12_815 net_3_52_0_815 B sky130_fd_pr__res_xhigh_po_0p35 l=10
Cw0 B R0 1.71725e-15
Cw1 B R1 1.71725e-15
Cw2 B net_1_03_12_815 3.9965e-16
Cw3 B net_1_86_0_815 4.2828e-16
Cw4 B net_2_69_12_815 3.9965e-16
Cw5 B net_3_52_0_815 4.2828e-16
Cw6 B net_4_35_12_815 3.9965e-16
Cw7 R0 R1 7.559e-17
Cw8 R0 net_1_03_12_815 2.9893e-16
Cw9 R0 net_1_86_0_815 2.9865e-16
Cw10 R1 net_3_52_0_815 2.9865e-16
Cw11 R1 net_4_35_12_815 2.9893e-16
Cw12 net_1_03_12_815 net_2_69_12_815 2.9853e-16
Cw13 net_1_86_0_815 net_3_52_0_815 2.9853e-16
Cw14 net_2_69_12_815 net_4_35_12_815 2.9853e-16
.ends res_6
