v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {devices/iopin.sym} -200 -440 0 0 {name=p1 lab=VDD}
C {devices/iopin.sym} -200 440 0 0 {name=p2 lab=VSS}
C {devices/ipin.sym} -200 -300 0 0 {name=p3 lab=EN}
C {devices/opin.sym} 1500 -120 0 0 {name=p4 lab=IBC}
C {devices/opin.sym} 1500 -180 0 0 {name=p5 lab=IBR}
N -200 -300 -20 -300 {lab=EN}
N -20 -360 -20 -300 {lab=EN}
N -20 -300 -20 -200 {lab=EN}
N 20 -330 20 -260 {lab=ENB}
N 20 -260 20 -230 {lab=ENB}
N 20 -260 200 -260 {lab=ENB}
N 20 -390 20 -440 {lab=VDD}
N 20 -170 20 440 {lab=VSS}
N 200 -260 200 -360 {lab=ENB}
N 200 -360 220 -360 {lab=ENB}
N 200 -260 200 260 {lab=ENB}
N 200 260 220 260 {lab=ENB}
N 260 -390 260 -440 {lab=VDD}
N 260 -330 260 -40 {lab=SU}
N 260 -40 260 180 {lab=SU}
N 260 180 260 230 {lab=SU}
N 260 -40 380 -40 {lab=SU}
N 260 180 560 180 {lab=SU}
N 560 180 560 230 {lab=SU}
N 260 290 260 440 {lab=VSS}
N 420 -70 420 -440 {lab=VDD}
N 420 -10 420 140 {lab=NG}
N 420 140 620 140 {lab=NG}
N 620 140 700 140 {lab=NG}
N 700 140 740 140 {lab=NG}
N 620 140 620 260 {lab=NG}
N 620 260 600 260 {lab=NG}
N 560 290 560 440 {lab=VSS}
N 700 140 700 270 {lab=NG}
N 700 330 700 440 {lab=VSS}
N 740 -390 740 -440 {lab=VDD}
N 940 -390 940 -440 {lab=VDD}
N 780 -360 860 -360 {lab=PG}
N 860 -360 900 -360 {lab=PG}
N 860 -360 860 -300 {lab=PG}
N 860 -300 940 -300 {lab=PG}
N 940 -330 940 -300 {lab=PG}
N 940 -300 940 170 {lab=PG}
N 740 -330 740 140 {lab=NG}
N 740 140 740 170 {lab=NG}
N 780 200 820 200 {lab=NG}
N 820 200 900 200 {lab=NG}
N 820 200 820 140 {lab=NG}
N 820 140 740 140 {lab=NG}
N 740 230 740 440 {lab=VSS}
N 940 230 940 270 {lab=NS}
N 940 270 940 300 {lab=NS}
N 940 360 940 440 {lab=VSS}
N 1040 270 1040 300 {lab=NS}
N 1040 360 1040 440 {lab=VSS}
N 1140 270 1140 300 {lab=NS}
N 1140 360 1140 440 {lab=VSS}
N 1240 270 1240 300 {lab=NS}
N 1240 360 1240 440 {lab=VSS}
N 1340 270 1340 300 {lab=NS}
N 1340 360 1340 440 {lab=VSS}
N 1440 270 1440 300 {lab=NS}
N 1440 360 1440 440 {lab=VSS}
N 940 270 1040 270 {lab=NS}
N 1040 270 1140 270 {lab=NS}
N 1140 270 1240 270 {lab=NS}
N 1240 270 1340 270 {lab=NS}
N 1340 270 1440 270 {lab=NS}
N 1040 -390 1040 -440 {lab=VDD}
N 1040 -330 1040 -300 {lab=PG}
N 940 -300 1040 -300 {lab=PG}
N 1040 -300 1160 -300 {lab=PG}
N 1160 -300 1320 -300 {lab=PG}
N 1160 -300 1160 -360 {lab=PG}
N 1160 -360 1180 -360 {lab=PG}
N 1320 -300 1320 -360 {lab=PG}
N 1320 -360 1340 -360 {lab=PG}
N 1220 -390 1220 -440 {lab=VDD}
N 1380 -390 1380 -440 {lab=VDD}
N 1220 -330 1220 -120 {lab=IBC}
N 1220 -120 1500 -120 {lab=IBC}
N 1380 -330 1380 -180 {lab=IBR}
N 1380 -180 1500 -180 {lab=IBR}
N -200 -440 20 -440 {lab=VDD}
N 20 -440 260 -440 {lab=VDD}
N 260 -440 420 -440 {lab=VDD}
N 420 -440 740 -440 {lab=VDD}
N 740 -440 940 -440 {lab=VDD}
N 940 -440 1040 -440 {lab=VDD}
N 1040 -440 1220 -440 {lab=VDD}
N 1220 -440 1380 -440 {lab=VDD}
N -200 440 20 440 {lab=VSS}
N 20 440 260 440 {lab=VSS}
N 260 440 560 440 {lab=VSS}
N 560 440 700 440 {lab=VSS}
N 700 440 740 440 {lab=VSS}
N 740 440 940 440 {lab=VSS}
N 940 440 1040 440 {lab=VSS}
N 1040 440 1140 440 {lab=VSS}
N 1140 440 1240 440 {lab=VSS}
N 1240 440 1340 440 {lab=VSS}
N 1340 440 1440 440 {lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 0 -360 0 0 {name=M13 L=0.15 W=0.84 nf=1 mult=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nrd=0.3452 nrs=0.3452 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 0 -200 0 0 {name=M14 L=0.15 W=0.42 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.6905 nrs=0.6905 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} 240 -360 0 0 {name=M7 L=15 W=0.42 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.6905 nrs=0.6905 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 240 260 0 0 {name=M10 L=0.15 W=0.42 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.6905 nrs=0.6905 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 400 -40 0 0 {name=M9 L=0.5 W=1 nf=1 mult=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 580 260 0 1 {name=M8 L=0.5 W=1 nf=1 mult=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 680 300 0 0 {name=M11 L=0.15 W=0.42 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.6905 nrs=0.6905 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} 760 -360 0 1 {name=M4 L=6 W=30 nf=1 mult=6 ad=4.35 as=4.35 pd=30.29 ps=30.29 nrd=0.0097 nrs=0.0097 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} 920 -360 0 0 {name=M3 L=6 W=30 nf=1 mult=6 ad=4.35 as=4.35 pd=30.29 ps=30.29 nrd=0.0097 nrs=0.0097 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 760 200 0 1 {name=M1 L=0.5 W=2.5 nf=1 mult=6 ad=0.3625 as=0.3625 pd=2.79 ps=2.79 nrd=0.116 nrs=0.116 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 920 200 0 0 {name=M2 L=0.5 W=2.5 nf=1 mult=24 ad=0.3625 as=0.3625 pd=2.79 ps=2.79 nrd=0.116 nrs=0.116 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/res_xhigh_po_2p85.sym} 940 330 0 0 {name=R1 L=11.14 model=res_xhigh_po_2p85 spiceprefix=X mult=1}
C {sky130_fd_pr/res_xhigh_po_2p85.sym} 1040 330 0 0 {name=R2 L=11.14 model=res_xhigh_po_2p85 spiceprefix=X mult=1}
C {sky130_fd_pr/res_xhigh_po_2p85.sym} 1140 330 0 0 {name=R3 L=11.14 model=res_xhigh_po_2p85 spiceprefix=X mult=1}
C {sky130_fd_pr/res_xhigh_po_2p85.sym} 1240 330 0 0 {name=R4 L=11.14 model=res_xhigh_po_2p85 spiceprefix=X mult=1}
C {sky130_fd_pr/res_xhigh_po_2p85.sym} 1340 330 0 0 {name=R5 L=11.14 model=res_xhigh_po_2p85 spiceprefix=X mult=1}
C {sky130_fd_pr/res_xhigh_po_2p85.sym} 1440 330 0 0 {name=R6 L=11.14 model=res_xhigh_po_2p85 spiceprefix=X mult=1}
C {sky130_fd_pr/pfet_01v8.sym} 1060 -360 0 1 {name=M12 L=0.15 W=0.42 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.6905 nrs=0.6905 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} 1200 -360 0 0 {name=M5 L=6 W=30 nf=1 mult=1 ad=4.35 as=4.35 pd=30.29 ps=30.29 nrd=0.0097 nrs=0.0097 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} 1360 -360 0 0 {name=M6 L=6 W=30 nf=1 mult=1 ad=4.35 as=4.35 pd=30.29 ps=30.29 nrd=0.0097 nrs=0.0097 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 -360 0 0 {name=l1 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 20 -200 0 0 {name=l2 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 200 -260 0 0 {name=l3 sig_type=std_logic lab=ENB}
C {devices/lab_pin.sym} 260 -360 0 0 {name=l4 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 260 260 0 0 {name=l5 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 420 -40 0 0 {name=l6 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 560 260 0 1 {name=l7 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 560 180 0 0 {name=l8 sig_type=std_logic lab=SU}
C {devices/lab_pin.sym} 420 140 0 1 {name=l9 sig_type=std_logic lab=NG}
C {devices/lab_pin.sym} 660 300 0 1 {name=l10 sig_type=std_logic lab=ENB}
C {devices/lab_pin.sym} 700 300 0 0 {name=l11 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 740 -360 0 1 {name=l12 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 940 -360 0 0 {name=l13 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 740 200 0 1 {name=l14 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 940 200 0 0 {name=l15 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 860 -300 0 1 {name=l16 sig_type=std_logic lab=PG}
C {devices/lab_pin.sym} 920 330 0 1 {name=l17 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 1020 330 0 1 {name=l18 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 1120 330 0 1 {name=l19 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 1220 330 0 1 {name=l20 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 1320 330 0 1 {name=l21 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 1420 330 0 1 {name=l22 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 1440 270 0 0 {name=l23 sig_type=std_logic lab=NS}
C {devices/lab_pin.sym} 1080 -360 0 0 {name=l24 sig_type=std_logic lab=EN}
C {devices/lab_pin.sym} 1040 -360 0 1 {name=l25 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 1220 -360 0 0 {name=l26 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 1380 -360 0 0 {name=l27 sig_type=std_logic lab=VDD}
T {EN inverter} -60 -140 0 0 0.2 0.2 {}
T {start-up: M9 injects from VDD into NG} 120 -540 0 0 0.2 0.2 {}
T {until M8 senses the loop current} 120 -520 0 0 0.2 0.2 {}
T {M7: weak pull-up, L = 20 fails the ss model at -40 C} 120 -480 0 0 0.2 0.2 {}
T {M10, M11, M12: EN low holds start-up off} 300 480 0 0 0.2 0.2 {}
T {and clamps NG and PG} 300 500 0 0 0.2 0.2 {}
T {M1, M2: 6 and 24 core reference units,} 620 540 0 0 0.2 0.2 {}
T {K = 4, same current density as the core} 620 560 0 0 0.2 0.2 {}
T {M3-M6: 30/6 units, 0.6% per unit by} 700 -560 0 0 0.2 0.2 {}
T {area, 0.13 V vdsat at ss_cold} 700 -540 0 0 0.2 0.2 {}
T {R1-R6: 6 x 8.0 k in parallel, 1.34 k,} 1000 540 0 0 0.2 0.2 {}
T {sets gm(M1) near 1/R} 1000 560 0 0 0.2 0.2 {}
T {M5, M6: one unit each, I_B = 1/6 of} 1160 -560 0 0 0.2 0.2 {}
T {the loop: 4.4 uA at ss_cold, 8.1 uA at tt} 1160 -540 0 0 0.2 0.2 {}
