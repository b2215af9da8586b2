v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {cicro_pdsw.sch   Power-down switches, FAST legs and power-on reset} 0 -620 0 0 0.5 0.5 {}
C {iopin.sym} -380 -560 0 0 {name=p1 lab=VDD}
C {iopin.sym} -380 -530 0 0 {name=p2 lab=VSS}
C {ipin.sym} -380 -500 0 0 {name=p3 lab=EN}
C {ipin.sym} -380 -470 0 0 {name=p4 lab=FAST}
C {iopin.sym} -380 -440 0 0 {name=p5 lab=PBIAS}
C {iopin.sym} -380 -410 0 0 {name=p6 lab=NBIAS}
C {iopin.sym} -380 -380 0 0 {name=p7 lab=N1}
C {iopin.sym} -380 -350 0 0 {name=p8 lab=OUT}
C {iopin.sym} -380 -320 0 0 {name=p9 lab=CS}
C {opin.sym} -380 -290 0 0 {name=p10 lab=RST}
T {Local inverters, long L against leakage at 125 C} 0 -560 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 -480 0 0 {name=MI1
W=1
L=0.5
nf=1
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
C {lab_pin.sym} -20 -480 0 0 {name=l1g lab=EN}
C {lab_pin.sym} 20 -450 0 1 {name=l1d lab=ENB}
C {lab_pin.sym} 20 -510 0 1 {name=l1s lab=VDD}
C {lab_pin.sym} 20 -480 0 1 {name=l1b lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 0 -400 0 0 {name=MI2
W=0.5
L=0.5
nf=1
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
C {lab_pin.sym} -20 -400 0 0 {name=l2g lab=EN}
C {lab_pin.sym} 20 -430 0 1 {name=l2d lab=ENB}
C {lab_pin.sym} 20 -370 0 1 {name=l2s lab=VSS}
C {lab_pin.sym} 20 -400 0 1 {name=l2b lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 200 -480 0 0 {name=MI3
W=1
L=0.5
nf=1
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
C {lab_pin.sym} 180 -480 0 0 {name=l3g lab=FAST}
C {lab_pin.sym} 220 -450 0 1 {name=l3d lab=FASTB}
C {lab_pin.sym} 220 -510 0 1 {name=l3s lab=VDD}
C {lab_pin.sym} 220 -480 0 1 {name=l3b lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 200 -400 0 0 {name=MI4
W=0.5
L=0.5
nf=1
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
C {lab_pin.sym} 180 -400 0 0 {name=l4g lab=FAST}
C {lab_pin.sym} 220 -430 0 1 {name=l4d lab=FASTB}
C {lab_pin.sym} 220 -370 0 1 {name=l4s lab=VSS}
C {lab_pin.sym} 220 -400 0 1 {name=l4b lab=VSS}
T {Clamps while EN is low} 0 -300 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 -220 0 0 {name=MC1
W=2
L=0.5
nf=1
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
C {lab_pin.sym} -20 -220 0 0 {name=l5g lab=EN}
C {lab_pin.sym} 20 -190 0 1 {name=l5d lab=PBIAS}
C {lab_pin.sym} 20 -250 0 1 {name=l5s lab=VDD}
C {lab_pin.sym} 20 -220 0 1 {name=l5b lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 200 -220 0 0 {name=MC2
W=1
L=0.5
nf=1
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
C {lab_pin.sym} 180 -220 0 0 {name=l6g lab=ENB}
C {lab_pin.sym} 220 -250 0 1 {name=l6d lab=NBIAS}
C {lab_pin.sym} 220 -190 0 1 {name=l6s lab=VSS}
C {lab_pin.sym} 220 -220 0 1 {name=l6b lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 400 -220 0 0 {name=MC3
W=1
L=0.5
nf=1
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
C {lab_pin.sym} 380 -220 0 0 {name=l7g lab=ENB}
C {lab_pin.sym} 420 -250 0 1 {name=l7d lab=N1}
C {lab_pin.sym} 420 -190 0 1 {name=l7s lab=VSS}
C {lab_pin.sym} 420 -220 0 1 {name=l7b lab=VSS}
T {Output pull-down, about 5 kOhm so the 10 pF load reaches 0 V in 0.2 us} 600 -300 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8.sym} 600 -220 0 0 {name=MC4
W=1
L=0.5
nf=1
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
C {lab_pin.sym} 580 -220 0 0 {name=l8g lab=ENB}
C {lab_pin.sym} 620 -250 0 1 {name=l8d lab=OUT}
C {lab_pin.sym} 620 -190 0 1 {name=l8s lab=VSS}
C {lab_pin.sym} 620 -220 0 1 {name=l8b lab=VSS}
T {FAST legs, copies of M5 and M7 switched at their sources so PBIAS sees no gate switching.
The switches are 0.35 um long, because a 0.15 um pfet_01v8 leaks about 0.2 uA/um at ff, 125 C into the running copies.} 0 -100 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 0 0 0 {name=MF1
W=4
L=0.35
nf=1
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
C {lab_pin.sym} -20 0 0 0 {name=l9g lab=FASTB}
C {lab_pin.sym} 20 30 0 1 {name=l9d lab=SF5}
C {lab_pin.sym} 20 -30 0 1 {name=l9s lab=VDD}
C {lab_pin.sym} 20 0 0 1 {name=l9b lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 0 100 0 0 {name=MF2
W=31.2
L=1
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
C {lab_pin.sym} -20 100 0 0 {name=l10g lab=PBIAS}
C {lab_pin.sym} 20 130 0 1 {name=l10d lab=CS}
C {lab_pin.sym} 20 70 0 1 {name=l10s lab=SF5}
C {lab_pin.sym} 20 100 0 1 {name=l10b lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 200 0 0 0 {name=MF3
W=40
L=0.35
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
C {lab_pin.sym} 180 0 0 0 {name=l11g lab=FASTB}
C {lab_pin.sym} 220 30 0 1 {name=l11d lab=SF7}
C {lab_pin.sym} 220 -30 0 1 {name=l11s lab=VDD}
C {lab_pin.sym} 220 0 0 1 {name=l11b lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 200 100 0 0 {name=MF4
W=243.85
L=1
nf=31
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
C {lab_pin.sym} 180 100 0 0 {name=l12g lab=PBIAS}
C {lab_pin.sym} 220 130 0 1 {name=l12d lab=OUT}
C {lab_pin.sym} 220 70 0 1 {name=l12s lab=SF7}
C {lab_pin.sym} 220 100 0 1 {name=l12b lab=VDD}
T {Power-on reset. MR1 follows VDD less Vtn into B, MR3 and MR4 trip high and MR2 latches B to VDD.} 0 220 0 0 0.25 0.25 {}
T {MR5 then charges the MOS capacitor MR7 for about 1 us before RST falls, and MR10 latches D. No branch conducts once VDD is up.} 0 245 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 340 0 0 {name=MR1
W=0.42
L=1
nf=1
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
C {lab_pin.sym} -20 340 0 0 {name=l13g lab=VDD}
C {lab_pin.sym} 20 310 0 1 {name=l13d lab=VDD}
C {lab_pin.sym} 20 370 0 1 {name=l13s lab=B}
C {lab_pin.sym} 20 340 0 1 {name=l13b lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 200 340 0 0 {name=MR2
W=0.42
L=0.5
nf=1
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
C {lab_pin.sym} 180 340 0 0 {name=l14g lab=X1}
C {lab_pin.sym} 220 370 0 1 {name=l14d lab=B}
C {lab_pin.sym} 220 310 0 1 {name=l14s lab=VDD}
C {lab_pin.sym} 220 340 0 1 {name=l14b lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 400 340 0 0 {name=MR3
W=4
L=0.5
nf=1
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
C {lab_pin.sym} 380 340 0 0 {name=l15g lab=B}
C {lab_pin.sym} 420 370 0 1 {name=l15d lab=X1}
C {lab_pin.sym} 420 310 0 1 {name=l15s lab=VDD}
C {lab_pin.sym} 420 340 0 1 {name=l15b lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 400 440 0 0 {name=MR4
W=0.42
L=4
nf=1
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
C {lab_pin.sym} 380 440 0 0 {name=l16g lab=B}
C {lab_pin.sym} 420 410 0 1 {name=l16d lab=X1}
C {lab_pin.sym} 420 470 0 1 {name=l16s lab=VSS}
C {lab_pin.sym} 420 440 0 1 {name=l16b lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 600 340 0 0 {name=MR5
W=0.42
L=8
nf=1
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
C {lab_pin.sym} 580 340 0 0 {name=l17g lab=X1}
C {lab_pin.sym} 620 370 0 1 {name=l17d lab=D}
C {lab_pin.sym} 620 310 0 1 {name=l17s lab=VDD}
C {lab_pin.sym} 620 340 0 1 {name=l17b lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 600 440 0 0 {name=MR6
W=0.42
L=0.5
nf=1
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
C {lab_pin.sym} 580 440 0 0 {name=l18g lab=X1}
C {lab_pin.sym} 620 410 0 1 {name=l18d lab=D}
C {lab_pin.sym} 620 470 0 1 {name=l18s lab=VSS}
C {lab_pin.sym} 620 440 0 1 {name=l18b lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 800 440 0 0 {name=MR7
W=8
L=8
nf=1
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
C {lab_pin.sym} 780 440 0 0 {name=l19g lab=D}
C {lab_pin.sym} 820 410 0 1 {name=l19d lab=VSS}
C {lab_pin.sym} 820 470 0 1 {name=l19s lab=VSS}
C {lab_pin.sym} 820 440 0 1 {name=l19b lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 1000 340 0 0 {name=MR8
W=2
L=0.5
nf=1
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
C {lab_pin.sym} 980 340 0 0 {name=l20g lab=D}
C {lab_pin.sym} 1020 370 0 1 {name=l20d lab=RST}
C {lab_pin.sym} 1020 310 0 1 {name=l20s lab=VDD}
C {lab_pin.sym} 1020 340 0 1 {name=l20b lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 1000 440 0 0 {name=MR9
W=1
L=0.5
nf=1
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
C {lab_pin.sym} 980 440 0 0 {name=l21g lab=D}
C {lab_pin.sym} 1020 410 0 1 {name=l21d lab=RST}
C {lab_pin.sym} 1020 470 0 1 {name=l21s lab=VSS}
C {lab_pin.sym} 1020 440 0 1 {name=l21b lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 1200 340 0 0 {name=MR10
W=0.42
L=0.5
nf=1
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
C {lab_pin.sym} 1180 340 0 0 {name=l22g lab=RST}
C {lab_pin.sym} 1220 370 0 1 {name=l22d lab=D}
C {lab_pin.sym} 1220 310 0 1 {name=l22s lab=VDD}
C {lab_pin.sym} 1220 340 0 1 {name=l22b lab=VDD}
T {Estimated wire loads} 600 -100 0 0 0.25 0.25 {}
C {capa.sym} 600 0 0 0 {name=C1 value=5f m=1}
C {lab_pin.sym} 600 -30 0 0 {name=l30 lab=ENB}
C {lab_pin.sym} 600 30 0 0 {name=l31 lab=VSS}
C {capa.sym} 700 0 0 0 {name=C2 value=10f m=1}
C {lab_pin.sym} 700 -30 0 0 {name=l32 lab=FASTB}
C {lab_pin.sym} 700 30 0 0 {name=l33 lab=VSS}
C {capa.sym} 800 0 0 0 {name=C3 value=5f m=1}
C {lab_pin.sym} 800 -30 0 0 {name=l34 lab=RST}
C {lab_pin.sym} 800 30 0 0 {name=l35 lab=VSS}
