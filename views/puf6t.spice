* puf6t, written by kutsel cell puf6t from the circuit model of kutsel
.subckt puf6t BL BLB WL VDDA VSS Q QB
XPU1 Q QB VDDA VDDA sky130_fd_pr__pfet_01v8 w=0.42 l=0.15
XPU2 QB Q VDDA VDDA sky130_fd_pr__pfet_01v8 w=0.42 l=0.15
XPD1 Q QB VSS VSS sky130_fd_pr__nfet_01v8 w=0.64 l=0.15
XPD2 QB Q VSS VSS sky130_fd_pr__nfet_01v8 w=0.64 l=0.15
XPG1 BL WL Q VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XPG2 BLB WL QB VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
.ends puf6t
