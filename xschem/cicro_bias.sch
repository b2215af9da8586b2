v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {cicro_bias.sch   Beta-multiplier current reference with start-up} -400 -1120 0 0 0.5 0.5 {}
T {Ports} -400 -960 0 0 0.3 0.3 {}
C {iopin.sym} -380 -900 0 0 {name=p1 lab=VDD}
C {iopin.sym} -380 -870 0 0 {name=p2 lab=VSS}
C {ipin.sym} -380 -840 0 0 {name=p3 lab=EN}
C {opin.sym} -380 -810 0 0 {name=p4 lab=PBIAS}
C {opin.sym} -380 -780 0 0 {name=p5 lab=NBIAS}

T {PMOS mirror of the core, lvt for headroom at ss -40 C.
Its gate line PREF stays inside the block.} 0 -1060 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 0 -900 0 0 {name=MPA
W=7
L=1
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
C {lab_pin.sym} 20 -930 0 1 {name=l1 lab=VDD}
C {lab_pin.sym} -20 -900 0 0 {name=l2 lab=PREF}
C {lab_pin.sym} 20 -900 0 1 {name=l3 lab=VDD}
C {lab_pin.sym} 20 -870 0 1 {name=l4 lab=PREF}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 300 -900 0 0 {name=MPB
W=7
L=1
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
C {lab_pin.sym} 320 -930 0 1 {name=l5 lab=VDD}
C {lab_pin.sym} 280 -900 0 0 {name=l6 lab=PREF}
C {lab_pin.sym} 320 -900 0 1 {name=l7 lab=VDD}
C {lab_pin.sym} 320 -870 0 1 {name=l8 lab=NBIAS}

T {NMOS pair in weak inversion: W/L = 96 per unit at 10 uA.
MN2 is eight units beside the MN1 diode (K = 8), so
Iref = n UT ln(8) / R1. L = 1 keeps DIBL and flicker noise low.
Two fingers a unit, because the extracted netlist simulates every finger
and two of 48 um set the nine units in one row about as wide as it is tall.} 0 -840 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 -650 0 0 {name=MN1
W=96
L=1
nf=2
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
C {lab_pin.sym} 20 -680 0 1 {name=l9 lab=NBIAS}
C {lab_pin.sym} -20 -650 0 0 {name=l10 lab=NBIAS}
C {lab_pin.sym} 20 -650 0 1 {name=l11 lab=VSS}
C {lab_pin.sym} 20 -620 0 1 {name=l12 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 300 -650 0 0 {name=MN2A
W=96
L=1
nf=2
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
C {lab_pin.sym} 320 -680 0 1 {name=l13 lab=PREF}
C {lab_pin.sym} 280 -650 0 0 {name=l14 lab=NBIAS}
C {lab_pin.sym} 320 -650 0 1 {name=l15 lab=VSS}
C {lab_pin.sym} 320 -620 0 1 {name=l16 lab=RTOP}
C {sky130_fd_pr/nfet_01v8.sym} 500 -650 0 0 {name=MN2B
W=96
L=1
nf=2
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
C {lab_pin.sym} 520 -680 0 1 {name=l17 lab=PREF}
C {lab_pin.sym} 480 -650 0 0 {name=l18 lab=NBIAS}
C {lab_pin.sym} 520 -650 0 1 {name=l19 lab=VSS}
C {lab_pin.sym} 520 -620 0 1 {name=l20 lab=RTOP}
C {sky130_fd_pr/nfet_01v8.sym} 700 -650 0 0 {name=MN2C
W=96
L=1
nf=2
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
C {lab_pin.sym} 720 -680 0 1 {name=l21 lab=PREF}
C {lab_pin.sym} 680 -650 0 0 {name=l22 lab=NBIAS}
C {lab_pin.sym} 720 -650 0 1 {name=l23 lab=VSS}
C {lab_pin.sym} 720 -620 0 1 {name=l24 lab=RTOP}
C {sky130_fd_pr/nfet_01v8.sym} 900 -650 0 0 {name=MN2D
W=96
L=1
nf=2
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
C {lab_pin.sym} 920 -680 0 1 {name=l25 lab=PREF}
C {lab_pin.sym} 880 -650 0 0 {name=l26 lab=NBIAS}
C {lab_pin.sym} 920 -650 0 1 {name=l27 lab=VSS}
C {lab_pin.sym} 920 -620 0 1 {name=l28 lab=RTOP}
C {sky130_fd_pr/nfet_01v8.sym} 1100 -650 0 0 {name=MN2E
W=96
L=1
nf=2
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
C {lab_pin.sym} 1120 -680 0 1 {name=l29 lab=PREF}
C {lab_pin.sym} 1080 -650 0 0 {name=l30 lab=NBIAS}
C {lab_pin.sym} 1120 -650 0 1 {name=l31 lab=VSS}
C {lab_pin.sym} 1120 -620 0 1 {name=l32 lab=RTOP}
C {sky130_fd_pr/nfet_01v8.sym} 1300 -650 0 0 {name=MN2F
W=96
L=1
nf=2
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
C {lab_pin.sym} 1320 -680 0 1 {name=l33 lab=PREF}
C {lab_pin.sym} 1280 -650 0 0 {name=l34 lab=NBIAS}
C {lab_pin.sym} 1320 -650 0 1 {name=l35 lab=VSS}
C {lab_pin.sym} 1320 -620 0 1 {name=l36 lab=RTOP}
C {sky130_fd_pr/nfet_01v8.sym} 1500 -650 0 0 {name=MN2G
W=96
L=1
nf=2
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
C {lab_pin.sym} 1520 -680 0 1 {name=l37 lab=PREF}
C {lab_pin.sym} 1480 -650 0 0 {name=l38 lab=NBIAS}
C {lab_pin.sym} 1520 -650 0 1 {name=l39 lab=VSS}
C {lab_pin.sym} 1520 -620 0 1 {name=l40 lab=RTOP}
C {sky130_fd_pr/nfet_01v8.sym} 1700 -650 0 0 {name=MN2H
W=96
L=1
nf=2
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
C {lab_pin.sym} 1720 -680 0 1 {name=l41 lab=PREF}
C {lab_pin.sym} 1680 -650 0 0 {name=l42 lab=NBIAS}
C {lab_pin.sym} 1720 -650 0 1 {name=l43 lab=VSS}
C {lab_pin.sym} 1720 -620 0 1 {name=l44 lab=RTOP}

T {R1 sets 10.0 uA per branch at tt, 27 C (about 7.5 kOhm).
Its positive temperature coefficient partly offsets the rise of UT.} 60 -480 0 0 0.25 0.25 {}
C {sky130_fd_pr/res_high_po.sym} 0 -450 0 0 {name=R1
W=1.41
L=32.3
model=res_high_po
spiceprefix=X
mult=1
}
C {lab_pin.sym} 0 -480 0 0 {name=l45 lab=RTOP}
C {lab_pin.sym} 0 -420 0 0 {name=l46 lab=VSS}
C {lab_pin.sym} -20 -450 0 0 {name=l47 lab=VSS}

T {Start-up} 0 -340 0 0 0.3 0.3 {}
T {IDLE is high until the reference runs. START = EN and IDLE, and while it is high
MS1 pulls PREF into NBIAS, which turns both branches on and charges NBIAS.
MNE, a quarter of MN1, then sinks about 3 uA at tt against under 1 uA from the
long MPE (ratio 3.5 or more at every corner), IDLE falls and the latch opens MPE.
With START low no device of the start-up conducts, so only leakage remains.} 0 -320 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 -150 0 0 {name=MPR
W=0.42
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
C {lab_pin.sym} 20 -180 0 1 {name=l48 lab=VDD}
C {lab_pin.sym} -20 -150 0 0 {name=l49 lab=EN}
C {lab_pin.sym} 20 -150 0 1 {name=l50 lab=VDD}
C {lab_pin.sym} 20 -120 0 1 {name=l51 lab=IDLE}
T {Rearms IDLE while EN is low} -20 -100 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 300 -150 0 0 {name=MPE
W=0.42
L=20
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
C {lab_pin.sym} 320 -180 0 1 {name=l52 lab=VDD}
C {lab_pin.sym} 280 -150 0 0 {name=l53 lab=STARTB}
C {lab_pin.sym} 320 -150 0 1 {name=l54 lab=VDD}
C {lab_pin.sym} 320 -120 0 1 {name=l55 lab=IDLE}
T {Weak keeper, L = 20} 280 -100 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 600 -150 0 0 {name=MGP1
W=0.42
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
C {lab_pin.sym} 620 -180 0 1 {name=l56 lab=VDD}
C {lab_pin.sym} 580 -150 0 0 {name=l57 lab=IDLE}
C {lab_pin.sym} 620 -150 0 1 {name=l58 lab=VDD}
C {lab_pin.sym} 620 -120 0 1 {name=l59 lab=STARTB}
C {sky130_fd_pr/pfet_01v8.sym} 900 -150 0 0 {name=MGP2
W=0.42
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
C {lab_pin.sym} 920 -180 0 1 {name=l60 lab=VDD}
C {lab_pin.sym} 880 -150 0 0 {name=l61 lab=EN}
C {lab_pin.sym} 920 -150 0 1 {name=l62 lab=VDD}
C {lab_pin.sym} 920 -120 0 1 {name=l63 lab=STARTB}
C {sky130_fd_pr/pfet_01v8.sym} 1200 -150 0 0 {name=MIP
W=0.84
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
C {lab_pin.sym} 1220 -180 0 1 {name=l64 lab=VDD}
C {lab_pin.sym} 1180 -150 0 0 {name=l65 lab=STARTB}
C {lab_pin.sym} 1220 -150 0 1 {name=l66 lab=VDD}
C {lab_pin.sym} 1220 -120 0 1 {name=l67 lab=START}
T {NAND of IDLE and EN, then an inverter. The PMOS are 0.35 um long because
pfet_01v8 at 0.15 um leaks about 0.2 uA/um at ff, 125 C.} 600 -250 0 0 0.2 0.2 {}

C {sky130_fd_pr/nfet_01v8.sym} 0 50 0 0 {name=MNE
W=24
L=1
nf=2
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
C {lab_pin.sym} 20 20 0 1 {name=l68 lab=IDLE}
C {lab_pin.sym} -20 50 0 0 {name=l69 lab=NBIAS}
C {lab_pin.sym} 20 50 0 1 {name=l70 lab=VSS}
C {lab_pin.sym} 20 80 0 1 {name=l71 lab=VSS}
T {Quarter of MN1} -20 100 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 300 50 0 0 {name=MS1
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
C {lab_pin.sym} 320 20 0 1 {name=l72 lab=PREF}
C {lab_pin.sym} 280 50 0 0 {name=l73 lab=START}
C {lab_pin.sym} 320 50 0 1 {name=l74 lab=VSS}
C {lab_pin.sym} 320 80 0 1 {name=l75 lab=NBIAS}
T {Tens of uA out of PREF. Its source is NBIAS,
so the charge taken from PREF charges the NMOS gates.
Kept weak, because a harder kick overshoots NBIAS, and MNO
then pulls PBIAS to 0.6 V and M7 lifts the held output to 1.05 V at ff_hot} 280 100 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 600 50 0 0 {name=MGN1
W=0.42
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
C {lab_pin.sym} 620 20 0 1 {name=l76 lab=STARTB}
C {lab_pin.sym} 580 50 0 0 {name=l77 lab=IDLE}
C {lab_pin.sym} 620 50 0 1 {name=l78 lab=VSS}
C {lab_pin.sym} 620 80 0 1 {name=l79 lab=NAND_MID}
C {sky130_fd_pr/nfet_01v8.sym} 900 50 0 0 {name=MGN2
W=0.42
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
C {lab_pin.sym} 920 20 0 1 {name=l80 lab=NAND_MID}
C {lab_pin.sym} 880 50 0 0 {name=l81 lab=EN}
C {lab_pin.sym} 920 50 0 1 {name=l82 lab=VSS}
C {lab_pin.sym} 920 80 0 1 {name=l83 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 1200 50 0 0 {name=MIN
W=0.42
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
C {lab_pin.sym} 1220 20 0 1 {name=l84 lab=START}
C {lab_pin.sym} 1180 50 0 0 {name=l85 lab=STARTB}
C {lab_pin.sym} 1220 50 0 1 {name=l86 lab=VSS}
C {lab_pin.sym} 1220 80 0 1 {name=l87 lab=VSS}

T {CE holds IDLE near VDD while the supply ramps, so the latch powers up in
the start state. Without it the latch came up idle at ss -40 C on a 100 us ramp.} 0 180 0 0 0.25 0.25 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 0 300 0 0 {name=CE
model=cap_mim_m3_1
W=8
L=8
MF=1
spiceprefix=X
}
C {lab_pin.sym} 0 270 0 0 {name=l88 lab=IDLE}
C {lab_pin.sym} 0 330 0 0 {name=l89 lab=VDD}


T {PBIAS output branch. MPO is regular Vt, because lvt M5 and M7 leaked
2.75 uA at ff, 125 C in power-down. MNO is 1.25 units of MN1, so MPO carries 12.5 uA.
MNO has five fingers of 24 um, which fit beside the MN1 array.
MPO is that unit of the OTA's M5 and M7 (W5/4 and L5 from tools/size_ota.py),
so their currents are width ratios.
PBIAS has no kick of its own. One pulled it to 0.07 V and M7 drove OUT to 1.4 V,
while MNO alone, driven by the NBIAS kick, settles it in about 0.15 us.} 1900 -1080 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8.sym} 2000 -900 0 0 {name=MPO
W=9.09
L=0.99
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
C {lab_pin.sym} 1980 -900 0 0 {name=l200g lab=PBIAS}
C {lab_pin.sym} 2020 -870 0 1 {name=l200d lab=PBIAS}
C {lab_pin.sym} 2020 -930 0 1 {name=l200s lab=VDD}
C {lab_pin.sym} 2020 -900 0 1 {name=l200b lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 2000 -650 0 0 {name=MNO
W=120
L=1
nf=5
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
C {lab_pin.sym} 1980 -650 0 0 {name=l201g lab=NBIAS}
C {lab_pin.sym} 2020 -680 0 1 {name=l201d lab=PBIAS}
C {lab_pin.sym} 2020 -620 0 1 {name=l201s lab=VSS}
C {lab_pin.sym} 2020 -650 0 1 {name=l201b lab=VSS}
