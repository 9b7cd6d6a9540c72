v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {devices/iopin.sym} -400 -600 0 0 {name=p1 lab=VDD}
C {devices/iopin.sym} -400 -560 0 0 {name=p2 lab=VSS}
C {devices/ipin.sym} -400 -520 0 0 {name=p3 lab=EN}
C {devices/ipin.sym} -400 -480 0 0 {name=p4 lab=XIN}
C {devices/opin.sym} -400 -440 0 0 {name=p5 lab=CLK}
T {SELF-BIASED INPUT STAGE} -400 -700 0 0 0.2 0.2 {}
T {IN is biased from a shorted replica of the input stage through R1, so it sits at the stage's own threshold at every corner. A MOS feedback element rectifies the 0.4 V swing and moves the duty cycle by 10%.} -400 -800 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 0 -500 0 0 {name=C1 model=cap_mim_m3_1 W=10 L=10 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 0 -530 0 0 {name=l1 sig_type=std_logic lab=XIN}
C {devices/lab_pin.sym} 0 -470 0 0 {name=l2 sig_type=std_logic lab=IN}
T {0.2 pF, 0.76 of XIN reaches IN} 60 -510 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_xhigh_po.sym} 0 -300 0 0 {name=R1 W=0.35 L=175 model=res_xhigh_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 0 -330 0 0 {name=l3 sig_type=std_logic lab=VR}
C {devices/lab_pin.sym} 0 -270 0 0 {name=l4 sig_type=std_logic lab=IN}
C {devices/lab_pin.sym} -20 -300 0 0 {name=l5 sig_type=std_logic lab=VSS}
T {1.3 Mohm, corner 1.2 MHz} 60 -310 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 400 -600 0 0 {name=M1 L=0.15 W=4 nf=1 mult=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 420 -570 0 0 {name=l6 sig_type=std_logic lab=PH}
C {devices/lab_pin.sym} 420 -630 0 0 {name=l7 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 380 -600 0 0 {name=l8 sig_type=std_logic lab=ENB}
C {devices/lab_pin.sym} 420 -600 0 0 {name=l9 sig_type=std_logic lab=VDD}
T {header, small drop} 460 -610 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 400 -450 0 0 {name=M2 L=0.3 W=4 nf=1 mult=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 420 -420 0 0 {name=l10 sig_type=std_logic lab=A1}
C {devices/lab_pin.sym} 420 -480 0 0 {name=l11 sig_type=std_logic lab=PH}
C {devices/lab_pin.sym} 380 -450 0 0 {name=l12 sig_type=std_logic lab=IN}
C {devices/lab_pin.sym} 420 -450 0 0 {name=l13 sig_type=std_logic lab=VDD}
T {2x M3, L 0.3 for matching} 460 -460 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 400 -300 0 0 {name=M3 L=0.3 W=2 nf=1 mult=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 420 -330 0 0 {name=l14 sig_type=std_logic lab=A1}
C {devices/lab_pin.sym} 420 -270 0 0 {name=l15 sig_type=std_logic lab=NF}
C {devices/lab_pin.sym} 380 -300 0 0 {name=l16 sig_type=std_logic lab=IN}
C {devices/lab_pin.sym} 420 -300 0 0 {name=l17 sig_type=std_logic lab=VSS}
T {0.5% duty sigma, 12 uA with replica} 460 -310 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 400 -150 0 0 {name=M4 L=0.15 W=2 nf=1 mult=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 420 -180 0 0 {name=l18 sig_type=std_logic lab=NF}
C {devices/lab_pin.sym} 420 -120 0 0 {name=l19 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 380 -150 0 0 {name=l20 sig_type=std_logic lab=EN}
C {devices/lab_pin.sym} 420 -150 0 0 {name=l21 sig_type=std_logic lab=VSS}
T {footer, cuts class-A current} 460 -160 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 800 -600 0 0 {name=M5 L=0.15 W=4 nf=1 mult=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 820 -570 0 0 {name=l22 sig_type=std_logic lab=PR}
C {devices/lab_pin.sym} 820 -630 0 0 {name=l23 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 780 -600 0 0 {name=l24 sig_type=std_logic lab=ENB}
C {devices/lab_pin.sym} 820 -600 0 0 {name=l25 sig_type=std_logic lab=VDD}
T {replica of M1} 860 -610 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 800 -450 0 0 {name=M6 L=0.3 W=4 nf=1 mult=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 820 -420 0 0 {name=l26 sig_type=std_logic lab=VR}
C {devices/lab_pin.sym} 820 -480 0 0 {name=l27 sig_type=std_logic lab=PR}
C {devices/lab_pin.sym} 780 -450 0 0 {name=l28 sig_type=std_logic lab=VR}
C {devices/lab_pin.sym} 820 -450 0 0 {name=l29 sig_type=std_logic lab=VDD}
T {replica of M2} 860 -460 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 800 -300 0 0 {name=M7 L=0.3 W=2 nf=1 mult=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 820 -330 0 0 {name=l30 sig_type=std_logic lab=VR}
C {devices/lab_pin.sym} 820 -270 0 0 {name=l31 sig_type=std_logic lab=NR}
C {devices/lab_pin.sym} 780 -300 0 0 {name=l32 sig_type=std_logic lab=VR}
C {devices/lab_pin.sym} 820 -300 0 0 {name=l33 sig_type=std_logic lab=VSS}
T {replica of M3} 860 -310 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 800 -150 0 0 {name=M8 L=0.15 W=2 nf=1 mult=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 820 -180 0 0 {name=l34 sig_type=std_logic lab=NR}
C {devices/lab_pin.sym} 820 -120 0 0 {name=l35 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 780 -150 0 0 {name=l36 sig_type=std_logic lab=EN}
C {devices/lab_pin.sym} 820 -150 0 0 {name=l37 sig_type=std_logic lab=VSS}
T {replica of M4} 860 -160 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1200 -600 0 0 {name=M9 L=0.15 W=0.42 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1220 -570 0 0 {name=l38 sig_type=std_logic lab=A1}
C {devices/lab_pin.sym} 1220 -630 0 0 {name=l39 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 1180 -600 0 0 {name=l40 sig_type=std_logic lab=EN}
C {devices/lab_pin.sym} 1220 -600 0 0 {name=l41 sig_type=std_logic lab=VDD}
T {holds A1 high when off} 1260 -610 0 0 0.2 0.2 {}
T {ENABLE AND OUTPUT} -400 0 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 100 0 0 {name=M10 L=0.15 W=0.84 nf=1 mult=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 130 0 0 {name=l42 sig_type=std_logic lab=ENB}
C {devices/lab_pin.sym} 20 70 0 0 {name=l43 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} -20 100 0 0 {name=l44 sig_type=std_logic lab=EN}
C {devices/lab_pin.sym} 20 100 0 0 {name=l45 sig_type=std_logic lab=VDD}
T {minimum, static} 60 90 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 250 0 0 {name=M11 L=0.15 W=0.42 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 220 0 0 {name=l46 sig_type=std_logic lab=ENB}
C {devices/lab_pin.sym} 20 280 0 0 {name=l47 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} -20 250 0 0 {name=l48 sig_type=std_logic lab=EN}
C {devices/lab_pin.sym} 20 250 0 0 {name=l49 sig_type=std_logic lab=VSS}
T {minimum, static} 60 240 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 400 100 0 0 {name=M12 L=0.15 W=1.68 nf=1 mult=1 ad=0.4872 as=0.4872 pd=3.94 ps=3.94 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 420 130 0 0 {name=l50 sig_type=std_logic lab=B}
C {devices/lab_pin.sym} 420 70 0 0 {name=l51 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 380 100 0 0 {name=l52 sig_type=std_logic lab=A1}
C {devices/lab_pin.sym} 420 100 0 0 {name=l53 sig_type=std_logic lab=VDD}
T {NAND threshold near A1 mean} 460 90 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 800 100 0 0 {name=M13 L=0.15 W=0.42 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 820 130 0 0 {name=l54 sig_type=std_logic lab=B}
C {devices/lab_pin.sym} 820 70 0 0 {name=l55 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 780 100 0 0 {name=l56 sig_type=std_logic lab=EN}
C {devices/lab_pin.sym} 820 100 0 0 {name=l57 sig_type=std_logic lab=VDD}
T {forces CLK low when off} 860 90 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 400 250 0 0 {name=M14 L=0.15 W=0.84 nf=1 mult=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 420 220 0 0 {name=l58 sig_type=std_logic lab=B}
C {devices/lab_pin.sym} 420 280 0 0 {name=l59 sig_type=std_logic lab=NS}
C {devices/lab_pin.sym} 380 250 0 0 {name=l60 sig_type=std_logic lab=A1}
C {devices/lab_pin.sym} 420 250 0 0 {name=l61 sig_type=std_logic lab=VSS}
T {small load on A1} 460 240 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 400 400 0 0 {name=M15 L=0.15 W=1.68 nf=1 mult=1 ad=0.4872 as=0.4872 pd=3.94 ps=3.94 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 420 370 0 0 {name=l62 sig_type=std_logic lab=NS}
C {devices/lab_pin.sym} 420 430 0 0 {name=l63 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 380 400 0 0 {name=l64 sig_type=std_logic lab=EN}
C {devices/lab_pin.sym} 420 400 0 0 {name=l65 sig_type=std_logic lab=VSS}
T {2x, keeps stack drop small} 460 390 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1200 100 0 0 {name=M16 L=0.15 W=2 nf=1 mult=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1220 130 0 0 {name=l66 sig_type=std_logic lab=CLK}
C {devices/lab_pin.sym} 1220 70 0 0 {name=l67 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 1180 100 0 0 {name=l68 sig_type=std_logic lab=B}
C {devices/lab_pin.sym} 1220 100 0 0 {name=l69 sig_type=std_logic lab=VDD}
T {110 ps edge into clkbuf_4} 1260 90 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1200 250 0 0 {name=M17 L=0.15 W=1 nf=1 mult=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1220 220 0 0 {name=l70 sig_type=std_logic lab=CLK}
C {devices/lab_pin.sym} 1220 280 0 0 {name=l71 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 1180 250 0 0 {name=l72 sig_type=std_logic lab=B}
C {devices/lab_pin.sym} 1220 250 0 0 {name=l73 sig_type=std_logic lab=VSS}
T {balanced with M16} 1260 240 0 0 0.2 0.2 {}
