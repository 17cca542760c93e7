* pnp_1x8 as signoff extract (Magic) wrote it to build/extracted/pnp_1x8.spice
.subckt pnp_1x8 EA EB B C
X0 C B B sky130_fd_pr__pnp_05v5_W0p68L0p68
X1 C B B sky130_fd_pr__pnp_05v5_W0p68L0p68
X2 C B B sky130_fd_pr__pnp_05v5_W0p68L0p68
X3 C B EB sky130_fd_pr__pnp_05v5_W0p68L0p68
X4 C B B sky130_fd_pr__pnp_05v5_W0p68L0p68
X5 C B B sky130_fd_pr__pnp_05v5_W0p68L0p68
X6 C B B sky130_fd_pr__pnp_05v5_W0p68L0p68
X7 C B B sky130_fd_pr__pnp_05v5_W0p68L0p68
X8 C B B sky130_fd_pr__pnp_05v5_W0p68L0p68
X9 C B B sky130_fd_pr__pnp_05v5_W0p68L0p68
X10 C B B sky130_fd_pr__pnp_05v5_W0p68L0p68
X11 C B EB sky130_fd_pr__pnp_05v5_W0p68L0p68
X12 C B B sky130_fd_pr__pnp_05v5_W0p68L0p68
X13 C B EB sky130_fd_pr__pnp_05v5_W0p68L0p68
X14 C B EA sky130_fd_pr__pnp_05v5_W0p68L0p68
X15 C B EB sky130_fd_pr__pnp_05v5_W0p68L0p68
X16 C B EB sky130_fd_pr__pnp_05v5_W0p68L0p68
X17 C B B sky130_fd_pr__pnp_05v5_W0p68L0p68
X18 C B EB sky130_fd_pr__pnp_05v5_W0p68L0p68
X19 C B EB sky130_fd_pr__pnp_05v5_W0p68L0p68
X20 C B B sky130_fd_pr__pnp_05v5_W0p68L0p68
X21 C B B sky130_fd_pr__pnp_05v5_W0p68L0p68
X22 C B EB sky130_fd_pr__pnp_05v5_W0p68L0p68
X23 C B B sky130_fd_pr__pnp_05v5_W0p68L0p68
X24 C B B sky130_fd_pr__pnp_05v5_W0p68L0p68
Cw0 B C 1.79775e-14
Cw1 B EA 2.24258e-15
Cw2 B EB 8.22985e-15
Cw3 C EA 5.0126e-16
Cw4 C EB 3.39754e-15
Cw5 EA EB 1.96338e-15
.ends pnp_1x8
