* Unequal xhigh_po segments between R0 and R1, written by hand
.subckt series R0 R1 B
X0 R0 R0 B sky130_fd_pr__res_xhigh_po_0p35 l=10
X1 R0 mid B sky130_fd_pr__res_xhigh_po_0p35 l=10
X2 R1 mid B sky130_fd_pr__res_xhigh_po_0p35 l=20
X3 R1 R1 B sky130_fd_pr__res_xhigh_po_0p35 l=10
.ends series
.subckt parallel R0 R1 B
X1 R0 R1 B sky130_fd_pr__res_xhigh_po_0p35 l=10
X2 R1 R0 B sky130_fd_pr__res_xhigh_po_0p35 l=20
X3 R0 R1 B sky130_fd_pr__res_xhigh_po_0p69 l=30
.ends parallel
.subckt mixed R0 R1 B
X1 R0 mid B sky130_fd_pr__res_xhigh_po_0p35 l=10
X2 mid R1 B sky130_fd_pr__res_xhigh_po_0p35 l=20
X3 R0 R1 B sky130_fd_pr__res_xhigh_po_0p69 l=30
X4 spare spare B sky130_fd_pr__res_xhigh_po_0p35 l=5
.ends mixed
