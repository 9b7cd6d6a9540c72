v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {devices/iopin.sym} -200 0 0 0 {name=p1 lab=VDD}
C {devices/iopin.sym} -200 40 0 0 {name=p2 lab=VSS}
C {devices/ipin.sym} -200 80 0 0 {name=p3 lab=EN}
C {devices/opin.sym} -200 120 0 0 {name=p4 lab=IBC}
C {devices/opin.sym} -200 160 0 0 {name=p5 lab=IBR}
C {sky130_fd_pr/nfet_01v8.sym} 100 0 0 0 {name=M1 L=0.5 W=2.5 nf=1 mult=1 ad=0.725 as=0.725 pd=5.58 ps=5.58 nrd=0.116 nrs=0.116 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 120 -30 0 0 {name=l1 sig_type=std_logic lab=NG}
C {devices/lab_pin.sym} 80 0 0 1 {name=l2 sig_type=std_logic lab=NG}
C {devices/lab_pin.sym} 120 30 0 0 {name=l3 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 120 0 0 0 {name=l4 sig_type=std_logic lab=VSS}
T {1x reference unit, same finger as gm core} 40 60 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 420 0 0 0 {name=M2 L=0.5 W=2.5 nf=1 mult=1 ad=0.725 as=0.725 pd=5.58 ps=5.58 nrd=0.116 nrs=0.116 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 440 -30 0 0 {name=l5 sig_type=std_logic lab=PG}
C {devices/lab_pin.sym} 400 0 0 1 {name=l6 sig_type=std_logic lab=NG}
C {devices/lab_pin.sym} 440 30 0 0 {name=l7 sig_type=std_logic lab=NS}
C {devices/lab_pin.sym} 440 0 0 0 {name=l8 sig_type=std_logic lab=VSS}
T {K = 4 units, one each} 360 60 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 740 0 0 0 {name=M15 L=0.5 W=2.5 nf=1 mult=1 ad=0.725 as=0.725 pd=5.58 ps=5.58 nrd=0.116 nrs=0.116 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 760 -30 0 0 {name=l9 sig_type=std_logic lab=PG}
C {devices/lab_pin.sym} 720 0 0 1 {name=l10 sig_type=std_logic lab=NG}
C {devices/lab_pin.sym} 760 30 0 0 {name=l11 sig_type=std_logic lab=NS}
C {devices/lab_pin.sym} 760 0 0 0 {name=l12 sig_type=std_logic lab=VSS}
T {K unit} 680 60 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1060 0 0 0 {name=M16 L=0.5 W=2.5 nf=1 mult=1 ad=0.725 as=0.725 pd=5.58 ps=5.58 nrd=0.116 nrs=0.116 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1080 -30 0 0 {name=l13 sig_type=std_logic lab=PG}
C {devices/lab_pin.sym} 1040 0 0 1 {name=l14 sig_type=std_logic lab=NG}
C {devices/lab_pin.sym} 1080 30 0 0 {name=l15 sig_type=std_logic lab=NS}
C {devices/lab_pin.sym} 1080 0 0 0 {name=l16 sig_type=std_logic lab=VSS}
T {K unit} 1000 60 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1380 0 0 0 {name=M17 L=0.5 W=2.5 nf=1 mult=1 ad=0.725 as=0.725 pd=5.58 ps=5.58 nrd=0.116 nrs=0.116 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1400 -30 0 0 {name=l17 sig_type=std_logic lab=PG}
C {devices/lab_pin.sym} 1360 0 0 1 {name=l18 sig_type=std_logic lab=NG}
C {devices/lab_pin.sym} 1400 30 0 0 {name=l19 sig_type=std_logic lab=NS}
C {devices/lab_pin.sym} 1400 0 0 0 {name=l20 sig_type=std_logic lab=VSS}
T {K unit} 1320 60 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1700 0 0 0 {name=M3 L=1 W=8 nf=1 mult=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 nrd=0.0362 nrs=0.0362 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1720 30 0 0 {name=l21 sig_type=std_logic lab=PG}
C {devices/lab_pin.sym} 1680 0 0 1 {name=l22 sig_type=std_logic lab=PG}
C {devices/lab_pin.sym} 1720 -30 0 0 {name=l23 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 1720 0 0 0 {name=l24 sig_type=std_logic lab=VDD}
T {Vov 0.15 V, M2 keeps VDS at ss_cold 1.62 V} 1640 60 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 100 300 0 0 {name=M4 L=1 W=8 nf=1 mult=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 nrd=0.0362 nrs=0.0362 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 120 330 0 0 {name=l25 sig_type=std_logic lab=NG}
C {devices/lab_pin.sym} 80 300 0 1 {name=l26 sig_type=std_logic lab=PG}
C {devices/lab_pin.sym} 120 270 0 0 {name=l27 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 120 300 0 0 {name=l28 sig_type=std_logic lab=VDD}
T {matched to M3} 40 360 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 420 300 0 0 {name=M5 L=1 W=8 nf=1 mult=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 nrd=0.0362 nrs=0.0362 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 440 330 0 0 {name=l29 sig_type=std_logic lab=IBC}
C {devices/lab_pin.sym} 400 300 0 1 {name=l30 sig_type=std_logic lab=PG}
C {devices/lab_pin.sym} 440 270 0 0 {name=l31 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 440 300 0 0 {name=l32 sig_type=std_logic lab=VDD}
T {I_B to gm mirror} 360 360 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 740 300 0 0 {name=M6 L=1 W=8 nf=1 mult=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 nrd=0.0362 nrs=0.0362 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 760 330 0 0 {name=l33 sig_type=std_logic lab=IBR}
C {devices/lab_pin.sym} 720 300 0 1 {name=l34 sig_type=std_logic lab=PG}
C {devices/lab_pin.sym} 760 270 0 0 {name=l35 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 760 300 0 0 {name=l36 sig_type=std_logic lab=VDD}
T {I_B to regulator} 680 360 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_xhigh_po.sym} 1060 300 0 0 {name=R1 W=2 L="'1.9 * bias_r_scale'" model=res_xhigh_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 1060 270 0 0 {name=l37 sig_type=std_logic lab=NS}
C {devices/lab_pin.sym} 1060 330 0 0 {name=l38 sig_type=std_logic lab=R1}
C {devices/lab_pin.sym} 1040 300 0 1 {name=l39 sig_type=std_logic lab=VSS}
T {8.0 k in all, gm(M1) about 1/R, I_B 8.2 uA} 1000 360 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_xhigh_po.sym} 1380 300 0 0 {name=R2 W=2 L="'1.9 * bias_r_scale'" model=res_xhigh_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 1380 270 0 0 {name=l40 sig_type=std_logic lab=R1}
C {devices/lab_pin.sym} 1380 330 0 0 {name=l41 sig_type=std_logic lab=R2}
C {devices/lab_pin.sym} 1360 300 0 1 {name=l42 sig_type=std_logic lab=VSS}
T {8.0 k in all, gm(M1) about 1/R, I_B 8.2 uA} 1320 360 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_xhigh_po.sym} 1700 300 0 0 {name=R3 W=2 L="'1.9 * bias_r_scale'" model=res_xhigh_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 1700 270 0 0 {name=l43 sig_type=std_logic lab=R2}
C {devices/lab_pin.sym} 1700 330 0 0 {name=l44 sig_type=std_logic lab=R3}
C {devices/lab_pin.sym} 1680 300 0 1 {name=l45 sig_type=std_logic lab=VSS}
T {8.0 k in all, gm(M1) about 1/R, I_B 8.2 uA} 1640 360 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_xhigh_po.sym} 100 600 0 0 {name=R4 W=2 L="'1.9 * bias_r_scale'" model=res_xhigh_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 100 570 0 0 {name=l46 sig_type=std_logic lab=R3}
C {devices/lab_pin.sym} 100 630 0 0 {name=l47 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 80 600 0 1 {name=l48 sig_type=std_logic lab=VSS}
T {8.0 k in all, gm(M1) about 1/R, I_B 8.2 uA} 40 660 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 420 600 0 0 {name=M7 L=15 W=0.42 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.6905 nrs=0.6905 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 440 630 0 0 {name=l49 sig_type=std_logic lab=SU}
C {devices/lab_pin.sym} 400 600 0 1 {name=l50 sig_type=std_logic lab=ENB}
C {devices/lab_pin.sym} 440 570 0 0 {name=l51 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 440 600 0 0 {name=l52 sig_type=std_logic lab=VDD}
T {weak pull-up; L=20 fails the ss model check at -40 C} 360 660 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 740 600 0 0 {name=M8 L=0.5 W=1 nf=1 mult=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 760 570 0 0 {name=l53 sig_type=std_logic lab=SU}
C {devices/lab_pin.sym} 720 600 0 1 {name=l54 sig_type=std_logic lab=NG}
C {devices/lab_pin.sym} 760 630 0 0 {name=l55 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 760 600 0 0 {name=l56 sig_type=std_logic lab=VSS}
T {senses loop current, turns M9 off} 680 660 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1060 600 0 0 {name=M9 L=0.5 W=1 nf=1 mult=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1080 570 0 0 {name=l57 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 1040 600 0 1 {name=l58 sig_type=std_logic lab=SU}
C {devices/lab_pin.sym} 1080 630 0 0 {name=l59 sig_type=std_logic lab=NG}
C {devices/lab_pin.sym} 1080 600 0 0 {name=l60 sig_type=std_logic lab=VSS}
T {injects from VDD until NG reaches VGS} 1000 660 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1380 600 0 0 {name=M10 L=0.15 W=0.42 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.6905 nrs=0.6905 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1400 570 0 0 {name=l61 sig_type=std_logic lab=SU}
C {devices/lab_pin.sym} 1360 600 0 1 {name=l62 sig_type=std_logic lab=ENB}
C {devices/lab_pin.sym} 1400 630 0 0 {name=l63 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 1400 600 0 0 {name=l64 sig_type=std_logic lab=VSS}
T {EN low holds start-up off} 1320 660 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1700 600 0 0 {name=M11 L=0.15 W=0.42 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.6905 nrs=0.6905 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1720 570 0 0 {name=l65 sig_type=std_logic lab=NG}
C {devices/lab_pin.sym} 1680 600 0 1 {name=l66 sig_type=std_logic lab=ENB}
C {devices/lab_pin.sym} 1720 630 0 0 {name=l67 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 1720 600 0 0 {name=l68 sig_type=std_logic lab=VSS}
T {EN low clamps NG} 1640 660 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 100 900 0 0 {name=M12 L=0.15 W=0.42 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.6905 nrs=0.6905 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 120 930 0 0 {name=l69 sig_type=std_logic lab=PG}
C {devices/lab_pin.sym} 80 900 0 1 {name=l70 sig_type=std_logic lab=EN}
C {devices/lab_pin.sym} 120 870 0 0 {name=l71 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 120 900 0 0 {name=l72 sig_type=std_logic lab=VDD}
T {EN low clamps PG} 40 960 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 420 900 0 0 {name=M13 L=0.15 W=0.84 nf=1 mult=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nrd=0.3452 nrs=0.3452 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 440 930 0 0 {name=l73 sig_type=std_logic lab=ENB}
C {devices/lab_pin.sym} 400 900 0 1 {name=l74 sig_type=std_logic lab=EN}
C {devices/lab_pin.sym} 440 870 0 0 {name=l75 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 440 900 0 0 {name=l76 sig_type=std_logic lab=VDD}
T {EN inverter} 360 960 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 740 900 0 0 {name=M14 L=0.15 W=0.42 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.6905 nrs=0.6905 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 760 870 0 0 {name=l77 sig_type=std_logic lab=ENB}
C {devices/lab_pin.sym} 720 900 0 1 {name=l78 sig_type=std_logic lab=EN}
C {devices/lab_pin.sym} 760 930 0 0 {name=l79 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 760 900 0 0 {name=l80 sig_type=std_logic lab=VSS}
T {EN inverter} 680 960 0 0 0.2 0.2 {}
