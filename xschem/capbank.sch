v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {devices/iopin.sym} -400 -600 0 0 {name=p1 lab=VDD}
C {devices/iopin.sym} -400 -560 0 0 {name=p2 lab=VSS}
C {devices/ipin.sym} -400 -520 0 0 {name=p3 lab=EN}
C {devices/iopin.sym} -400 -480 0 0 {name=p4 lab=PIN}
C {devices/ipin.sym} -400 -440 0 0 {name=p5 lab=CODE0}
C {devices/ipin.sym} -400 -400 0 0 {name=p6 lab=CODE1}
C {devices/ipin.sym} -400 -360 0 0 {name=p7 lab=CODE2}
C {devices/ipin.sym} -400 -320 0 0 {name=p8 lab=CODE3}
C {devices/ipin.sym} -400 -280 0 0 {name=p9 lab=CODE4}
C {devices/ipin.sym} -400 -240 0 0 {name=p10 lab=CODE5}
C {devices/ipin.sym} -400 -200 0 0 {name=p11 lab=CODE6}
C {devices/ipin.sym} -400 -160 0 0 {name=p12 lab=CODE7}
T {FIXED LOAD} -400 -700 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 0 -600 0 0 {name=C1 model=cap_mim_m3_1 W=31.5 L=31.5 MF=5 spiceprefix=X}
C {devices/lab_pin.sym} 0 -630 0 0 {name=l1 sig_type=std_logic lab=PIN}
C {devices/lab_pin.sym} 0 -570 0 0 {name=l2 sig_type=std_logic lab=VSS}
T {5 x 2.0 pF} 60 -610 0 0 0.2 0.2 {}
T {BINARY BITS} -400 0 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 0 100 0 0 {name=C2 model=cap_mim_m3_1 W=5.77 L=5.77 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 0 70 0 0 {name=l3 sig_type=std_logic lab=PIN}
C {devices/lab_pin.sym} 0 130 0 0 {name=l4 sig_type=std_logic lab=X0}
T {1 x 70 fF unit} 60 90 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 300 0 0 {name=M1 L=0.15 W=0.62 nf=1 mult=1 ad=0.1798 as=0.1798 pd=1.82 ps=1.82 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 270 0 0 {name=l5 sig_type=std_logic lab=X0}
C {devices/lab_pin.sym} 20 330 0 0 {name=l6 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} -20 300 0 0 {name=l7 sig_type=std_logic lab=CODE0}
C {devices/lab_pin.sym} 20 300 0 0 {name=l8 sig_type=std_logic lab=VSS}
T {Ron C 81 ps at ss_cold} 60 290 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 500 0 0 {name=M2 L=4 W=0.42 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 470 0 0 {name=l9 sig_type=std_logic lab=VB}
C {devices/lab_pin.sym} 20 530 0 0 {name=l10 sig_type=std_logic lab=X0}
C {devices/lab_pin.sym} -20 500 0 0 {name=l11 sig_type=std_logic lab=VB}
C {devices/lab_pin.sym} 20 500 0 0 {name=l12 sig_type=std_logic lab=VSS}
T {high-impedance clamp to VB} 60 490 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 400 100 0 0 {name=C3 model=cap_mim_m3_1 W=5.77 L=5.77 MF=2 spiceprefix=X}
C {devices/lab_pin.sym} 400 70 0 0 {name=l13 sig_type=std_logic lab=PIN}
C {devices/lab_pin.sym} 400 130 0 0 {name=l14 sig_type=std_logic lab=X1}
T {2 x 70 fF unit} 460 90 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 400 300 0 0 {name=M3 L=0.15 W=1.25 nf=1 mult=1 ad=0.3625 as=0.3625 pd=3.08 ps=3.08 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 420 270 0 0 {name=l15 sig_type=std_logic lab=X1}
C {devices/lab_pin.sym} 420 330 0 0 {name=l16 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 380 300 0 0 {name=l17 sig_type=std_logic lab=CODE1}
C {devices/lab_pin.sym} 420 300 0 0 {name=l18 sig_type=std_logic lab=VSS}
T {Ron C 81 ps at ss_cold} 460 290 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 400 500 0 0 {name=M4 L=4 W=0.42 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 420 470 0 0 {name=l19 sig_type=std_logic lab=VB}
C {devices/lab_pin.sym} 420 530 0 0 {name=l20 sig_type=std_logic lab=X1}
C {devices/lab_pin.sym} 380 500 0 0 {name=l21 sig_type=std_logic lab=VB}
C {devices/lab_pin.sym} 420 500 0 0 {name=l22 sig_type=std_logic lab=VSS}
T {high-impedance clamp to VB} 460 490 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 800 100 0 0 {name=C4 model=cap_mim_m3_1 W=5.77 L=5.77 MF=4 spiceprefix=X}
C {devices/lab_pin.sym} 800 70 0 0 {name=l23 sig_type=std_logic lab=PIN}
C {devices/lab_pin.sym} 800 130 0 0 {name=l24 sig_type=std_logic lab=X2}
T {4 x 70 fF unit} 860 90 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 800 300 0 0 {name=M5 L=0.15 W=2.5 nf=1 mult=1 ad=0.725 as=0.725 pd=5.58 ps=5.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 820 270 0 0 {name=l25 sig_type=std_logic lab=X2}
C {devices/lab_pin.sym} 820 330 0 0 {name=l26 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 780 300 0 0 {name=l27 sig_type=std_logic lab=CODE2}
C {devices/lab_pin.sym} 820 300 0 0 {name=l28 sig_type=std_logic lab=VSS}
T {Ron C 81 ps at ss_cold} 860 290 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 800 500 0 0 {name=M6 L=4 W=0.42 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 820 470 0 0 {name=l29 sig_type=std_logic lab=VB}
C {devices/lab_pin.sym} 820 530 0 0 {name=l30 sig_type=std_logic lab=X2}
C {devices/lab_pin.sym} 780 500 0 0 {name=l31 sig_type=std_logic lab=VB}
C {devices/lab_pin.sym} 820 500 0 0 {name=l32 sig_type=std_logic lab=VSS}
T {high-impedance clamp to VB} 860 490 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1200 100 0 0 {name=C5 model=cap_mim_m3_1 W=5.77 L=5.77 MF=8 spiceprefix=X}
C {devices/lab_pin.sym} 1200 70 0 0 {name=l33 sig_type=std_logic lab=PIN}
C {devices/lab_pin.sym} 1200 130 0 0 {name=l34 sig_type=std_logic lab=X3}
T {8 x 70 fF unit} 1260 90 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1200 300 0 0 {name=M7 L=0.15 W=5 nf=1 mult=1 ad=1.45 as=1.45 pd=10.58 ps=10.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1220 270 0 0 {name=l35 sig_type=std_logic lab=X3}
C {devices/lab_pin.sym} 1220 330 0 0 {name=l36 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 1180 300 0 0 {name=l37 sig_type=std_logic lab=CODE3}
C {devices/lab_pin.sym} 1220 300 0 0 {name=l38 sig_type=std_logic lab=VSS}
T {Ron C 81 ps at ss_cold} 1260 290 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1200 500 0 0 {name=M8 L=4 W=0.42 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1220 470 0 0 {name=l39 sig_type=std_logic lab=VB}
C {devices/lab_pin.sym} 1220 530 0 0 {name=l40 sig_type=std_logic lab=X3}
C {devices/lab_pin.sym} 1180 500 0 0 {name=l41 sig_type=std_logic lab=VB}
C {devices/lab_pin.sym} 1220 500 0 0 {name=l42 sig_type=std_logic lab=VSS}
T {high-impedance clamp to VB} 1260 490 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1600 100 0 0 {name=C6 model=cap_mim_m3_1 W=5.77 L=5.77 MF=16 spiceprefix=X}
C {devices/lab_pin.sym} 1600 70 0 0 {name=l43 sig_type=std_logic lab=PIN}
C {devices/lab_pin.sym} 1600 130 0 0 {name=l44 sig_type=std_logic lab=X4}
T {16 x 70 fF unit} 1660 90 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1600 300 0 0 {name=M9 L=0.15 W=10 nf=2 mult=1 ad=1.45 as=2.9 pd=10.58 ps=21.16 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1620 270 0 0 {name=l45 sig_type=std_logic lab=X4}
C {devices/lab_pin.sym} 1620 330 0 0 {name=l46 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 1580 300 0 0 {name=l47 sig_type=std_logic lab=CODE4}
C {devices/lab_pin.sym} 1620 300 0 0 {name=l48 sig_type=std_logic lab=VSS}
T {Ron C 81 ps at ss_cold} 1660 290 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1600 500 0 0 {name=M10 L=4 W=0.42 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1620 470 0 0 {name=l49 sig_type=std_logic lab=VB}
C {devices/lab_pin.sym} 1620 530 0 0 {name=l50 sig_type=std_logic lab=X4}
C {devices/lab_pin.sym} 1580 500 0 0 {name=l51 sig_type=std_logic lab=VB}
C {devices/lab_pin.sym} 1620 500 0 0 {name=l52 sig_type=std_logic lab=VSS}
T {high-impedance clamp to VB} 1660 490 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2000 100 0 0 {name=C7 model=cap_mim_m3_1 W=5.77 L=5.77 MF=32 spiceprefix=X}
C {devices/lab_pin.sym} 2000 70 0 0 {name=l53 sig_type=std_logic lab=PIN}
C {devices/lab_pin.sym} 2000 130 0 0 {name=l54 sig_type=std_logic lab=X5}
T {32 x 70 fF unit} 2060 90 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2000 300 0 0 {name=M11 L=0.15 W=20 nf=4 mult=1 ad=2.9 as=4.35 pd=21.16 ps=31.74 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2020 270 0 0 {name=l55 sig_type=std_logic lab=X5}
C {devices/lab_pin.sym} 2020 330 0 0 {name=l56 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 1980 300 0 0 {name=l57 sig_type=std_logic lab=CODE5}
C {devices/lab_pin.sym} 2020 300 0 0 {name=l58 sig_type=std_logic lab=VSS}
T {Ron C 81 ps at ss_cold} 2060 290 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2000 500 0 0 {name=M12 L=4 W=0.42 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2020 470 0 0 {name=l59 sig_type=std_logic lab=VB}
C {devices/lab_pin.sym} 2020 530 0 0 {name=l60 sig_type=std_logic lab=X5}
C {devices/lab_pin.sym} 1980 500 0 0 {name=l61 sig_type=std_logic lab=VB}
C {devices/lab_pin.sym} 2020 500 0 0 {name=l62 sig_type=std_logic lab=VSS}
T {high-impedance clamp to VB} 2060 490 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2400 100 0 0 {name=C8 model=cap_mim_m3_1 W=5.77 L=5.77 MF=64 spiceprefix=X}
C {devices/lab_pin.sym} 2400 70 0 0 {name=l63 sig_type=std_logic lab=PIN}
C {devices/lab_pin.sym} 2400 130 0 0 {name=l64 sig_type=std_logic lab=X6}
T {64 x 70 fF unit} 2460 90 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2400 300 0 0 {name=M13 L=0.15 W=40 nf=8 mult=1 ad=5.8 as=7.25 pd=42.32 ps=52.9 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2420 270 0 0 {name=l65 sig_type=std_logic lab=X6}
C {devices/lab_pin.sym} 2420 330 0 0 {name=l66 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 2380 300 0 0 {name=l67 sig_type=std_logic lab=CODE6}
C {devices/lab_pin.sym} 2420 300 0 0 {name=l68 sig_type=std_logic lab=VSS}
T {Ron C 81 ps at ss_cold} 2460 290 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2400 500 0 0 {name=M14 L=4 W=0.42 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2420 470 0 0 {name=l69 sig_type=std_logic lab=VB}
C {devices/lab_pin.sym} 2420 530 0 0 {name=l70 sig_type=std_logic lab=X6}
C {devices/lab_pin.sym} 2380 500 0 0 {name=l71 sig_type=std_logic lab=VB}
C {devices/lab_pin.sym} 2420 500 0 0 {name=l72 sig_type=std_logic lab=VSS}
T {high-impedance clamp to VB} 2460 490 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2800 100 0 0 {name=C9 model=cap_mim_m3_1 W=5.77 L=5.77 MF=128 spiceprefix=X}
C {devices/lab_pin.sym} 2800 70 0 0 {name=l73 sig_type=std_logic lab=PIN}
C {devices/lab_pin.sym} 2800 130 0 0 {name=l74 sig_type=std_logic lab=X7}
T {128 x 70 fF unit} 2860 90 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2800 300 0 0 {name=M15 L=0.15 W=80 nf=16 mult=1 ad=11.6 as=13.05 pd=84.64 ps=95.22 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2820 270 0 0 {name=l75 sig_type=std_logic lab=X7}
C {devices/lab_pin.sym} 2820 330 0 0 {name=l76 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 2780 300 0 0 {name=l77 sig_type=std_logic lab=CODE7}
C {devices/lab_pin.sym} 2820 300 0 0 {name=l78 sig_type=std_logic lab=VSS}
T {Ron C 81 ps at ss_cold} 2860 290 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2800 500 0 0 {name=M16 L=4 W=0.42 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2820 470 0 0 {name=l79 sig_type=std_logic lab=VB}
C {devices/lab_pin.sym} 2820 530 0 0 {name=l80 sig_type=std_logic lab=X7}
C {devices/lab_pin.sym} 2780 500 0 0 {name=l81 sig_type=std_logic lab=VB}
C {devices/lab_pin.sym} 2820 500 0 0 {name=l82 sig_type=std_logic lab=VSS}
T {high-impedance clamp to VB} 2860 490 0 0 0.2 0.2 {}
T {OFF-NODE BIAS} -400 700 0 0 0.2 0.2 {}
T {Off nodes are clamped to VB near 0.6 V, not to VDD, so a 0.5 V swing on PIN keeps every switch terminal between ground and VDD.} -400 650 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 800 0 0 {name=M17 L=0.15 W=0.84 nf=1 mult=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 830 0 0 {name=l83 sig_type=std_logic lab=ENB}
C {devices/lab_pin.sym} 20 770 0 0 {name=l84 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} -20 800 0 0 {name=l85 sig_type=std_logic lab=EN}
C {devices/lab_pin.sym} 20 800 0 0 {name=l86 sig_type=std_logic lab=VDD}
T {minimum, static} 60 790 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 950 0 0 {name=M18 L=0.15 W=0.42 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 920 0 0 {name=l87 sig_type=std_logic lab=ENB}
C {devices/lab_pin.sym} 20 980 0 0 {name=l88 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} -20 950 0 0 {name=l89 sig_type=std_logic lab=EN}
C {devices/lab_pin.sym} 20 950 0 0 {name=l90 sig_type=std_logic lab=VSS}
T {minimum, static} 60 940 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 400 800 0 0 {name=M19 L=0.15 W=1 nf=1 mult=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 420 830 0 0 {name=l91 sig_type=std_logic lab=VT}
C {devices/lab_pin.sym} 420 770 0 0 {name=l92 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 380 800 0 0 {name=l93 sig_type=std_logic lab=ENB}
C {devices/lab_pin.sym} 420 800 0 0 {name=l94 sig_type=std_logic lab=VDD}
T {switch for 1 uA} 460 790 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_xhigh_po.sym} 400 1000 0 0 {name=R1 W=0.35 L=176 model=res_xhigh_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 400 970 0 0 {name=l95 sig_type=std_logic lab=VT}
C {devices/lab_pin.sym} 400 1030 0 0 {name=l96 sig_type=std_logic lab=VB}
C {devices/lab_pin.sym} 380 1000 0 0 {name=l97 sig_type=std_logic lab=VSS}
T {1.3 Mohm, 0.9 uA at tt} 460 990 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 800 1000 0 0 {name=M20 L=4 W=4 nf=2 mult=1 ad=0.58 as=1.16 pd=4.58 ps=9.16 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 820 970 0 0 {name=l98 sig_type=std_logic lab=VB}
C {devices/lab_pin.sym} 820 1030 0 0 {name=l99 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 780 1000 0 0 {name=l100 sig_type=std_logic lab=VB}
C {devices/lab_pin.sym} 820 1000 0 0 {name=l101 sig_type=std_logic lab=VSS}
T {10x the clamps, VB 0.63 V} 860 990 0 0 0.2 0.2 {}
