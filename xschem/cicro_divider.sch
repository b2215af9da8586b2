v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {cicro_divider.sch   Gain-of-two feedback divider} 0 -420 0 0 0.5 0.5 {}
T {Each arm is four 1.25 kOhm units of res_high_po, 5.73 um wide because head mismatch falls as 1/sqrt(W)} 0 -370 0 0 0.25 0.25 {}
C {iopin.sym} -300 -300 0 0 {name=p1 lab=TOP}
C {iopin.sym} -300 -270 0 0 {name=p2 lab=MID}
C {iopin.sym} -300 -240 0 0 {name=p3 lab=BOT}
T {Rf, TOP to MID} 0 -300 0 0 0.25 0.25 {}
C {sky130_fd_pr/res_high_po.sym} 0 -200 0 0 {name=R1
W=5.73
L=20.8
model=res_high_po
spiceprefix=X
mult=1}
C {lab_pin.sym} 0 -230 0 0 {name=l1 lab=TOP}
C {lab_pin.sym} 0 -170 0 0 {name=l2 lab=F1}
C {lab_pin.sym} -20 -200 0 0 {name=l3 lab=BOT}
C {sky130_fd_pr/res_high_po.sym} 100 -200 0 0 {name=R2
W=5.73
L=20.8
model=res_high_po
spiceprefix=X
mult=1}
C {lab_pin.sym} 100 -230 0 0 {name=l4 lab=F1}
C {lab_pin.sym} 100 -170 0 0 {name=l5 lab=F2}
C {lab_pin.sym} 80 -200 0 0 {name=l6 lab=BOT}
C {sky130_fd_pr/res_high_po.sym} 200 -200 0 0 {name=R3
W=5.73
L=20.8
model=res_high_po
spiceprefix=X
mult=1}
C {lab_pin.sym} 200 -230 0 0 {name=l7 lab=F2}
C {lab_pin.sym} 200 -170 0 0 {name=l8 lab=F3}
C {lab_pin.sym} 180 -200 0 0 {name=l9 lab=BOT}
C {sky130_fd_pr/res_high_po.sym} 300 -200 0 0 {name=R4
W=5.73
L=20.8
model=res_high_po
spiceprefix=X
mult=1}
C {lab_pin.sym} 300 -230 0 0 {name=l10 lab=F3}
C {lab_pin.sym} 300 -170 0 0 {name=l11 lab=MID}
C {lab_pin.sym} 280 -200 0 0 {name=l12 lab=BOT}
T {Rg, MID to BOT} 0 -100 0 0 0.25 0.25 {}
C {sky130_fd_pr/res_high_po.sym} 0 0 0 0 {name=R5
W=5.73
L=20.8
model=res_high_po
spiceprefix=X
mult=1}
C {lab_pin.sym} 0 -30 0 0 {name=l13 lab=MID}
C {lab_pin.sym} 0 30 0 0 {name=l14 lab=G1}
C {lab_pin.sym} -20 0 0 0 {name=l15 lab=BOT}
C {sky130_fd_pr/res_high_po.sym} 100 0 0 0 {name=R6
W=5.73
L=20.8
model=res_high_po
spiceprefix=X
mult=1}
C {lab_pin.sym} 100 -30 0 0 {name=l16 lab=G1}
C {lab_pin.sym} 100 30 0 0 {name=l17 lab=G2}
C {lab_pin.sym} 80 0 0 0 {name=l18 lab=BOT}
C {sky130_fd_pr/res_high_po.sym} 200 0 0 0 {name=R7
W=5.73
L=20.8
model=res_high_po
spiceprefix=X
mult=1}
C {lab_pin.sym} 200 -30 0 0 {name=l19 lab=G2}
C {lab_pin.sym} 200 30 0 0 {name=l20 lab=G3}
C {lab_pin.sym} 180 0 0 0 {name=l21 lab=BOT}
C {sky130_fd_pr/res_high_po.sym} 300 0 0 0 {name=R8
W=5.73
L=20.8
model=res_high_po
spiceprefix=X
mult=1}
C {lab_pin.sym} 300 -30 0 0 {name=l22 lab=G3}
C {lab_pin.sym} 300 30 0 0 {name=l23 lab=BOT}
C {lab_pin.sym} 280 0 0 0 {name=l24 lab=BOT}
T {End dummies, shorted to BOT} 500 -100 0 0 0.25 0.25 {}
T {Drawn in one array as D F G G F F G G F D, so both arms share one centroid} 0 -340 0 0 0.25 0.25 {}
C {sky130_fd_pr/res_high_po.sym} 500 0 0 0 {name=R9
W=5.73
L=20.8
model=res_high_po
spiceprefix=X
mult=1}
C {lab_pin.sym} 500 -30 0 0 {name=l25 lab=BOT}
C {lab_pin.sym} 500 30 0 0 {name=l26 lab=BOT}
C {lab_pin.sym} 480 0 0 0 {name=l27 lab=BOT}
C {sky130_fd_pr/res_high_po.sym} 600 0 0 0 {name=R10
W=5.73
L=20.8
model=res_high_po
spiceprefix=X
mult=1}
C {lab_pin.sym} 600 -30 0 0 {name=l28 lab=BOT}
C {lab_pin.sym} 600 30 0 0 {name=l29 lab=BOT}
C {lab_pin.sym} 580 0 0 0 {name=l30 lab=BOT}
