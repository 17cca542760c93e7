* res_6, written by kutsel res res_xhigh_po_0p35 --segments 6 --length 10.0 --connect series from the circuit model of kutsel
.subckt res_6 R0 R1 B
XDUM1 R0 R0 B sky130_fd_pr__res_xhigh_po_0p35 w=0.35 l=10
XR1 R0 N1 B sky130_fd_pr__res_xhigh_po_0p35 w=0.35 l=10
XR2 N2 N1 B sky130_fd_pr__res_xhigh_po_0p35 w=0.35 l=10
XR3 N2 N3 B sky130_fd_pr__res_xhigh_po_0p35 w=0.35 l=10
XR4 N4 N3 B sky130_fd_pr__res_xhigh_po_0p35 w=0.35 l=10
XR5 N4 N5 B sky130_fd_pr__res_xhigh_po_0p35 w=0.35 l=10
XR6 R1 N5 B sky130_fd_pr__res_xhigh_po_0p35 w=0.35 l=10
XDUM2 R1 R1 B sky130_fd_pr__res_xhigh_po_0p35 w=0.35 l=10
.ends res_6
