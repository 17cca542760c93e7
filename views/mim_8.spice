* mim_8, written by kutsel mim cap_mim_m3_1 --units 8 --w 10 --l 10 from the circuit model of kutsel
.subckt mim_8 TOP BOT
XDUM1 BOT BOT sky130_fd_pr__cap_mim_m3_1 w=10 l=10
XDUM2 BOT BOT sky130_fd_pr__cap_mim_m3_1 w=10 l=10
XDUM3 BOT BOT sky130_fd_pr__cap_mim_m3_1 w=10 l=10
XDUM4 BOT BOT sky130_fd_pr__cap_mim_m3_1 w=10 l=10
XDUM5 BOT BOT sky130_fd_pr__cap_mim_m3_1 w=10 l=10
XDUM6 BOT BOT sky130_fd_pr__cap_mim_m3_1 w=10 l=10
XDUM7 BOT BOT sky130_fd_pr__cap_mim_m3_1 w=10 l=10
XC1 TOP BOT sky130_fd_pr__cap_mim_m3_1 w=10 l=10
XC2 TOP BOT sky130_fd_pr__cap_mim_m3_1 w=10 l=10
XC3 TOP BOT sky130_fd_pr__cap_mim_m3_1 w=10 l=10
XC4 TOP BOT sky130_fd_pr__cap_mim_m3_1 w=10 l=10
XDUM8 BOT BOT sky130_fd_pr__cap_mim_m3_1 w=10 l=10
XDUM9 BOT BOT sky130_fd_pr__cap_mim_m3_1 w=10 l=10
XC5 TOP BOT sky130_fd_pr__cap_mim_m3_1 w=10 l=10
XC6 TOP BOT sky130_fd_pr__cap_mim_m3_1 w=10 l=10
XC7 TOP BOT sky130_fd_pr__cap_mim_m3_1 w=10 l=10
XC8 TOP BOT sky130_fd_pr__cap_mim_m3_1 w=10 l=10
XDUM10 BOT BOT sky130_fd_pr__cap_mim_m3_1 w=10 l=10
XDUM11 BOT BOT sky130_fd_pr__cap_mim_m3_1 w=10 l=10
XDUM12 BOT BOT sky130_fd_pr__cap_mim_m3_1 w=10 l=10
XDUM13 BOT BOT sky130_fd_pr__cap_mim_m3_1 w=10 l=10
XDUM14 BOT BOT sky130_fd_pr__cap_mim_m3_1 w=10 l=10
XDUM15 BOT BOT sky130_fd_pr__cap_mim_m3_1 w=10 l=10
XDUM16 BOT BOT sky130_fd_pr__cap_mim_m3_1 w=10 l=10
.ends mim_8
