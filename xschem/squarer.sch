v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {devices/iopin.sym} -200 -400 0 1 {name=p1 lab=VDD}
C {devices/iopin.sym} -200 400 0 1 {name=p2 lab=VSS}
C {devices/ipin.sym} -200 500 0 0 {name=p3 lab=EN}
C {devices/ipin.sym} -200 -30 0 0 {name=p4 lab=XIN}
C {devices/opin.sym} 2360 100 0 0 {name=p5 lab=CLK}
C {devices/lab_pin.sym} -120 500 0 1 {name=l6 sig_type=std_logic lab=EN}
T {SELF-BIASED SQUARER} -200 -600 0 0 0.3 0.3 {}
T {IN is biased from a shorted replica of the input stage through R1, so it sits at the stage's own threshold at every corner.} -200 -560 0 0 0.2 0.2 {}
T {A MOS feedback element rectifies the 0.4 V swing and moves the duty cycle by 10%, so the bias path is a linear resistor.} -200 -520 0 0 0.2 0.2 {}
T {REPLICA} 0 -460 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8.sym} 100 -300 0 0 {name=M5 L=0.15 W=4 nf=1 mult=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 140 -300 0 1 {name=l7 sig_type=std_logic lab=VDD}
T {replica of M1} 170 -310 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 100 -200 0 0 {name=M6 L=0.3 W=4 nf=1 mult=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 140 -200 0 1 {name=l8 sig_type=std_logic lab=VDD}
T {replica of M2} 170 -210 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 100 200 0 0 {name=M7 L=0.3 W=2 nf=1 mult=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 140 200 0 1 {name=l9 sig_type=std_logic lab=VSS}
T {replica of M3} 170 190 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 100 300 0 0 {name=M8 L=0.15 W=2 nf=1 mult=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 140 300 0 1 {name=l10 sig_type=std_logic lab=VSS}
T {replica of M4} 170 290 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 180 140 0 1 {name=l11 sig_type=std_logic lab=VR}
C {devices/lab_pin.sym} 60 -300 0 0 {name=l12 sig_type=std_logic lab=ENB}
C {devices/lab_pin.sym} 60 300 0 0 {name=l13 sig_type=std_logic lab=EN}
T {ENABLE} 340 -460 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8.sym} 400 -200 0 0 {name=M10 L=0.15 W=0.84 nf=1 mult=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 440 -200 0 1 {name=l14 sig_type=std_logic lab=VDD}
T {minimum, static} 470 -210 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 400 200 0 0 {name=M11 L=0.15 W=0.42 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 440 200 0 1 {name=l15 sig_type=std_logic lab=VSS}
T {minimum, static} 470 190 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 340 100 0 0 {name=l16 sig_type=std_logic lab=EN}
C {devices/lab_pin.sym} 480 140 0 1 {name=l17 sig_type=std_logic lab=ENB}
T {INPUT STAGE} 640 -460 0 0 0.25 0.25 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 700 0 0 0 {name=C1 model=cap_mim_m3_1 W=10 L=10 MF=1 spiceprefix=X}
T {0.2 pF, 0.76 of XIN reaches IN} 730 -20 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_xhigh_po.sym} 860 200 0 0 {name=R1 W=0.35 L=175 model=res_xhigh_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 820 200 0 0 {name=l18 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 860 260 0 0 {name=l19 sig_type=std_logic lab=VR}
T {1.3 Mohm, corner 1.2 MHz} 890 210 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1200 -300 0 0 {name=M1 L=0.15 W=4 nf=1 mult=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1240 -300 0 1 {name=l20 sig_type=std_logic lab=VDD}
T {header, small drop} 1270 -310 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1200 -200 0 0 {name=M2 L=0.3 W=4 nf=1 mult=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1240 -200 0 1 {name=l21 sig_type=std_logic lab=VDD}
T {2x M3, L 0.3 for matching} 1270 -210 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1200 200 0 0 {name=M3 L=0.3 W=2 nf=1 mult=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1240 200 0 1 {name=l22 sig_type=std_logic lab=VSS}
T {0.5% duty sigma, 12 uA with replica} 1270 190 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1200 300 0 0 {name=M4 L=0.15 W=2 nf=1 mult=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1240 300 0 1 {name=l23 sig_type=std_logic lab=VSS}
T {footer, cuts class-A current} 1270 290 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 1160 -300 0 0 {name=l24 sig_type=std_logic lab=ENB}
C {devices/lab_pin.sym} 1160 300 0 0 {name=l25 sig_type=std_logic lab=EN}
C {sky130_fd_pr/pfet_01v8.sym} 1400 -200 0 0 {name=M9 L=0.15 W=0.42 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1440 -200 0 1 {name=l26 sig_type=std_logic lab=VDD}
T {holds A1 high when off} 1470 -210 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 1360 -200 0 0 {name=l27 sig_type=std_logic lab=EN}
T {NAND AND OUTPUT} 1640 -460 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8.sym} 1700 -200 0 0 {name=M12 L=0.15 W=1.68 nf=1 mult=1 ad=0.4872 as=0.4872 pd=3.94 ps=3.94 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1740 -200 0 1 {name=l28 sig_type=std_logic lab=VDD}
T {NAND threshold near A1 mean} 1770 -210 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1700 200 0 0 {name=M14 L=0.15 W=0.84 nf=1 mult=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1740 200 0 1 {name=l29 sig_type=std_logic lab=VSS}
T {small load on A1} 1770 190 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1700 300 0 0 {name=M15 L=0.15 W=1.68 nf=1 mult=1 ad=0.4872 as=0.4872 pd=3.94 ps=3.94 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1740 300 0 1 {name=l30 sig_type=std_logic lab=VSS}
T {2x, keeps stack drop small} 1770 290 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1950 -200 0 0 {name=M13 L=0.15 W=0.42 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1990 -200 0 1 {name=l31 sig_type=std_logic lab=VDD}
T {forces CLK low when off} 2020 -210 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 1910 -200 0 0 {name=l32 sig_type=std_logic lab=EN}
C {devices/lab_pin.sym} 1660 300 0 0 {name=l33 sig_type=std_logic lab=EN}
C {sky130_fd_pr/pfet_01v8.sym} 2200 -200 0 0 {name=M16 L=0.15 W=2 nf=1 mult=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2240 -200 0 1 {name=l34 sig_type=std_logic lab=VDD}
T {110 ps edge into clkbuf_4} 2270 -210 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2200 200 0 0 {name=M17 L=0.15 W=1 nf=1 mult=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2240 200 0 1 {name=l35 sig_type=std_logic lab=VSS}
T {balanced with M16} 2270 190 0 0 0.2 0.2 {}
C {devices/lab_wire.sym} 780 70 0 0 {name=l36 sig_type=std_logic lab=IN}
C {devices/lab_wire.sym} 1320 0 0 0 {name=l37 sig_type=std_logic lab=A1}
C {devices/lab_wire.sym} 1220 -250 0 0 {name=l38 sig_type=std_logic lab=PH}
C {devices/lab_wire.sym} 1220 250 0 0 {name=l39 sig_type=std_logic lab=NF}
C {devices/lab_wire.sym} 1820 40 0 0 {name=l40 sig_type=std_logic lab=B}
C {devices/lab_wire.sym} 1720 250 0 0 {name=l41 sig_type=std_logic lab=NS}
C {devices/lab_wire.sym} 120 -250 0 0 {name=l42 sig_type=std_logic lab=PR}
C {devices/lab_wire.sym} 120 250 0 0 {name=l43 sig_type=std_logic lab=NR}
N -200 -400 120 -400 {lab=VDD}
N -200 400 120 400 {lab=VSS}
N -200 500 -120 500 {lab=EN}
N 120 -300 140 -300 {lab=VDD}
N 120 -200 140 -200 {lab=VDD}
N 120 200 140 200 {lab=VSS}
N 120 300 140 300 {lab=VSS}
N 120 -330 120 -400 {lab=VDD}
N 120 -270 120 -250 {lab=PR}
N 120 -170 120 100 {lab=VR}
N 120 230 120 250 {lab=NR}
N 120 330 120 400 {lab=VSS}
N 80 -200 80 100 {lab=VR}
N 80 100 120 100 {lab=VR}
N 120 140 180 140 {lab=VR}
N 80 -300 60 -300 {lab=ENB}
N 80 300 60 300 {lab=EN}
N 420 -200 440 -200 {lab=VDD}
N 420 200 440 200 {lab=VSS}
N 420 -230 420 -400 {lab=VDD}
N 420 230 420 400 {lab=VSS}
N 420 -170 420 140 {lab=ENB}
N 380 -200 380 100 {lab=EN}
N 380 100 340 100 {lab=EN}
N 420 140 480 140 {lab=ENB}
N -200 -30 700 -30 {lab=XIN}
N 840 200 820 200 {lab=VSS}
N 860 230 860 260 {lab=VR}
N 1220 -300 1240 -300 {lab=VDD}
N 1220 -200 1240 -200 {lab=VDD}
N 1220 200 1240 200 {lab=VSS}
N 1220 300 1240 300 {lab=VSS}
N 1220 -330 1220 -400 {lab=VDD}
N 1220 -270 1220 -250 {lab=PH}
N 1220 -170 1220 0 {lab=A1}
N 1220 230 1220 250 {lab=NF}
N 1220 330 1220 400 {lab=VSS}
N 1180 -200 1180 70 {lab=IN}
N 700 30 700 70 {lab=IN}
N 700 70 780 70 {lab=IN}
N 860 70 1180 70 {lab=IN}
N 860 70 860 170 {lab=IN}
N 1180 -300 1160 -300 {lab=ENB}
N 1180 300 1160 300 {lab=EN}
N 1420 -200 1440 -200 {lab=VDD}
N 1420 -230 1420 -400 {lab=VDD}
N 1420 -170 1420 0 {lab=A1}
N 1420 0 1320 0 {lab=A1}
N 1380 -200 1360 -200 {lab=EN}
N 1720 -200 1740 -200 {lab=VDD}
N 1720 200 1740 200 {lab=VSS}
N 1720 300 1740 300 {lab=VSS}
N 1970 -200 1990 -200 {lab=VDD}
N 1720 -230 1720 -400 {lab=VDD}
N 1970 -230 1970 -400 {lab=VDD}
N 1720 -170 1720 -100 {lab=B}
N 1720 230 1720 250 {lab=NS}
N 1720 330 1720 400 {lab=VSS}
N 1680 -200 1680 0 {lab=A1}
N 1420 0 1680 0 {lab=A1}
N 1970 -170 1970 -100 {lab=B}
N 1970 -100 1720 -100 {lab=B}
N 1930 -200 1910 -200 {lab=EN}
N 1680 300 1660 300 {lab=EN}
N 2220 -200 2240 -200 {lab=VDD}
N 2220 200 2240 200 {lab=VSS}
N 2220 -230 2220 -400 {lab=VDD}
N 2220 230 2220 400 {lab=VSS}
N 2220 -170 2220 100 {lab=CLK}
N 2180 -200 2180 40 {lab=B}
N 1720 40 1820 40 {lab=B}
N 2220 100 2360 100 {lab=CLK}
N 1970 -400 2220 -400 {lab=VDD}
N 420 -400 1220 -400 {lab=VDD}
N 120 -400 420 -400 {lab=VDD}
N 120 400 420 400 {lab=VSS}
N 120 -250 120 -230 {lab=PR}
N 120 140 120 170 {lab=VR}
N 120 100 120 140 {lab=VR}
N 120 250 120 270 {lab=NR}
N 80 100 80 200 {lab=VR}
N 420 140 420 170 {lab=ENB}
N 380 100 380 200 {lab=EN}
N 1220 -250 1220 -230 {lab=PH}
N 1220 0 1220 170 {lab=A1}
N 1220 250 1220 270 {lab=NF}
N 1180 70 1180 200 {lab=IN}
N 780 70 860 70 {lab=IN}
N 1320 0 1220 0 {lab=A1}
N 1720 40 1720 170 {lab=B}
N 1720 -100 1720 40 {lab=B}
N 1720 250 1720 270 {lab=NS}
N 1680 0 1680 200 {lab=A1}
N 2220 100 2220 170 {lab=CLK}
N 2180 40 2180 200 {lab=B}
N 1820 40 2180 40 {lab=B}
N 2220 -400 2300 -400 {lab=VDD}
N 1720 -400 1970 -400 {lab=VDD}
N 1220 -400 1420 -400 {lab=VDD}
N 420 400 1220 400 {lab=VSS}
N 1420 -400 1720 -400 {lab=VDD}
N 2220 400 2300 400 {lab=VSS}
N 1720 400 2220 400 {lab=VSS}
N 1220 400 1720 400 {lab=VSS}
