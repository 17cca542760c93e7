* symmetry_qb_over: C(QB) 1.0102 fF against C(Q) 1.0000 fF, 1.0097 % apart, bit lines equal
.subckt puf6t BL BLB WL VDDA VSS Q QB
C1 Q VSS 1f
C2 QB VSS 1.0102f
C3 BL VSS 2f
C4 BLB VSS 2f
.ends puf6t
