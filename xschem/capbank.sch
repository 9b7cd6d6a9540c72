v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {devices/iopin.sym} -300 -400 0 1 {name=p1 lab=VDD}
C {devices/iopin.sym} -300 400 0 1 {name=p2 lab=VSS}
C {devices/ipin.sym} -300 500 0 0 {name=p3 lab=EN}
C {devices/iopin.sym} -300 -300 0 1 {name=p4 lab=PIN}
C {devices/ipin.sym} -300 560 0 0 {name=p5 lab=CODE0}
C {devices/ipin.sym} -300 620 0 0 {name=p7 lab=CODE1}
C {devices/ipin.sym} -300 680 0 0 {name=p9 lab=CODE2}
C {devices/ipin.sym} -300 740 0 0 {name=p11 lab=CODE3}
C {devices/ipin.sym} -300 800 0 0 {name=p13 lab=CODE4}
C {devices/ipin.sym} -300 860 0 0 {name=p15 lab=CODE5}
C {devices/ipin.sym} -300 920 0 0 {name=p17 lab=CODE6}
C {devices/ipin.sym} -300 980 0 0 {name=p19 lab=CODE7}
C {devices/lab_pin.sym} -220 560 0 1 {name=l6 sig_type=std_logic lab=CODE0}
C {devices/lab_pin.sym} -220 620 0 1 {name=l8 sig_type=std_logic lab=CODE1}
C {devices/lab_pin.sym} -220 680 0 1 {name=l10 sig_type=std_logic lab=CODE2}
C {devices/lab_pin.sym} -220 740 0 1 {name=l12 sig_type=std_logic lab=CODE3}
C {devices/lab_pin.sym} -220 800 0 1 {name=l14 sig_type=std_logic lab=CODE4}
C {devices/lab_pin.sym} -220 860 0 1 {name=l16 sig_type=std_logic lab=CODE5}
C {devices/lab_pin.sym} -220 920 0 1 {name=l18 sig_type=std_logic lab=CODE6}
C {devices/lab_pin.sym} -220 980 0 1 {name=l20 sig_type=std_logic lab=CODE7}
C {devices/lab_pin.sym} -220 500 0 1 {name=l21 sig_type=std_logic lab=EN}
T {CAPACITOR BANK} -300 -600 0 0 0.3 0.3 {}
T {An off node follows the pin. The clamp lifts its trough to near ground from VB, and the weak pull-down brings a node left high back down,} -300 -560 0 0 0.2 0.2 {}
T {so the level of every off node is the same whichever way a code change reached it.} -300 -530 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 200 -100 0 0 {name=C1 model=cap_mim_m3_1 W=31.5 L=31.5 MF=5 spiceprefix=X}
T {5 x 2.0 pF} 220 -90 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 500 -200 0 0 {name=C2 model=cap_mim_m3_1 W=5.77 L=5.77 MF=1 spiceprefix=X}
T {1 x 70 fF} 520 -240 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 480 250 0 0 {name=M1 L=0.15 W=0.62 nf=1 mult=1 ad=0.1798 as=0.1798 pd=1.82 ps=1.82 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 440 250 0 0 {name=l22 sig_type=std_logic lab=CODE0}
C {devices/lab_pin.sym} 520 250 0 1 {name=l23 sig_type=std_logic lab=VSS}
T {Ron C 81 ps} 530 300 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 560 0 0 0 {name=M2 L=4 W=0.42 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 600 0 0 1 {name=l24 sig_type=std_logic lab=VSS}
T {trough clamp} 630 -10 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 600 130 0 1 {name=M21 L=16 W=0.42 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 560 130 0 0 {name=l25 sig_type=std_logic lab=VSS}
T {weak pull-down} 640 120 0 0 0.2 0.2 {}
C {devices/lab_wire.sym} 500 -120 0 0 {name=l26 sig_type=std_logic lab=X0}
C {sky130_fd_pr/cap_mim_m3_1.sym} 900 -200 0 0 {name=C3 model=cap_mim_m3_1 W=5.77 L=5.77 MF=2 spiceprefix=X}
T {2 x 70 fF} 920 -240 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 880 250 0 0 {name=M3 L=0.15 W=1.25 nf=1 mult=1 ad=0.3625 as=0.3625 pd=3.08 ps=3.08 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 840 250 0 0 {name=l27 sig_type=std_logic lab=CODE1}
C {devices/lab_pin.sym} 920 250 0 1 {name=l28 sig_type=std_logic lab=VSS}
T {Ron C 81 ps} 930 300 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 960 0 0 0 {name=M4 L=4 W=0.42 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1000 0 0 1 {name=l29 sig_type=std_logic lab=VSS}
T {trough clamp} 1030 -10 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1000 130 0 1 {name=M22 L=16 W=0.42 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 960 130 0 0 {name=l30 sig_type=std_logic lab=VSS}
T {weak pull-down} 1040 120 0 0 0.2 0.2 {}
C {devices/lab_wire.sym} 900 -120 0 0 {name=l31 sig_type=std_logic lab=X1}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1300 -200 0 0 {name=C4 model=cap_mim_m3_1 W=5.77 L=5.77 MF=4 spiceprefix=X}
T {4 x 70 fF} 1320 -240 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1280 250 0 0 {name=M5 L=0.15 W=2.5 nf=1 mult=1 ad=0.725 as=0.725 pd=5.58 ps=5.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1240 250 0 0 {name=l32 sig_type=std_logic lab=CODE2}
C {devices/lab_pin.sym} 1320 250 0 1 {name=l33 sig_type=std_logic lab=VSS}
T {Ron C 81 ps} 1330 300 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1360 0 0 0 {name=M6 L=4 W=0.42 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1400 0 0 1 {name=l34 sig_type=std_logic lab=VSS}
T {trough clamp} 1430 -10 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1400 130 0 1 {name=M23 L=16 W=0.42 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1360 130 0 0 {name=l35 sig_type=std_logic lab=VSS}
T {weak pull-down} 1440 120 0 0 0.2 0.2 {}
C {devices/lab_wire.sym} 1300 -120 0 0 {name=l36 sig_type=std_logic lab=X2}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1700 -200 0 0 {name=C5 model=cap_mim_m3_1 W=5.77 L=5.77 MF=8 spiceprefix=X}
T {8 x 70 fF} 1720 -240 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1680 250 0 0 {name=M7 L=0.15 W=5 nf=1 mult=1 ad=1.45 as=1.45 pd=10.58 ps=10.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1640 250 0 0 {name=l37 sig_type=std_logic lab=CODE3}
C {devices/lab_pin.sym} 1720 250 0 1 {name=l38 sig_type=std_logic lab=VSS}
T {Ron C 81 ps} 1730 300 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1760 0 0 0 {name=M8 L=4 W=0.42 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1800 0 0 1 {name=l39 sig_type=std_logic lab=VSS}
T {trough clamp} 1830 -10 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1800 130 0 1 {name=M24 L=16 W=0.42 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1760 130 0 0 {name=l40 sig_type=std_logic lab=VSS}
T {weak pull-down} 1840 120 0 0 0.2 0.2 {}
C {devices/lab_wire.sym} 1700 -120 0 0 {name=l41 sig_type=std_logic lab=X3}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2100 -200 0 0 {name=C6 model=cap_mim_m3_1 W=5.77 L=5.77 MF=16 spiceprefix=X}
T {16 x 70 fF} 2120 -240 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2080 250 0 0 {name=M9 L=0.15 W=10 nf=2 mult=1 ad=1.45 as=2.9 pd=10.58 ps=21.16 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2040 250 0 0 {name=l42 sig_type=std_logic lab=CODE4}
C {devices/lab_pin.sym} 2120 250 0 1 {name=l43 sig_type=std_logic lab=VSS}
T {Ron C 81 ps} 2130 300 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2160 0 0 0 {name=M10 L=4 W=0.42 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2200 0 0 1 {name=l44 sig_type=std_logic lab=VSS}
T {trough clamp} 2230 -10 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2200 130 0 1 {name=M25 L=16 W=0.42 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2160 130 0 0 {name=l45 sig_type=std_logic lab=VSS}
T {weak pull-down} 2240 120 0 0 0.2 0.2 {}
C {devices/lab_wire.sym} 2100 -120 0 0 {name=l46 sig_type=std_logic lab=X4}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2500 -200 0 0 {name=C7 model=cap_mim_m3_1 W=5.77 L=5.77 MF=32 spiceprefix=X}
T {32 x 70 fF} 2520 -240 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2480 250 0 0 {name=M11 L=0.15 W=20 nf=4 mult=1 ad=2.9 as=4.35 pd=21.16 ps=31.74 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2440 250 0 0 {name=l47 sig_type=std_logic lab=CODE5}
C {devices/lab_pin.sym} 2520 250 0 1 {name=l48 sig_type=std_logic lab=VSS}
T {Ron C 81 ps} 2530 300 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2560 0 0 0 {name=M12 L=4 W=0.42 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2600 0 0 1 {name=l49 sig_type=std_logic lab=VSS}
T {trough clamp} 2630 -10 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2600 130 0 1 {name=M26 L=16 W=0.42 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2560 130 0 0 {name=l50 sig_type=std_logic lab=VSS}
T {weak pull-down} 2640 120 0 0 0.2 0.2 {}
C {devices/lab_wire.sym} 2500 -120 0 0 {name=l51 sig_type=std_logic lab=X5}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2900 -200 0 0 {name=C8 model=cap_mim_m3_1 W=5.77 L=5.77 MF=64 spiceprefix=X}
T {64 x 70 fF} 2920 -240 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2880 250 0 0 {name=M13 L=0.15 W=40 nf=8 mult=1 ad=5.8 as=7.25 pd=42.32 ps=52.9 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2840 250 0 0 {name=l52 sig_type=std_logic lab=CODE6}
C {devices/lab_pin.sym} 2920 250 0 1 {name=l53 sig_type=std_logic lab=VSS}
T {Ron C 81 ps} 2930 300 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2960 0 0 0 {name=M14 L=4 W=0.42 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 3000 0 0 1 {name=l54 sig_type=std_logic lab=VSS}
T {trough clamp} 3030 -10 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 3000 130 0 1 {name=M27 L=16 W=0.42 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2960 130 0 0 {name=l55 sig_type=std_logic lab=VSS}
T {weak pull-down} 3040 120 0 0 0.2 0.2 {}
C {devices/lab_wire.sym} 2900 -120 0 0 {name=l56 sig_type=std_logic lab=X6}
C {sky130_fd_pr/cap_mim_m3_1.sym} 3300 -200 0 0 {name=C9 model=cap_mim_m3_1 W=5.77 L=5.77 MF=128 spiceprefix=X}
T {128 x 70 fF} 3320 -240 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 3280 250 0 0 {name=M15 L=0.15 W=80 nf=16 mult=1 ad=11.6 as=13.05 pd=84.64 ps=95.22 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 3240 250 0 0 {name=l57 sig_type=std_logic lab=CODE7}
C {devices/lab_pin.sym} 3320 250 0 1 {name=l58 sig_type=std_logic lab=VSS}
T {Ron C 81 ps} 3330 300 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 3360 0 0 0 {name=M16 L=4 W=0.42 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 3400 0 0 1 {name=l59 sig_type=std_logic lab=VSS}
T {trough clamp} 3430 -10 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 3400 130 0 1 {name=M28 L=16 W=0.42 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 3360 130 0 0 {name=l60 sig_type=std_logic lab=VSS}
T {weak pull-down} 3440 120 0 0 0.2 0.2 {}
C {devices/lab_wire.sym} 3300 -120 0 0 {name=l61 sig_type=std_logic lab=X7}
T {CLAMP LEVEL} 3660 -360 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8.sym} 3700 -200 0 0 {name=M17 L=0.15 W=0.84 nf=1 mult=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 3700 200 0 0 {name=M18 L=0.15 W=0.42 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 3740 -200 0 1 {name=l62 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 3740 200 0 1 {name=l63 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 3640 120 0 0 {name=l64 sig_type=std_logic lab=EN}
T {minimum, static} 3770 190 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 3980 -300 0 0 {name=M19 L=0.15 W=1 nf=1 mult=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 4020 -300 0 1 {name=l65 sig_type=std_logic lab=VDD}
T {switch for 1 uA} 4050 -310 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_xhigh_po.sym} 4000 -200 0 0 {name=R1 W=0.35 L=176 model=res_xhigh_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 3960 -200 0 0 {name=l66 sig_type=std_logic lab=VSS}
T {1.3 Mohm, 0.9 uA at tt} 4030 -190 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 3980 200 0 0 {name=M20 L=4 W=4 nf=2 mult=1 ad=0.58 as=1.16 pd=4.58 ps=9.16 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 4020 200 0 1 {name=l67 sig_type=std_logic lab=VSS}
T {10x the clamps, VB 0.63 V} 4050 190 0 0 0.2 0.2 {}
C {devices/lab_wire.sym} 4000 -40 0 0 {name=l68 sig_type=std_logic lab=VB}
N -300 560 -220 560 {lab=CODE0}
N -300 620 -220 620 {lab=CODE1}
N -300 680 -220 680 {lab=CODE2}
N -300 740 -220 740 {lab=CODE3}
N -300 800 -220 800 {lab=CODE4}
N -300 860 -220 860 {lab=CODE5}
N -300 920 -220 920 {lab=CODE6}
N -300 980 -220 980 {lab=CODE7}
N -300 500 -220 500 {lab=EN}
N -300 -400 3720 -400 {lab=VDD}
N -300 400 200 400 {lab=VSS}
N -300 -300 200 -300 {lab=PIN}
N 580 -80 620 -80 {lab=VB}
N 200 -130 200 -300 {lab=PIN}
N 200 -70 200 400 {lab=VSS}
N 500 -230 500 -300 {lab=PIN}
N 500 -170 500 -120 {lab=X0}
N 500 280 500 400 {lab=VSS}
N 460 250 440 250 {lab=CODE0}
N 500 250 520 250 {lab=VSS}
N 580 30 500 30 {lab=X0}
N 540 0 540 -50 {lab=VB}
N 540 -50 580 -50 {lab=VB}
N 580 -30 580 -50 {lab=VB}
N 580 0 600 0 {lab=VSS}
N 580 100 500 100 {lab=X0}
N 580 160 580 400 {lab=VSS}
N 620 130 620 -80 {lab=VB}
N 580 130 560 130 {lab=VSS}
N 900 -230 900 -300 {lab=PIN}
N 900 -170 900 -120 {lab=X1}
N 900 280 900 400 {lab=VSS}
N 860 250 840 250 {lab=CODE1}
N 900 250 920 250 {lab=VSS}
N 980 30 900 30 {lab=X1}
N 940 0 940 -50 {lab=VB}
N 940 -50 980 -50 {lab=VB}
N 980 -30 980 -50 {lab=VB}
N 980 0 1000 0 {lab=VSS}
N 980 100 900 100 {lab=X1}
N 980 160 980 400 {lab=VSS}
N 1020 130 1020 -80 {lab=VB}
N 980 130 960 130 {lab=VSS}
N 1300 -230 1300 -300 {lab=PIN}
N 1300 -170 1300 -120 {lab=X2}
N 1300 280 1300 400 {lab=VSS}
N 1260 250 1240 250 {lab=CODE2}
N 1300 250 1320 250 {lab=VSS}
N 1380 30 1300 30 {lab=X2}
N 1340 0 1340 -50 {lab=VB}
N 1340 -50 1380 -50 {lab=VB}
N 1380 -30 1380 -50 {lab=VB}
N 1380 0 1400 0 {lab=VSS}
N 1380 100 1300 100 {lab=X2}
N 1380 160 1380 400 {lab=VSS}
N 1420 130 1420 -80 {lab=VB}
N 1380 130 1360 130 {lab=VSS}
N 1700 -230 1700 -300 {lab=PIN}
N 1700 -170 1700 -120 {lab=X3}
N 1700 280 1700 400 {lab=VSS}
N 1660 250 1640 250 {lab=CODE3}
N 1700 250 1720 250 {lab=VSS}
N 1780 30 1700 30 {lab=X3}
N 1740 0 1740 -50 {lab=VB}
N 1740 -50 1780 -50 {lab=VB}
N 1780 -30 1780 -50 {lab=VB}
N 1780 0 1800 0 {lab=VSS}
N 1780 100 1700 100 {lab=X3}
N 1780 160 1780 400 {lab=VSS}
N 1820 130 1820 -80 {lab=VB}
N 1780 130 1760 130 {lab=VSS}
N 2100 -230 2100 -300 {lab=PIN}
N 2100 -170 2100 -120 {lab=X4}
N 2100 280 2100 400 {lab=VSS}
N 2060 250 2040 250 {lab=CODE4}
N 2100 250 2120 250 {lab=VSS}
N 2180 30 2100 30 {lab=X4}
N 2140 0 2140 -50 {lab=VB}
N 2140 -50 2180 -50 {lab=VB}
N 2180 -30 2180 -50 {lab=VB}
N 2180 0 2200 0 {lab=VSS}
N 2180 100 2100 100 {lab=X4}
N 2180 160 2180 400 {lab=VSS}
N 2220 130 2220 -80 {lab=VB}
N 2180 130 2160 130 {lab=VSS}
N 2500 -230 2500 -300 {lab=PIN}
N 2500 -170 2500 -120 {lab=X5}
N 2500 280 2500 400 {lab=VSS}
N 2460 250 2440 250 {lab=CODE5}
N 2500 250 2520 250 {lab=VSS}
N 2580 30 2500 30 {lab=X5}
N 2540 0 2540 -50 {lab=VB}
N 2540 -50 2580 -50 {lab=VB}
N 2580 -30 2580 -50 {lab=VB}
N 2580 0 2600 0 {lab=VSS}
N 2580 100 2500 100 {lab=X5}
N 2580 160 2580 400 {lab=VSS}
N 2620 130 2620 -80 {lab=VB}
N 2580 130 2560 130 {lab=VSS}
N 2900 -230 2900 -300 {lab=PIN}
N 2900 -170 2900 -120 {lab=X6}
N 2900 280 2900 400 {lab=VSS}
N 2860 250 2840 250 {lab=CODE6}
N 2900 250 2920 250 {lab=VSS}
N 2980 30 2900 30 {lab=X6}
N 2940 0 2940 -50 {lab=VB}
N 2940 -50 2980 -50 {lab=VB}
N 2980 -30 2980 -50 {lab=VB}
N 2980 0 3000 0 {lab=VSS}
N 2980 100 2900 100 {lab=X6}
N 2980 160 2980 400 {lab=VSS}
N 3020 130 3020 -80 {lab=VB}
N 2980 130 2960 130 {lab=VSS}
N 3300 -230 3300 -300 {lab=PIN}
N 3300 -170 3300 -120 {lab=X7}
N 3300 280 3300 400 {lab=VSS}
N 3260 250 3240 250 {lab=CODE7}
N 3300 250 3320 250 {lab=VSS}
N 3380 30 3300 30 {lab=X7}
N 3340 0 3340 -50 {lab=VB}
N 3340 -50 3380 -50 {lab=VB}
N 3380 -30 3380 -50 {lab=VB}
N 3380 0 3400 0 {lab=VSS}
N 3380 100 3300 100 {lab=X7}
N 3380 160 3380 400 {lab=VSS}
N 3420 130 3420 -80 {lab=VB}
N 3380 130 3360 130 {lab=VSS}
N 3720 -200 3740 -200 {lab=VDD}
N 3720 200 3740 200 {lab=VSS}
N 3720 -230 3720 -400 {lab=VDD}
N 3720 230 3720 400 {lab=VSS}
N 3720 -170 3720 0 {lab=ENB}
N 3680 -200 3680 120 {lab=EN}
N 3680 120 3640 120 {lab=EN}
N 4000 -300 4020 -300 {lab=VDD}
N 4000 -330 4000 -400 {lab=VDD}
N 3960 -300 3900 -300 {lab=ENB}
N 3900 -300 3900 0 {lab=ENB}
N 3900 0 3720 0 {lab=ENB}
N 4000 -270 4000 -230 {lab=VT}
N 3980 -200 3960 -200 {lab=VSS}
N 4000 200 4020 200 {lab=VSS}
N 4000 -170 4000 -80 {lab=VB}
N 3960 200 3960 120 {lab=VB}
N 3960 120 4000 120 {lab=VB}
N 4000 -80 3980 -80 {lab=VB}
N 4000 230 4000 400 {lab=VSS}
N 4000 -400 4300 -400 {lab=VDD}
N 3720 -400 4000 -400 {lab=VDD}
N 2580 400 2900 400 {lab=VSS}
N 900 400 980 400 {lab=VSS}
N 580 400 900 400 {lab=VSS}
N 500 400 580 400 {lab=VSS}
N 200 400 500 400 {lab=VSS}
N 1300 -300 1700 -300 {lab=PIN}
N 900 -300 1300 -300 {lab=PIN}
N 500 -300 900 -300 {lab=PIN}
N 200 -300 500 -300 {lab=PIN}
N 3380 -80 3420 -80 {lab=VB}
N 2180 -80 2220 -80 {lab=VB}
N 1020 -80 1380 -80 {lab=VB}
N 620 -80 980 -80 {lab=VB}
N 500 30 500 100 {lab=X0}
N 500 -120 500 30 {lab=X0}
N 580 -50 580 -80 {lab=VB}
N 900 100 900 220 {lab=X1}
N 900 -120 900 30 {lab=X1}
N 980 -50 980 -80 {lab=VB}
N 1300 100 1300 220 {lab=X2}
N 1300 30 1300 100 {lab=X2}
N 1300 -120 1300 30 {lab=X2}
N 1380 -50 1380 -80 {lab=VB}
N 1700 30 1700 100 {lab=X3}
N 1700 -120 1700 30 {lab=X3}
N 1780 -50 1780 -80 {lab=VB}
N 2100 -120 2100 30 {lab=X4}
N 2180 -50 2180 -80 {lab=VB}
N 2500 -120 2500 30 {lab=X5}
N 2580 -50 2580 -80 {lab=VB}
N 2900 30 2900 100 {lab=X6}
N 2900 -120 2900 30 {lab=X6}
N 2980 -50 2980 -80 {lab=VB}
N 3300 30 3300 100 {lab=X7}
N 3300 -120 3300 30 {lab=X7}
N 3380 -50 3380 -80 {lab=VB}
N 3720 0 3720 170 {lab=ENB}
N 3680 120 3680 200 {lab=EN}
N 4000 120 4000 170 {lab=VB}
N 4000 -40 4000 120 {lab=VB}
N 4000 -80 4000 -40 {lab=VB}
N 4000 400 4300 400 {lab=VSS}
N 3380 400 3720 400 {lab=VSS}
N 2980 400 3300 400 {lab=VSS}
N 2900 400 2980 400 {lab=VSS}
N 2180 400 2500 400 {lab=VSS}
N 2100 400 2180 400 {lab=VSS}
N 1780 400 2100 400 {lab=VSS}
N 1300 400 1380 400 {lab=VSS}
N 980 400 1300 400 {lab=VSS}
N 2900 -300 3300 -300 {lab=PIN}
N 2100 -300 2500 -300 {lab=PIN}
N 1700 -300 2100 -300 {lab=PIN}
N 3420 -80 3980 -80 {lab=VB}
N 2220 -80 2580 -80 {lab=VB}
N 1380 -80 1420 -80 {lab=VB}
N 980 -80 1020 -80 {lab=VB}
N 500 100 500 220 {lab=X0}
N 900 30 900 100 {lab=X1}
N 1700 100 1700 220 {lab=X3}
N 2100 30 2100 100 {lab=X4}
N 2500 100 2500 220 {lab=X5}
N 2500 30 2500 100 {lab=X5}
N 2900 100 2900 220 {lab=X6}
N 3300 100 3300 220 {lab=X7}
N 3720 400 4000 400 {lab=VSS}
N 3300 400 3380 400 {lab=VSS}
N 2500 400 2580 400 {lab=VSS}
N 1700 400 1780 400 {lab=VSS}
N 1380 400 1700 400 {lab=VSS}
N 2500 -300 2900 -300 {lab=PIN}
N 2980 -80 3020 -80 {lab=VB}
N 2580 -80 2620 -80 {lab=VB}
N 1780 -80 1820 -80 {lab=VB}
N 1420 -80 1780 -80 {lab=VB}
N 2100 100 2100 220 {lab=X4}
N 3020 -80 3380 -80 {lab=VB}
N 2620 -80 2980 -80 {lab=VB}
N 1820 -80 2180 -80 {lab=VB}
