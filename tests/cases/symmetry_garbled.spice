* symmetry_garbled: the value of C2 reads 1.0.2f
.subckt puf6t BL BLB WL VDDA VSS Q QB
C1 Q VSS 1f
C2 QB VSS 1.0.2f
C3 BL VSS 2f
C4 BLB VSS 2f
.ends puf6t
