* mirror_n_1x4_ptap_core, written by kutsel mirror nfet_01v8 --w 0.84 --l 0.5 --ratio 1:4 --ring ptap from the circuit model of kutsel
.subckt mirror_n_1x4_ptap_core REF OUT S B
XDUM1 S S S B sky130_fd_pr__nfet_01v8 w=0.84 l=0.5
XO1 OUT REF S B sky130_fd_pr__nfet_01v8 w=0.84 l=0.5
XO2 OUT REF S B sky130_fd_pr__nfet_01v8 w=0.84 l=0.5
XO3 OUT REF S B sky130_fd_pr__nfet_01v8 w=0.84 l=0.5
XO4 OUT REF S B sky130_fd_pr__nfet_01v8 w=0.84 l=0.5
XR1 REF REF S B sky130_fd_pr__nfet_01v8 w=0.84 l=0.5
XR2 REF REF S B sky130_fd_pr__nfet_01v8 w=0.84 l=0.5
XO5 OUT REF S B sky130_fd_pr__nfet_01v8 w=0.84 l=0.5
XO6 OUT REF S B sky130_fd_pr__nfet_01v8 w=0.84 l=0.5
XO7 OUT REF S B sky130_fd_pr__nfet_01v8 w=0.84 l=0.5
XO8 OUT REF S B sky130_fd_pr__nfet_01v8 w=0.84 l=0.5
XDUM2 S S S B sky130_fd_pr__nfet_01v8 w=0.84 l=0.5
.ends mirror_n_1x4_ptap_core

* mirror_n_1x4_ptap, written by kutsel mirror nfet_01v8 --w 0.84 --l 0.5 --ratio 1:4 --ring ptap from the circuit model of kutsel
.subckt mirror_n_1x4_ptap REF OUT S B
Xinner REF OUT S B mirror_n_1x4_ptap_core
.ends mirror_n_1x4_ptap
