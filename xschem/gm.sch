v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {devices/iopin.sym} -200 0 0 0 {name=p1 lab=VDD}
C {devices/iopin.sym} -200 40 0 0 {name=p2 lab=VSS}
C {devices/ipin.sym} -200 80 0 0 {name=p3 lab=EN}
C {devices/iopin.sym} -200 120 0 0 {name=p4 lab=IBC}
C {devices/iopin.sym} -200 160 0 0 {name=p5 lab=XIN}
C {devices/iopin.sym} -200 200 0 0 {name=p6 lab=XOUT}
C {sky130_fd_pr/nfet_01v8.sym} 100 0 0 0 {name=M1 L=0.5 W=250 nf=100 mult=1 ad=36.25 as=36.975 pd=279 ps=284.58 nrd=0.0012 nrs=0.0012 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 120 -30 0 0 {name=l1 sig_type=std_logic lab=XOUT}
C {devices/lab_pin.sym} 80 0 0 1 {name=l2 sig_type=std_logic lab=XIN}
C {devices/lab_pin.sym} 120 30 0 0 {name=l3 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 120 0 0 0 {name=l4 sig_type=std_logic lab=VSS}
T {100 bias units, gm 11.3 mS at 775 uA} 40 60 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 420 0 0 0 {name=M2 L=4 W=1 nf=1 mult=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 440 -30 0 0 {name=l5 sig_type=std_logic lab=IBC}
C {devices/lab_pin.sym} 400 0 0 1 {name=l6 sig_type=std_logic lab=IBC}
C {devices/lab_pin.sym} 440 30 0 0 {name=l7 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 440 0 0 0 {name=l8 sig_type=std_logic lab=VSS}
T {long diode, IBC near 1 V for steal headroom} 360 60 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 740 0 0 0 {name=M3 L=4 W=1 nf=1 mult=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 760 -30 0 0 {name=l9 sig_type=std_logic lab=PD}
C {devices/lab_pin.sym} 720 0 0 1 {name=l10 sig_type=std_logic lab=IBC}
C {devices/lab_pin.sym} 760 30 0 0 {name=l11 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 760 0 0 0 {name=l12 sig_type=std_logic lab=VSS}
T {2 x the diode, one each} 680 60 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1060 0 0 0 {name=M7 L=4 W=1 nf=1 mult=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1080 -30 0 0 {name=l13 sig_type=std_logic lab=PD}
C {devices/lab_pin.sym} 1040 0 0 1 {name=l14 sig_type=std_logic lab=IBC}
C {devices/lab_pin.sym} 1080 30 0 0 {name=l15 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 1080 0 0 0 {name=l16 sig_type=std_logic lab=VSS}
T {mirror unit} 1000 60 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1380 0 0 0 {name=M4 L=0.5 W=6 nf=1 mult=1 ad=1.74 as=1.74 pd=12.58 ps=12.58 nrd=0.0483 nrs=0.0483 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1400 30 0 0 {name=l17 sig_type=std_logic lab=PD}
C {devices/lab_pin.sym} 1360 0 0 1 {name=l18 sig_type=std_logic lab=PD}
C {devices/lab_pin.sym} 1400 -30 0 0 {name=l19 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 1400 0 0 0 {name=l20 sig_type=std_logic lab=VDD}
T {load unit} 1320 60 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1700 0 0 0 {name=M5 L=0.5 W=300 nf=50 mult=1 ad=43.5 as=45.24 pd=314.5 ps=327.08 nrd=0.001 nrs=0.001 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1720 30 0 0 {name=l21 sig_type=std_logic lab=XOUT}
C {devices/lab_pin.sym} 1680 0 0 1 {name=l22 sig_type=std_logic lab=PD}
C {devices/lab_pin.sym} 1720 -30 0 0 {name=l23 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 1720 0 0 0 {name=l24 sig_type=std_logic lab=VDD}
T {50 units, Vdsat 0.27 V at ff_hot 1.4 mA} 1640 60 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 100 300 0 0 {name=M6 L=0.15 W=0.42 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.6905 nrs=0.6905 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 120 330 0 0 {name=l25 sig_type=std_logic lab=PD}
C {devices/lab_pin.sym} 80 300 0 1 {name=l26 sig_type=std_logic lab=EN}
C {devices/lab_pin.sym} 120 270 0 0 {name=l27 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 120 300 0 0 {name=l28 sig_type=std_logic lab=VDD}
T {EN low turns load off} 40 360 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_xhigh_po.sym} 420 300 0 0 {name=R1 W=0.35 L=70 model=res_xhigh_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 420 270 0 0 {name=l29 sig_type=std_logic lab=XOUT}
C {devices/lab_pin.sym} 420 330 0 0 {name=l30 sig_type=std_logic lab=F1}
C {devices/lab_pin.sym} 400 300 0 1 {name=l31 sig_type=std_logic lab=VSS}
T {Rfb 2 M, 0.4 ohm off Rn} 360 360 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_xhigh_po.sym} 740 300 0 0 {name=R2 W=0.35 L=70 model=res_xhigh_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 740 270 0 0 {name=l32 sig_type=std_logic lab=F1}
C {devices/lab_pin.sym} 740 330 0 0 {name=l33 sig_type=std_logic lab=F2}
C {devices/lab_pin.sym} 720 300 0 1 {name=l34 sig_type=std_logic lab=VSS}
T {Rfb 2 M, 0.4 ohm off Rn} 680 360 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_xhigh_po.sym} 1060 300 0 0 {name=R3 W=0.35 L=70 model=res_xhigh_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 1060 270 0 0 {name=l35 sig_type=std_logic lab=F2}
C {devices/lab_pin.sym} 1060 330 0 0 {name=l36 sig_type=std_logic lab=F3}
C {devices/lab_pin.sym} 1040 300 0 1 {name=l37 sig_type=std_logic lab=VSS}
T {Rfb 2 M, 0.4 ohm off Rn} 1000 360 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_xhigh_po.sym} 1380 300 0 0 {name=R4 W=0.35 L=70 model=res_xhigh_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 1380 270 0 0 {name=l38 sig_type=std_logic lab=F3}
C {devices/lab_pin.sym} 1380 330 0 0 {name=l39 sig_type=std_logic lab=XIN}
C {devices/lab_pin.sym} 1360 300 0 1 {name=l40 sig_type=std_logic lab=VSS}
T {Rfb 2 M, 0.4 ohm off Rn} 1320 360 0 0 0.2 0.2 {}
