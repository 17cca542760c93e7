* symmetry_short_line: C2 has no value
.subckt puf6t BL BLB WL VDDA VSS Q QB
C1 Q VSS 1f
C2 QB VSS
C3 BL VSS 2f
C4 BLB VSS 2f
.ends puf6t
