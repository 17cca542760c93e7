* symmetry_zero: every capacitor on Q and QB is 0 F
.subckt puf6t BL BLB WL VDDA VSS Q QB
C1 Q VSS 0
C2 QB VSS 0f
C3 BL VSS 2f
C4 BLB VSS 2f
.ends puf6t
