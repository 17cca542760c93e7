* symmetry_no_ends: the subcircuit is cut off before its .ends
.subckt puf6t BL BLB WL VDDA VSS Q QB
C1 Q VSS 1f
C2 QB VSS 1f
