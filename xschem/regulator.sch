v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {devices/iopin.sym} -400 -800 0 1 {name=p1 lab=VDD}
C {devices/iopin.sym} -400 800 0 1 {name=p2 lab=VSS}
C {devices/ipin.sym} -400 -300 0 0 {name=p3 lab=EN}
C {devices/ipin.sym} -400 -200 0 0 {name=p5 lab=VREF}
C {devices/iopin.sym} -400 -100 0 1 {name=p7 lab=XIN}
C {devices/iopin.sym} -400 0 0 1 {name=p9 lab=IBR}
C {devices/iopin.sym} 6800 -400 0 0 {name=p11 lab=ISTEAL}
C {devices/ipin.sym} -400 100 0 0 {name=p12 lab=TEST}
C {devices/ipin.sym} -400 200 0 0 {name=p14 lab=ATEST}
C {devices/lab_pin.sym} -320 -300 0 1 {name=l4 sig_type=std_logic lab=EN}
C {devices/lab_pin.sym} -320 -200 0 1 {name=l6 sig_type=std_logic lab=VREF}
C {devices/lab_pin.sym} -320 -100 0 1 {name=l8 sig_type=std_logic lab=XIN}
C {devices/lab_pin.sym} -320 0 0 1 {name=l10 sig_type=std_logic lab=IBR}
C {devices/lab_pin.sym} -320 100 0 1 {name=l13 sig_type=std_logic lab=TEST}
C {devices/lab_pin.sym} -320 200 0 1 {name=l15 sig_type=std_logic lab=ATEST}
T {AMPLITUDE REGULATOR} -400 -1000 0 0 0.3 0.3 {}
T {At rest the lower clamp holds VOTA where a copy of the steal device carries 0.8% of I_B, so the start-up current stays close to N I_B.} -400 -960 0 0 0.2 0.2 {}
T {The upper clamp stops VOTA where the steal current reaches 1.6 I_B, so the steal device can take the whole mirror current even with mismatch.} -400 -930 0 0 0.2 0.2 {}
T {LOGIC} 0 -880 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8.sym} 100 -650 0 0 {name=M1 L=0.15 W=1 nf=1 mult=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 140 -650 0 1 {name=l16 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 100 700 0 0 {name=M2 L=0.15 W=0.5 nf=1 mult=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 140 700 0 1 {name=l17 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 40 -450 0 0 {name=l18 sig_type=std_logic lab=EN}
C {devices/lab_pin.sym} 180 100 0 1 {name=l19 sig_type=std_logic lab=ENB}
T {EN inverter} 130 -540 0 0 0.18 0.18 {}
C {sky130_fd_pr/pfet_01v8.sym} 300 -650 0 0 {name=M3 L=0.15 W=1 nf=1 mult=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 340 -650 0 1 {name=l20 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 450 -650 0 0 {name=M4 L=0.15 W=1 nf=1 mult=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 490 -650 0 1 {name=l21 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 300 600 0 0 {name=M5 L=0.15 W=1 nf=1 mult=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 340 600 0 1 {name=l22 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 300 700 0 0 {name=M6 L=0.15 W=1 nf=1 mult=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 340 700 0 1 {name=l23 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 240 -300 0 0 {name=l24 sig_type=std_logic lab=TEST}
C {devices/lab_pin.sym} 410 -650 0 0 {name=l25 sig_type=std_logic lab=EN}
C {devices/lab_pin.sym} 260 700 0 0 {name=l26 sig_type=std_logic lab=EN}
C {devices/lab_pin.sym} 380 300 0 1 {name=l27 sig_type=std_logic lab=TSELB}
T {NAND of TEST and EN} 330 -520 0 0 0.18 0.18 {}
C {sky130_fd_pr/pfet_01v8.sym} 600 -650 0 0 {name=M7 L=0.15 W=1 nf=1 mult=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 640 -650 0 1 {name=l28 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 600 700 0 0 {name=M8 L=0.15 W=0.5 nf=1 mult=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 640 700 0 1 {name=l29 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 680 200 0 1 {name=l30 sig_type=std_logic lab=TSEL}
T {TEST select} 630 -540 0 0 0.18 0.18 {}
T {BIAS MIRRORS} 850 -880 0 0 0.25 0.25 {}
T {Every ratio that sets a figure is built from equal units:} 850 -300 0 0 0.18 0.18 {}
T {nfet 2/4 um and pfet 2/2 um, repeated (mult).} 850 -270 0 0 0.18 0.18 {}
C {sky130_fd_pr/pfet_01v8.sym} 900 -700 0 0 {name=M16 L=0.15 W=0.5 nf=1 mult=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 940 -700 0 1 {name=l31 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 1150 -700 0 0 {name=M15 L=2 W=2 nf=1 mult=20 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1190 -700 0 1 {name=l32 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 1400 -700 0 0 {name=M17 L=2 W=2 nf=1 mult=5 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1440 -700 0 1 {name=l33 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 1650 -700 0 0 {name=M18 L=2 W=2 nf=1 mult=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1690 -700 0 1 {name=l34 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 1900 -700 0 0 {name=M19 L=2 W=2 nf=1 mult=50 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1940 -700 0 1 {name=l35 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 860 -700 0 0 {name=l36 sig_type=std_logic lab=EN}
C {devices/lab_pin.sym} 1170 -560 0 0 {name=l37 sig_type=std_logic lab=PB}
C {devices/lab_pin.sym} 1420 -600 0 0 {name=l38 sig_type=std_logic lab=TAIL}
C {devices/lab_pin.sym} 1670 -600 0 0 {name=l39 sig_type=std_logic lab=VCL}
C {devices/lab_pin.sym} 1920 -600 0 0 {name=l40 sig_type=std_logic lab=VH}
T {off with EN} 870 -610 0 0 0.18 0.18 {}
T {x20 diode} 1190 -690 0 0 0.18 0.18 {}
T {x5 tail} 1440 -690 0 0 0.18 0.18 {}
T {x1 rest} 1690 -690 0 0 0.18 0.18 {}
T {x50 upper} 1940 -690 0 0 0.18 0.18 {}
T {0.8% of I_B per unit} 1190 -520 0 0 0.18 0.18 {}
T {OTA tail, 4% of I_B} 1440 -520 0 0 0.18 0.18 {}
T {rest point replica} 1690 -520 0 0 0.18 0.18 {}
T {clamp at 1.6 I_B} 1940 -520 0 0 0.18 0.18 {}
C {sky130_fd_pr/nfet_01v8.sym} 900 700 0 0 {name=M11 L=0.15 W=0.5 nf=1 mult=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 940 700 0 1 {name=l41 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 1150 700 0 0 {name=M10 L=4 W=2 nf=1 mult=31 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1190 700 0 1 {name=l42 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 1400 700 0 0 {name=M12 L=4 W=2 nf=1 mult=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1440 700 0 1 {name=l43 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 1650 700 0 0 {name=M13 L=4 W=2 nf=1 mult=6 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1690 700 0 1 {name=l44 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 1900 700 0 0 {name=M14 L=4 W=2 nf=1 mult=5 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1940 700 0 1 {name=l45 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 2150 700 0 0 {name=M45 L=4 W=2 nf=1 mult=4 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2190 700 0 1 {name=l46 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 860 700 0 0 {name=l47 sig_type=std_logic lab=ENB}
C {devices/lab_pin.sym} 1170 560 0 0 {name=l48 sig_type=std_logic lab=IBR}
C {devices/lab_pin.sym} 1420 600 0 0 {name=l49 sig_type=std_logic lab=VPK}
C {devices/lab_pin.sym} 1670 600 0 0 {name=l50 sig_type=std_logic lab=VRF}
C {devices/lab_pin.sym} 1920 600 0 0 {name=l51 sig_type=std_logic lab=PB}
C {devices/lab_pin.sym} 2170 600 0 0 {name=l52 sig_type=std_logic lab=VS}
T {off with EN} 870 640 0 0 0.18 0.18 {}
T {x31 diode} 1190 690 0 0 0.18 0.18 {}
T {x1 peak} 1440 690 0 0 0.18 0.18 {}
T {x6 reference} 1690 690 0 0 0.18 0.18 {}
T {x5 to PB} 1940 690 0 0 0.18 0.18 {}
T {x4 to VS} 2190 690 0 0 0.18 0.18 {}
T {I_B, 3.2% per unit} 1190 510 0 0 0.18 0.18 {}
T {envelope pole 600 kHz} 1440 510 0 0 0.18 0.18 {}
T {cancels the crest offset} 1690 510 0 0 0.18 0.18 {}
T {upper clamp follower} 2190 510 0 0 0.18 0.18 {}
T {DETECTOR} 2460 -880 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8.sym} 2500 -650 0 0 {name=M20 L=0.15 W=2 nf=1 mult=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2540 -650 0 1 {name=l53 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 2520 -740 0 0 {name=l54 sig_type=std_logic lab=VREF}
C {devices/lab_pin.sym} 2460 -650 0 0 {name=l55 sig_type=std_logic lab=ENB}
T {divider off with EN, no VREF current} 2550 -700 0 0 0.18 0.18 {}
C {sky130_fd_pr/res_xhigh_po.sym} 2520 -550 0 0 {name=R1 W=0.69 L=105 model=res_xhigh_po spiceprefix=X mult=1}
C {sky130_fd_pr/res_xhigh_po.sym} 2520 -470 0 0 {name=R2 W=0.69 L=105 model=res_xhigh_po spiceprefix=X mult=1}
C {sky130_fd_pr/res_xhigh_po.sym} 2520 -390 0 0 {name=R3 W=0.69 L=105 model=res_xhigh_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 2480 -550 0 0 {name=l56 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 2480 -470 0 0 {name=l57 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 2480 -390 0 0 {name=l58 sig_type=std_logic lab=VSS}
T {divider 1.2 uA from} 2180 -470 0 0 0.18 0.18 {}
T {the 10 kohm VREF} 2180 -445 0 0 0.18 0.18 {}
C {sky130_fd_pr/nfet_01v8.sym} 2700 -600 0 0 {name=M23 L=1 W=2 nf=1 mult=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2740 -600 0 1 {name=l59 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 2780 -570 0 1 {name=l60 sig_type=std_logic lab=VRF}
T {reference follower} 2750 -650 0 0 0.18 0.18 {}
C {sky130_fd_pr/res_xhigh_po.sym} 2900 -450 0 0 {name=R4 W=0.35 L=200 model=res_xhigh_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 2860 -450 0 0 {name=l61 sig_type=std_logic lab=VSS}
T {gate bias 1.5 Mohm} 2920 -460 0 0 0.18 0.18 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 3000 -300 0 0 {name=C1 model=cap_mim_m3_1 W=32 L=32 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 3000 -380 0 0 {name=l62 sig_type=std_logic lab=XIN}
T {coupling 2 pF, 3% loss to the gate} 3020 -310 0 0 0.18 0.18 {}
C {sky130_fd_pr/nfet_01v8.sym} 3100 -240 0 0 {name=M21 L=1 W=2 nf=1 mult=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 3140 -240 0 1 {name=l63 sig_type=std_logic lab=VSS}
T {peak follower} 3150 -250 0 0 0.18 0.18 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 3220 0 0 0 {name=C2 model=cap_mim_m3_1 W=30 L=33 MF=1 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 3100 0 0 0 {name=M22 L=0.15 W=0.5 nf=1 mult=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 3140 0 0 1 {name=l64 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 3060 0 0 0 {name=l65 sig_type=std_logic lab=ENB}
C {devices/lab_pin.sym} 3040 -100 0 0 {name=l66 sig_type=std_logic lab=VPK}
T {hold 2 pF, droop 8 mV a cycle} 3240 -10 0 0 0.18 0.18 {}
T {hold reset} 3150 60 0 0 0.18 0.18 {}
C {devices/lab_wire.sym} 2600 -600 0 0 {name=l67 sig_type=std_logic lab=DTOP}
C {devices/lab_wire.sym} 2700 -510 0 0 {name=l68 sig_type=std_logic lab=VTAP}
C {devices/lab_wire.sym} 2520 -430 0 0 {name=l69 sig_type=std_logic lab=VMID}
C {devices/lab_wire.sym} 2950 -240 0 0 {name=l70 sig_type=std_logic lab=GPK}
T {OTA} 3500 -880 0 0 0.25 0.25 {}
T {The lvt pair leaves 0.4 V across the tail at ss_cold and 1.62 V. Its wells sit at VDD, which raises |Vth| at ff_hot} 3500 -850 0 0 0.18 0.18 {}
T {so that the off side of the pair stays off at rest. Unity mirrors give an output that swings to either clamp.} 3500 -825 0 0 0.18 0.18 {}
C {sky130_fd_pr/pfet_01v8.sym} 3640 -650 0 1 {name=M38 L=1 W=1 nf=1 mult=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 3600 -650 0 0 {name=l71 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 3500 -650 0 0 {name=M48 L=0.15 W=0.5 nf=1 mult=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 3540 -650 0 1 {name=l72 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 4200 -650 0 0 {name=M39 L=1 W=1 nf=1 mult=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 4240 -650 0 1 {name=l73 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 3460 -650 0 0 {name=l74 sig_type=std_logic lab=EN}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 3640 -150 0 1 {name=M37 L=1 W=1 nf=1 mult=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 3600 -150 0 0 {name=l75 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 3800 -150 0 0 {name=M33 L=1 W=1 nf=1 mult=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 3840 -150 0 1 {name=l76 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 3800 -450 0 0 {name=M31 L=2 W=4 nf=1 mult=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 3840 -450 0 1 {name=l77 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 4000 -450 0 1 {name=M30 L=2 W=4 nf=1 mult=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 3960 -450 0 0 {name=l78 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 3740 -450 0 0 {name=l79 sig_type=std_logic lab=VRF}
C {devices/lab_pin.sym} 4060 -450 0 1 {name=l80 sig_type=std_logic lab=VPK}
C {devices/lab_pin.sym} 3900 -560 0 0 {name=l81 sig_type=std_logic lab=TAIL}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 4000 -150 0 1 {name=M32 L=1 W=1 nf=1 mult=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 3960 -150 0 0 {name=l82 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 4200 -150 0 0 {name=M47 L=1 W=1 nf=1 mult=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 4240 -150 0 1 {name=l83 sig_type=std_logic lab=VSS}
T {4/2 lvt} 4020 -470 0 0 0.18 0.18 {}
T {4/2 lvt} 3480 -460 0 0 0.18 0.18 {}
T {off with EN} 3540 -610 0 0 0.18 0.18 {}
T {1/1 mirrors, fast poles} 4240 -700 0 0 0.18 0.18 {}
T {1/1 lvt} 4240 -100 0 0 0.18 0.18 {}
C {devices/lab_wire.sym} 3620 -400 0 0 {name=l84 sig_type=std_logic lab=P1}
C {devices/lab_wire.sym} 3820 -300 0 0 {name=l85 sig_type=std_logic lab=D2}
C {devices/lab_wire.sym} 3980 -300 0 0 {name=l86 sig_type=std_logic lab=D1}
T {LOOP FILTER} 4340 -880 0 0 0.25 0.25 {}
C {devices/lab_pin.sym} 4800 -400 0 1 {name=l87 sig_type=std_logic lab=VOTA}
C {devices/lab_wire.sym} 4300 -400 0 0 {name=l88 sig_type=std_logic lab=VOTA}
C {sky130_fd_pr/res_xhigh_po.sym} 4400 -300 0 0 {name=R5 W=0.35 L=128.75 model=res_xhigh_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 4360 -300 0 0 {name=l89 sig_type=std_logic lab=VSS}
T {zero, 0.95 Mohm} 4420 -310 0 0 0.18 0.18 {}
C {sky130_fd_pr/nfet_01v8.sym} 4420 -100 0 0 {name=M34 L=10 W=600 nf=60 mult=1 ad=87 as=89.9 pd=617.4 ps=637.98 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
T {filter 50 pF} 4460 -60 0 0 0.18 0.18 {}
C {sky130_fd_pr/nfet_01v8.sym} 4560 -150 0 1 {name=M36 L=1 W=0.5 nf=1 mult=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 4520 -150 0 0 {name=l90 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 4600 -150 0 1 {name=l91 sig_type=std_logic lab=ENB}
C {sky130_fd_pr/nfet_01v8.sym} 4700 -300 0 0 {name=M35 L=1 W=0.5 nf=1 mult=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 4740 -300 0 1 {name=l92 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 4660 -300 0 0 {name=l93 sig_type=std_logic lab=ENB}
T {resets, long L for} 4600 -250 0 0 0.18 0.18 {}
T {leakage at 125 C} 4600 -225 0 0 0.18 0.18 {}
C {devices/lab_wire.sym} 4400 -230 0 0 {name=l94 sig_type=std_logic lab=VF}
T {LOWER CLAMP} 4890 -880 0 0 0.25 0.25 {}
T {sets the rest point} 4890 -850 0 0 0.18 0.18 {}
C {sky130_fd_pr/nfet_01v8.sym} 4950 -600 0 0 {name=M40 L=4 W=2 nf=1 mult=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 4990 -600 0 1 {name=l95 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 4970 -740 0 0 {name=l96 sig_type=std_logic lab=VCL}
C {sky130_fd_pr/nfet_01v8.sym} 4950 -470 0 0 {name=M41 L=1 W=16 nf=4 mult=1 ad=2.32 as=3.48 pd=17.16 ps=25.74 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 4990 -470 0 1 {name=l97 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/res_xhigh_po.sym} 4970 -350 0 0 {name=R7 W=1.41 L=18 model=res_xhigh_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 4930 -350 0 0 {name=l98 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 5150 -600 0 0 {name=M42 L=4 W=2 nf=1 mult=5 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 5190 -600 0 1 {name=l99 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 5170 -500 0 0 {name=l100 sig_type=std_logic lab=VOTA}
T {level shift, 1 unit} 5010 -580 0 0 0.18 0.18 {}
T {copy of the steal device} 5010 -460 0 0 0.18 0.18 {}
T {copy of R6} 5010 -360 0 0 0.18 0.18 {}
T {x5 of M40: same density} 5190 -640 0 0 0.18 0.18 {}
T {at the tail current, so} 5190 -480 0 0 0.18 0.18 {}
T {VOTA rests at VL} 5190 -455 0 0 0.18 0.18 {}
C {devices/lab_wire.sym} 4970 -540 0 0 {name=l101 sig_type=std_logic lab=VL}
C {devices/lab_wire.sym} 4970 -400 0 0 {name=l102 sig_type=std_logic lab=NL}
T {UPPER CLAMP} 5490 -880 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8.sym} 5550 -600 0 0 {name=M43 L=1 W=4 nf=1 mult=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 5590 -600 0 1 {name=l103 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 5570 -740 0 0 {name=l104 sig_type=std_logic lab=VH}
C {sky130_fd_pr/res_xhigh_po.sym} 5570 -500 0 0 {name=R8 W=1.41 L=18 model=res_xhigh_po spiceprefix=X mult=1}
C {sky130_fd_pr/res_xhigh_po.sym} 5570 -410 0 0 {name=R9 W=1.41 L=18 model=res_xhigh_po spiceprefix=X mult=1}
C {sky130_fd_pr/res_xhigh_po.sym} 5570 -320 0 0 {name=R10 W=1.41 L=18 model=res_xhigh_po spiceprefix=X mult=1}
C {sky130_fd_pr/res_xhigh_po.sym} 5570 -230 0 0 {name=R11 W=1.41 L=18 model=res_xhigh_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 5530 -500 0 0 {name=l105 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 5530 -410 0 0 {name=l106 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 5530 -320 0 0 {name=l107 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 5530 -230 0 0 {name=l108 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 5750 -600 0 0 {name=M44 L=1 W=1 nf=1 mult=3 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 5790 -600 0 1 {name=l109 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 5950 -300 0 0 {name=M46 L=1 W=1 nf=1 mult=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 5990 -300 0 1 {name=l110 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 5770 -180 0 0 {name=l111 sig_type=std_logic lab=VS}
C {devices/lab_pin.sym} 5970 -380 0 0 {name=l112 sig_type=std_logic lab=VOTA}
T {one steal finger} 5610 -580 0 0 0.18 0.18 {}
T {4 x R6 in series} 5610 -420 0 0 0.18 0.18 {}
T {x3 of M46} 5790 -640 0 0 0.18 0.18 {}
T {upper clamp} 6010 -310 0 0 0.18 0.18 {}
C {devices/lab_wire.sym} 5570 -550 0 0 {name=l113 sig_type=std_logic lab=NH}
T {TEST SWITCH AND STEAL} 6090 -880 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8.sym} 6150 -200 0 0 {name=M51 L=0.15 W=0.5 nf=1 mult=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 6190 -200 0 1 {name=l114 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 6350 -200 0 1 {name=M52 L=0.15 W=0.5 nf=1 mult=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 6310 -200 0 0 {name=l115 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 6150 0 0 0 {name=M53 L=0.5 W=0.5 nf=1 mult=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 6190 0 0 1 {name=l116 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 6350 0 0 1 {name=M54 L=0.5 W=0.5 nf=1 mult=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 6310 0 0 0 {name=l117 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 6110 -200 0 0 {name=l118 sig_type=std_logic lab=TSELB}
C {devices/lab_pin.sym} 6390 -200 0 1 {name=l119 sig_type=std_logic lab=TSEL}
C {devices/lab_pin.sym} 6110 0 0 0 {name=l120 sig_type=std_logic lab=TSEL}
C {devices/lab_pin.sym} 6390 0 0 1 {name=l121 sig_type=std_logic lab=TSELB}
C {devices/lab_pin.sym} 6090 -280 0 0 {name=l122 sig_type=std_logic lab=VOTA}
C {devices/lab_pin.sym} 6090 80 0 0 {name=l123 sig_type=std_logic lab=ATEST}
T {loop switch} 6090 -330 0 0 0.18 0.18 {}
T {ATEST switch, long L for leakage} 6090 130 0 0 0.18 0.18 {}
C {sky130_fd_pr/nfet_01v8.sym} 6570 -120 0 0 {name=M50 L=1 W=16 nf=4 mult=1 ad=2.32 as=3.48 pd=17.16 ps=25.74 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 6610 -120 0 1 {name=l124 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/res_xhigh_po.sym} 6590 0 0 0 {name=R6 W=1.41 L=18 model=res_xhigh_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 6550 0 0 0 {name=l125 sig_type=std_logic lab=VSS}
T {steal, 4 fingers of 4/1} 6630 -170 0 0 0.18 0.18 {}
T {27 kohm, spreads the clamps} 6610 10 0 0 0.18 0.18 {}
T {and leaves steal headroom} 6610 35 0 0 0.18 0.18 {}
C {devices/lab_wire.sym} 6450 -120 0 0 {name=l126 sig_type=std_logic lab=VG}
C {devices/lab_wire.sym} 6590 -60 0 0 {name=l127 sig_type=std_logic lab=NST}
N -400 -300 -320 -300 {lab=EN}
N -400 -200 -320 -200 {lab=VREF}
N -400 -100 -320 -100 {lab=XIN}
N -400 0 -320 0 {lab=IBR}
N -400 100 -320 100 {lab=TEST}
N -400 200 -320 200 {lab=ATEST}
N -400 -800 120 -800 {lab=VDD}
N -400 800 120 800 {lab=VSS}
N 120 -650 140 -650 {lab=VDD}
N 120 700 140 700 {lab=VSS}
N 120 -680 120 -800 {lab=VDD}
N 120 730 120 800 {lab=VSS}
N 120 -620 120 100 {lab=ENB}
N 80 -650 80 -450 {lab=EN}
N 80 -450 40 -450 {lab=EN}
N 120 100 180 100 {lab=ENB}
N 320 -650 340 -650 {lab=VDD}
N 470 -650 490 -650 {lab=VDD}
N 320 600 340 600 {lab=VSS}
N 320 700 340 700 {lab=VSS}
N 320 -680 320 -800 {lab=VDD}
N 470 -680 470 -800 {lab=VDD}
N 320 730 320 800 {lab=VSS}
N 320 -620 320 -560 {lab=TSELB}
N 320 -560 470 -560 {lab=TSELB}
N 470 -560 470 -620 {lab=TSELB}
N 320 -560 320 -200 {lab=TSELB}
N 320 630 320 670 {lab=NA}
N 280 -650 280 -300 {lab=TEST}
N 280 -300 240 -300 {lab=TEST}
N 430 -650 410 -650 {lab=EN}
N 280 700 260 700 {lab=EN}
N 320 300 380 300 {lab=TSELB}
N 620 -650 640 -650 {lab=VDD}
N 620 700 640 700 {lab=VSS}
N 620 -680 620 -800 {lab=VDD}
N 620 730 620 800 {lab=VSS}
N 620 -620 620 200 {lab=TSEL}
N 580 -650 580 -200 {lab=TSELB}
N 320 -200 580 -200 {lab=TSELB}
N 620 200 680 200 {lab=TSEL}
N 920 -700 940 -700 {lab=VDD}
N 1170 -700 1190 -700 {lab=VDD}
N 1420 -700 1440 -700 {lab=VDD}
N 1670 -700 1690 -700 {lab=VDD}
N 1920 -700 1940 -700 {lab=VDD}
N 920 -730 920 -800 {lab=VDD}
N 1170 -730 1170 -800 {lab=VDD}
N 1420 -730 1420 -800 {lab=VDD}
N 1670 -730 1670 -800 {lab=VDD}
N 1920 -730 1920 -800 {lab=VDD}
N 880 -700 860 -700 {lab=EN}
N 920 -670 920 -640 {lab=PB}
N 920 -640 1130 -640 {lab=PB}
N 1130 -700 1130 -640 {lab=PB}
N 1130 -640 1170 -640 {lab=PB}
N 1170 -670 1170 -640 {lab=PB}
N 1130 -700 1130 -760 {lab=PB}
N 1130 -760 1380 -760 {lab=PB}
N 1380 -760 1630 -760 {lab=PB}
N 1630 -760 1880 -760 {lab=PB}
N 1380 -700 1380 -760 {lab=PB}
N 1630 -700 1630 -760 {lab=PB}
N 1880 -700 1880 -760 {lab=PB}
N 1420 -670 1420 -600 {lab=TAIL}
N 1670 -670 1670 -600 {lab=VCL}
N 1920 -670 1920 -600 {lab=VH}
N 920 700 940 700 {lab=VSS}
N 1170 700 1190 700 {lab=VSS}
N 1420 700 1440 700 {lab=VSS}
N 1670 700 1690 700 {lab=VSS}
N 1920 700 1940 700 {lab=VSS}
N 2170 700 2190 700 {lab=VSS}
N 920 730 920 800 {lab=VSS}
N 1170 730 1170 800 {lab=VSS}
N 1420 730 1420 800 {lab=VSS}
N 1670 730 1670 800 {lab=VSS}
N 1920 730 1920 800 {lab=VSS}
N 2170 730 2170 800 {lab=VSS}
N 880 700 860 700 {lab=ENB}
N 920 670 920 640 {lab=IBR}
N 920 640 1130 640 {lab=IBR}
N 1130 700 1130 640 {lab=IBR}
N 1130 640 1170 640 {lab=IBR}
N 1170 670 1170 640 {lab=IBR}
N 1130 700 1130 760 {lab=IBR}
N 1130 760 1380 760 {lab=IBR}
N 1380 760 1630 760 {lab=IBR}
N 1630 760 1880 760 {lab=IBR}
N 1880 760 2130 760 {lab=IBR}
N 1380 700 1380 760 {lab=IBR}
N 1630 700 1630 760 {lab=IBR}
N 1880 700 1880 760 {lab=IBR}
N 2130 700 2130 760 {lab=IBR}
N 1420 670 1420 600 {lab=VPK}
N 1670 670 1670 600 {lab=VRF}
N 1920 670 1920 600 {lab=PB}
N 2170 670 2170 600 {lab=VS}
N 2520 -650 2540 -650 {lab=VDD}
N 2520 -680 2520 -740 {lab=VREF}
N 2480 -650 2460 -650 {lab=ENB}
N 2500 -550 2480 -550 {lab=VSS}
N 2500 -470 2480 -470 {lab=VSS}
N 2500 -390 2480 -390 {lab=VSS}
N 2520 -620 2520 -600 {lab=DTOP}
N 2520 -520 2520 -510 {lab=VTAP}
N 2520 -440 2520 -430 {lab=VMID}
N 2520 -360 2520 800 {lab=VSS}
N 2720 -600 2740 -600 {lab=VSS}
N 2520 -600 2600 -600 {lab=DTOP}
N 2720 -630 2720 -800 {lab=VDD}
N 2720 -570 2780 -570 {lab=VRF}
N 2520 -510 2700 -510 {lab=VTAP}
N 2900 -510 2900 -480 {lab=VTAP}
N 2880 -450 2860 -450 {lab=VSS}
N 3000 -330 3000 -380 {lab=XIN}
N 2900 -420 2900 -240 {lab=GPK}
N 2900 -240 2950 -240 {lab=GPK}
N 3000 -270 3000 -240 {lab=GPK}
N 3000 -240 3080 -240 {lab=GPK}
N 3120 -240 3140 -240 {lab=VSS}
N 3120 -270 3120 -800 {lab=VDD}
N 3120 0 3140 0 {lab=VSS}
N 3120 -210 3120 -100 {lab=VPK}
N 3120 -100 3120 -30 {lab=VPK}
N 3120 -100 3220 -100 {lab=VPK}
N 3220 -100 3220 -30 {lab=VPK}
N 3220 30 3220 800 {lab=VSS}
N 3120 30 3120 800 {lab=VSS}
N 3080 0 3060 0 {lab=ENB}
N 3120 -100 3040 -100 {lab=VPK}
N 3620 -650 3600 -650 {lab=VDD}
N 3520 -650 3540 -650 {lab=VDD}
N 4220 -650 4240 -650 {lab=VDD}
N 3620 -680 3620 -800 {lab=VDD}
N 3520 -680 3520 -800 {lab=VDD}
N 4220 -680 4220 -800 {lab=VDD}
N 3480 -650 3460 -650 {lab=EN}
N 3520 -620 3520 -580 {lab=P1}
N 3520 -580 3620 -580 {lab=P1}
N 3660 -650 4180 -650 {lab=P1}
N 3660 -650 3660 -600 {lab=P1}
N 3660 -600 3620 -600 {lab=P1}
N 3620 -150 3600 -150 {lab=VSS}
N 3620 -620 3620 -600 {lab=P1}
N 3820 -150 3840 -150 {lab=VSS}
N 3660 -150 3780 -150 {lab=D2}
N 3780 -150 3780 -210 {lab=D2}
N 3780 -210 3820 -210 {lab=D2}
N 3820 -450 3840 -450 {lab=VDD}
N 3980 -450 3960 -450 {lab=VDD}
N 3780 -450 3740 -450 {lab=VRF}
N 4020 -450 4060 -450 {lab=VPK}
N 3820 -420 3820 -300 {lab=D2}
N 3820 -480 3820 -520 {lab=TAIL}
N 3820 -520 3900 -520 {lab=TAIL}
N 3980 -520 3980 -480 {lab=TAIL}
N 3900 -520 3900 -560 {lab=TAIL}
N 3980 -150 3960 -150 {lab=VSS}
N 4220 -150 4240 -150 {lab=VSS}
N 3980 -420 3980 -300 {lab=D1}
N 4020 -150 4020 -210 {lab=D1}
N 4020 -210 3980 -210 {lab=D1}
N 4020 -150 4180 -150 {lab=D1}
N 4220 -620 4220 -400 {lab=VOTA}
N 3620 -120 3620 800 {lab=VSS}
N 3820 -120 3820 800 {lab=VSS}
N 3980 -120 3980 800 {lab=VSS}
N 4220 -120 4220 800 {lab=VSS}
N 4220 -400 4300 -400 {lab=VOTA}
N 4400 -400 4720 -400 {lab=VOTA}
N 4720 -400 4800 -400 {lab=VOTA}
N 4400 -400 4400 -330 {lab=VOTA}
N 4380 -300 4360 -300 {lab=VSS}
N 4440 -130 4440 -100 {lab=VSS}
N 4440 -70 4440 800 {lab=VSS}
N 4400 -270 4400 -230 {lab=VF}
N 4540 -150 4520 -150 {lab=VSS}
N 4400 -200 4540 -200 {lab=VF}
N 4540 -200 4540 -180 {lab=VF}
N 4580 -150 4600 -150 {lab=ENB}
N 4540 -120 4540 800 {lab=VSS}
N 4720 -300 4740 -300 {lab=VSS}
N 4720 -330 4720 -400 {lab=VOTA}
N 4680 -300 4660 -300 {lab=ENB}
N 4720 -270 4720 800 {lab=VSS}
N 4970 -600 4990 -600 {lab=VSS}
N 4970 -630 4970 -660 {lab=VCL}
N 4930 -600 4930 -660 {lab=VCL}
N 4930 -660 4970 -660 {lab=VCL}
N 4970 -470 4990 -470 {lab=VSS}
N 4970 -570 4970 -540 {lab=VL}
N 4930 -470 4930 -530 {lab=VL}
N 4930 -530 4970 -530 {lab=VL}
N 4970 -440 4970 -400 {lab=NL}
N 4950 -350 4930 -350 {lab=VSS}
N 4970 -320 4970 800 {lab=VSS}
N 5170 -600 5190 -600 {lab=VSS}
N 5130 -600 5090 -600 {lab=VCL}
N 5090 -600 5090 -700 {lab=VCL}
N 5090 -700 4970 -700 {lab=VCL}
N 5170 -630 5170 -800 {lab=VDD}
N 5170 -570 5170 -500 {lab=VOTA}
N 5570 -600 5590 -600 {lab=VSS}
N 5570 -630 5570 -660 {lab=VH}
N 5530 -600 5530 -660 {lab=VH}
N 5530 -660 5570 -660 {lab=VH}
N 5570 -570 5570 -550 {lab=NH}
N 5570 -470 5570 -440 {lab=NH1}
N 5570 -380 5570 -350 {lab=NH2}
N 5570 -290 5570 -260 {lab=NH3}
N 5570 -200 5570 800 {lab=VSS}
N 5550 -500 5530 -500 {lab=VSS}
N 5550 -410 5530 -410 {lab=VSS}
N 5550 -320 5530 -320 {lab=VSS}
N 5550 -230 5530 -230 {lab=VSS}
N 5770 -600 5790 -600 {lab=VSS}
N 5730 -600 5690 -600 {lab=VH}
N 5690 -600 5690 -700 {lab=VH}
N 5690 -700 5570 -700 {lab=VH}
N 5770 -630 5770 -800 {lab=VDD}
N 5970 -300 5990 -300 {lab=VSS}
N 5770 -570 5770 -240 {lab=VS}
N 5770 -240 5970 -240 {lab=VS}
N 5970 -240 5970 -270 {lab=VS}
N 5770 -240 5770 -180 {lab=VS}
N 5970 -330 5970 -350 {lab=VOTA}
N 5930 -300 5930 -350 {lab=VOTA}
N 5930 -350 5970 -350 {lab=VOTA}
N 6170 -200 6190 -200 {lab=VSS}
N 6330 -200 6310 -200 {lab=VDD}
N 6170 0 6190 0 {lab=VSS}
N 6330 0 6310 0 {lab=VDD}
N 6130 -200 6110 -200 {lab=TSELB}
N 6370 -200 6390 -200 {lab=TSEL}
N 6130 0 6110 0 {lab=TSEL}
N 6370 0 6390 0 {lab=TSELB}
N 6170 -230 6170 -280 {lab=VOTA}
N 6170 -280 6330 -280 {lab=VOTA}
N 6330 -280 6330 -230 {lab=VOTA}
N 6170 -280 6090 -280 {lab=VOTA}
N 6170 -170 6170 -120 {lab=VG}
N 6170 -120 6330 -120 {lab=VG}
N 6330 -120 6330 -170 {lab=VG}
N 6170 -120 6170 -30 {lab=VG}
N 6330 -120 6330 -30 {lab=VG}
N 6170 30 6170 80 {lab=ATEST}
N 6170 80 6330 80 {lab=ATEST}
N 6330 80 6330 30 {lab=ATEST}
N 6170 80 6090 80 {lab=ATEST}
N 6590 -120 6610 -120 {lab=VSS}
N 6330 -120 6450 -120 {lab=VG}
N 6590 -150 6590 -400 {lab=ISTEAL}
N 6590 -400 6800 -400 {lab=ISTEAL}
N 6590 -90 6590 -60 {lab=NST}
N 6570 0 6550 0 {lab=VSS}
N 6590 30 6590 800 {lab=VSS}
N 1170 -800 1420 -800 {lab=VDD}
N 920 -800 1170 -800 {lab=VDD}
N 120 -800 320 -800 {lab=VDD}
N 4440 800 4540 800 {lab=VSS}
N 120 800 320 800 {lab=VSS}
N 120 100 120 670 {lab=ENB}
N 80 -450 80 700 {lab=EN}
N 320 -200 320 300 {lab=TSELB}
N 280 -300 280 600 {lab=TEST}
N 620 200 620 670 {lab=TSEL}
N 580 -200 580 700 {lab=TSELB}
N 1170 -640 1170 -560 {lab=PB}
N 1170 640 1170 560 {lab=IBR}
N 2520 -600 2520 -580 {lab=DTOP}
N 2520 -510 2520 -500 {lab=VTAP}
N 2520 -430 2520 -420 {lab=VMID}
N 2600 -600 2680 -600 {lab=DTOP}
N 2700 -510 2900 -510 {lab=VTAP}
N 2950 -240 3000 -240 {lab=GPK}
N 3620 -400 3620 -180 {lab=P1}
N 3620 -600 3620 -580 {lab=P1}
N 3820 -300 3820 -210 {lab=D2}
N 3900 -520 3980 -520 {lab=TAIL}
N 3980 -210 3980 -180 {lab=D1}
N 3980 -300 3980 -210 {lab=D1}
N 4220 -400 4220 -180 {lab=VOTA}
N 4300 -400 4400 -400 {lab=VOTA}
N 4440 -100 4440 -70 {lab=VSS}
N 4400 -200 4400 -100 {lab=VF}
N 4400 -230 4400 -200 {lab=VF}
N 4970 -660 4970 -700 {lab=VCL}
N 4970 -530 4970 -500 {lab=VL}
N 4970 -540 4970 -530 {lab=VL}
N 4970 -400 4970 -380 {lab=NL}
N 5570 -660 5570 -700 {lab=VH}
N 5570 -550 5570 -530 {lab=NH}
N 5970 -350 5970 -380 {lab=VOTA}
N 6450 -120 6550 -120 {lab=VG}
N 6590 -60 6590 -30 {lab=NST}
N 3120 -800 3520 -800 {lab=VDD}
N 2720 -800 3120 -800 {lab=VDD}
N 1670 -800 1920 -800 {lab=VDD}
N 1420 -800 1670 -800 {lab=VDD}
N 470 -800 620 -800 {lab=VDD}
N 320 -800 470 -800 {lab=VDD}
N 6590 800 6700 800 {lab=VSS}
N 5570 800 6590 800 {lab=VSS}
N 4970 800 5570 800 {lab=VSS}
N 4720 800 4970 800 {lab=VSS}
N 4540 800 4720 800 {lab=VSS}
N 1920 800 2170 800 {lab=VSS}
N 620 800 920 800 {lab=VSS}
N 320 800 620 800 {lab=VSS}
N 320 300 320 570 {lab=TSELB}
N 3620 -580 3620 -400 {lab=P1}
N 3820 -210 3820 -180 {lab=D2}
N 4970 -700 4970 -740 {lab=VCL}
N 5570 -700 5570 -740 {lab=VH}
N 4220 -800 5170 -800 {lab=VDD}
N 3620 -800 4220 -800 {lab=VDD}
N 3520 -800 3620 -800 {lab=VDD}
N 1920 -800 2720 -800 {lab=VDD}
N 620 -800 920 -800 {lab=VDD}
N 3980 800 4220 800 {lab=VSS}
N 3620 800 3820 800 {lab=VSS}
N 3220 800 3620 800 {lab=VSS}
N 2170 800 2520 800 {lab=VSS}
N 920 800 1170 800 {lab=VSS}
N 5170 -800 5770 -800 {lab=VDD}
N 4220 800 4440 800 {lab=VSS}
N 3820 800 3980 800 {lab=VSS}
N 2520 800 3120 800 {lab=VSS}
N 1670 800 1920 800 {lab=VSS}
N 1420 800 1670 800 {lab=VSS}
N 1170 800 1420 800 {lab=VSS}
N 5770 -800 6700 -800 {lab=VDD}
N 3120 800 3220 800 {lab=VSS}
