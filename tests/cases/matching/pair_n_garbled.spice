* pair_n with an area that has two decimal points
.subckt pair_n DA DB GA GB S B
X0 S S DA B sky130_fd_pr__nfet_01v8 ad=0.2226 pd=2.21 as=0.1176 ps=1.12 w=0.84 l=0.15
X1 DA S S B sky130_fd_pr__nfet_01v8 ad=0.1176 pd=1.12 as=0.2226 ps=2.21 w=0.84 l=0.15
X2 DB GB S B sky130_fd_pr__nfet_01v8 ad=0.1176 pd=1.12 as=0.1176 ps=1.12 w=0.84 l=0.15
X3 S GB DB B sky130_fd_pr__nfet_01v8 ad=0.1176 pd=1.12 as=0.11.76 ps=1.12 w=0.84 l=0.15
X4 DA GA S B sky130_fd_pr__nfet_01v8 ad=0.1176 pd=1.12 as=0.1176 ps=1.12 w=0.84 l=0.15
X5 S GA DA B sky130_fd_pr__nfet_01v8 ad=0.1176 pd=1.12 as=0.1176 ps=1.12 w=0.84 l=0.15
.ends pair_n
