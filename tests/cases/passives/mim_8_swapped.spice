* mim_8 from build/extracted/mim_8.spice with its ports swapped to BOT TOP
.subckt mim_8 BOT TOP
X0 BOT BOT sky130_fd_pr__cap_mim_m3_1 l=10 w=10
X1 BOT BOT sky130_fd_pr__cap_mim_m3_1 l=10 w=10
X2 BOT BOT sky130_fd_pr__cap_mim_m3_1 l=10 w=10
X3 TOP BOT sky130_fd_pr__cap_mim_m3_1 l=10 w=10
X4 BOT BOT sky130_fd_pr__cap_mim_m3_1 l=10 w=10
X5 TOP BOT sky130_fd_pr__cap_mim_m3_1 l=10 w=10
X6 TOP BOT sky130_fd_pr__cap_mim_m3_1 l=10 w=10
X7 BOT BOT sky130_fd_pr__cap_mim_m3_1 l=10 w=10
X8 BOT BOT sky130_fd_pr__cap_mim_m3_1 l=10 w=10
X9 BOT BOT sky130_fd_pr__cap_mim_m3_1 l=10 w=10
X10 BOT BOT sky130_fd_pr__cap_mim_m3_1 l=10 w=10
X11 BOT BOT sky130_fd_pr__cap_mim_m3_1 l=10 w=10
X12 TOP BOT sky130_fd_pr__cap_mim_m3_1 l=10 w=10
X13 TOP BOT sky130_fd_pr__cap_mim_m3_1 l=10 w=10
X14 TOP BOT sky130_fd_pr__cap_mim_m3_1 l=10 w=10
X15 BOT BOT sky130_fd_pr__cap_mim_m3_1 l=10 w=10
X16 BOT BOT sky130_fd_pr__cap_mim_m3_1 l=10 w=10
X17 BOT BOT sky130_fd_pr__cap_mim_m3_1 l=10 w=10
X18 BOT BOT sky130_fd_pr__cap_mim_m3_1 l=10 w=10
X19 TOP BOT sky130_fd_pr__cap_mim_m3_1 l=10 w=10
X20 BOT BOT sky130_fd_pr__cap_mim_m3_1 l=10 w=10
X21 BOT BOT sky130_fd_pr__cap_mim_m3_1 l=10 w=10
X22 BOT BOT sky130_fd_pr__cap_mim_m3_1 l=10 w=10
X23 TOP BOT sky130_fd_pr__cap_mim_m3_1 l=10 w=10
Cw0 BOT TOP 1.0309e-13
Cw1 BOT untied_substrate 5.28818e-14
Cw2 TOP untied_substrate 2.87031e-15
Rfloat0 untied_substrate 0 1e15
Rsubstrate untied_substrate 0 1m
.ends mim_8
