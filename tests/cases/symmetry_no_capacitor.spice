* symmetry_no_capacitor: QB is a port and a transistor node but no capacitor touches it
.subckt puf6t BL BLB WL VDDA VSS Q QB
X0 QB Q VSS VSS sky130_fd_pr__nfet_01v8 w=0.64 l=0.15
C1 Q VSS 1f
C2 BL VSS 2f
C3 BLB VSS 2f
.ends puf6t
