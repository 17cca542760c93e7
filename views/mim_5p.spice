* mim_5p, written by kutsel mim cap_mim_m3_1 --units 16 --w 12.35 --l 12.35 --no-dummies from the circuit model of kutsel
.subckt mim_5p TOP BOT
XC1 TOP BOT sky130_fd_pr__cap_mim_m3_1 w=12.35 l=12.35
XC2 TOP BOT sky130_fd_pr__cap_mim_m3_1 w=12.35 l=12.35
XC3 TOP BOT sky130_fd_pr__cap_mim_m3_1 w=12.35 l=12.35
XC4 TOP BOT sky130_fd_pr__cap_mim_m3_1 w=12.35 l=12.35
XC5 TOP BOT sky130_fd_pr__cap_mim_m3_1 w=12.35 l=12.35
XC6 TOP BOT sky130_fd_pr__cap_mim_m3_1 w=12.35 l=12.35
XC7 TOP BOT sky130_fd_pr__cap_mim_m3_1 w=12.35 l=12.35
XC8 TOP BOT sky130_fd_pr__cap_mim_m3_1 w=12.35 l=12.35
XC9 TOP BOT sky130_fd_pr__cap_mim_m3_1 w=12.35 l=12.35
XC10 TOP BOT sky130_fd_pr__cap_mim_m3_1 w=12.35 l=12.35
XC11 TOP BOT sky130_fd_pr__cap_mim_m3_1 w=12.35 l=12.35
XC12 TOP BOT sky130_fd_pr__cap_mim_m3_1 w=12.35 l=12.35
XC13 TOP BOT sky130_fd_pr__cap_mim_m3_1 w=12.35 l=12.35
XC14 TOP BOT sky130_fd_pr__cap_mim_m3_1 w=12.35 l=12.35
XC15 TOP BOT sky130_fd_pr__cap_mim_m3_1 w=12.35 l=12.35
XC16 TOP BOT sky130_fd_pr__cap_mim_m3_1 w=12.35 l=12.35
.ends mim_5p
