* res_2meg, written by kutsel res res_xhigh_po_0p35 --segments 16 --length 16.975 --connect series from the circuit model of kutsel
.subckt res_2meg R0 R1 B
XDUM1 R0 R0 B sky130_fd_pr__res_xhigh_po_0p35 w=0.35 l=16.975
XR1 R0 N1 B sky130_fd_pr__res_xhigh_po_0p35 w=0.35 l=16.975
XR2 N2 N1 B sky130_fd_pr__res_xhigh_po_0p35 w=0.35 l=16.975
XR3 N2 N3 B sky130_fd_pr__res_xhigh_po_0p35 w=0.35 l=16.975
XR4 N4 N3 B sky130_fd_pr__res_xhigh_po_0p35 w=0.35 l=16.975
XR5 N4 N5 B sky130_fd_pr__res_xhigh_po_0p35 w=0.35 l=16.975
XR6 N6 N5 B sky130_fd_pr__res_xhigh_po_0p35 w=0.35 l=16.975
XR7 N6 N7 B sky130_fd_pr__res_xhigh_po_0p35 w=0.35 l=16.975
XR8 N8 N7 B sky130_fd_pr__res_xhigh_po_0p35 w=0.35 l=16.975
XR9 N8 N9 B sky130_fd_pr__res_xhigh_po_0p35 w=0.35 l=16.975
XR10 N10 N9 B sky130_fd_pr__res_xhigh_po_0p35 w=0.35 l=16.975
XR11 N10 N11 B sky130_fd_pr__res_xhigh_po_0p35 w=0.35 l=16.975
XR12 N12 N11 B sky130_fd_pr__res_xhigh_po_0p35 w=0.35 l=16.975
XR13 N12 N13 B sky130_fd_pr__res_xhigh_po_0p35 w=0.35 l=16.975
XR14 N14 N13 B sky130_fd_pr__res_xhigh_po_0p35 w=0.35 l=16.975
XR15 N14 N15 B sky130_fd_pr__res_xhigh_po_0p35 w=0.35 l=16.975
XR16 R1 N15 B sky130_fd_pr__res_xhigh_po_0p35 w=0.35 l=16.975
XDUM2 R1 R1 B sky130_fd_pr__res_xhigh_po_0p35 w=0.35 l=16.975
.ends res_2meg
