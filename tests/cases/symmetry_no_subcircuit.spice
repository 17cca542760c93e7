* symmetry_no_subcircuit: capacitors at the top level with no .subckt around them
C1 Q VSS 1f
C2 QB VSS 1f
C3 BL VSS 2f
C4 BLB VSS 2f
