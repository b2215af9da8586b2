* cicro_ota in the form Magic extracts it: one instance a finger, drain and
* source in either order, lower-case internal nodes and coupling capacitors
.subckt cicro_ota VDD VSS INP INN OUT PBIAS N1 CS
X0 n2 INN CS VDD sky130_fd_pr__pfet_01v8_lvt ad=1.3 pd=9.7 as=1.3 ps=9.7 w=9.31 l=2.13
X1 CS INN n2 VDD sky130_fd_pr__pfet_01v8_lvt ad=1.3 pd=9.7 as=1.3 ps=9.7 w=9.31 l=2.13
X2 N1 INP CS VDD sky130_fd_pr__pfet_01v8_lvt ad=1.3 pd=9.7 as=1.3 ps=9.7 w=9.31 l=2.13
X3 VDD VDD VDD VDD sky130_fd_pr__pfet_01v8_lvt ad=1.3 pd=9.7 as=0 ps=0 w=9.31 l=2.13
X4 n2 n2 VSS VSS sky130_fd_pr__nfet_01v8_lvt ad=0.8 pd=6.7 as=0.8 ps=6.7 w=5.83 l=3.82
X5 VSS n2 N1 VSS sky130_fd_pr__nfet_01v8_lvt ad=0.8 pd=6.7 as=0.8 ps=6.7 w=5.83 l=3.82
X6 OUT N1 VSS VSS sky130_fd_pr__nfet_01v8_lvt ad=1.3 pd=9.2 as=1.3 ps=9.2 w=9.03 l=3.82
X7 OUT PBIAS VDD VDD sky130_fd_pr__pfet_01v8 ad=1.3 pd=9.4 as=1.3 ps=9.4 w=9.15 l=0.99
X8 nc N1 VSS sky130_fd_pr__res_high_po_5p73 l=7.7
X9 OUT nc sky130_fd_pr__cap_mim_m3_1 l=26.69 w=26.69
C0 N1 VSS 0.14p
C1 n2 VSS 0.10p
.ends
* cicro_divider as extracted: two units an arm, with its two dummies shorted
.subckt cicro_divider TOP MID BOT
X0 MID net_1 BOT sky130_fd_pr__res_high_po_5p73 l=20.8
X1 net_1 TOP BOT sky130_fd_pr__res_high_po_5p73 l=20.8
X2 BOT BOT BOT sky130_fd_pr__res_high_po_5p73 l=20.8
X3 MID net_2 BOT sky130_fd_pr__res_high_po_5p73 l=20.8
X4 net_2 BOT BOT sky130_fd_pr__res_high_po_5p73 l=20.8
X5 BOT BOT BOT sky130_fd_pr__res_high_po_5p73 l=20.8
Cw0 MID BOT 7.5f
.ends
