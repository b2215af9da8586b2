v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {cicro_trim.sch   Output trim, R-2R ladder into the tap} 0 -700 0 0 0.5 0.5 {}
T {Typed out by xschem/cicro_trim.py, not drawn by hand} 0 -650 0 0 0.25 0.25 {}
C {iopin.sym} -400 -560 0 0 {name=p1 lab=VDD}
C {iopin.sym} -400 -530 0 0 {name=p2 lab=VSS}
C {iopin.sym} -400 -500 0 0 {name=p3 lab=TOP}
C {iopin.sym} -400 -470 0 0 {name=p4 lab=MID}
C {ipin.sym} -400 -440 0 0 {name=p5 lab=TRIM0}
C {ipin.sym} -400 -410 0 0 {name=p6 lab=TRIM1}
C {ipin.sym} -400 -380 0 0 {name=p7 lab=TRIM2}
C {ipin.sym} -400 -350 0 0 {name=p8 lab=TRIM3}
C {ipin.sym} -400 -320 0 0 {name=p9 lab=TRIM4}
C {ipin.sym} -400 -290 0 0 {name=p10 lab=TRIM5}
C {ipin.sym} -400 -260 0 0 {name=p11 lab=TRIM6}
T {TRIM6 is the sign bit, so its leg is driven inverted and code 0 leaves the output untrimmed} 0 -600 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 -520 0 0 {name=MI1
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
C {lab_pin.sym} -20 -520 0 0 {name=l1 lab=TRIM6}
C {lab_pin.sym} 20 -490 0 1 {name=l2 lab=SIGN}
C {lab_pin.sym} 20 -550 0 1 {name=l3 lab=VDD}
C {lab_pin.sym} 20 -520 0 1 {name=l4 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 0 -420 0 0 {name=MI2
W=0.5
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
C {lab_pin.sym} -20 -420 0 0 {name=l5 lab=TRIM6}
C {lab_pin.sym} 20 -450 0 1 {name=l6 lab=SIGN}
C {lab_pin.sym} 20 -390 0 1 {name=l7 lab=VSS}
C {lab_pin.sym} 20 -420 0 1 {name=l8 lab=VSS}
T {Leg drivers. Each leg goes to TOP or VSS, so the ladder is ratiometric to the output.} 0 -320 0 0 0.25 0.25 {}
T {The PMOS wells sit on TOP to keep body effect out of the 1 V switch.} 0 -300 0 0 0.25 0.25 {}
T {PMOS 40 um against the NMOS's 1 um, as their drives differ, so that the carry from -1 to 0 stays monotonic cold} 0 -280 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 -200 0 0 {name=MP0
W=40
L=0.15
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
C {lab_pin.sym} -20 -200 0 0 {name=l9 lab=TRIM0}
C {lab_pin.sym} 20 -170 0 1 {name=l10 lab=S0}
C {lab_pin.sym} 20 -230 0 1 {name=l11 lab=TOP}
C {lab_pin.sym} 20 -200 0 1 {name=l12 lab=TOP}
C {sky130_fd_pr/nfet_01v8.sym} 0 -80 0 0 {name=MN0
W=1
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
C {lab_pin.sym} -20 -80 0 0 {name=l13 lab=TRIM0}
C {lab_pin.sym} 20 -110 0 1 {name=l14 lab=S0}
C {lab_pin.sym} 20 -50 0 1 {name=l15 lab=VSS}
C {lab_pin.sym} 20 -80 0 1 {name=l16 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 200 -200 0 0 {name=MP1
W=40
L=0.15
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
C {lab_pin.sym} 180 -200 0 0 {name=l17 lab=TRIM1}
C {lab_pin.sym} 220 -170 0 1 {name=l18 lab=S1}
C {lab_pin.sym} 220 -230 0 1 {name=l19 lab=TOP}
C {lab_pin.sym} 220 -200 0 1 {name=l20 lab=TOP}
C {sky130_fd_pr/nfet_01v8.sym} 200 -80 0 0 {name=MN1
W=1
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
C {lab_pin.sym} 180 -80 0 0 {name=l21 lab=TRIM1}
C {lab_pin.sym} 220 -110 0 1 {name=l22 lab=S1}
C {lab_pin.sym} 220 -50 0 1 {name=l23 lab=VSS}
C {lab_pin.sym} 220 -80 0 1 {name=l24 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 400 -200 0 0 {name=MP2
W=40
L=0.15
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
C {lab_pin.sym} 380 -200 0 0 {name=l25 lab=TRIM2}
C {lab_pin.sym} 420 -170 0 1 {name=l26 lab=S2}
C {lab_pin.sym} 420 -230 0 1 {name=l27 lab=TOP}
C {lab_pin.sym} 420 -200 0 1 {name=l28 lab=TOP}
C {sky130_fd_pr/nfet_01v8.sym} 400 -80 0 0 {name=MN2
W=1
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
C {lab_pin.sym} 380 -80 0 0 {name=l29 lab=TRIM2}
C {lab_pin.sym} 420 -110 0 1 {name=l30 lab=S2}
C {lab_pin.sym} 420 -50 0 1 {name=l31 lab=VSS}
C {lab_pin.sym} 420 -80 0 1 {name=l32 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 600 -200 0 0 {name=MP3
W=40
L=0.15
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
C {lab_pin.sym} 580 -200 0 0 {name=l33 lab=TRIM3}
C {lab_pin.sym} 620 -170 0 1 {name=l34 lab=S3}
C {lab_pin.sym} 620 -230 0 1 {name=l35 lab=TOP}
C {lab_pin.sym} 620 -200 0 1 {name=l36 lab=TOP}
C {sky130_fd_pr/nfet_01v8.sym} 600 -80 0 0 {name=MN3
W=1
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
C {lab_pin.sym} 580 -80 0 0 {name=l37 lab=TRIM3}
C {lab_pin.sym} 620 -110 0 1 {name=l38 lab=S3}
C {lab_pin.sym} 620 -50 0 1 {name=l39 lab=VSS}
C {lab_pin.sym} 620 -80 0 1 {name=l40 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 800 -200 0 0 {name=MP4
W=40
L=0.15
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
C {lab_pin.sym} 780 -200 0 0 {name=l41 lab=TRIM4}
C {lab_pin.sym} 820 -170 0 1 {name=l42 lab=S4}
C {lab_pin.sym} 820 -230 0 1 {name=l43 lab=TOP}
C {lab_pin.sym} 820 -200 0 1 {name=l44 lab=TOP}
C {sky130_fd_pr/nfet_01v8.sym} 800 -80 0 0 {name=MN4
W=1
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
C {lab_pin.sym} 780 -80 0 0 {name=l45 lab=TRIM4}
C {lab_pin.sym} 820 -110 0 1 {name=l46 lab=S4}
C {lab_pin.sym} 820 -50 0 1 {name=l47 lab=VSS}
C {lab_pin.sym} 820 -80 0 1 {name=l48 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 1000 -200 0 0 {name=MP5
W=40
L=0.15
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
C {lab_pin.sym} 980 -200 0 0 {name=l49 lab=TRIM5}
C {lab_pin.sym} 1020 -170 0 1 {name=l50 lab=S5}
C {lab_pin.sym} 1020 -230 0 1 {name=l51 lab=TOP}
C {lab_pin.sym} 1020 -200 0 1 {name=l52 lab=TOP}
C {sky130_fd_pr/nfet_01v8.sym} 1000 -80 0 0 {name=MN5
W=1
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
C {lab_pin.sym} 980 -80 0 0 {name=l53 lab=TRIM5}
C {lab_pin.sym} 1020 -110 0 1 {name=l54 lab=S5}
C {lab_pin.sym} 1020 -50 0 1 {name=l55 lab=VSS}
C {lab_pin.sym} 1020 -80 0 1 {name=l56 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 1200 -200 0 0 {name=MP6
W=40
L=0.15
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
C {lab_pin.sym} 1180 -200 0 0 {name=l57 lab=SIGN}
C {lab_pin.sym} 1220 -170 0 1 {name=l58 lab=S6}
C {lab_pin.sym} 1220 -230 0 1 {name=l59 lab=TOP}
C {lab_pin.sym} 1220 -200 0 1 {name=l60 lab=TOP}
C {sky130_fd_pr/nfet_01v8.sym} 1200 -80 0 0 {name=MN6
W=1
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
C {lab_pin.sym} 1180 -80 0 0 {name=l61 lab=SIGN}
C {lab_pin.sym} 1220 -110 0 1 {name=l62 lab=S6}
C {lab_pin.sym} 1220 -50 0 1 {name=l63 lab=VSS}
C {lab_pin.sym} 1220 -80 0 1 {name=l64 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 1400 -200 0 0 {name=MPT
W=40
L=0.15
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
C {lab_pin.sym} 1380 -200 0 0 {name=l65 lab=VSS}
C {lab_pin.sym} 1420 -170 0 1 {name=l66 lab=ST}
C {lab_pin.sym} 1420 -230 0 1 {name=l67 lab=TOP}
C {lab_pin.sym} 1420 -200 0 1 {name=l68 lab=TOP}
C {sky130_fd_pr/nfet_01v8.sym} 1400 -80 0 0 {name=MNT
W=1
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
C {lab_pin.sym} 1380 -80 0 0 {name=l69 lab=VSS}
C {lab_pin.sym} 1420 -110 0 1 {name=l70 lab=ST}
C {lab_pin.sym} 1420 -50 0 1 {name=l71 lab=VSS}
C {lab_pin.sym} 1420 -80 0 1 {name=l72 lab=VSS}
T {The termination's NMOS is held off and keeps the legs' loads equal} 1400 -20 0 0 0.25 0.25 {}
T {Ladder. Legs are two units, rungs one unit, and the output node is MID itself,} 0 60 0 0 0.25 0.25 {}
T {so the tap sees the ladder's 108 kOhm and a step of VOUT / 128 at its Thevenin source.} 0 80 0 0 0.25 0.25 {}
C {sky130_fd_pr/res_high_po.sym} 0 200 0 0 {name=RL0A
W=0.69
L=234.99
model=res_high_po
spiceprefix=X
mult=1}
C {lab_pin.sym} 0 170 0 0 {name=l73 lab=S0}
C {lab_pin.sym} 0 230 0 0 {name=l74 lab=Y0}
C {lab_pin.sym} -20 200 0 0 {name=l75 lab=VSS}
C {sky130_fd_pr/res_high_po.sym} 0 320 0 0 {name=RL0B
W=0.69
L=234.99
model=res_high_po
spiceprefix=X
mult=1}
C {lab_pin.sym} 0 290 0 0 {name=l76 lab=Y0}
C {lab_pin.sym} 0 350 0 0 {name=l77 lab=L0}
C {lab_pin.sym} -20 320 0 0 {name=l78 lab=VSS}
C {sky130_fd_pr/res_high_po.sym} 200 200 0 0 {name=RL1A
W=0.69
L=234.99
model=res_high_po
spiceprefix=X
mult=1}
C {lab_pin.sym} 200 170 0 0 {name=l79 lab=S1}
C {lab_pin.sym} 200 230 0 0 {name=l80 lab=Y1}
C {lab_pin.sym} 180 200 0 0 {name=l81 lab=VSS}
C {sky130_fd_pr/res_high_po.sym} 200 320 0 0 {name=RL1B
W=0.69
L=234.99
model=res_high_po
spiceprefix=X
mult=1}
C {lab_pin.sym} 200 290 0 0 {name=l82 lab=Y1}
C {lab_pin.sym} 200 350 0 0 {name=l83 lab=L1}
C {lab_pin.sym} 180 320 0 0 {name=l84 lab=VSS}
C {sky130_fd_pr/res_high_po.sym} 400 200 0 0 {name=RL2A
W=0.69
L=234.99
model=res_high_po
spiceprefix=X
mult=1}
C {lab_pin.sym} 400 170 0 0 {name=l85 lab=S2}
C {lab_pin.sym} 400 230 0 0 {name=l86 lab=Y2}
C {lab_pin.sym} 380 200 0 0 {name=l87 lab=VSS}
C {sky130_fd_pr/res_high_po.sym} 400 320 0 0 {name=RL2B
W=0.69
L=234.99
model=res_high_po
spiceprefix=X
mult=1}
C {lab_pin.sym} 400 290 0 0 {name=l88 lab=Y2}
C {lab_pin.sym} 400 350 0 0 {name=l89 lab=L2}
C {lab_pin.sym} 380 320 0 0 {name=l90 lab=VSS}
C {sky130_fd_pr/res_high_po.sym} 600 200 0 0 {name=RL3A
W=0.69
L=234.99
model=res_high_po
spiceprefix=X
mult=1}
C {lab_pin.sym} 600 170 0 0 {name=l91 lab=S3}
C {lab_pin.sym} 600 230 0 0 {name=l92 lab=Y3}
C {lab_pin.sym} 580 200 0 0 {name=l93 lab=VSS}
C {sky130_fd_pr/res_high_po.sym} 600 320 0 0 {name=RL3B
W=0.69
L=234.99
model=res_high_po
spiceprefix=X
mult=1}
C {lab_pin.sym} 600 290 0 0 {name=l94 lab=Y3}
C {lab_pin.sym} 600 350 0 0 {name=l95 lab=L3}
C {lab_pin.sym} 580 320 0 0 {name=l96 lab=VSS}
C {sky130_fd_pr/res_high_po.sym} 800 200 0 0 {name=RL4A
W=0.69
L=234.99
model=res_high_po
spiceprefix=X
mult=1}
C {lab_pin.sym} 800 170 0 0 {name=l97 lab=S4}
C {lab_pin.sym} 800 230 0 0 {name=l98 lab=Y4}
C {lab_pin.sym} 780 200 0 0 {name=l99 lab=VSS}
C {sky130_fd_pr/res_high_po.sym} 800 320 0 0 {name=RL4B
W=0.69
L=234.99
model=res_high_po
spiceprefix=X
mult=1}
C {lab_pin.sym} 800 290 0 0 {name=l100 lab=Y4}
C {lab_pin.sym} 800 350 0 0 {name=l101 lab=L4}
C {lab_pin.sym} 780 320 0 0 {name=l102 lab=VSS}
C {sky130_fd_pr/res_high_po.sym} 1000 200 0 0 {name=RL5A
W=0.69
L=234.99
model=res_high_po
spiceprefix=X
mult=1}
C {lab_pin.sym} 1000 170 0 0 {name=l103 lab=S5}
C {lab_pin.sym} 1000 230 0 0 {name=l104 lab=Y5}
C {lab_pin.sym} 980 200 0 0 {name=l105 lab=VSS}
C {sky130_fd_pr/res_high_po.sym} 1000 320 0 0 {name=RL5B
W=0.69
L=234.99
model=res_high_po
spiceprefix=X
mult=1}
C {lab_pin.sym} 1000 290 0 0 {name=l106 lab=Y5}
C {lab_pin.sym} 1000 350 0 0 {name=l107 lab=L5}
C {lab_pin.sym} 980 320 0 0 {name=l108 lab=VSS}
C {sky130_fd_pr/res_high_po.sym} 1200 200 0 0 {name=RL6A
W=0.69
L=234.99
model=res_high_po
spiceprefix=X
mult=1}
C {lab_pin.sym} 1200 170 0 0 {name=l109 lab=S6}
C {lab_pin.sym} 1200 230 0 0 {name=l110 lab=Y6}
C {lab_pin.sym} 1180 200 0 0 {name=l111 lab=VSS}
C {sky130_fd_pr/res_high_po.sym} 1200 320 0 0 {name=RL6B
W=0.69
L=234.99
model=res_high_po
spiceprefix=X
mult=1}
C {lab_pin.sym} 1200 290 0 0 {name=l112 lab=Y6}
C {lab_pin.sym} 1200 350 0 0 {name=l113 lab=MID}
C {lab_pin.sym} 1180 320 0 0 {name=l114 lab=VSS}
C {sky130_fd_pr/res_high_po.sym} 1400 200 0 0 {name=RLTA
W=0.69
L=234.99
model=res_high_po
spiceprefix=X
mult=1}
C {lab_pin.sym} 1400 170 0 0 {name=l115 lab=ST}
C {lab_pin.sym} 1400 230 0 0 {name=l116 lab=YT}
C {lab_pin.sym} 1380 200 0 0 {name=l117 lab=VSS}
C {sky130_fd_pr/res_high_po.sym} 1400 320 0 0 {name=RLTB
W=0.69
L=234.99
model=res_high_po
spiceprefix=X
mult=1}
C {lab_pin.sym} 1400 290 0 0 {name=l118 lab=YT}
C {lab_pin.sym} 1400 350 0 0 {name=l119 lab=L0}
C {lab_pin.sym} 1380 320 0 0 {name=l120 lab=VSS}
C {sky130_fd_pr/res_high_po.sym} 200 460 0 0 {name=RR1
W=0.69
L=234.99
model=res_high_po
spiceprefix=X
mult=1}
C {lab_pin.sym} 200 430 0 0 {name=l121 lab=L0}
C {lab_pin.sym} 200 490 0 0 {name=l122 lab=L1}
C {lab_pin.sym} 180 460 0 0 {name=l123 lab=VSS}
C {sky130_fd_pr/res_high_po.sym} 400 460 0 0 {name=RR2
W=0.69
L=234.99
model=res_high_po
spiceprefix=X
mult=1}
C {lab_pin.sym} 400 430 0 0 {name=l124 lab=L1}
C {lab_pin.sym} 400 490 0 0 {name=l125 lab=L2}
C {lab_pin.sym} 380 460 0 0 {name=l126 lab=VSS}
C {sky130_fd_pr/res_high_po.sym} 600 460 0 0 {name=RR3
W=0.69
L=234.99
model=res_high_po
spiceprefix=X
mult=1}
C {lab_pin.sym} 600 430 0 0 {name=l127 lab=L2}
C {lab_pin.sym} 600 490 0 0 {name=l128 lab=L3}
C {lab_pin.sym} 580 460 0 0 {name=l129 lab=VSS}
C {sky130_fd_pr/res_high_po.sym} 800 460 0 0 {name=RR4
W=0.69
L=234.99
model=res_high_po
spiceprefix=X
mult=1}
C {lab_pin.sym} 800 430 0 0 {name=l130 lab=L3}
C {lab_pin.sym} 800 490 0 0 {name=l131 lab=L4}
C {lab_pin.sym} 780 460 0 0 {name=l132 lab=VSS}
C {sky130_fd_pr/res_high_po.sym} 1000 460 0 0 {name=RR5
W=0.69
L=234.99
model=res_high_po
spiceprefix=X
mult=1}
C {lab_pin.sym} 1000 430 0 0 {name=l133 lab=L4}
C {lab_pin.sym} 1000 490 0 0 {name=l134 lab=L5}
C {lab_pin.sym} 980 460 0 0 {name=l135 lab=VSS}
C {sky130_fd_pr/res_high_po.sym} 1200 460 0 0 {name=RR6
W=0.69
L=234.99
model=res_high_po
spiceprefix=X
mult=1}
C {lab_pin.sym} 1200 430 0 0 {name=l136 lab=L5}
C {lab_pin.sym} 1200 490 0 0 {name=l137 lab=MID}
C {lab_pin.sym} 1180 460 0 0 {name=l138 lab=VSS}
