* pair_p_cc_ntap_core, written by kutsel pair pfet_01v8 --w 0.84 --l 0.15 --fingers 4 --style common_centroid --ring ntap from the circuit model of kutsel
.subckt pair_p_cc_ntap_core DA DB GA GB S B
XDUM1 S S S B sky130_fd_pr__pfet_01v8 w=0.84 l=0.15
XA1 DA GA S B sky130_fd_pr__pfet_01v8 w=0.84 l=0.15
XA2 DA GA S B sky130_fd_pr__pfet_01v8 w=0.84 l=0.15
XB1 DB GB S B sky130_fd_pr__pfet_01v8 w=0.84 l=0.15
XB2 DB GB S B sky130_fd_pr__pfet_01v8 w=0.84 l=0.15
XDUM2 S S S B sky130_fd_pr__pfet_01v8 w=0.84 l=0.15
XDUM3 S S S B sky130_fd_pr__pfet_01v8 w=0.84 l=0.15
XB3 DB GB S B sky130_fd_pr__pfet_01v8 w=0.84 l=0.15
XB4 DB GB S B sky130_fd_pr__pfet_01v8 w=0.84 l=0.15
XA3 DA GA S B sky130_fd_pr__pfet_01v8 w=0.84 l=0.15
XA4 DA GA S B sky130_fd_pr__pfet_01v8 w=0.84 l=0.15
XDUM4 S S S B sky130_fd_pr__pfet_01v8 w=0.84 l=0.15
.ends pair_p_cc_ntap_core

* pair_p_cc_ntap, written by kutsel pair pfet_01v8 --w 0.84 --l 0.15 --fingers 4 --style common_centroid --ring ntap from the circuit model of kutsel
.subckt pair_p_cc_ntap DA DB GA GB S B
Xinner DA DB GA GB S B pair_p_cc_ntap_core
.ends pair_p_cc_ntap
