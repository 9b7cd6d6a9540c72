v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {devices/iopin.sym} -200 0 0 0 {name=p1 lab=VDD}
C {devices/iopin.sym} -200 40 0 0 {name=p2 lab=VSS}
C {devices/ipin.sym} -200 80 0 0 {name=p3 lab=EN}
C {devices/ipin.sym} -200 120 0 0 {name=p4 lab=VREF}
C {devices/iopin.sym} -200 160 0 0 {name=p5 lab=XIN}
C {devices/iopin.sym} -200 200 0 0 {name=p6 lab=IBR}
C {devices/iopin.sym} -200 240 0 0 {name=p7 lab=ISTEAL}
C {devices/ipin.sym} -200 280 0 0 {name=p8 lab=TEST}
C {devices/ipin.sym} -200 320 0 0 {name=p9 lab=ATEST}
C {sky130_fd_pr/pfet_01v8.sym} 100 0 0 0 {name=M1 L=0.15 W=1 nf=1 mult=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 120 30 0 0 {name=l1 sig_type=std_logic lab=ENB}
C {devices/lab_pin.sym} 120 -30 0 0 {name=l2 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 80 0 0 1 {name=l3 sig_type=std_logic lab=EN}
C {devices/lab_pin.sym} 120 0 0 0 {name=l4 sig_type=std_logic lab=VDD}
T {EN inverter} 40 50 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 420 0 0 0 {name=M2 L=0.15 W=0.5 nf=1 mult=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 440 -30 0 0 {name=l5 sig_type=std_logic lab=ENB}
C {devices/lab_pin.sym} 440 30 0 0 {name=l6 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 400 0 0 1 {name=l7 sig_type=std_logic lab=EN}
C {devices/lab_pin.sym} 440 0 0 0 {name=l8 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 740 0 0 0 {name=M3 L=0.15 W=1 nf=1 mult=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 760 30 0 0 {name=l9 sig_type=std_logic lab=TSELB}
C {devices/lab_pin.sym} 760 -30 0 0 {name=l10 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 720 0 0 1 {name=l11 sig_type=std_logic lab=TEST}
C {devices/lab_pin.sym} 760 0 0 0 {name=l12 sig_type=std_logic lab=VDD}
T {NAND of TEST and EN} 680 50 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1060 0 0 0 {name=M4 L=0.15 W=1 nf=1 mult=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1080 30 0 0 {name=l13 sig_type=std_logic lab=TSELB}
C {devices/lab_pin.sym} 1080 -30 0 0 {name=l14 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 1040 0 0 1 {name=l15 sig_type=std_logic lab=EN}
C {devices/lab_pin.sym} 1080 0 0 0 {name=l16 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 1380 0 0 0 {name=M5 L=0.15 W=1 nf=1 mult=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1400 -30 0 0 {name=l17 sig_type=std_logic lab=TSELB}
C {devices/lab_pin.sym} 1400 30 0 0 {name=l18 sig_type=std_logic lab=NA}
C {devices/lab_pin.sym} 1360 0 0 1 {name=l19 sig_type=std_logic lab=TEST}
C {devices/lab_pin.sym} 1400 0 0 0 {name=l20 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 1700 0 0 0 {name=M6 L=0.15 W=1 nf=1 mult=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1720 -30 0 0 {name=l21 sig_type=std_logic lab=NA}
C {devices/lab_pin.sym} 1720 30 0 0 {name=l22 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 1680 0 0 1 {name=l23 sig_type=std_logic lab=EN}
C {devices/lab_pin.sym} 1720 0 0 0 {name=l24 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 2020 0 0 0 {name=M7 L=0.15 W=1 nf=1 mult=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2040 30 0 0 {name=l25 sig_type=std_logic lab=TSEL}
C {devices/lab_pin.sym} 2040 -30 0 0 {name=l26 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 2000 0 0 1 {name=l27 sig_type=std_logic lab=TSELB}
C {devices/lab_pin.sym} 2040 0 0 0 {name=l28 sig_type=std_logic lab=VDD}
T {TEST select} 1960 50 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2340 0 0 0 {name=M8 L=0.15 W=0.5 nf=1 mult=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2360 -30 0 0 {name=l29 sig_type=std_logic lab=TSEL}
C {devices/lab_pin.sym} 2360 30 0 0 {name=l30 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 2320 0 0 1 {name=l31 sig_type=std_logic lab=TSELB}
C {devices/lab_pin.sym} 2360 0 0 0 {name=l32 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 100 200 0 0 {name=M10 L=2 W=4 nf=2 mult=1 ad=0.58 as=1.16 pd=4.58 ps=9.16 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 120 170 0 0 {name=l33 sig_type=std_logic lab=IBR}
C {devices/lab_pin.sym} 120 230 0 0 {name=l34 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 80 200 0 1 {name=l35 sig_type=std_logic lab=IBR}
C {devices/lab_pin.sym} 120 200 0 0 {name=l36 sig_type=std_logic lab=VSS}
T {IBR diode, 8 uA} 40 250 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 420 200 0 0 {name=M11 L=0.15 W=0.5 nf=1 mult=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 440 170 0 0 {name=l37 sig_type=std_logic lab=IBR}
C {devices/lab_pin.sym} 440 230 0 0 {name=l38 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 400 200 0 1 {name=l39 sig_type=std_logic lab=ENB}
C {devices/lab_pin.sym} 440 200 0 0 {name=l40 sig_type=std_logic lab=VSS}
T {reset} 360 250 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 740 200 0 0 {name=M12 L=16 W=1 nf=1 mult=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 760 170 0 0 {name=l41 sig_type=std_logic lab=VPK}
C {devices/lab_pin.sym} 760 230 0 0 {name=l42 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 720 200 0 1 {name=l43 sig_type=std_logic lab=IBR}
C {devices/lab_pin.sym} 760 200 0 0 {name=l44 sig_type=std_logic lab=VSS}
T {0.28 uA, envelope pole 600 kHz} 680 250 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1060 200 0 0 {name=M13 L=8 W=2.5 nf=1 mult=1 ad=0.725 as=0.725 pd=5.58 ps=5.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1080 170 0 0 {name=l45 sig_type=std_logic lab=VRF}
C {devices/lab_pin.sym} 1080 230 0 0 {name=l46 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 1040 200 0 1 {name=l47 sig_type=std_logic lab=IBR}
C {devices/lab_pin.sym} 1080 200 0 0 {name=l48 sig_type=std_logic lab=VSS}
T {1.25 uA, cancels the peak follower offset} 1000 250 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1380 200 0 0 {name=M14 L=8 W=2 nf=1 mult=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1400 170 0 0 {name=l49 sig_type=std_logic lab=PB}
C {devices/lab_pin.sym} 1400 230 0 0 {name=l50 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 1360 200 0 1 {name=l51 sig_type=std_logic lab=IBR}
C {devices/lab_pin.sym} 1400 200 0 0 {name=l52 sig_type=std_logic lab=VSS}
T {pfet reference 1 uA} 1320 250 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1700 200 0 0 {name=M15 L=2 W=4 nf=1 mult=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1720 230 0 0 {name=l53 sig_type=std_logic lab=PB}
C {devices/lab_pin.sym} 1720 170 0 0 {name=l54 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 1680 200 0 1 {name=l55 sig_type=std_logic lab=PB}
C {devices/lab_pin.sym} 1720 200 0 0 {name=l56 sig_type=std_logic lab=VDD}
T {pfet mirror diode} 1640 250 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2020 200 0 0 {name=M16 L=0.15 W=0.5 nf=1 mult=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2040 230 0 0 {name=l57 sig_type=std_logic lab=PB}
C {devices/lab_pin.sym} 2040 170 0 0 {name=l58 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 2000 200 0 1 {name=l59 sig_type=std_logic lab=EN}
C {devices/lab_pin.sym} 2040 200 0 0 {name=l60 sig_type=std_logic lab=VDD}
T {reset} 1960 250 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2340 200 0 0 {name=M17 L=3.5 W=0.5 nf=1 mult=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2360 230 0 0 {name=l61 sig_type=std_logic lab=TAIL}
C {devices/lab_pin.sym} 2360 170 0 0 {name=l62 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 2320 200 0 1 {name=l63 sig_type=std_logic lab=PB}
C {devices/lab_pin.sym} 2360 200 0 0 {name=l64 sig_type=std_logic lab=VDD}
T {OTA tail 270 nA} 2280 250 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 100 400 0 0 {name=M18 L=3.5 W=0.5 nf=1 mult=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 120 430 0 0 {name=l65 sig_type=std_logic lab=VCL}
C {devices/lab_pin.sym} 120 370 0 0 {name=l66 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 80 400 0 1 {name=l67 sig_type=std_logic lab=PB}
C {devices/lab_pin.sym} 120 400 0 0 {name=l68 sig_type=std_logic lab=VDD}
T {lower clamp stack, equal to tail} 40 450 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 420 400 0 0 {name=M19 L=2 W=13 nf=1 mult=1 ad=3.77 as=3.77 pd=26.58 ps=26.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 440 430 0 0 {name=l69 sig_type=std_logic lab=VH}
C {devices/lab_pin.sym} 440 370 0 0 {name=l70 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 400 400 0 1 {name=l71 sig_type=std_logic lab=PB}
C {devices/lab_pin.sym} 440 400 0 0 {name=l72 sig_type=std_logic lab=VDD}
T {replica current, clamp near 1.6 I_B, clear of regulation} 360 450 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_xhigh_po.sym} 740 400 0 0 {name=R1 W=0.69 L=105 model=res_xhigh_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 740 370 0 0 {name=l73 sig_type=std_logic lab=DTOP}
C {devices/lab_pin.sym} 740 430 0 0 {name=l74 sig_type=std_logic lab=VTAP}
C {devices/lab_pin.sym} 720 400 0 1 {name=l75 sig_type=std_logic lab=VSS}
T {divider 1.2 uA from the 10 kohm VREF} 680 450 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_xhigh_po.sym} 1060 400 0 0 {name=R2 W=0.69 L=105 model=res_xhigh_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 1060 370 0 0 {name=l76 sig_type=std_logic lab=VTAP}
C {devices/lab_pin.sym} 1060 430 0 0 {name=l77 sig_type=std_logic lab=VMID}
C {devices/lab_pin.sym} 1040 400 0 1 {name=l78 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/res_xhigh_po.sym} 1380 400 0 0 {name=R3 W=0.69 L=105 model=res_xhigh_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 1380 370 0 0 {name=l79 sig_type=std_logic lab=VMID}
C {devices/lab_pin.sym} 1380 430 0 0 {name=l80 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 1360 400 0 1 {name=l81 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 1700 400 0 0 {name=M20 L=0.15 W=2 nf=1 mult=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1720 430 0 0 {name=l82 sig_type=std_logic lab=DTOP}
C {devices/lab_pin.sym} 1720 370 0 0 {name=l83 sig_type=std_logic lab=VREF}
C {devices/lab_pin.sym} 1680 400 0 1 {name=l84 sig_type=std_logic lab=ENB}
C {devices/lab_pin.sym} 1720 400 0 0 {name=l85 sig_type=std_logic lab=VDD}
T {divider off with EN, no VREF current} 1640 450 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_xhigh_po.sym} 2020 400 0 0 {name=R4 W=0.35 L=200 model=res_xhigh_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 2020 370 0 0 {name=l86 sig_type=std_logic lab=VTAP}
C {devices/lab_pin.sym} 2020 430 0 0 {name=l87 sig_type=std_logic lab=GPK}
C {devices/lab_pin.sym} 2000 400 0 1 {name=l88 sig_type=std_logic lab=VSS}
T {gate bias 1.5 Mohm} 1960 450 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2340 400 0 0 {name=C1 model=cap_mim_m3_1 W=32 L=32 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 2340 370 0 0 {name=l89 sig_type=std_logic lab=XIN}
C {devices/lab_pin.sym} 2340 430 0 0 {name=l90 sig_type=std_logic lab=GPK}
T {coupling 2 pF, 3% loss to the gate} 2280 450 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 100 600 0 0 {name=M21 L=1 W=2 nf=1 mult=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 120 570 0 0 {name=l91 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 120 630 0 0 {name=l92 sig_type=std_logic lab=VPK}
C {devices/lab_pin.sym} 80 600 0 1 {name=l93 sig_type=std_logic lab=GPK}
C {devices/lab_pin.sym} 120 600 0 0 {name=l94 sig_type=std_logic lab=VSS}
T {peak follower} 40 650 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 420 600 0 0 {name=C2 model=cap_mim_m3_1 W=30 L=33 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 420 570 0 0 {name=l95 sig_type=std_logic lab=VPK}
C {devices/lab_pin.sym} 420 630 0 0 {name=l96 sig_type=std_logic lab=VSS}
T {hold 2 pF, droop 8 mV a cycle} 360 650 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 740 600 0 0 {name=M22 L=0.15 W=0.5 nf=1 mult=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 760 570 0 0 {name=l97 sig_type=std_logic lab=VPK}
C {devices/lab_pin.sym} 760 630 0 0 {name=l98 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 720 600 0 1 {name=l99 sig_type=std_logic lab=ENB}
C {devices/lab_pin.sym} 760 600 0 0 {name=l100 sig_type=std_logic lab=VSS}
T {hold reset} 680 650 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1060 600 0 0 {name=M23 L=1 W=2 nf=1 mult=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1080 570 0 0 {name=l101 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 1080 630 0 0 {name=l102 sig_type=std_logic lab=VRF}
C {devices/lab_pin.sym} 1040 600 0 1 {name=l103 sig_type=std_logic lab=DTOP}
C {devices/lab_pin.sym} 1080 600 0 0 {name=l104 sig_type=std_logic lab=VSS}
T {reference follower} 1000 650 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1380 600 0 0 {name=M30 L=2 W=2 nf=1 mult=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1400 630 0 0 {name=l105 sig_type=std_logic lab=D1}
C {devices/lab_pin.sym} 1400 570 0 0 {name=l106 sig_type=std_logic lab=TAIL}
C {devices/lab_pin.sym} 1360 600 0 1 {name=l107 sig_type=std_logic lab=VPK}
C {devices/lab_pin.sym} 1400 600 0 0 {name=l108 sig_type=std_logic lab=TAIL}
T {input pair, pfet for 0.6 V at 1.62 V} 1320 650 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1700 600 0 0 {name=M31 L=2 W=2 nf=1 mult=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1720 630 0 0 {name=l109 sig_type=std_logic lab=VOTA}
C {devices/lab_pin.sym} 1720 570 0 0 {name=l110 sig_type=std_logic lab=TAIL}
C {devices/lab_pin.sym} 1680 600 0 1 {name=l111 sig_type=std_logic lab=VRF}
C {devices/lab_pin.sym} 1720 600 0 0 {name=l112 sig_type=std_logic lab=TAIL}
C {sky130_fd_pr/nfet_01v8.sym} 2020 600 0 0 {name=M32 L=2 W=1 nf=1 mult=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2040 570 0 0 {name=l113 sig_type=std_logic lab=D1}
C {devices/lab_pin.sym} 2040 630 0 0 {name=l114 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 2000 600 0 1 {name=l115 sig_type=std_logic lab=D1}
C {devices/lab_pin.sym} 2040 600 0 0 {name=l116 sig_type=std_logic lab=VSS}
T {mirror load} 1960 650 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2340 600 0 0 {name=M33 L=2 W=1 nf=1 mult=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2360 570 0 0 {name=l117 sig_type=std_logic lab=VOTA}
C {devices/lab_pin.sym} 2360 630 0 0 {name=l118 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 2320 600 0 1 {name=l119 sig_type=std_logic lab=D1}
C {devices/lab_pin.sym} 2360 600 0 0 {name=l120 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/res_xhigh_po.sym} 100 800 0 0 {name=R5 W=0.35 L=515 model=res_xhigh_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 100 770 0 0 {name=l121 sig_type=std_logic lab=VOTA}
C {devices/lab_pin.sym} 100 830 0 0 {name=l122 sig_type=std_logic lab=VF}
C {devices/lab_pin.sym} 80 800 0 1 {name=l123 sig_type=std_logic lab=VSS}
T {zero, 3.8 Mohm} 40 850 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 420 800 0 0 {name=M34 L=10 W=150 nf=15 mult=1 ad=23.2 as=23.2 pd=164.64 ps=164.64 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 440 770 0 0 {name=l124 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 440 830 0 0 {name=l125 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 400 800 0 1 {name=l126 sig_type=std_logic lab=VF}
C {devices/lab_pin.sym} 440 800 0 0 {name=l127 sig_type=std_logic lab=VSS}
T {filter 12.6 pF, gate above VT at regulation} 360 850 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 740 800 0 0 {name=M35 L=1 W=0.5 nf=1 mult=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 760 770 0 0 {name=l128 sig_type=std_logic lab=VOTA}
C {devices/lab_pin.sym} 760 830 0 0 {name=l129 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 720 800 0 1 {name=l130 sig_type=std_logic lab=ENB}
C {devices/lab_pin.sym} 760 800 0 0 {name=l131 sig_type=std_logic lab=VSS}
T {reset, long L for leakage at 125 C} 680 850 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1060 800 0 0 {name=M36 L=1 W=0.5 nf=1 mult=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1080 770 0 0 {name=l132 sig_type=std_logic lab=VF}
C {devices/lab_pin.sym} 1080 830 0 0 {name=l133 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 1040 800 0 1 {name=l134 sig_type=std_logic lab=ENB}
C {devices/lab_pin.sym} 1080 800 0 0 {name=l135 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 1380 800 0 0 {name=M40 L=1 W=1 nf=1 mult=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1400 770 0 0 {name=l136 sig_type=std_logic lab=VCL}
C {devices/lab_pin.sym} 1400 830 0 0 {name=l137 sig_type=std_logic lab=VL}
C {devices/lab_pin.sym} 1360 800 0 1 {name=l138 sig_type=std_logic lab=VCL}
C {devices/lab_pin.sym} 1400 800 0 0 {name=l139 sig_type=std_logic lab=VSS}
T {lower clamp level shift} 1320 850 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1700 800 0 0 {name=M41 L=1 W=16 nf=4 mult=1 ad=2.32 as=3.48 pd=17.16 ps=25.74 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1720 770 0 0 {name=l140 sig_type=std_logic lab=VL}
C {devices/lab_pin.sym} 1720 830 0 0 {name=l141 sig_type=std_logic lab=NL}
C {devices/lab_pin.sym} 1680 800 0 1 {name=l142 sig_type=std_logic lab=VL}
C {devices/lab_pin.sym} 1720 800 0 0 {name=l143 sig_type=std_logic lab=VSS}
T {steal replica at tail current} 1640 850 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_xhigh_po.sym} 2020 800 0 0 {name=R7 W=1.41 L=18 model=res_xhigh_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 2020 770 0 0 {name=l144 sig_type=std_logic lab=NL}
C {devices/lab_pin.sym} 2020 830 0 0 {name=l145 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 2000 800 0 1 {name=l146 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 2340 800 0 0 {name=M42 L=1 W=1 nf=1 mult=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2360 770 0 0 {name=l147 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 2360 830 0 0 {name=l148 sig_type=std_logic lab=VOTA}
C {devices/lab_pin.sym} 2320 800 0 1 {name=l149 sig_type=std_logic lab=VCL}
C {devices/lab_pin.sym} 2360 800 0 0 {name=l150 sig_type=std_logic lab=VSS}
T {lower clamp} 2280 850 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 100 1000 0 0 {name=M43 L=1 W=4 nf=1 mult=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 120 970 0 0 {name=l151 sig_type=std_logic lab=VH}
C {devices/lab_pin.sym} 120 1030 0 0 {name=l152 sig_type=std_logic lab=NH}
C {devices/lab_pin.sym} 80 1000 0 1 {name=l153 sig_type=std_logic lab=VH}
C {devices/lab_pin.sym} 120 1000 0 0 {name=l154 sig_type=std_logic lab=VSS}
T {steal replica, one finger} 40 1050 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_xhigh_po.sym} 420 1000 0 0 {name=R8 W=1.41 L=72 model=res_xhigh_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 420 970 0 0 {name=l155 sig_type=std_logic lab=NH}
C {devices/lab_pin.sym} 420 1030 0 0 {name=l156 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 400 1000 0 1 {name=l157 sig_type=std_logic lab=VSS}
T {4 x degeneration} 360 1050 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 740 1000 0 0 {name=M44 L=1 W=2 nf=2 mult=1 ad=0.29 as=0.58 pd=2.58 ps=5.16 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 760 970 0 0 {name=l158 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 760 1030 0 0 {name=l159 sig_type=std_logic lab=VS}
C {devices/lab_pin.sym} 720 1000 0 1 {name=l160 sig_type=std_logic lab=VH}
C {devices/lab_pin.sym} 760 1000 0 0 {name=l161 sig_type=std_logic lab=VSS}
T {upper clamp follower} 680 1050 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1060 1000 0 0 {name=M45 L=1 W=48 nf=12 mult=1 ad=6.96 as=8.12 pd=51.48 ps=60.06 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1080 970 0 0 {name=l162 sig_type=std_logic lab=VS}
C {devices/lab_pin.sym} 1080 1030 0 0 {name=l163 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 1040 1000 0 1 {name=l164 sig_type=std_logic lab=VL}
C {devices/lab_pin.sym} 1080 1000 0 0 {name=l165 sig_type=std_logic lab=VSS}
T {three tail currents} 1000 1050 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1380 1000 0 0 {name=M46 L=1 W=1 nf=1 mult=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1400 970 0 0 {name=l166 sig_type=std_logic lab=VOTA}
C {devices/lab_pin.sym} 1400 1030 0 0 {name=l167 sig_type=std_logic lab=VS}
C {devices/lab_pin.sym} 1360 1000 0 1 {name=l168 sig_type=std_logic lab=VOTA}
C {devices/lab_pin.sym} 1400 1000 0 0 {name=l169 sig_type=std_logic lab=VSS}
T {upper clamp} 1320 1050 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1700 1000 0 0 {name=M50 L=1 W=16 nf=4 mult=1 ad=2.32 as=3.48 pd=17.16 ps=25.74 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1720 970 0 0 {name=l170 sig_type=std_logic lab=ISTEAL}
C {devices/lab_pin.sym} 1720 1030 0 0 {name=l171 sig_type=std_logic lab=NST}
C {devices/lab_pin.sym} 1680 1000 0 1 {name=l172 sig_type=std_logic lab=VG}
C {devices/lab_pin.sym} 1720 1000 0 0 {name=l173 sig_type=std_logic lab=VSS}
T {steal, 10.4 uA at the upper clamp} 1640 1050 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_xhigh_po.sym} 2020 1000 0 0 {name=R6 W=1.41 L=18 model=res_xhigh_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 2020 970 0 0 {name=l174 sig_type=std_logic lab=NST}
C {devices/lab_pin.sym} 2020 1030 0 0 {name=l175 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 2000 1000 0 1 {name=l176 sig_type=std_logic lab=VSS}
T {27 kohm, spreads the clamps, leaves steal headroom} 1960 1050 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2340 1000 0 0 {name=M51 L=0.15 W=0.5 nf=1 mult=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2360 970 0 0 {name=l177 sig_type=std_logic lab=VOTA}
C {devices/lab_pin.sym} 2360 1030 0 0 {name=l178 sig_type=std_logic lab=VG}
C {devices/lab_pin.sym} 2320 1000 0 1 {name=l179 sig_type=std_logic lab=TSELB}
C {devices/lab_pin.sym} 2360 1000 0 0 {name=l180 sig_type=std_logic lab=VSS}
T {loop switch} 2280 1050 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 100 1200 0 0 {name=M52 L=0.15 W=0.5 nf=1 mult=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 120 1230 0 0 {name=l181 sig_type=std_logic lab=VOTA}
C {devices/lab_pin.sym} 120 1170 0 0 {name=l182 sig_type=std_logic lab=VG}
C {devices/lab_pin.sym} 80 1200 0 1 {name=l183 sig_type=std_logic lab=TSEL}
C {devices/lab_pin.sym} 120 1200 0 0 {name=l184 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 420 1200 0 0 {name=M53 L=0.5 W=0.5 nf=1 mult=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 440 1170 0 0 {name=l185 sig_type=std_logic lab=ATEST}
C {devices/lab_pin.sym} 440 1230 0 0 {name=l186 sig_type=std_logic lab=VG}
C {devices/lab_pin.sym} 400 1200 0 1 {name=l187 sig_type=std_logic lab=TSEL}
C {devices/lab_pin.sym} 440 1200 0 0 {name=l188 sig_type=std_logic lab=VSS}
T {ATEST switch, long L for leakage} 360 1250 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 740 1200 0 0 {name=M54 L=0.5 W=0.5 nf=1 mult=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 760 1230 0 0 {name=l189 sig_type=std_logic lab=ATEST}
C {devices/lab_pin.sym} 760 1170 0 0 {name=l190 sig_type=std_logic lab=VG}
C {devices/lab_pin.sym} 720 1200 0 1 {name=l191 sig_type=std_logic lab=TSELB}
C {devices/lab_pin.sym} 760 1200 0 0 {name=l192 sig_type=std_logic lab=VDD}
