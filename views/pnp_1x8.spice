* pnp_1x8, written by kutsel pnp pnp_05v5_W0p68L0p68 --ratio 1:8 from the circuit model of kutsel
.subckt pnp_1x8 EA EB B C
XDUM1 C B B sky130_fd_pr__pnp_05v5_W0p68L0p68
XDUM2 C B B sky130_fd_pr__pnp_05v5_W0p68L0p68
XDUM3 C B B sky130_fd_pr__pnp_05v5_W0p68L0p68
XDUM4 C B B sky130_fd_pr__pnp_05v5_W0p68L0p68
XDUM5 C B B sky130_fd_pr__pnp_05v5_W0p68L0p68
XDUM6 C B B sky130_fd_pr__pnp_05v5_W0p68L0p68
XQB1 C B EB sky130_fd_pr__pnp_05v5_W0p68L0p68
XQB2 C B EB sky130_fd_pr__pnp_05v5_W0p68L0p68
XQB3 C B EB sky130_fd_pr__pnp_05v5_W0p68L0p68
XDUM7 C B B sky130_fd_pr__pnp_05v5_W0p68L0p68
XDUM8 C B B sky130_fd_pr__pnp_05v5_W0p68L0p68
XQB4 C B EB sky130_fd_pr__pnp_05v5_W0p68L0p68
XQA1 C B EA sky130_fd_pr__pnp_05v5_W0p68L0p68
XQB5 C B EB sky130_fd_pr__pnp_05v5_W0p68L0p68
XDUM9 C B B sky130_fd_pr__pnp_05v5_W0p68L0p68
XDUM10 C B B sky130_fd_pr__pnp_05v5_W0p68L0p68
XQB6 C B EB sky130_fd_pr__pnp_05v5_W0p68L0p68
XQB7 C B EB sky130_fd_pr__pnp_05v5_W0p68L0p68
XQB8 C B EB sky130_fd_pr__pnp_05v5_W0p68L0p68
XDUM11 C B B sky130_fd_pr__pnp_05v5_W0p68L0p68
XDUM12 C B B sky130_fd_pr__pnp_05v5_W0p68L0p68
XDUM13 C B B sky130_fd_pr__pnp_05v5_W0p68L0p68
XDUM14 C B B sky130_fd_pr__pnp_05v5_W0p68L0p68
XDUM15 C B B sky130_fd_pr__pnp_05v5_W0p68L0p68
XDUM16 C B B sky130_fd_pr__pnp_05v5_W0p68L0p68
.ends pnp_1x8
