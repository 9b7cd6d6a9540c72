v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {devices/iopin.sym} -200 -440 0 0 {name=p1 lab=VDD}
C {devices/iopin.sym} -200 440 0 0 {name=p2 lab=VSS}
C {devices/ipin.sym} -200 -360 0 0 {name=p3 lab=EN}
C {devices/iopin.sym} -200 -180 0 0 {name=p4 lab=IBC}
C {devices/iopin.sym} 1000 200 0 0 {name=p5 lab=XIN}
C {devices/iopin.sym} 1000 -100 0 0 {name=p6 lab=XOUT}
N -200 -180 100 -180 {lab=IBC}
N 100 -120 100 -100 {lab=LIFT}
N 100 -100 100 -80 {lab=LIFT}
N 100 -20 100 20 {lab=NB}
N 100 20 100 50 {lab=NB}
N 140 80 200 80 {lab=NB}
N 200 80 260 80 {lab=NB}
N 200 80 200 20 {lab=NB}
N 200 20 100 20 {lab=NB}
N 100 110 100 440 {lab=VSS}
N 300 110 300 440 {lab=VSS}
N -200 -360 20 -360 {lab=EN}
N 60 -390 60 -440 {lab=VDD}
N 300 -390 300 -440 {lab=VDD}
N 540 -390 540 -440 {lab=VDD}
N 60 -330 60 -300 {lab=PD}
N 60 -300 300 -300 {lab=PD}
N 300 -330 300 -300 {lab=PD}
N 340 -360 420 -360 {lab=PD}
N 420 -360 500 -360 {lab=PD}
N 420 -360 420 -300 {lab=PD}
N 420 -300 300 -300 {lab=PD}
N 300 -300 300 50 {lab=PD}
N 540 -330 540 -100 {lab=XOUT}
N 540 -100 540 50 {lab=XOUT}
N 540 -100 700 -100 {lab=XOUT}
N 700 -100 1000 -100 {lab=XOUT}
N 540 110 540 440 {lab=VSS}
N 700 -40 700 -20 {lab=F1}
N 700 40 700 60 {lab=F2}
N 700 120 700 140 {lab=F3}
N 700 200 1000 200 {lab=XIN}
N 700 200 480 200 {lab=XIN}
N 480 200 480 80 {lab=XIN}
N 480 80 500 80 {lab=XIN}
N -200 -440 60 -440 {lab=VDD}
N 60 -440 300 -440 {lab=VDD}
N 300 -440 540 -440 {lab=VDD}
N -200 440 100 440 {lab=VSS}
N 100 440 300 440 {lab=VSS}
N 300 440 540 440 {lab=VSS}
C {sky130_fd_pr/res_xhigh_po_0p69.sym} 100 -150 0 0 {name=R5 L=6.3 model=res_xhigh_po_0p69 spiceprefix=X mult=1}
C {sky130_fd_pr/res_xhigh_po_0p69.sym} 100 -50 0 0 {name=R6 L=6.3 model=res_xhigh_po_0p69 spiceprefix=X mult=1}
C {sky130_fd_pr/nfet_01v8.sym} 120 80 0 1 {name=M2 L=8 W=8 nf=1 mult=1 ad=1.16 as=1.16 pd=8.29 ps=8.29 nrd=0.0362 nrs=0.0362 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 280 80 0 0 {name=M3 L=8 W=8 nf=1 mult=4 ad=1.16 as=1.16 pd=8.29 ps=8.29 nrd=0.0362 nrs=0.0362 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} 40 -360 0 0 {name=M6 L=0.15 W=0.42 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.6905 nrs=0.6905 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} 320 -360 0 1 {name=M4 L=2 W=16 nf=1 mult=2 ad=2.32 as=2.32 pd=16.29 ps=16.29 nrd=0.0181 nrs=0.0181 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} 520 -360 0 0 {name=M5 L=2 W=16 nf=1 mult=60 ad=2.32 as=2.32 pd=16.29 ps=16.29 nrd=0.0181 nrs=0.0181 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 520 80 0 0 {name=M1 L=0.5 W=2.5 nf=1 mult=120 ad=0.3625 as=0.3625 pd=2.79 ps=2.79 nrd=0.116 nrs=0.116 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/res_xhigh_po_0p35.sym} 700 -70 0 0 {name=R1 L=70 model=res_xhigh_po_0p35 spiceprefix=X mult=1}
C {sky130_fd_pr/res_xhigh_po_0p35.sym} 700 10 0 0 {name=R2 L=70 model=res_xhigh_po_0p35 spiceprefix=X mult=1}
C {sky130_fd_pr/res_xhigh_po_0p35.sym} 700 90 0 0 {name=R3 L=70 model=res_xhigh_po_0p35 spiceprefix=X mult=1}
C {sky130_fd_pr/res_xhigh_po_0p35.sym} 700 170 0 0 {name=R4 L=70 model=res_xhigh_po_0p35 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 80 -150 0 1 {name=l1 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 80 -50 0 1 {name=l2 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 100 80 0 1 {name=l3 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 300 80 0 0 {name=l4 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 100 -100 0 0 {name=l5 sig_type=std_logic lab=LIFT}
C {devices/lab_pin.sym} 200 20 0 0 {name=l6 sig_type=std_logic lab=NB}
C {devices/lab_pin.sym} 60 -360 0 0 {name=l7 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 300 -360 0 1 {name=l8 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 540 -360 0 0 {name=l9 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 420 -300 0 0 {name=l10 sig_type=std_logic lab=PD}
C {devices/lab_pin.sym} 540 80 0 0 {name=l11 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 680 -70 0 1 {name=l12 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 700 -40 0 0 {name=l13 sig_type=std_logic lab=F1}
C {devices/lab_pin.sym} 680 10 0 1 {name=l14 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 700 40 0 0 {name=l15 sig_type=std_logic lab=F2}
C {devices/lab_pin.sym} 680 90 0 1 {name=l16 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 700 120 0 0 {name=l17 sig_type=std_logic lab=F3}
C {devices/lab_pin.sym} 680 170 0 1 {name=l18 sig_type=std_logic lab=VSS}
T {R5, R6: 40 k lift IBC to about 1 V} -180 -20 0 0 0.2 0.2 {}
T {at start-up for the steal device,} -180 0 0 0 0.2 0.2 {}
T {while NB stays at the mirror's VGS} -180 20 0 0 0.2 0.2 {}
T {M2, M3: 8/8 units, 1:4, 0.6% by} -20 160 0 0 0.2 0.2 {}
T {area, 0.18 V margin at ss_cold 1.62 V} -20 180 0 0 0.2 0.2 {}
T {M4, M5: 16/2 units, 1:30, 0.6% diode} 340 -540 0 0 0.2 0.2 {}
T {error, 0.14 V vdsat at ss_cold} 340 -520 0 0 0.2 0.2 {}
T {M1: 120 core reference units} 560 160 0 0 0.2 0.2 {}
T {at the bias density, gm near 20/R} 560 180 0 0 0.2 0.2 {}
T {R1-R4: Rfb 2 M, 0.4 ohm off Rn} 760 40 0 0 0.2 0.2 {}
T {M6: EN low turns the load off} -100 -520 0 0 0.2 0.2 {}
