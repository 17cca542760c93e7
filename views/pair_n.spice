* pair_n, written by kutsel pair nfet_01v8 --w 0.84 --l 0.15 --fingers 2 --style interdigitated from the circuit model of kutsel
.subckt pair_n DA DB GA GB S B
XDUM1 DA S S B sky130_fd_pr__nfet_01v8 w=0.84 l=0.15
XA1 DA GA S B sky130_fd_pr__nfet_01v8 w=0.84 l=0.15
XB1 DB GB S B sky130_fd_pr__nfet_01v8 w=0.84 l=0.15
XB2 DB GB S B sky130_fd_pr__nfet_01v8 w=0.84 l=0.15
XA2 DA GA S B sky130_fd_pr__nfet_01v8 w=0.84 l=0.15
XDUM2 DA S S B sky130_fd_pr__nfet_01v8 w=0.84 l=0.15
.ends pair_n
