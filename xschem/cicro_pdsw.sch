v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {cicro_pdsw.sch   Power-down switches, output hold, PBIAS filter, power-on reset} 0 -620 0 0 0.5 0.5 {}
C {iopin.sym} -380 -560 0 0 {name=p1 lab=VDD}
C {iopin.sym} -380 -530 0 0 {name=p2 lab=VSS}
C {ipin.sym} -380 -500 0 0 {name=p3 lab=EN}
C {ipin.sym} -380 -470 0 0 {name=p4 lab=FAST}
C {ipin.sym} -380 -455 0 0 {name=p11 lab=GOOD}
C {iopin.sym} -380 -440 0 0 {name=p5 lab=PBIAS}
C {iopin.sym} -380 -425 0 0 {name=p12 lab=PGATE}
C {iopin.sym} -380 -410 0 0 {name=p6 lab=NBIAS}
C {iopin.sym} -380 -380 0 0 {name=p7 lab=N1}
C {iopin.sym} -380 -350 0 0 {name=p8 lab=OUT}
C {opin.sym} -380 -320 0 0 {name=p10 lab=RST}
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
T {Output hold latch. MH1 sets HOLD while EN is low, FAST clears it, and the long MH5 and MH6 keep it.
CH lifts HOLDB with the supply, so the latch comes up released if EN is already high after a dip.} 1400 -580 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8.sym} 1400 -480 0 0 {name=MH1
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
C {lab_pin.sym} 1380 -480 0 0 {name=lMH1g lab=EN}
C {lab_pin.sym} 1420 -450 0 1 {name=lMH1d lab=HOLD}
C {lab_pin.sym} 1420 -510 0 1 {name=lMH1s lab=VDD}
C {lab_pin.sym} 1420 -480 0 1 {name=lMH1b lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 1400 -400 0 0 {name=MH2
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
C {lab_pin.sym} 1380 -400 0 0 {name=lMH2g lab=FAST}
C {lab_pin.sym} 1420 -430 0 1 {name=lMH2d lab=HOLD}
C {lab_pin.sym} 1420 -370 0 1 {name=lMH2s lab=VSS}
C {lab_pin.sym} 1420 -400 0 1 {name=lMH2b lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 1600 -480 0 0 {name=MH3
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
C {lab_pin.sym} 1580 -480 0 0 {name=lMH3g lab=HOLD}
C {lab_pin.sym} 1620 -450 0 1 {name=lMH3d lab=HOLDB}
C {lab_pin.sym} 1620 -510 0 1 {name=lMH3s lab=VDD}
C {lab_pin.sym} 1620 -480 0 1 {name=lMH3b lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 1600 -400 0 0 {name=MH4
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
C {lab_pin.sym} 1580 -400 0 0 {name=lMH4g lab=HOLD}
C {lab_pin.sym} 1620 -430 0 1 {name=lMH4d lab=HOLDB}
C {lab_pin.sym} 1620 -370 0 1 {name=lMH4s lab=VSS}
C {lab_pin.sym} 1620 -400 0 1 {name=lMH4b lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 1800 -480 0 0 {name=MH5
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
model=pfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 1780 -480 0 0 {name=lMH5g lab=HOLDB}
C {lab_pin.sym} 1820 -450 0 1 {name=lMH5d lab=HOLD}
C {lab_pin.sym} 1820 -510 0 1 {name=lMH5s lab=VDD}
C {lab_pin.sym} 1820 -480 0 1 {name=lMH5b lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 1800 -400 0 0 {name=MH6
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
C {lab_pin.sym} 1780 -400 0 0 {name=lMH6g lab=HOLDB}
C {lab_pin.sym} 1820 -430 0 1 {name=lMH6d lab=HOLD}
C {lab_pin.sym} 1820 -370 0 1 {name=lMH6s lab=VSS}
C {lab_pin.sym} 1820 -400 0 1 {name=lMH6b lab=VSS}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2000 -440 0 0 {name=CH
model=cap_mim_m3_1
W=8
L=8
MF=1
spiceprefix=X
}
C {lab_pin.sym} 2000 -470 0 0 {name=lCHt lab=HOLDB}
C {lab_pin.sym} 2000 -410 0 0 {name=lCHb lab=VDD}
T {Output precharge. MD ties N1 to OUT while HOLD is high, so M6 runs as a diode on M7 and OUT
waits at M6's gate voltage. FAST opens it and the loop slews on from there without overshoot.} 1400 -320 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8.sym} 1400 -220 0 0 {name=MD
W=2
L=0.15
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
C {lab_pin.sym} 1380 -220 0 0 {name=lMDg lab=HOLD}
C {lab_pin.sym} 1420 -250 0 1 {name=lMDd lab=OUT}
C {lab_pin.sym} 1420 -190 0 1 {name=lMDs lab=N1}
C {lab_pin.sym} 1420 -220 0 1 {name=lMDb lab=VSS}
T {PBIAS wake-up aid. While SHORT is high, MPB and MNB add four units of the bias's MPO and MNO
to the PBIAS branch, so MCB charges five times faster while PBIAS settles at its own level.
FAST opens MSP and MSN with PBIAS already there.} 2200 -320 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8.sym} 2200 -220 0 0 {name=MPB
W=36.36
L=0.99
nf=2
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
C {lab_pin.sym} 2180 -220 0 0 {name=lMPBg lab=PBIAS}
C {lab_pin.sym} 2220 -190 0 1 {name=lMPBd lab=PBD}
C {lab_pin.sym} 2220 -250 0 1 {name=lMPBs lab=VDD}
C {lab_pin.sym} 2220 -220 0 1 {name=lMPBb lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 2400 -220 0 0 {name=MSP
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
model=nfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 2380 -220 0 0 {name=lMSPg lab=SHORT}
C {lab_pin.sym} 2420 -250 0 1 {name=lMSPd lab=PBD}
C {lab_pin.sym} 2420 -190 0 1 {name=lMSPs lab=PBIAS}
C {lab_pin.sym} 2420 -220 0 1 {name=lMSPb lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 2600 -220 0 0 {name=MNB
W=480
L=1
nf=20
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
C {lab_pin.sym} 2580 -220 0 0 {name=lMNBg lab=NBIAS}
C {lab_pin.sym} 2620 -250 0 1 {name=lMNBd lab=PBN}
C {lab_pin.sym} 2620 -190 0 1 {name=lMNBs lab=VSS}
C {lab_pin.sym} 2620 -220 0 1 {name=lMNBb lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 2800 -220 0 0 {name=MSN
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
model=nfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 2780 -220 0 0 {name=lMSNg lab=SHORT}
C {lab_pin.sym} 2820 -250 0 1 {name=lMSNd lab=PBIAS}
C {lab_pin.sym} 2820 -190 0 1 {name=lMSNs lab=PBN}
C {lab_pin.sym} 2820 -220 0 1 {name=lMSNb lab=VSS}
T {Fast-bias control. SHORT is HOLD or not GOOD, so the filter's bypass and the wake-up aid act
from power-down until FAST, and again while the supply monitor reads a brown-out.} 3000 -620 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8.sym} 3000 -540 0 0 {name=MG1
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
C {lab_pin.sym} 2980 -540 0 0 {name=lMG1g lab=HOLDB}
C {lab_pin.sym} 3020 -510 0 1 {name=lMG1d lab=SHORT}
C {lab_pin.sym} 3020 -570 0 1 {name=lMG1s lab=VDD}
C {lab_pin.sym} 3020 -540 0 1 {name=lMG1b lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 3200 -540 0 0 {name=MG2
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
C {lab_pin.sym} 3180 -540 0 0 {name=lMG2g lab=GOOD}
C {lab_pin.sym} 3220 -510 0 1 {name=lMG2d lab=SHORT}
C {lab_pin.sym} 3220 -570 0 1 {name=lMG2s lab=VDD}
C {lab_pin.sym} 3220 -540 0 1 {name=lMG2b lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 3000 -440 0 0 {name=MG3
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
C {lab_pin.sym} 2980 -440 0 0 {name=lMG3g lab=HOLDB}
C {lab_pin.sym} 3020 -470 0 1 {name=lMG3d lab=SHORT}
C {lab_pin.sym} 3020 -410 0 1 {name=lMG3s lab=GX}
C {lab_pin.sym} 3020 -440 0 1 {name=lMG3b lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 3200 -440 0 0 {name=MG4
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
C {lab_pin.sym} 3180 -440 0 0 {name=lMG4g lab=GOOD}
C {lab_pin.sym} 3220 -470 0 1 {name=lMG4d lab=GX}
C {lab_pin.sym} 3220 -410 0 1 {name=lMG4s lab=VSS}
C {lab_pin.sym} 3220 -440 0 1 {name=lMG4b lab=VSS}
T {PBIAS filter. RF1 to RF4 (1 MOhm) and MCB (about 17 pF to VDD) hold PGATE, the gates of M5 and M7,
to VDD above about 10 kHz, while the monitor and the bias's own loads stay on PBIAS. The resistors sit
in an n-well on VDD, so that their capacitance is to VDD too. Each is ten bars of 21.94 um in series on
the kit's 0.35 um model, 250 kOhm, as drawn. MSG shorts the filter while SHORT is high, and MC5
clamps PGATE in power-down.} 3000 -320 0 0 0.25 0.25 {}
T {MPB, MNB and MCB have few wide fingers, because nothing depends on their count and each drawn finger
is simulated as a device of its own.} 3700 40 0 0 0.25 0.25 {}
C {sky130_fd_pr/res_high_po_0p35.sym} 3000 -200 0 0 {name=RF1A
L=21.94
model=res_high_po_0p35
spiceprefix=X
mult=1
}
C {lab_pin.sym} 3000 -230 0 0 {name=lRF1At lab=PBIAS}
C {lab_pin.sym} 3000 -170 0 0 {name=lRF1Am lab=RF1_1}
C {lab_pin.sym} 2980 -200 0 0 {name=lRF1Ab lab=VDD}
C {sky130_fd_pr/res_high_po_0p35.sym} 3000 -120 0 0 {name=RF1B
L=21.94
model=res_high_po_0p35
spiceprefix=X
mult=1
}
C {lab_pin.sym} 3000 -150 0 0 {name=lRF1Bt lab=RF1_1}
C {lab_pin.sym} 3000 -90 0 0 {name=lRF1Bm lab=RF1_2}
C {lab_pin.sym} 2980 -120 0 0 {name=lRF1Bb lab=VDD}
C {sky130_fd_pr/res_high_po_0p35.sym} 3000 -40 0 0 {name=RF1C
L=21.94
model=res_high_po_0p35
spiceprefix=X
mult=1
}
C {lab_pin.sym} 3000 -70 0 0 {name=lRF1Ct lab=RF1_2}
C {lab_pin.sym} 3000 -10 0 0 {name=lRF1Cm lab=RF1_3}
C {lab_pin.sym} 2980 -40 0 0 {name=lRF1Cb lab=VDD}
C {sky130_fd_pr/res_high_po_0p35.sym} 3000 40 0 0 {name=RF1D
L=21.94
model=res_high_po_0p35
spiceprefix=X
mult=1
}
C {lab_pin.sym} 3000 10 0 0 {name=lRF1Dt lab=RF1_3}
C {lab_pin.sym} 3000 70 0 0 {name=lRF1Dm lab=RF1_4}
C {lab_pin.sym} 2980 40 0 0 {name=lRF1Db lab=VDD}
C {sky130_fd_pr/res_high_po_0p35.sym} 3000 120 0 0 {name=RF1E
L=21.94
model=res_high_po_0p35
spiceprefix=X
mult=1
}
C {lab_pin.sym} 3000 90 0 0 {name=lRF1Et lab=RF1_4}
C {lab_pin.sym} 3000 150 0 0 {name=lRF1Em lab=RF1_5}
C {lab_pin.sym} 2980 120 0 0 {name=lRF1Eb lab=VDD}
C {sky130_fd_pr/res_high_po_0p35.sym} 3000 200 0 0 {name=RF1F
L=21.94
model=res_high_po_0p35
spiceprefix=X
mult=1
}
C {lab_pin.sym} 3000 170 0 0 {name=lRF1Ft lab=RF1_5}
C {lab_pin.sym} 3000 230 0 0 {name=lRF1Fm lab=RF1_6}
C {lab_pin.sym} 2980 200 0 0 {name=lRF1Fb lab=VDD}
C {sky130_fd_pr/res_high_po_0p35.sym} 3000 280 0 0 {name=RF1G
L=21.94
model=res_high_po_0p35
spiceprefix=X
mult=1
}
C {lab_pin.sym} 3000 250 0 0 {name=lRF1Gt lab=RF1_6}
C {lab_pin.sym} 3000 310 0 0 {name=lRF1Gm lab=RF1_7}
C {lab_pin.sym} 2980 280 0 0 {name=lRF1Gb lab=VDD}
C {sky130_fd_pr/res_high_po_0p35.sym} 3000 360 0 0 {name=RF1H
L=21.94
model=res_high_po_0p35
spiceprefix=X
mult=1
}
C {lab_pin.sym} 3000 330 0 0 {name=lRF1Ht lab=RF1_7}
C {lab_pin.sym} 3000 390 0 0 {name=lRF1Hm lab=RF1_8}
C {lab_pin.sym} 2980 360 0 0 {name=lRF1Hb lab=VDD}
C {sky130_fd_pr/res_high_po_0p35.sym} 3000 440 0 0 {name=RF1I
L=21.94
model=res_high_po_0p35
spiceprefix=X
mult=1
}
C {lab_pin.sym} 3000 410 0 0 {name=lRF1It lab=RF1_8}
C {lab_pin.sym} 3000 470 0 0 {name=lRF1Im lab=RF1_9}
C {lab_pin.sym} 2980 440 0 0 {name=lRF1Ib lab=VDD}
C {sky130_fd_pr/res_high_po_0p35.sym} 3000 520 0 0 {name=RF1J
L=21.94
model=res_high_po_0p35
spiceprefix=X
mult=1
}
C {lab_pin.sym} 3000 490 0 0 {name=lRF1Jt lab=RF1_9}
C {lab_pin.sym} 3000 550 0 0 {name=lRF1Jm lab=RFA}
C {lab_pin.sym} 2980 520 0 0 {name=lRF1Jb lab=VDD}
C {sky130_fd_pr/res_high_po_0p35.sym} 3150 -200 0 0 {name=RF2A
L=21.94
model=res_high_po_0p35
spiceprefix=X
mult=1
}
C {lab_pin.sym} 3150 -230 0 0 {name=lRF2At lab=RFA}
C {lab_pin.sym} 3150 -170 0 0 {name=lRF2Am lab=RF2_1}
C {lab_pin.sym} 3130 -200 0 0 {name=lRF2Ab lab=VDD}
C {sky130_fd_pr/res_high_po_0p35.sym} 3150 -120 0 0 {name=RF2B
L=21.94
model=res_high_po_0p35
spiceprefix=X
mult=1
}
C {lab_pin.sym} 3150 -150 0 0 {name=lRF2Bt lab=RF2_1}
C {lab_pin.sym} 3150 -90 0 0 {name=lRF2Bm lab=RF2_2}
C {lab_pin.sym} 3130 -120 0 0 {name=lRF2Bb lab=VDD}
C {sky130_fd_pr/res_high_po_0p35.sym} 3150 -40 0 0 {name=RF2C
L=21.94
model=res_high_po_0p35
spiceprefix=X
mult=1
}
C {lab_pin.sym} 3150 -70 0 0 {name=lRF2Ct lab=RF2_2}
C {lab_pin.sym} 3150 -10 0 0 {name=lRF2Cm lab=RF2_3}
C {lab_pin.sym} 3130 -40 0 0 {name=lRF2Cb lab=VDD}
C {sky130_fd_pr/res_high_po_0p35.sym} 3150 40 0 0 {name=RF2D
L=21.94
model=res_high_po_0p35
spiceprefix=X
mult=1
}
C {lab_pin.sym} 3150 10 0 0 {name=lRF2Dt lab=RF2_3}
C {lab_pin.sym} 3150 70 0 0 {name=lRF2Dm lab=RF2_4}
C {lab_pin.sym} 3130 40 0 0 {name=lRF2Db lab=VDD}
C {sky130_fd_pr/res_high_po_0p35.sym} 3150 120 0 0 {name=RF2E
L=21.94
model=res_high_po_0p35
spiceprefix=X
mult=1
}
C {lab_pin.sym} 3150 90 0 0 {name=lRF2Et lab=RF2_4}
C {lab_pin.sym} 3150 150 0 0 {name=lRF2Em lab=RF2_5}
C {lab_pin.sym} 3130 120 0 0 {name=lRF2Eb lab=VDD}
C {sky130_fd_pr/res_high_po_0p35.sym} 3150 200 0 0 {name=RF2F
L=21.94
model=res_high_po_0p35
spiceprefix=X
mult=1
}
C {lab_pin.sym} 3150 170 0 0 {name=lRF2Ft lab=RF2_5}
C {lab_pin.sym} 3150 230 0 0 {name=lRF2Fm lab=RF2_6}
C {lab_pin.sym} 3130 200 0 0 {name=lRF2Fb lab=VDD}
C {sky130_fd_pr/res_high_po_0p35.sym} 3150 280 0 0 {name=RF2G
L=21.94
model=res_high_po_0p35
spiceprefix=X
mult=1
}
C {lab_pin.sym} 3150 250 0 0 {name=lRF2Gt lab=RF2_6}
C {lab_pin.sym} 3150 310 0 0 {name=lRF2Gm lab=RF2_7}
C {lab_pin.sym} 3130 280 0 0 {name=lRF2Gb lab=VDD}
C {sky130_fd_pr/res_high_po_0p35.sym} 3150 360 0 0 {name=RF2H
L=21.94
model=res_high_po_0p35
spiceprefix=X
mult=1
}
C {lab_pin.sym} 3150 330 0 0 {name=lRF2Ht lab=RF2_7}
C {lab_pin.sym} 3150 390 0 0 {name=lRF2Hm lab=RF2_8}
C {lab_pin.sym} 3130 360 0 0 {name=lRF2Hb lab=VDD}
C {sky130_fd_pr/res_high_po_0p35.sym} 3150 440 0 0 {name=RF2I
L=21.94
model=res_high_po_0p35
spiceprefix=X
mult=1
}
C {lab_pin.sym} 3150 410 0 0 {name=lRF2It lab=RF2_8}
C {lab_pin.sym} 3150 470 0 0 {name=lRF2Im lab=RF2_9}
C {lab_pin.sym} 3130 440 0 0 {name=lRF2Ib lab=VDD}
C {sky130_fd_pr/res_high_po_0p35.sym} 3150 520 0 0 {name=RF2J
L=21.94
model=res_high_po_0p35
spiceprefix=X
mult=1
}
C {lab_pin.sym} 3150 490 0 0 {name=lRF2Jt lab=RF2_9}
C {lab_pin.sym} 3150 550 0 0 {name=lRF2Jm lab=RFB}
C {lab_pin.sym} 3130 520 0 0 {name=lRF2Jb lab=VDD}
C {sky130_fd_pr/res_high_po_0p35.sym} 3300 -200 0 0 {name=RF3A
L=21.94
model=res_high_po_0p35
spiceprefix=X
mult=1
}
C {lab_pin.sym} 3300 -230 0 0 {name=lRF3At lab=RFB}
C {lab_pin.sym} 3300 -170 0 0 {name=lRF3Am lab=RF3_1}
C {lab_pin.sym} 3280 -200 0 0 {name=lRF3Ab lab=VDD}
C {sky130_fd_pr/res_high_po_0p35.sym} 3300 -120 0 0 {name=RF3B
L=21.94
model=res_high_po_0p35
spiceprefix=X
mult=1
}
C {lab_pin.sym} 3300 -150 0 0 {name=lRF3Bt lab=RF3_1}
C {lab_pin.sym} 3300 -90 0 0 {name=lRF3Bm lab=RF3_2}
C {lab_pin.sym} 3280 -120 0 0 {name=lRF3Bb lab=VDD}
C {sky130_fd_pr/res_high_po_0p35.sym} 3300 -40 0 0 {name=RF3C
L=21.94
model=res_high_po_0p35
spiceprefix=X
mult=1
}
C {lab_pin.sym} 3300 -70 0 0 {name=lRF3Ct lab=RF3_2}
C {lab_pin.sym} 3300 -10 0 0 {name=lRF3Cm lab=RF3_3}
C {lab_pin.sym} 3280 -40 0 0 {name=lRF3Cb lab=VDD}
C {sky130_fd_pr/res_high_po_0p35.sym} 3300 40 0 0 {name=RF3D
L=21.94
model=res_high_po_0p35
spiceprefix=X
mult=1
}
C {lab_pin.sym} 3300 10 0 0 {name=lRF3Dt lab=RF3_3}
C {lab_pin.sym} 3300 70 0 0 {name=lRF3Dm lab=RF3_4}
C {lab_pin.sym} 3280 40 0 0 {name=lRF3Db lab=VDD}
C {sky130_fd_pr/res_high_po_0p35.sym} 3300 120 0 0 {name=RF3E
L=21.94
model=res_high_po_0p35
spiceprefix=X
mult=1
}
C {lab_pin.sym} 3300 90 0 0 {name=lRF3Et lab=RF3_4}
C {lab_pin.sym} 3300 150 0 0 {name=lRF3Em lab=RF3_5}
C {lab_pin.sym} 3280 120 0 0 {name=lRF3Eb lab=VDD}
C {sky130_fd_pr/res_high_po_0p35.sym} 3300 200 0 0 {name=RF3F
L=21.94
model=res_high_po_0p35
spiceprefix=X
mult=1
}
C {lab_pin.sym} 3300 170 0 0 {name=lRF3Ft lab=RF3_5}
C {lab_pin.sym} 3300 230 0 0 {name=lRF3Fm lab=RF3_6}
C {lab_pin.sym} 3280 200 0 0 {name=lRF3Fb lab=VDD}
C {sky130_fd_pr/res_high_po_0p35.sym} 3300 280 0 0 {name=RF3G
L=21.94
model=res_high_po_0p35
spiceprefix=X
mult=1
}
C {lab_pin.sym} 3300 250 0 0 {name=lRF3Gt lab=RF3_6}
C {lab_pin.sym} 3300 310 0 0 {name=lRF3Gm lab=RF3_7}
C {lab_pin.sym} 3280 280 0 0 {name=lRF3Gb lab=VDD}
C {sky130_fd_pr/res_high_po_0p35.sym} 3300 360 0 0 {name=RF3H
L=21.94
model=res_high_po_0p35
spiceprefix=X
mult=1
}
C {lab_pin.sym} 3300 330 0 0 {name=lRF3Ht lab=RF3_7}
C {lab_pin.sym} 3300 390 0 0 {name=lRF3Hm lab=RF3_8}
C {lab_pin.sym} 3280 360 0 0 {name=lRF3Hb lab=VDD}
C {sky130_fd_pr/res_high_po_0p35.sym} 3300 440 0 0 {name=RF3I
L=21.94
model=res_high_po_0p35
spiceprefix=X
mult=1
}
C {lab_pin.sym} 3300 410 0 0 {name=lRF3It lab=RF3_8}
C {lab_pin.sym} 3300 470 0 0 {name=lRF3Im lab=RF3_9}
C {lab_pin.sym} 3280 440 0 0 {name=lRF3Ib lab=VDD}
C {sky130_fd_pr/res_high_po_0p35.sym} 3300 520 0 0 {name=RF3J
L=21.94
model=res_high_po_0p35
spiceprefix=X
mult=1
}
C {lab_pin.sym} 3300 490 0 0 {name=lRF3Jt lab=RF3_9}
C {lab_pin.sym} 3300 550 0 0 {name=lRF3Jm lab=RFC}
C {lab_pin.sym} 3280 520 0 0 {name=lRF3Jb lab=VDD}
C {sky130_fd_pr/res_high_po_0p35.sym} 3450 -200 0 0 {name=RF4A
L=21.94
model=res_high_po_0p35
spiceprefix=X
mult=1
}
C {lab_pin.sym} 3450 -230 0 0 {name=lRF4At lab=RFC}
C {lab_pin.sym} 3450 -170 0 0 {name=lRF4Am lab=RF4_1}
C {lab_pin.sym} 3430 -200 0 0 {name=lRF4Ab lab=VDD}
C {sky130_fd_pr/res_high_po_0p35.sym} 3450 -120 0 0 {name=RF4B
L=21.94
model=res_high_po_0p35
spiceprefix=X
mult=1
}
C {lab_pin.sym} 3450 -150 0 0 {name=lRF4Bt lab=RF4_1}
C {lab_pin.sym} 3450 -90 0 0 {name=lRF4Bm lab=RF4_2}
C {lab_pin.sym} 3430 -120 0 0 {name=lRF4Bb lab=VDD}
C {sky130_fd_pr/res_high_po_0p35.sym} 3450 -40 0 0 {name=RF4C
L=21.94
model=res_high_po_0p35
spiceprefix=X
mult=1
}
C {lab_pin.sym} 3450 -70 0 0 {name=lRF4Ct lab=RF4_2}
C {lab_pin.sym} 3450 -10 0 0 {name=lRF4Cm lab=RF4_3}
C {lab_pin.sym} 3430 -40 0 0 {name=lRF4Cb lab=VDD}
C {sky130_fd_pr/res_high_po_0p35.sym} 3450 40 0 0 {name=RF4D
L=21.94
model=res_high_po_0p35
spiceprefix=X
mult=1
}
C {lab_pin.sym} 3450 10 0 0 {name=lRF4Dt lab=RF4_3}
C {lab_pin.sym} 3450 70 0 0 {name=lRF4Dm lab=RF4_4}
C {lab_pin.sym} 3430 40 0 0 {name=lRF4Db lab=VDD}
C {sky130_fd_pr/res_high_po_0p35.sym} 3450 120 0 0 {name=RF4E
L=21.94
model=res_high_po_0p35
spiceprefix=X
mult=1
}
C {lab_pin.sym} 3450 90 0 0 {name=lRF4Et lab=RF4_4}
C {lab_pin.sym} 3450 150 0 0 {name=lRF4Em lab=RF4_5}
C {lab_pin.sym} 3430 120 0 0 {name=lRF4Eb lab=VDD}
C {sky130_fd_pr/res_high_po_0p35.sym} 3450 200 0 0 {name=RF4F
L=21.94
model=res_high_po_0p35
spiceprefix=X
mult=1
}
C {lab_pin.sym} 3450 170 0 0 {name=lRF4Ft lab=RF4_5}
C {lab_pin.sym} 3450 230 0 0 {name=lRF4Fm lab=RF4_6}
C {lab_pin.sym} 3430 200 0 0 {name=lRF4Fb lab=VDD}
C {sky130_fd_pr/res_high_po_0p35.sym} 3450 280 0 0 {name=RF4G
L=21.94
model=res_high_po_0p35
spiceprefix=X
mult=1
}
C {lab_pin.sym} 3450 250 0 0 {name=lRF4Gt lab=RF4_6}
C {lab_pin.sym} 3450 310 0 0 {name=lRF4Gm lab=RF4_7}
C {lab_pin.sym} 3430 280 0 0 {name=lRF4Gb lab=VDD}
C {sky130_fd_pr/res_high_po_0p35.sym} 3450 360 0 0 {name=RF4H
L=21.94
model=res_high_po_0p35
spiceprefix=X
mult=1
}
C {lab_pin.sym} 3450 330 0 0 {name=lRF4Ht lab=RF4_7}
C {lab_pin.sym} 3450 390 0 0 {name=lRF4Hm lab=RF4_8}
C {lab_pin.sym} 3430 360 0 0 {name=lRF4Hb lab=VDD}
C {sky130_fd_pr/res_high_po_0p35.sym} 3450 440 0 0 {name=RF4I
L=21.94
model=res_high_po_0p35
spiceprefix=X
mult=1
}
C {lab_pin.sym} 3450 410 0 0 {name=lRF4It lab=RF4_8}
C {lab_pin.sym} 3450 470 0 0 {name=lRF4Im lab=RF4_9}
C {lab_pin.sym} 3430 440 0 0 {name=lRF4Ib lab=VDD}
C {sky130_fd_pr/res_high_po_0p35.sym} 3450 520 0 0 {name=RF4J
L=21.94
model=res_high_po_0p35
spiceprefix=X
mult=1
}
C {lab_pin.sym} 3450 490 0 0 {name=lRF4Jt lab=RF4_9}
C {lab_pin.sym} 3450 550 0 0 {name=lRF4Jm lab=PGATE}
C {lab_pin.sym} 3430 520 0 0 {name=lRF4Jb lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 3700 -200 0 0 {name=MCB
W=250
L=10
nf=10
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
C {lab_pin.sym} 3680 -200 0 0 {name=lMCBg lab=PGATE}
C {lab_pin.sym} 3720 -170 0 1 {name=lMCBd lab=VDD}
C {lab_pin.sym} 3720 -230 0 1 {name=lMCBs lab=VDD}
C {lab_pin.sym} 3720 -200 0 1 {name=lMCBb lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 3900 -200 0 0 {name=MSG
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
model=nfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 3880 -200 0 0 {name=lMSGg lab=SHORT}
C {lab_pin.sym} 3920 -230 0 1 {name=lMSGd lab=PGATE}
C {lab_pin.sym} 3920 -170 0 1 {name=lMSGs lab=PBIAS}
C {lab_pin.sym} 3920 -200 0 1 {name=lMSGb lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 4100 -200 0 0 {name=MC5
W=1
L=1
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
C {lab_pin.sym} 4080 -200 0 0 {name=lMC5g lab=EN}
C {lab_pin.sym} 4120 -170 0 1 {name=lMC5d lab=PGATE}
C {lab_pin.sym} 4120 -230 0 1 {name=lMC5s lab=VDD}
C {lab_pin.sym} 4120 -200 0 1 {name=lMC5b lab=VDD}
