* symmetry_pieces: rc-style pieces Q__label0xt0 and QB__label1xt0 add up to 1 fF on each net
.subckt puf6t BL BLB WL VDDA VSS Q QB
R1 Q Q__label0xt0 150.2
R2 QB QB__label1xt0 150.2
C1 Q VSS 0.6f
C2 Q__label0xt0 VSS 0.4f
C3 QB__label1xt0 VSS 1f
C4 BL VSS 2f
C5 BLB VSS 2f
.ends puf6t
