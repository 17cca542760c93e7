* rampgate_cap, written by kutsel block rampgate --tau 10u --cap 5p from the circuit model of kutsel
.subckt rampgate_cap TOP BOT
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
.ends rampgate_cap

* rampgate_res, written by kutsel block rampgate --tau 10u --cap 5p from the circuit model of kutsel
.subckt rampgate_res R0 R1 B
XDUM1 R0 R0 B sky130_fd_pr__res_xhigh_po_0p35 w=0.35 l=16.98
XR1 R0 N1 B sky130_fd_pr__res_xhigh_po_0p35 w=0.35 l=16.98
XR2 N2 N1 B sky130_fd_pr__res_xhigh_po_0p35 w=0.35 l=16.98
XR3 N2 N3 B sky130_fd_pr__res_xhigh_po_0p35 w=0.35 l=16.98
XR4 N4 N3 B sky130_fd_pr__res_xhigh_po_0p35 w=0.35 l=16.98
XR5 N4 N5 B sky130_fd_pr__res_xhigh_po_0p35 w=0.35 l=16.98
XR6 N6 N5 B sky130_fd_pr__res_xhigh_po_0p35 w=0.35 l=16.98
XR7 N6 N7 B sky130_fd_pr__res_xhigh_po_0p35 w=0.35 l=16.98
XR8 N8 N7 B sky130_fd_pr__res_xhigh_po_0p35 w=0.35 l=16.98
XR9 N8 N9 B sky130_fd_pr__res_xhigh_po_0p35 w=0.35 l=16.98
XR10 N10 N9 B sky130_fd_pr__res_xhigh_po_0p35 w=0.35 l=16.98
XR11 N10 N11 B sky130_fd_pr__res_xhigh_po_0p35 w=0.35 l=16.98
XR12 N12 N11 B sky130_fd_pr__res_xhigh_po_0p35 w=0.35 l=16.98
XR13 N12 N13 B sky130_fd_pr__res_xhigh_po_0p35 w=0.35 l=16.98
XR14 N14 N13 B sky130_fd_pr__res_xhigh_po_0p35 w=0.35 l=16.98
XR15 N14 N15 B sky130_fd_pr__res_xhigh_po_0p35 w=0.35 l=16.98
XR16 R1 N15 B sky130_fd_pr__res_xhigh_po_0p35 w=0.35 l=16.98
XDUM2 R1 R1 B sky130_fd_pr__res_xhigh_po_0p35 w=0.35 l=16.98
.ends rampgate_res

* rampgate_timer, written by kutsel block rampgate --tau 10u --cap 5p from the circuit model of kutsel
.subckt rampgate_timer R0 R1 B
XDUM1 R0 R0 B sky130_fd_pr__res_xhigh_po_0p35 w=0.35 l=16.98
XR1 R0 N1 B sky130_fd_pr__res_xhigh_po_0p35 w=0.35 l=16.98
XR2 N2 N1 B sky130_fd_pr__res_xhigh_po_0p35 w=0.35 l=16.98
XR3 N2 N3 B sky130_fd_pr__res_xhigh_po_0p35 w=0.35 l=16.98
XR4 N4 N3 B sky130_fd_pr__res_xhigh_po_0p35 w=0.35 l=16.98
XR5 N4 N5 B sky130_fd_pr__res_xhigh_po_0p35 w=0.35 l=16.98
XR6 N6 N5 B sky130_fd_pr__res_xhigh_po_0p35 w=0.35 l=16.98
XR7 N6 N7 B sky130_fd_pr__res_xhigh_po_0p35 w=0.35 l=16.98
XR8 N8 N7 B sky130_fd_pr__res_xhigh_po_0p35 w=0.35 l=16.98
XR9 N8 N9 B sky130_fd_pr__res_xhigh_po_0p35 w=0.35 l=16.98
XR10 N10 N9 B sky130_fd_pr__res_xhigh_po_0p35 w=0.35 l=16.98
XR11 N10 N11 B sky130_fd_pr__res_xhigh_po_0p35 w=0.35 l=16.98
XR12 N12 N11 B sky130_fd_pr__res_xhigh_po_0p35 w=0.35 l=16.98
XR13 N12 N13 B sky130_fd_pr__res_xhigh_po_0p35 w=0.35 l=16.98
XR14 N14 N13 B sky130_fd_pr__res_xhigh_po_0p35 w=0.35 l=16.98
XR15 N14 N15 B sky130_fd_pr__res_xhigh_po_0p35 w=0.35 l=16.98
XR16 N16 N15 B sky130_fd_pr__res_xhigh_po_0p35 w=0.35 l=16.98
XR17 N16 N17 B sky130_fd_pr__res_xhigh_po_0p35 w=0.35 l=16.98
XR18 N18 N17 B sky130_fd_pr__res_xhigh_po_0p35 w=0.35 l=16.98
XR19 N18 N19 B sky130_fd_pr__res_xhigh_po_0p35 w=0.35 l=16.98
XR20 N20 N19 B sky130_fd_pr__res_xhigh_po_0p35 w=0.35 l=16.98
XR21 N20 N21 B sky130_fd_pr__res_xhigh_po_0p35 w=0.35 l=16.98
XR22 N22 N21 B sky130_fd_pr__res_xhigh_po_0p35 w=0.35 l=16.98
XR23 N22 N23 B sky130_fd_pr__res_xhigh_po_0p35 w=0.35 l=16.98
XR24 N24 N23 B sky130_fd_pr__res_xhigh_po_0p35 w=0.35 l=16.98
XR25 N24 N25 B sky130_fd_pr__res_xhigh_po_0p35 w=0.35 l=16.98
XR26 N26 N25 B sky130_fd_pr__res_xhigh_po_0p35 w=0.35 l=16.98
XR27 N26 N27 B sky130_fd_pr__res_xhigh_po_0p35 w=0.35 l=16.98
XR28 N28 N27 B sky130_fd_pr__res_xhigh_po_0p35 w=0.35 l=16.98
XR29 N28 N29 B sky130_fd_pr__res_xhigh_po_0p35 w=0.35 l=16.98
XR30 N30 N29 B sky130_fd_pr__res_xhigh_po_0p35 w=0.35 l=16.98
XR31 N30 N31 B sky130_fd_pr__res_xhigh_po_0p35 w=0.35 l=16.98
XR32 R1 N31 B sky130_fd_pr__res_xhigh_po_0p35 w=0.35 l=16.98
XDUM2 R1 R1 B sky130_fd_pr__res_xhigh_po_0p35 w=0.35 l=16.98
.ends rampgate_timer

* rampgate, written by kutsel block rampgate --tau 10u --cap 5p from the circuit model of kutsel
.subckt rampgate VDD VSS PWR_EN VDDA RST READY ERASE
XSW VDDA gate VDD VDD sky130_fd_pr__pfet_01v8 w=20 l=0.15
XUP gate en VDD VDD sky130_fd_pr__pfet_01v8 w=4 l=0.15
XDIS VDDA ERASE VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=0.15
XREP det gate VDD VDD sky130_fd_pr__pfet_01v8 w=80 l=0.15
XSINK det latb VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=16
XADN armd en VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=16
XADP armd en VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=1
XCA VSS armd VSS VSS sky130_fd_pr__nfet_01v8 w=5 l=5
XARMP0 arm_0 ERASE VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15
XARMN0 arm ERASE VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XARMP1 arm armd arm_0 VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15
XARMN1 arm armd VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XSETDN0 setd_0 arm VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XSETDP0 setd arm VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15
XSETDN1 setd det setd_0 VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XSETDP1 setd det VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15
XLATN0 lat_0 setd VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XLATP0 lat setd VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15
XLATN1 lat latb lat_0 VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XLATP1 lat latb VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15
XLATBN0 latb_0 arm VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XLATBP0 latb arm VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15
XLATBN1 latb lat latb_0 VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XLATBP1 latb lat VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15
XHKP0 hk_0 ERASE VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15
XHKN0 hk ERASE VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XHKP1 hk lat hk_0 VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15
XHKN1 hk lat VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XHOLD VDDA hk VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=0.15
XKSN ksb det VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=0.15
XKSP ksb det VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=2
XKSBN ks ksb VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XKSBP ks ksb VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15
XKKP0 kk_0 ERASE VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15
XKKN0 kick ERASE VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XKKP1 kk_1 lat kk_0 VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15
XKKN1 kick lat VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XKKP2 kick ks kk_1 VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15
XKKN2 kick ks VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XKICK gate kick VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=8
XTGN1 tgn en VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XTGN2 tcb en tgn VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XTGNF VDD tcb tgn VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XTGP1 tgp en VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.5
XTGP2 tcb en tgp VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.5
XTGPF VSS tcb tgp VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.5
XTCH t tcb VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15
XTDS tdis tcb VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XCT1 VSS t VSS VSS sky130_fd_pr__nfet_01v8 w=10 l=10
XCT2 VSS t VSS VSS sky130_fd_pr__nfet_01v8 w=10 l=10
XCT3 VSS t VSS VSS sky130_fd_pr__nfet_01v8 w=10 l=10
XCT4 VSS t VSS VSS sky130_fd_pr__nfet_01v8 w=10 l=10
XCT5 VSS t VSS VSS sky130_fd_pr__nfet_01v8 w=10 l=10
XCT6 VSS t VSS VSS sky130_fd_pr__nfet_01v8 w=10 l=10
XTSN1 tsn t VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XTSN2 done t tsn VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XTSNF VDD done tsn VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XTSP1 tsp t VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.5
XTSP2 done t tsp VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.5
XTSPF VSS done tsp VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.5
XGHN ghb gate VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=2
XGHP ghb gate VDD VDD sky130_fd_pr__pfet_01v8 w=4 l=0.15
XGHBN gh ghb VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XGHBP gh ghb VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15
XSETN0 set_0 PWR_EN VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XSETP0 setb PWR_EN VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15
XSETN1 set_1 done set_0 VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XSETP1 setb done VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15
XSETN2 setb gh set_1 VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XSETP2 setb gh VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15
XENN0 en_0 setb VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XENP0 en setb VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15
XENN1 en enb en_0 VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XENP1 en enb VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15
XENBN0 enb_0 PWR_EN VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XENBP0 enb PWR_EN VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15
XENBN1 enb en enb_0 VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XENBP1 enb en VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15
XERN ERASE en VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15
XERP ERASE en VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=0.15
XSN1 sn gate VSS VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15
XSN2 released gate sn VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15
XSNF VDD released sn VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15
XSP1 sp gate VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15
XSP2 released gate sp VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15
XSPF VSS released sp VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15
XRSN0 rs_0 en VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=0.15
XRSP0 RST en VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=0.15
XRSN1 RST released rs_0 VSS sky130_fd_pr__nfet_01v8 w=2 l=0.15
XRSP1 RST released VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=0.15
XRDN READY RST VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15
XRDP READY RST VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=0.15
XC gate VDDA rampgate_cap
XR gate VSS VSS rampgate_res
XRT t tdis VSS rampgate_timer
.ends rampgate
