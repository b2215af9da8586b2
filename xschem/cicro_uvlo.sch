v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {cicro_uvlo.sch   Supply monitor that qualifies READY} 0 -620 0 0 0.5 0.5 {}
C {iopin.sym} -380 -560 0 0 {name=p1 lab=VDD}
C {iopin.sym} -380 -530 0 0 {name=p2 lab=VSS}
C {ipin.sym} -380 -500 0 0 {name=p3 lab=EN}
C {iopin.sym} -380 -470 0 0 {name=p4 lab=PBIAS}
C {iopin.sym} -380 -440 0 0 {name=p5 lab=VREF}
C {ipin.sym} -380 -410 0 0 {name=p6 lab=RDYIN}
C {opin.sym} -380 -380 0 0 {name=p7 lab=READY}
T {Sense tap of 10 in 28 units of 36 um, which meets VREF at 1.40 V of supply and trips near 1.44 V with MP's offset} 0 -560 0 0 0.25 0.25 {}
T {MH shorts one top unit while GOOD is high, so the supply must fall to about 1.40 V to clear it} 0 -540 0 0 0.25 0.25 {}
C {sky130_fd_pr/res_high_po.sym} 0 -460 0 0 {name=RH
W=1
L=36
model=res_high_po
spiceprefix=X
mult=1}
C {lab_pin.sym} 0 -490 0 0 {name=lrha lab=VDD}
C {lab_pin.sym} 0 -430 0 0 {name=lrhb lab=T1}
C {lab_pin.sym} -20 -460 0 0 {name=lrhc lab=VSS}
C {sky130_fd_pr/res_high_po.sym} 100 -460 0 0 {name=RT
W=1
L=612
model=res_high_po
spiceprefix=X
mult=1}
C {lab_pin.sym} 100 -490 0 0 {name=lrta lab=T1}
C {lab_pin.sym} 100 -430 0 0 {name=lrtb lab=SNS}
C {lab_pin.sym} 80 -460 0 0 {name=lrtc lab=VSS}
C {sky130_fd_pr/res_high_po.sym} 200 -460 0 0 {name=RB
W=1
L=360
model=res_high_po
spiceprefix=X
mult=1}
C {lab_pin.sym} 200 -490 0 0 {name=lrba lab=SNS}
C {lab_pin.sym} 200 -430 0 0 {name=lrbb lab=FT}
C {lab_pin.sym} 180 -460 0 0 {name=lrbc lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 300 -460 0 0 {name=MF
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
C {lab_pin.sym} 280 -460 0 0 {name=lmfg lab=EN}
C {lab_pin.sym} 320 -490 0 1 {name=lmfd lab=FT}
C {lab_pin.sym} 320 -430 0 1 {name=lmfs lab=VSS}
C {lab_pin.sym} 320 -460 0 1 {name=lmfb lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 420 -460 0 0 {name=MH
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
C {lab_pin.sym} 400 -460 0 0 {name=lmhg lab=GOODB}
C {lab_pin.sym} 440 -430 0 1 {name=lmhd lab=T1}
C {lab_pin.sym} 440 -490 0 1 {name=lmhs lab=VDD}
C {lab_pin.sym} 440 -460 0 1 {name=lmhb lab=VDD}
T {Comparator on VREF, 2 uA tail from PBIAS, off with the bias in power-down} 0 -340 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 -260 0 0 {name=MT
W=1.56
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
C {lab_pin.sym} -20 -260 0 0 {name=lmtg lab=PBIAS}
C {lab_pin.sym} 20 -230 0 1 {name=lmtd lab=CSU}
C {lab_pin.sym} 20 -290 0 1 {name=lmts lab=VDD}
C {lab_pin.sym} 20 -260 0 1 {name=lmtb lab=VDD}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 120 -260 0 0 {name=MU1
W=4
L=4
nf=1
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
C {lab_pin.sym} 100 -260 0 0 {name=lmu1g lab=VREF}
C {lab_pin.sym} 140 -230 0 1 {name=lmu1d lab=DM}
C {lab_pin.sym} 140 -290 0 1 {name=lmu1s lab=CSU}
C {lab_pin.sym} 140 -260 0 1 {name=lmu1b lab=VDD}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 240 -260 0 0 {name=MU2
W=4
L=4
nf=1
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
C {lab_pin.sym} 220 -260 0 0 {name=lmu2g lab=SNS}
C {lab_pin.sym} 260 -230 0 1 {name=lmu2d lab=CO}
C {lab_pin.sym} 260 -290 0 1 {name=lmu2s lab=CSU}
C {lab_pin.sym} 260 -260 0 1 {name=lmu2b lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 120 -160 0 0 {name=MU3
W=2
L=2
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
C {lab_pin.sym} 100 -160 0 0 {name=lmu3g lab=DM}
C {lab_pin.sym} 140 -190 0 1 {name=lmu3d lab=DM}
C {lab_pin.sym} 140 -130 0 1 {name=lmu3s lab=VSS}
C {lab_pin.sym} 140 -160 0 1 {name=lmu3b lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 240 -160 0 0 {name=MU4
W=2
L=2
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
C {lab_pin.sym} 220 -160 0 0 {name=lmu4g lab=DM}
C {lab_pin.sym} 260 -190 0 1 {name=lmu4d lab=CO}
C {lab_pin.sym} 260 -130 0 1 {name=lmu4s lab=VSS}
C {lab_pin.sym} 260 -160 0 1 {name=lmu4b lab=VSS}
T {MP sources a small current into CO, so a pair starved of headroom at low supply reads not good} 360 -300 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8.sym} 360 -260 0 0 {name=MP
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
C {lab_pin.sym} 340 -260 0 0 {name=lmpg lab=PBIAS}
C {lab_pin.sym} 380 -230 0 1 {name=lmpd lab=CO}
C {lab_pin.sym} 380 -290 0 1 {name=lmps lab=VDD}
C {lab_pin.sym} 380 -260 0 1 {name=lmpb lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 480 -260 0 0 {name=MR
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
C {lab_pin.sym} 460 -260 0 0 {name=lmrg lab=EN}
C {lab_pin.sym} 500 -230 0 1 {name=lmrd lab=CO}
C {lab_pin.sym} 500 -290 0 1 {name=lmrs lab=VDD}
C {lab_pin.sym} 500 -260 0 1 {name=lmrb lab=VDD}
T {GOOD, its inverse for MH, and READY as RDYIN and GOOD, long L against leakage at 125 C} 0 -60 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 20 0 0 {name=MG1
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
C {lab_pin.sym} -20 20 0 0 {name=lmg1g lab=CO}
C {lab_pin.sym} 20 50 0 1 {name=lmg1d lab=GOOD}
C {lab_pin.sym} 20 -10 0 1 {name=lmg1s lab=VDD}
C {lab_pin.sym} 20 20 0 1 {name=lmg1b lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 0 100 0 0 {name=MG2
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
C {lab_pin.sym} -20 100 0 0 {name=lmg2g lab=CO}
C {lab_pin.sym} 20 70 0 1 {name=lmg2d lab=GOOD}
C {lab_pin.sym} 20 130 0 1 {name=lmg2s lab=VSS}
C {lab_pin.sym} 20 100 0 1 {name=lmg2b lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 120 20 0 0 {name=MG3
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
C {lab_pin.sym} 100 20 0 0 {name=lmg3g lab=GOOD}
C {lab_pin.sym} 140 50 0 1 {name=lmg3d lab=GOODB}
C {lab_pin.sym} 140 -10 0 1 {name=lmg3s lab=VDD}
C {lab_pin.sym} 140 20 0 1 {name=lmg3b lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 120 100 0 0 {name=MG4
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
C {lab_pin.sym} 100 100 0 0 {name=lmg4g lab=GOOD}
C {lab_pin.sym} 140 70 0 1 {name=lmg4d lab=GOODB}
C {lab_pin.sym} 140 130 0 1 {name=lmg4s lab=VSS}
C {lab_pin.sym} 140 100 0 1 {name=lmg4b lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 240 20 0 0 {name=MN1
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
C {lab_pin.sym} 220 20 0 0 {name=lmn1g lab=RDYIN}
C {lab_pin.sym} 260 50 0 1 {name=lmn1d lab=RDYB}
C {lab_pin.sym} 260 -10 0 1 {name=lmn1s lab=VDD}
C {lab_pin.sym} 260 20 0 1 {name=lmn1b lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 360 20 0 0 {name=MN2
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
C {lab_pin.sym} 340 20 0 0 {name=lmn2g lab=GOOD}
C {lab_pin.sym} 380 50 0 1 {name=lmn2d lab=RDYB}
C {lab_pin.sym} 380 -10 0 1 {name=lmn2s lab=VDD}
C {lab_pin.sym} 380 20 0 1 {name=lmn2b lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 240 100 0 0 {name=MN3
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
C {lab_pin.sym} 220 100 0 0 {name=lmn3g lab=RDYIN}
C {lab_pin.sym} 260 70 0 1 {name=lmn3d lab=RDYB}
C {lab_pin.sym} 260 130 0 1 {name=lmn3s lab=X1}
C {lab_pin.sym} 260 100 0 1 {name=lmn3b lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 240 180 0 0 {name=MN4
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
C {lab_pin.sym} 220 180 0 0 {name=lmn4g lab=GOOD}
C {lab_pin.sym} 260 150 0 1 {name=lmn4d lab=X1}
C {lab_pin.sym} 260 210 0 1 {name=lmn4s lab=VSS}
C {lab_pin.sym} 260 180 0 1 {name=lmn4b lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 480 20 0 0 {name=MG5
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
C {lab_pin.sym} 460 20 0 0 {name=lmg5g lab=RDYB}
C {lab_pin.sym} 500 50 0 1 {name=lmg5d lab=READY}
C {lab_pin.sym} 500 -10 0 1 {name=lmg5s lab=VDD}
C {lab_pin.sym} 500 20 0 1 {name=lmg5b lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 480 100 0 0 {name=MG6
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
C {lab_pin.sym} 460 100 0 0 {name=lmg6g lab=RDYB}
C {lab_pin.sym} 500 70 0 1 {name=lmg6d lab=READY}
C {lab_pin.sym} 500 130 0 1 {name=lmg6s lab=VSS}
C {lab_pin.sym} 500 100 0 1 {name=lmg6b lab=VSS}
T {Estimated wire loads} 700 -100 0 0 0.25 0.25 {}
C {capa.sym} 700 0 0 0 {name=C1 value=5f m=1}
C {lab_pin.sym} 700 -30 0 0 {name=lc1a lab=SNS}
C {lab_pin.sym} 700 30 0 0 {name=lc1b lab=VSS}
C {capa.sym} 800 0 0 0 {name=C2 value=5f m=1}
C {lab_pin.sym} 800 -30 0 0 {name=lc2a lab=CO}
C {lab_pin.sym} 800 30 0 0 {name=lc2b lab=VSS}
C {capa.sym} 900 0 0 0 {name=C3 value=10f m=1}
C {lab_pin.sym} 900 -30 0 0 {name=lc3a lab=READY}
C {lab_pin.sym} 900 30 0 0 {name=lc3b lab=VSS}
