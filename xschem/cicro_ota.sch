v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {cicro_ota.sch   Two-stage Miller OTA, PMOS lvt input} 0 -520 0 0 0.5 0.5 {}
T {Sizes from tools/size_ota.py on tests/cases/ota_spec.json (sizing/ota_sizes.json)} 0 -470 0 0 0.3 0.3 {}
T {Drawn by layout/cicro_ota.tcl, whose extraction carries the wire loads} 0 -440 0 0 0.3 0.3 {}
T {Ports} -400 -380 0 0 0.3 0.3 {}
C {iopin.sym} -380 -320 0 0 {name=p1 lab=VDD}
C {iopin.sym} -380 -290 0 0 {name=p2 lab=VSS}
C {ipin.sym} -380 -260 0 0 {name=p3 lab=INP}
C {ipin.sym} -380 -230 0 0 {name=p4 lab=INN}
C {opin.sym} -380 -200 0 0 {name=p5 lab=OUT}
C {ipin.sym} -380 -170 0 0 {name=p6 lab=PBIAS}
C {iopin.sym} -380 -140 0 0 {name=p7 lab=N1}
C {iopin.sym} -380 -110 0 0 {name=p8 lab=CS}
T {Tail, four MPO units of 12.5 uA, regular Vt against power-down leakage, L5 at its 1 um PBIAS settling bound} 0 -380 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8.sym} 100 -300 0 0 {name=M5
W=36.36
L=0.99
nf=4
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 80 -300 0 0 {name=l1 lab=PBIAS}
C {lab_pin.sym} 120 -330 0 1 {name=l2 lab=VDD}
C {lab_pin.sym} 120 -300 0 1 {name=l3 lab=VDD}
C {lab_pin.sym} 120 -270 0 1 {name=l4 lab=CS}
T {Input pair, bodies on the filtered well NW for headroom at ff and 125 C, near weak inversion for noise, L1 for A0} 0 -200 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 0 -120 0 0 {name=M1
W=297.87
L=2.13
nf=32
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8_lvt
spiceprefix=X
}
C {lab_pin.sym} -20 -120 0 0 {name=l5 lab=INN}
C {lab_pin.sym} 20 -150 0 1 {name=l6 lab=CS}
C {lab_pin.sym} 20 -120 0 1 {name=l7 lab=NW}
C {lab_pin.sym} 20 -90 0 1 {name=l8 lab=N2}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 200 -120 0 0 {name=M2
W=297.87
L=2.13
nf=32
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8_lvt
spiceprefix=X
}
C {lab_pin.sym} 180 -120 0 0 {name=l9 lab=INP}
C {lab_pin.sym} 220 -150 0 1 {name=l10 lab=CS}
C {lab_pin.sym} 220 -120 0 1 {name=l11 lab=NW}
C {lab_pin.sym} 220 -90 0 1 {name=l12 lab=N1}
T {NMOS mirror, lvt to keep the pair saturated at ff and 125 C, L3 = L6 long for its 10 Hz flicker} 0 0 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 0 80 0 0 {name=M3
W=23.33
L=3.82
nf=4
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8_lvt
spiceprefix=X
}
C {lab_pin.sym} -20 80 0 0 {name=l13 lab=N2}
C {lab_pin.sym} 20 50 0 1 {name=l14 lab=N2}
C {lab_pin.sym} 20 80 0 1 {name=l15 lab=VSS}
C {lab_pin.sym} 20 110 0 1 {name=l16 lab=VSS}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 200 80 0 0 {name=M4
W=23.33
L=3.82
nf=4
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8_lvt
spiceprefix=X
}
C {lab_pin.sym} 180 80 0 0 {name=l17 lab=N2}
C {lab_pin.sym} 220 50 0 1 {name=l18 lab=N1}
C {lab_pin.sym} 220 80 0 1 {name=l19 lab=VSS}
C {lab_pin.sym} 220 110 0 1 {name=l20 lab=VSS}
T {Output source, 25 MPO units (312 uA), L7 = L5 and the overdrive of M5} 500 -380 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8.sym} 600 -300 0 0 {name=M7
W=228.72
L=0.99
nf=25
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 580 -300 0 0 {name=l21 lab=PBIAS}
C {lab_pin.sym} 620 -330 0 1 {name=l22 lab=VDD}
C {lab_pin.sym} 620 -300 0 1 {name=l23 lab=VDD}
C {lab_pin.sym} 620 -270 0 1 {name=l24 lab=OUT}
T {Driver, current density of M3 for zero systematic offset, overdrive of M7} 500 0 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 600 80 0 0 {name=M6
W=180.64
L=3.82
nf=20
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8_lvt
spiceprefix=X
}
C {lab_pin.sym} 580 80 0 0 {name=l25 lab=N1}
C {lab_pin.sym} 620 50 0 1 {name=l26 lab=OUT}
C {lab_pin.sym} 620 80 0 1 {name=l27 lab=VSS}
C {lab_pin.sym} 620 110 0 1 {name=l28 lab=VSS}
T {Rc = 1/gm6 at tt, 509 Ohm} 400 -200 0 0 0.25 0.25 {}
C {sky130_fd_pr/res_high_po.sym} 420 -120 0 0 {name=R1
W=5.73
L=7.70
model=res_high_po
spiceprefix=X
mult=1}
C {lab_pin.sym} 420 -150 0 0 {name=l29 lab=N1}
C {lab_pin.sym} 420 -90 0 0 {name=l30 lab=NC}
C {lab_pin.sym} 400 -120 0 0 {name=l31 lab=VSS}
T {Cc 12.96 pF typical for a pole ratio of 3 at ff_hot with the low MIM corner, the corner that needs most} 500 -200 0 0 0.25 0.25 {}
T {Nine 26.69 um units, the drawn array, within 0.1 % of one 80.36 um plate} 500 -180 0 0 0.25 0.25 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 540 -120 0 0 {name=C1 model=cap_mim_m3_1 W=26.69 L=26.69 MF=1 spiceprefix=X}
C {lab_pin.sym} 540 -150 0 0 {name=l32 lab=OUT}
C {lab_pin.sym} 540 -90 0 0 {name=l33 lab=NC}
C {sky130_fd_pr/cap_mim_m3_1.sym} 600 -120 0 0 {name=C2 model=cap_mim_m3_1 W=26.69 L=26.69 MF=1 spiceprefix=X}
C {lab_pin.sym} 600 -150 0 0 {name=l34 lab=OUT}
C {lab_pin.sym} 600 -90 0 0 {name=l35 lab=NC}
C {sky130_fd_pr/cap_mim_m3_1.sym} 660 -120 0 0 {name=C3 model=cap_mim_m3_1 W=26.69 L=26.69 MF=1 spiceprefix=X}
C {lab_pin.sym} 660 -150 0 0 {name=l36 lab=OUT}
C {lab_pin.sym} 660 -90 0 0 {name=l37 lab=NC}
C {sky130_fd_pr/cap_mim_m3_1.sym} 720 -120 0 0 {name=C4 model=cap_mim_m3_1 W=26.69 L=26.69 MF=1 spiceprefix=X}
C {lab_pin.sym} 720 -150 0 0 {name=l38 lab=OUT}
C {lab_pin.sym} 720 -90 0 0 {name=l39 lab=NC}
C {sky130_fd_pr/cap_mim_m3_1.sym} 780 -120 0 0 {name=C5 model=cap_mim_m3_1 W=26.69 L=26.69 MF=1 spiceprefix=X}
C {lab_pin.sym} 780 -150 0 0 {name=l40 lab=OUT}
C {lab_pin.sym} 780 -90 0 0 {name=l41 lab=NC}
C {sky130_fd_pr/cap_mim_m3_1.sym} 840 -120 0 0 {name=C6 model=cap_mim_m3_1 W=26.69 L=26.69 MF=1 spiceprefix=X}
C {lab_pin.sym} 840 -150 0 0 {name=l42 lab=OUT}
C {lab_pin.sym} 840 -90 0 0 {name=l43 lab=NC}
C {sky130_fd_pr/cap_mim_m3_1.sym} 900 -120 0 0 {name=C7 model=cap_mim_m3_1 W=26.69 L=26.69 MF=1 spiceprefix=X}
C {lab_pin.sym} 900 -150 0 0 {name=l44 lab=OUT}
C {lab_pin.sym} 900 -90 0 0 {name=l45 lab=NC}
C {sky130_fd_pr/cap_mim_m3_1.sym} 960 -120 0 0 {name=C8 model=cap_mim_m3_1 W=26.69 L=26.69 MF=1 spiceprefix=X}
C {lab_pin.sym} 960 -150 0 0 {name=l46 lab=OUT}
C {lab_pin.sym} 960 -90 0 0 {name=l47 lab=NC}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1020 -120 0 0 {name=C9 model=cap_mim_m3_1 W=26.69 L=26.69 MF=1 spiceprefix=X}
C {lab_pin.sym} 1020 -150 0 0 {name=l48 lab=OUT}
C {lab_pin.sym} 1020 -90 0 0 {name=l49 lab=NC}
T {Pair well filter, 15 kOhm and 10 pF, pole near 1 MHz} 0 200 0 0 0.25 0.25 {}
T {The well must follow a supply ramp or dip closely by the time READY rises, which sets its time constant of 0.15 us} 0 220 0 0 0.25 0.25 {}
C {sky130_fd_pr/res_high_po.sym} 20 300 0 0 {name=R2
W=0.35
L=14.37
model=res_high_po
spiceprefix=X
mult=1}
C {lab_pin.sym} 20 270 0 0 {name=l50 lab=VDD}
C {lab_pin.sym} 20 330 0 0 {name=l51 lab=NW}
C {lab_pin.sym} 0 300 0 0 {name=l52 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 200 300 0 0 {name=M8
W=160
L=8
nf=8
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 180 300 0 0 {name=l53 lab=NW}
C {lab_pin.sym} 220 270 0 1 {name=l54 lab=VSS}
C {lab_pin.sym} 220 300 0 1 {name=l55 lab=VSS}
C {lab_pin.sym} 220 330 0 1 {name=l56 lab=VSS}
