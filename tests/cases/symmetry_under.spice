* symmetry_under: C(Q) 1.0100 fF against C(QB) 1.0000 fF, 0.990 % apart, bit lines equal
.subckt puf6t BL BLB WL VDDA VSS Q QB
C1 Q VSS 1.01f
C2 QB VSS 1f
C3 BL VSS 2f
C4 BLB VSS 2f
.ends puf6t
