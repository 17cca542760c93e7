* symmetry_equal: Q and QB 1 fF each, BL and BLB 2 fF each, values in mixed SPICE forms and mixed case
.subckt puf6t BL BLB WL VDDA VSS Q QB
C1 q vss 0.5f
C2 qb vss 0.5e-15
C3 Q QB 500a
C4 bl vss 1.5fF
C5 BLB VSS 1.5F
C6 bl wl 0.5f
C7 blb
+ wl 500e-18
.ends puf6t
