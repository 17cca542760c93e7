* symmetry_bitline: Q and QB equal, C(BL) 2.0204 fF against C(BLB) 2.0000 fF, 1.0097 % apart
.subckt puf6t BL BLB WL VDDA VSS Q QB
C1 Q VSS 1f
C2 QB VSS 1f
C3 BL VSS 2.0204f
C4 BLB VSS 2f
.ends puf6t
