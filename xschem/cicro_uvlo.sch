v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {cicro_uvlo.sch   Supply and reference monitor} 0 -620 0 0 0.5 0.5 {}
C {iopin.sym} -380 -560 0 0 {name=p1 lab=VDD}
C {iopin.sym} -380 -530 0 0 {name=p2 lab=VSS}
C {ipin.sym} -380 -500 0 0 {name=p3 lab=EN}
C {iopin.sym} -380 -470 0 0 {name=p4 lab=PBIAS}
C {iopin.sym} -380 -440 0 0 {name=p5 lab=VREF}
C {opin.sym} -380 -410 0 0 {name=p6 lab=GOOD}
T {Sense tap SNS at 10 in 28 units of 1.41 x 51 um, which meets VREF at 1.40 V of supply and trips near 1.44 V with MP's offset. VREF tap TV at 5 in 28} 0 -560 0 0 0.25 0.25 {}
T {The string is 28 equal units in series, as drawn in one array, so that every unit carries its own heads and the taps track} 700 -520 0 0 0.25 0.25 {}
T {MH shorts one top unit while GOOD is high, so the supply must fall to about 1.40 V to clear it. TV rises by 1/27 with it, a few mV against VREF's margin} 0 -540 0 0 0.25 0.25 {}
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
T {Supply comparator, tail from PBIAS at twice the width of MT2. The pair is 8 by 2 um, the area of the VREF pair at four times its W/L, so that it keeps headroom for the tail at 1.4 V in ss_cold and CO rises faster when the supply falls. Off with the bias in power-down} 0 -340 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 -260 0 0 {name=MT
W=3.12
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
W=8
L=2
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
W=8
L=2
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
T {MP sources a small current into CO, so a pair starved of headroom at low supply reads not good. It is half the length of MPV because the wider pair needs twice the current for the same offset and trip} 360 -300 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8.sym} 360 -260 0 0 {name=MP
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
T {Second comparator, VREF against TV. CV falls once VREF is above 0.18 VDD, so GOOD holds low while VREF is absent or late} 0 -980 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 -900 0 0 {name=MT2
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
C {lab_pin.sym} -20 -900 0 0 {name=lmt2g lab=PBIAS}
C {lab_pin.sym} 20 -870 0 1 {name=lmt2d lab=CSV}
C {lab_pin.sym} 20 -930 0 1 {name=lmt2s lab=VDD}
C {lab_pin.sym} 20 -900 0 1 {name=lmt2b lab=VDD}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 120 -900 0 0 {name=MV1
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
C {lab_pin.sym} 100 -900 0 0 {name=lmv1g lab=TV}
C {lab_pin.sym} 140 -870 0 1 {name=lmv1d lab=DV}
C {lab_pin.sym} 140 -930 0 1 {name=lmv1s lab=CSV}
C {lab_pin.sym} 140 -900 0 1 {name=lmv1b lab=VDD}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 240 -900 0 0 {name=MV2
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
C {lab_pin.sym} 220 -900 0 0 {name=lmv2g lab=VREF}
C {lab_pin.sym} 260 -870 0 1 {name=lmv2d lab=CV}
C {lab_pin.sym} 260 -930 0 1 {name=lmv2s lab=CSV}
C {lab_pin.sym} 260 -900 0 1 {name=lmv2b lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 120 -800 0 0 {name=MV3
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
C {lab_pin.sym} 100 -800 0 0 {name=lmv3g lab=DV}
C {lab_pin.sym} 140 -830 0 1 {name=lmv3d lab=DV}
C {lab_pin.sym} 140 -770 0 1 {name=lmv3s lab=VSS}
C {lab_pin.sym} 140 -800 0 1 {name=lmv3b lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 240 -800 0 0 {name=MV4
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
C {lab_pin.sym} 220 -800 0 0 {name=lmv4g lab=DV}
C {lab_pin.sym} 260 -830 0 1 {name=lmv4d lab=CV}
C {lab_pin.sym} 260 -770 0 1 {name=lmv4s lab=VSS}
C {lab_pin.sym} 260 -800 0 1 {name=lmv4b lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 360 -900 0 0 {name=MPV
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
C {lab_pin.sym} 340 -900 0 0 {name=lmpvg lab=PBIAS}
C {lab_pin.sym} 380 -870 0 1 {name=lmpvd lab=CV}
C {lab_pin.sym} 380 -930 0 1 {name=lmpvs lab=VDD}
C {lab_pin.sym} 380 -900 0 1 {name=lmpvb lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 480 -900 0 0 {name=MRV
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
C {lab_pin.sym} 460 -900 0 0 {name=lmrvg lab=EN}
C {lab_pin.sym} 500 -870 0 1 {name=lmrvd lab=CV}
C {lab_pin.sym} 500 -930 0 1 {name=lmrvs lab=VDD}
C {lab_pin.sym} 500 -900 0 1 {name=lmrvb lab=VDD}
C {sky130_fd_pr/res_high_po.sym} 700 -460 0 0 {name=RH
W=1.41
L=51
model=res_high_po
spiceprefix=X
mult=1}
C {lab_pin.sym} 700 -490 0 0 {name=lrha lab=VDD}
C {lab_pin.sym} 700 -430 0 0 {name=lrhb lab=T1}
C {lab_pin.sym} 680 -460 0 0 {name=lrhc lab=VSS}
C {sky130_fd_pr/res_high_po.sym} 800 -460 0 0 {name=RT1
W=1.41
L=51
model=res_high_po
spiceprefix=X
mult=1}
C {lab_pin.sym} 800 -490 0 0 {name=lrt1a lab=T1}
C {lab_pin.sym} 800 -430 0 0 {name=lrt1b lab=S1}
C {lab_pin.sym} 780 -460 0 0 {name=lrt1c lab=VSS}
C {sky130_fd_pr/res_high_po.sym} 900 -460 0 0 {name=RT2
W=1.41
L=51
model=res_high_po
spiceprefix=X
mult=1}
C {lab_pin.sym} 900 -490 0 0 {name=lrt2a lab=S1}
C {lab_pin.sym} 900 -430 0 0 {name=lrt2b lab=S2}
C {lab_pin.sym} 880 -460 0 0 {name=lrt2c lab=VSS}
C {sky130_fd_pr/res_high_po.sym} 1000 -460 0 0 {name=RT3
W=1.41
L=51
model=res_high_po
spiceprefix=X
mult=1}
C {lab_pin.sym} 1000 -490 0 0 {name=lrt3a lab=S2}
C {lab_pin.sym} 1000 -430 0 0 {name=lrt3b lab=S3}
C {lab_pin.sym} 980 -460 0 0 {name=lrt3c lab=VSS}
C {sky130_fd_pr/res_high_po.sym} 1100 -460 0 0 {name=RT4
W=1.41
L=51
model=res_high_po
spiceprefix=X
mult=1}
C {lab_pin.sym} 1100 -490 0 0 {name=lrt4a lab=S3}
C {lab_pin.sym} 1100 -430 0 0 {name=lrt4b lab=S4}
C {lab_pin.sym} 1080 -460 0 0 {name=lrt4c lab=VSS}
C {sky130_fd_pr/res_high_po.sym} 1200 -460 0 0 {name=RT5
W=1.41
L=51
model=res_high_po
spiceprefix=X
mult=1}
C {lab_pin.sym} 1200 -490 0 0 {name=lrt5a lab=S4}
C {lab_pin.sym} 1200 -430 0 0 {name=lrt5b lab=S5}
C {lab_pin.sym} 1180 -460 0 0 {name=lrt5c lab=VSS}
C {sky130_fd_pr/res_high_po.sym} 1300 -460 0 0 {name=RT6
W=1.41
L=51
model=res_high_po
spiceprefix=X
mult=1}
C {lab_pin.sym} 1300 -490 0 0 {name=lrt6a lab=S5}
C {lab_pin.sym} 1300 -430 0 0 {name=lrt6b lab=S6}
C {lab_pin.sym} 1280 -460 0 0 {name=lrt6c lab=VSS}
C {sky130_fd_pr/res_high_po.sym} 1400 -460 0 0 {name=RT7
W=1.41
L=51
model=res_high_po
spiceprefix=X
mult=1}
C {lab_pin.sym} 1400 -490 0 0 {name=lrt7a lab=S6}
C {lab_pin.sym} 1400 -430 0 0 {name=lrt7b lab=S7}
C {lab_pin.sym} 1380 -460 0 0 {name=lrt7c lab=VSS}
C {sky130_fd_pr/res_high_po.sym} 1500 -460 0 0 {name=RT8
W=1.41
L=51
model=res_high_po
spiceprefix=X
mult=1}
C {lab_pin.sym} 1500 -490 0 0 {name=lrt8a lab=S7}
C {lab_pin.sym} 1500 -430 0 0 {name=lrt8b lab=S8}
C {lab_pin.sym} 1480 -460 0 0 {name=lrt8c lab=VSS}
C {sky130_fd_pr/res_high_po.sym} 1600 -460 0 0 {name=RT9
W=1.41
L=51
model=res_high_po
spiceprefix=X
mult=1}
C {lab_pin.sym} 1600 -490 0 0 {name=lrt9a lab=S8}
C {lab_pin.sym} 1600 -430 0 0 {name=lrt9b lab=S9}
C {lab_pin.sym} 1580 -460 0 0 {name=lrt9c lab=VSS}
C {sky130_fd_pr/res_high_po.sym} 1700 -460 0 0 {name=RT10
W=1.41
L=51
model=res_high_po
spiceprefix=X
mult=1}
C {lab_pin.sym} 1700 -490 0 0 {name=lrt10a lab=S9}
C {lab_pin.sym} 1700 -430 0 0 {name=lrt10b lab=S10}
C {lab_pin.sym} 1680 -460 0 0 {name=lrt10c lab=VSS}
C {sky130_fd_pr/res_high_po.sym} 1800 -460 0 0 {name=RT11
W=1.41
L=51
model=res_high_po
spiceprefix=X
mult=1}
C {lab_pin.sym} 1800 -490 0 0 {name=lrt11a lab=S10}
C {lab_pin.sym} 1800 -430 0 0 {name=lrt11b lab=S11}
C {lab_pin.sym} 1780 -460 0 0 {name=lrt11c lab=VSS}
C {sky130_fd_pr/res_high_po.sym} 1900 -460 0 0 {name=RT12
W=1.41
L=51
model=res_high_po
spiceprefix=X
mult=1}
C {lab_pin.sym} 1900 -490 0 0 {name=lrt12a lab=S11}
C {lab_pin.sym} 1900 -430 0 0 {name=lrt12b lab=S12}
C {lab_pin.sym} 1880 -460 0 0 {name=lrt12c lab=VSS}
C {sky130_fd_pr/res_high_po.sym} 2000 -460 0 0 {name=RT13
W=1.41
L=51
model=res_high_po
spiceprefix=X
mult=1}
C {lab_pin.sym} 2000 -490 0 0 {name=lrt13a lab=S12}
C {lab_pin.sym} 2000 -430 0 0 {name=lrt13b lab=S13}
C {lab_pin.sym} 1980 -460 0 0 {name=lrt13c lab=VSS}
C {sky130_fd_pr/res_high_po.sym} 700 -320 0 0 {name=RT14
W=1.41
L=51
model=res_high_po
spiceprefix=X
mult=1}
C {lab_pin.sym} 700 -350 0 0 {name=lrt14a lab=S13}
C {lab_pin.sym} 700 -290 0 0 {name=lrt14b lab=S14}
C {lab_pin.sym} 680 -320 0 0 {name=lrt14c lab=VSS}
C {sky130_fd_pr/res_high_po.sym} 800 -320 0 0 {name=RT15
W=1.41
L=51
model=res_high_po
spiceprefix=X
mult=1}
C {lab_pin.sym} 800 -350 0 0 {name=lrt15a lab=S14}
C {lab_pin.sym} 800 -290 0 0 {name=lrt15b lab=S15}
C {lab_pin.sym} 780 -320 0 0 {name=lrt15c lab=VSS}
C {sky130_fd_pr/res_high_po.sym} 900 -320 0 0 {name=RT16
W=1.41
L=51
model=res_high_po
spiceprefix=X
mult=1}
C {lab_pin.sym} 900 -350 0 0 {name=lrt16a lab=S15}
C {lab_pin.sym} 900 -290 0 0 {name=lrt16b lab=S16}
C {lab_pin.sym} 880 -320 0 0 {name=lrt16c lab=VSS}
C {sky130_fd_pr/res_high_po.sym} 1000 -320 0 0 {name=RT17
W=1.41
L=51
model=res_high_po
spiceprefix=X
mult=1}
C {lab_pin.sym} 1000 -350 0 0 {name=lrt17a lab=S16}
C {lab_pin.sym} 1000 -290 0 0 {name=lrt17b lab=SNS}
C {lab_pin.sym} 980 -320 0 0 {name=lrt17c lab=VSS}
C {sky130_fd_pr/res_high_po.sym} 1100 -320 0 0 {name=RB1
W=1.41
L=51
model=res_high_po
spiceprefix=X
mult=1}
C {lab_pin.sym} 1100 -350 0 0 {name=lrb1a lab=SNS}
C {lab_pin.sym} 1100 -290 0 0 {name=lrb1b lab=B1}
C {lab_pin.sym} 1080 -320 0 0 {name=lrb1c lab=VSS}
C {sky130_fd_pr/res_high_po.sym} 1200 -320 0 0 {name=RB2
W=1.41
L=51
model=res_high_po
spiceprefix=X
mult=1}
C {lab_pin.sym} 1200 -350 0 0 {name=lrb2a lab=B1}
C {lab_pin.sym} 1200 -290 0 0 {name=lrb2b lab=B2}
C {lab_pin.sym} 1180 -320 0 0 {name=lrb2c lab=VSS}
C {sky130_fd_pr/res_high_po.sym} 1300 -320 0 0 {name=RB3
W=1.41
L=51
model=res_high_po
spiceprefix=X
mult=1}
C {lab_pin.sym} 1300 -350 0 0 {name=lrb3a lab=B2}
C {lab_pin.sym} 1300 -290 0 0 {name=lrb3b lab=B3}
C {lab_pin.sym} 1280 -320 0 0 {name=lrb3c lab=VSS}
C {sky130_fd_pr/res_high_po.sym} 1400 -320 0 0 {name=RB4
W=1.41
L=51
model=res_high_po
spiceprefix=X
mult=1}
C {lab_pin.sym} 1400 -350 0 0 {name=lrb4a lab=B3}
C {lab_pin.sym} 1400 -290 0 0 {name=lrb4b lab=B4}
C {lab_pin.sym} 1380 -320 0 0 {name=lrb4c lab=VSS}
C {sky130_fd_pr/res_high_po.sym} 1500 -320 0 0 {name=RB5
W=1.41
L=51
model=res_high_po
spiceprefix=X
mult=1}
C {lab_pin.sym} 1500 -350 0 0 {name=lrb5a lab=B4}
C {lab_pin.sym} 1500 -290 0 0 {name=lrb5b lab=TV}
C {lab_pin.sym} 1480 -320 0 0 {name=lrb5c lab=VSS}
C {sky130_fd_pr/res_high_po.sym} 1600 -320 0 0 {name=RV1
W=1.41
L=51
model=res_high_po
spiceprefix=X
mult=1}
C {lab_pin.sym} 1600 -350 0 0 {name=lrv1a lab=TV}
C {lab_pin.sym} 1600 -290 0 0 {name=lrv1b lab=V1}
C {lab_pin.sym} 1580 -320 0 0 {name=lrv1c lab=VSS}
C {sky130_fd_pr/res_high_po.sym} 1700 -320 0 0 {name=RV2
W=1.41
L=51
model=res_high_po
spiceprefix=X
mult=1}
C {lab_pin.sym} 1700 -350 0 0 {name=lrv2a lab=V1}
C {lab_pin.sym} 1700 -290 0 0 {name=lrv2b lab=V2}
C {lab_pin.sym} 1680 -320 0 0 {name=lrv2c lab=VSS}
C {sky130_fd_pr/res_high_po.sym} 1800 -320 0 0 {name=RV3
W=1.41
L=51
model=res_high_po
spiceprefix=X
mult=1}
C {lab_pin.sym} 1800 -350 0 0 {name=lrv3a lab=V2}
C {lab_pin.sym} 1800 -290 0 0 {name=lrv3b lab=V3}
C {lab_pin.sym} 1780 -320 0 0 {name=lrv3c lab=VSS}
C {sky130_fd_pr/res_high_po.sym} 1900 -320 0 0 {name=RV4
W=1.41
L=51
model=res_high_po
spiceprefix=X
mult=1}
C {lab_pin.sym} 1900 -350 0 0 {name=lrv4a lab=V3}
C {lab_pin.sym} 1900 -290 0 0 {name=lrv4b lab=V4}
C {lab_pin.sym} 1880 -320 0 0 {name=lrv4c lab=VSS}
C {sky130_fd_pr/res_high_po.sym} 2000 -320 0 0 {name=RV5
W=1.41
L=51
model=res_high_po
spiceprefix=X
mult=1}
C {lab_pin.sym} 2000 -350 0 0 {name=lrv5a lab=V4}
C {lab_pin.sym} 2000 -290 0 0 {name=lrv5b lab=FT}
C {lab_pin.sym} 1980 -320 0 0 {name=lrv5c lab=VSS}
T {Each comparator output drives one small inverter drawn beside its mirror, so that CO and CV stay short and lightly loaded. Its NMOS is lvt, so that CO need rise only about 0.45 V to trip it. GOOD is the AND of COB and CVB, a NAND onto GOODB and an inverter} 0 -60 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 0 20 0 0 {name=MI1N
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
model=nfet_01v8_lvt
spiceprefix=X
}
C {lab_pin.sym} -20 20 0 0 {name=lmi1ng lab=CO}
C {lab_pin.sym} 20 -10 0 1 {name=lmi1nd lab=COB}
C {lab_pin.sym} 20 50 0 1 {name=lmi1ns lab=VSS}
C {lab_pin.sym} 20 20 0 1 {name=lmi1nb lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 0 120 0 0 {name=MI1P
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
C {lab_pin.sym} -20 120 0 0 {name=lmi1pg lab=CO}
C {lab_pin.sym} 20 150 0 1 {name=lmi1pd lab=COB}
C {lab_pin.sym} 20 90 0 1 {name=lmi1ps lab=VDD}
C {lab_pin.sym} 20 120 0 1 {name=lmi1pb lab=VDD}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 240 200 0 0 {name=MI2N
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
model=nfet_01v8_lvt
spiceprefix=X
}
C {lab_pin.sym} 220 200 0 0 {name=lmi2ng lab=CV}
C {lab_pin.sym} 260 170 0 1 {name=lmi2nd lab=CVB}
C {lab_pin.sym} 260 230 0 1 {name=lmi2ns lab=VSS}
C {lab_pin.sym} 260 200 0 1 {name=lmi2nb lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 360 200 0 0 {name=MI2P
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
C {lab_pin.sym} 340 200 0 0 {name=lmi2pg lab=CV}
C {lab_pin.sym} 380 230 0 1 {name=lmi2pd lab=CVB}
C {lab_pin.sym} 380 170 0 1 {name=lmi2ps lab=VDD}
C {lab_pin.sym} 380 200 0 1 {name=lmi2pb lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 480 20 0 0 {name=MG1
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
C {lab_pin.sym} 460 20 0 0 {name=lmg1g lab=COB}
C {lab_pin.sym} 500 50 0 1 {name=lmg1d lab=GOODB}
C {lab_pin.sym} 500 -10 0 1 {name=lmg1s lab=VDD}
C {lab_pin.sym} 500 20 0 1 {name=lmg1b lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 600 20 0 0 {name=MG1B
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
C {lab_pin.sym} 580 20 0 0 {name=lmg1bg lab=CVB}
C {lab_pin.sym} 620 50 0 1 {name=lmg1bd lab=GOODB}
C {lab_pin.sym} 620 -10 0 1 {name=lmg1bs lab=VDD}
C {lab_pin.sym} 620 20 0 1 {name=lmg1bb lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 480 200 0 0 {name=MG2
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
C {lab_pin.sym} 460 200 0 0 {name=lmg2g lab=COB}
C {lab_pin.sym} 500 170 0 1 {name=lmg2d lab=GOODB}
C {lab_pin.sym} 500 230 0 1 {name=lmg2s lab=GX}
C {lab_pin.sym} 500 200 0 1 {name=lmg2b lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 600 200 0 0 {name=MG2B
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
C {lab_pin.sym} 580 200 0 0 {name=lmg2bg lab=CVB}
C {lab_pin.sym} 620 170 0 1 {name=lmg2bd lab=GX}
C {lab_pin.sym} 620 230 0 1 {name=lmg2bs lab=VSS}
C {lab_pin.sym} 620 200 0 1 {name=lmg2bb lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 120 320 0 0 {name=MG3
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
C {lab_pin.sym} 100 320 0 0 {name=lmg3g lab=GOODB}
C {lab_pin.sym} 140 350 0 1 {name=lmg3d lab=GOOD}
C {lab_pin.sym} 140 290 0 1 {name=lmg3s lab=VDD}
C {lab_pin.sym} 140 320 0 1 {name=lmg3b lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 240 320 0 0 {name=MG4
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
C {lab_pin.sym} 220 320 0 0 {name=lmg4g lab=GOODB}
C {lab_pin.sym} 260 290 0 1 {name=lmg4d lab=GOOD}
C {lab_pin.sym} 260 350 0 1 {name=lmg4s lab=VSS}
C {lab_pin.sym} 260 320 0 1 {name=lmg4b lab=VSS}
