* mirror_n_1x4_ptap in the form that Magic writes it: dummy O O R O O dummy, two fingers a unit
.subckt mirror_n_1x4_ptap REF OUT S B
X0 S S S B sky130_fd_pr__nfet_01v8 ad=0.1176 pd=1.12 as=1.8564 ps=17.86 w=0.84 l=0.5
X1 OUT REF S B sky130_fd_pr__nfet_01v8 ad=0.1176 pd=1.12 as=0.1176 ps=1.12 w=0.84 l=0.5
X2 S REF OUT B sky130_fd_pr__nfet_01v8 ad=0.1176 pd=1.12 as=0.1176 ps=1.12 w=0.84 l=0.5
X3 OUT REF S B sky130_fd_pr__nfet_01v8 ad=0.1176 pd=1.12 as=0.1176 ps=1.12 w=0.84 l=0.5
X4 S REF OUT B sky130_fd_pr__nfet_01v8 ad=0.1176 pd=1.12 as=0.1176 ps=1.12 w=0.84 l=0.5
X5 REF REF S B sky130_fd_pr__nfet_01v8 ad=0.1176 pd=1.12 as=0.1176 ps=1.12 w=0.84 l=0.5
X6 S REF REF B sky130_fd_pr__nfet_01v8 ad=0.1176 pd=1.12 as=0.1176 ps=1.12 w=0.84 l=0.5
X7 OUT REF S B sky130_fd_pr__nfet_01v8 ad=0.1176 pd=1.12 as=0.1176 ps=1.12 w=0.84 l=0.5
X8 S REF OUT B sky130_fd_pr__nfet_01v8 ad=0.1176 pd=1.12 as=0.1176 ps=1.12 w=0.84 l=0.5
X9 OUT REF S B sky130_fd_pr__nfet_01v8 ad=0.1176 pd=1.12 as=0.1176 ps=1.12 w=0.84 l=0.5
X10 S REF OUT B sky130_fd_pr__nfet_01v8 ad=0.1176 pd=1.12 as=0.1176 ps=1.12 w=0.84 l=0.5
X11 S S S B sky130_fd_pr__nfet_01v8 ad=0.2226 pd=2.21 as=0 ps=0 w=0.84 l=0.5
Rsubstrate untied_substrate 0 1m
.ends mirror_n_1x4_ptap
