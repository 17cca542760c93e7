* symmetry_missing_net: QB is neither a port nor a node of any line
.subckt puf6t BL BLB WL VDDA VSS Q
C1 Q VSS 1f
C2 BL VSS 2f
C3 BLB VSS 2f
.ends puf6t
