v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {band-pass stage} -400 -400 0 0 0.6 0.6 {}
C {devices/ipin.sym} -400 0 0 0 {name=p1 lab=in}
C {devices/iopin.sym} -400 40 0 0 {name=p2 lab=vsum}
C {devices/ipin.sym} -400 80 0 0 {name=p3 lab=vn}
C {devices/opin.sym} -400 120 0 0 {name=p4 lab=out}
C {devices/ipin.sym} -400 160 0 0 {name=p5 lab=vcm}
C {devices/ipin.sym} -400 200 0 0 {name=p6 lab=tau0}
C {devices/ipin.sym} -400 240 0 0 {name=p7 lab=tau1}
C {devices/ipin.sym} -400 280 0 0 {name=p8 lab=tau2}
C {devices/ipin.sym} -400 320 0 0 {name=p9 lab=ib}
C {devices/iopin.sym} -400 360 0 0 {name=p10 lab=vdd}
C {devices/iopin.sym} -400 400 0 0 {name=p11 lab=vss}
T {bias and code-0 gating} 0 -200 0 0 0.4 0.4 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 0 0 0 {name=Mib L=4 W=2 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 -30 0 1 {name=l1 sig_type=std_logic lab=ib}
C {devices/lab_pin.sym} -20 0 0 0 {name=l2 sig_type=std_logic lab=ib}
C {devices/lab_pin.sym} 20 30 0 1 {name=l3 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 20 0 0 1 {name=l4 sig_type=std_logic lab=vss}
T {ib diode at high density, so the sinks it biases have a low gm} -100 50 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 300 0 0 {name=Mbn L=4 W=2 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 270 0 1 {name=l5 sig_type=std_logic lab=nb}
C {devices/lab_pin.sym} -20 300 0 0 {name=l6 sig_type=std_logic lab=ib}
C {devices/lab_pin.sym} 20 330 0 1 {name=l7 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 20 300 0 1 {name=l8 sig_type=std_logic lab=vss}
T {1:1 copy of ib into the pbias diode} -100 350 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 600 0 0 {name=Mgate0 L=0.15 W=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 570 0 1 {name=l9 sig_type=std_logic lab=pbias}
C {devices/lab_pin.sym} -20 600 0 0 {name=l10 sig_type=std_logic lab=tau0}
C {devices/lab_pin.sym} 20 630 0 1 {name=l11 sig_type=std_logic lab=nb}
C {devices/lab_pin.sym} 20 600 0 1 {name=l12 sig_type=std_logic lab=vss}
T {passes the bias when tau0 is high, so code 0 leaves the OTA unbiased} -100 650 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 900 0 0 {name=Mgate1 L=0.15 W=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 870 0 1 {name=l13 sig_type=std_logic lab=pbias}
C {devices/lab_pin.sym} -20 900 0 0 {name=l14 sig_type=std_logic lab=tau1}
C {devices/lab_pin.sym} 20 930 0 1 {name=l15 sig_type=std_logic lab=nb}
C {devices/lab_pin.sym} 20 900 0 1 {name=l16 sig_type=std_logic lab=vss}
T {passes the bias when tau1 is high, so code 0 leaves the OTA unbiased} -100 950 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 1200 0 0 {name=Mgate2 L=0.15 W=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 1170 0 1 {name=l17 sig_type=std_logic lab=pbias}
C {devices/lab_pin.sym} -20 1200 0 0 {name=l18 sig_type=std_logic lab=tau2}
C {devices/lab_pin.sym} 20 1230 0 1 {name=l19 sig_type=std_logic lab=nb}
C {devices/lab_pin.sym} 20 1200 0 1 {name=l20 sig_type=std_logic lab=vss}
T {passes the bias when tau2 is high, so code 0 leaves the OTA unbiased} -100 1250 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 1500 0 0 {name=Mpd L=0.5 W=5 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 1470 0 1 {name=l21 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} -20 1500 0 0 {name=l22 sig_type=std_logic lab=pbias}
C {devices/lab_pin.sym} 20 1530 0 1 {name=l23 sig_type=std_logic lab=pbias}
C {devices/lab_pin.sym} 20 1500 0 1 {name=l24 sig_type=std_logic lab=vdd}
T {pbias diode, one 10 uA unit} -100 1550 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 1800 0 0 {name=Mup0 L=0.15 W=0.42 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 1770 0 1 {name=l25 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} -20 1800 0 0 {name=l26 sig_type=std_logic lab=tau0}
C {devices/lab_pin.sym} 20 1830 0 1 {name=l27 sig_type=std_logic lab=up1}
C {devices/lab_pin.sym} 20 1800 0 1 {name=l28 sig_type=std_logic lab=vdd}
T {series pull-up, pbias to vdd at code 0 only} -100 1850 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 2100 0 0 {name=Mup1 L=0.15 W=0.42 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 2070 0 1 {name=l29 sig_type=std_logic lab=up1}
C {devices/lab_pin.sym} -20 2100 0 0 {name=l30 sig_type=std_logic lab=tau1}
C {devices/lab_pin.sym} 20 2130 0 1 {name=l31 sig_type=std_logic lab=up2}
C {devices/lab_pin.sym} 20 2100 0 1 {name=l32 sig_type=std_logic lab=vdd}
T {series pull-up, minimum size} -100 2150 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 700 0 0 0 {name=Mup2 L=0.15 W=0.42 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 720 -30 0 1 {name=l33 sig_type=std_logic lab=up2}
C {devices/lab_pin.sym} 680 0 0 0 {name=l34 sig_type=std_logic lab=tau2}
C {devices/lab_pin.sym} 720 30 0 1 {name=l35 sig_type=std_logic lab=pbias}
C {devices/lab_pin.sym} 720 0 0 1 {name=l36 sig_type=std_logic lab=vdd}
T {series pull-up, minimum size} 600 50 0 0 0.2 0.2 {}
T {code inverters and out clamp} 1600 -200 0 0 0.4 0.4 {}
C {sky130_fd_pr/pfet_01v8.sym} 1600 0 0 0 {name=Minvp0 L=0.15 W=0.84 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1620 -30 0 1 {name=l37 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 1580 0 0 0 {name=l38 sig_type=std_logic lab=tau0}
C {devices/lab_pin.sym} 1620 30 0 1 {name=l39 sig_type=std_logic lab=taub0}
C {devices/lab_pin.sym} 1620 0 0 1 {name=l40 sig_type=std_logic lab=vdd}
T {static inverter, minimum size} 1500 50 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1600 300 0 0 {name=Minvn0 L=0.15 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1620 270 0 1 {name=l41 sig_type=std_logic lab=taub0}
C {devices/lab_pin.sym} 1580 300 0 0 {name=l42 sig_type=std_logic lab=tau0}
C {devices/lab_pin.sym} 1620 330 0 1 {name=l43 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1620 300 0 1 {name=l44 sig_type=std_logic lab=vss}
T {static inverter, minimum size} 1500 350 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1600 600 0 0 {name=Minvp1 L=0.15 W=0.84 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1620 570 0 1 {name=l45 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 1580 600 0 0 {name=l46 sig_type=std_logic lab=tau1}
C {devices/lab_pin.sym} 1620 630 0 1 {name=l47 sig_type=std_logic lab=taub1}
C {devices/lab_pin.sym} 1620 600 0 1 {name=l48 sig_type=std_logic lab=vdd}
T {static inverter, minimum size} 1500 650 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1600 900 0 0 {name=Minvn1 L=0.15 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1620 870 0 1 {name=l49 sig_type=std_logic lab=taub1}
C {devices/lab_pin.sym} 1580 900 0 0 {name=l50 sig_type=std_logic lab=tau1}
C {devices/lab_pin.sym} 1620 930 0 1 {name=l51 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1620 900 0 1 {name=l52 sig_type=std_logic lab=vss}
T {static inverter, minimum size} 1500 950 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1600 1200 0 0 {name=Minvp2 L=0.15 W=0.84 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1620 1170 0 1 {name=l53 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 1580 1200 0 0 {name=l54 sig_type=std_logic lab=tau2}
C {devices/lab_pin.sym} 1620 1230 0 1 {name=l55 sig_type=std_logic lab=taub2}
C {devices/lab_pin.sym} 1620 1200 0 1 {name=l56 sig_type=std_logic lab=vdd}
T {static inverter, minimum size} 1500 1250 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1600 1500 0 0 {name=Minvn2 L=0.15 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1620 1470 0 1 {name=l57 sig_type=std_logic lab=taub2}
C {devices/lab_pin.sym} 1580 1500 0 0 {name=l58 sig_type=std_logic lab=tau2}
C {devices/lab_pin.sym} 1620 1530 0 1 {name=l59 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1620 1500 0 1 {name=l60 sig_type=std_logic lab=vss}
T {static inverter, minimum size} 1500 1550 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1600 1800 0 0 {name=Mclamp0 L=0.15 W=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1620 1770 0 1 {name=l61 sig_type=std_logic lab=out}
C {devices/lab_pin.sym} 1580 1800 0 0 {name=l62 sig_type=std_logic lab=taub0}
C {devices/lab_pin.sym} 1620 1830 0 1 {name=l63 sig_type=std_logic lab=clamp1}
C {devices/lab_pin.sym} 1620 1800 0 1 {name=l64 sig_type=std_logic lab=vss}
T {holds out at vss at code 0 so it never floats} 1500 1850 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1600 2100 0 0 {name=Mclamp1 L=0.15 W=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1620 2070 0 1 {name=l65 sig_type=std_logic lab=clamp1}
C {devices/lab_pin.sym} 1580 2100 0 0 {name=l66 sig_type=std_logic lab=taub1}
C {devices/lab_pin.sym} 1620 2130 0 1 {name=l67 sig_type=std_logic lab=clamp2}
C {devices/lab_pin.sym} 1620 2100 0 1 {name=l68 sig_type=std_logic lab=vss}
T {series clamp, small to keep out light} 1500 2150 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2300 0 0 0 {name=Mclamp2 L=0.15 W=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2320 -30 0 1 {name=l69 sig_type=std_logic lab=clamp2}
C {devices/lab_pin.sym} 2280 0 0 0 {name=l70 sig_type=std_logic lab=taub2}
C {devices/lab_pin.sym} 2320 30 0 1 {name=l71 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 2320 0 0 1 {name=l72 sig_type=std_logic lab=vss}
T {series clamp, small to keep out light} 2200 50 0 0 0.2 0.2 {}
T {two-stage Miller OTA} 3200 -200 0 0 0.4 0.4 {}
C {sky130_fd_pr/pfet_01v8.sym} 3200 0 0 0 {name=Mtail L=0.5 W=120 nf=24 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 3220 -30 0 1 {name=l73 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 3180 0 0 0 {name=l74 sig_type=std_logic lab=pbias}
C {devices/lab_pin.sym} 3220 30 0 1 {name=l75 sig_type=std_logic lab=tail}
C {devices/lab_pin.sym} 3220 0 0 1 {name=l76 sig_type=std_logic lab=vdd}
T {24 units, 240 uA tail, most of the OTA current goes to the pair for its gm} 3100 50 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 3200 300 0 0 {name=M1 L=0.5 W=90 nf=18 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 3220 270 0 1 {name=l77 sig_type=std_logic lab=tail}
C {devices/lab_pin.sym} 3180 300 0 0 {name=l78 sig_type=std_logic lab=vn}
C {devices/lab_pin.sym} 3220 330 0 1 {name=l79 sig_type=std_logic lab=d1}
C {devices/lab_pin.sym} 3220 300 0 1 {name=l80 sig_type=std_logic lab=vdd}
T {lvt pair for a 0.25 V common mode, 1.3 mS each, Cgg about 0.14 pF on vsum} 3100 350 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 3200 600 0 0 {name=M2 L=0.5 W=90 nf=18 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 3220 570 0 1 {name=l81 sig_type=std_logic lab=tail}
C {devices/lab_pin.sym} 3180 600 0 0 {name=l82 sig_type=std_logic lab=vcmf}
C {devices/lab_pin.sym} 3220 630 0 1 {name=l83 sig_type=std_logic lab=n1}
C {devices/lab_pin.sym} 3220 600 0 1 {name=l84 sig_type=std_logic lab=vdd}
T {matched to M1} 3100 650 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 3200 900 0 0 {name=M3 L=0.5 W=12 nf=3 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 3220 870 0 1 {name=l85 sig_type=std_logic lab=d1}
C {devices/lab_pin.sym} 3180 900 0 0 {name=l86 sig_type=std_logic lab=d1}
C {devices/lab_pin.sym} 3220 930 0 1 {name=l87 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 3220 900 0 1 {name=l88 sig_type=std_logic lab=vss}
T {mirror carries only the part of the pair current the sinks leave, so its gm and noise stay low} 3100 950 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 3200 1200 0 0 {name=M4 L=0.5 W=12 nf=3 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 3220 1170 0 1 {name=l89 sig_type=std_logic lab=n1}
C {devices/lab_pin.sym} 3180 1200 0 0 {name=l90 sig_type=std_logic lab=d1}
C {devices/lab_pin.sym} 3220 1230 0 1 {name=l91 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 3220 1200 0 1 {name=l92 sig_type=std_logic lab=vss}
T {matched to M3} 3100 1250 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 3200 1500 0 0 {name=M7 L=0.5 W=75 nf=15 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 3220 1470 0 1 {name=l93 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 3180 1500 0 0 {name=l94 sig_type=std_logic lab=pbias}
C {devices/lab_pin.sym} 3220 1530 0 1 {name=l95 sig_type=std_logic lab=out}
C {devices/lab_pin.sym} 3220 1500 0 1 {name=l96 sig_type=std_logic lab=vdd}
T {15 units, 150 uA output stage, enough for the second pole} 3100 1550 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 3200 1800 0 0 {name=M6 L=0.5 W=60 nf=15 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 3220 1770 0 1 {name=l97 sig_type=std_logic lab=out}
C {devices/lab_pin.sym} 3180 1800 0 0 {name=l98 sig_type=std_logic lab=n1}
C {devices/lab_pin.sym} 3220 1830 0 1 {name=l99 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 3220 1800 0 1 {name=l100 sig_type=std_logic lab=vss}
T {same current density as M4 to avoid systematic offset, gm sets the second pole} 3100 1850 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 3200 2100 0 0 {name=Rz W=0.69 L=1 mult=1 model=res_high_po spiceprefix=X}
C {devices/lab_pin.sym} 3200 2070 0 1 {name=l101 sig_type=std_logic lab=n1}
C {devices/lab_pin.sym} 3200 2130 0 1 {name=l102 sig_type=std_logic lab=nz}
C {devices/lab_pin.sym} 3180 2100 0 0 {name=l103 sig_type=std_logic lab=vss}
T {moves the Miller zero into the left half plane, short because its noise reaches out} 3100 2150 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 3900 0 0 0 {name=Cc W=15 L=15 MF=1 model=cap_mim_m3_1 spiceprefix=X}
C {devices/lab_pin.sym} 3900 -30 0 1 {name=l104 sig_type=std_logic lab=nz}
C {devices/lab_pin.sym} 3900 30 0 1 {name=l105 sig_type=std_logic lab=out}
T {about 0.45 pF Miller capacitor, holds the code-1 crossing near 145 MHz, bottom plate on out} 3800 50 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 3900 600 0 0 {name=Msk1 L=4 W=14 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 3920 570 0 1 {name=l245 sig_type=std_logic lab=d1}
C {devices/lab_pin.sym} 3880 600 0 0 {name=l246 sig_type=std_logic lab=ib}
C {devices/lab_pin.sym} 3920 630 0 1 {name=l247 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 3920 600 0 1 {name=l248 sig_type=std_logic lab=vss}
T {sink of 7 ib units at a large VDSAT, takes most of the pair current away from the mirror} 3800 650 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 3900 900 0 0 {name=Msk2 L=4 W=14 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 3920 870 0 1 {name=l249 sig_type=std_logic lab=n1}
C {devices/lab_pin.sym} 3880 900 0 0 {name=l250 sig_type=std_logic lab=ib}
C {devices/lab_pin.sym} 3920 930 0 1 {name=l251 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 3920 900 0 1 {name=l252 sig_type=std_logic lab=vss}
T {matched to Msk1} 3800 950 0 0 0.2 0.2 {}
T {vcm filter} 4800 -200 0 0 0.4 0.4 {}
C {sky130_fd_pr/res_high_po.sym} 4800 0 0 0 {name=Rvcm0 W=0.69 L=43.4 mult=1 model=res_high_po spiceprefix=X}
C {devices/lab_pin.sym} 4800 -30 0 1 {name=l108 sig_type=std_logic lab=vcm}
C {devices/lab_pin.sym} 4800 30 0 1 {name=l109 sig_type=std_logic lab=vcmr1}
C {devices/lab_pin.sym} 4780 0 0 0 {name=l110 sig_type=std_logic lab=vss}
T {unit Ru, 7 in series as in R3} 4700 50 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 4800 300 0 0 {name=Rvcm1 W=0.69 L=43.4 mult=1 model=res_high_po spiceprefix=X}
C {devices/lab_pin.sym} 4800 270 0 1 {name=l111 sig_type=std_logic lab=vcmr1}
C {devices/lab_pin.sym} 4800 330 0 1 {name=l112 sig_type=std_logic lab=vcmr2}
C {devices/lab_pin.sym} 4780 300 0 0 {name=l113 sig_type=std_logic lab=vss}
T {unit Ru, 7 in series as in R3} 4700 350 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 4800 600 0 0 {name=Rvcm2 W=0.69 L=43.4 mult=1 model=res_high_po spiceprefix=X}
C {devices/lab_pin.sym} 4800 570 0 1 {name=l114 sig_type=std_logic lab=vcmr2}
C {devices/lab_pin.sym} 4800 630 0 1 {name=l115 sig_type=std_logic lab=vcmr3}
C {devices/lab_pin.sym} 4780 600 0 0 {name=l116 sig_type=std_logic lab=vss}
T {unit Ru, 7 in series as in R3} 4700 650 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 4800 900 0 0 {name=Rvcm3 W=0.69 L=43.4 mult=1 model=res_high_po spiceprefix=X}
C {devices/lab_pin.sym} 4800 870 0 1 {name=l117 sig_type=std_logic lab=vcmr3}
C {devices/lab_pin.sym} 4800 930 0 1 {name=l118 sig_type=std_logic lab=vcmr4}
C {devices/lab_pin.sym} 4780 900 0 0 {name=l119 sig_type=std_logic lab=vss}
T {unit Ru, 7 in series as in R3} 4700 950 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 4800 1200 0 0 {name=Rvcm4 W=0.69 L=43.4 mult=1 model=res_high_po spiceprefix=X}
C {devices/lab_pin.sym} 4800 1170 0 1 {name=l120 sig_type=std_logic lab=vcmr4}
C {devices/lab_pin.sym} 4800 1230 0 1 {name=l121 sig_type=std_logic lab=vcmr5}
C {devices/lab_pin.sym} 4780 1200 0 0 {name=l122 sig_type=std_logic lab=vss}
T {unit Ru, 7 in series as in R3} 4700 1250 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 4800 1500 0 0 {name=Rvcm5 W=0.69 L=43.4 mult=1 model=res_high_po spiceprefix=X}
C {devices/lab_pin.sym} 4800 1470 0 1 {name=l123 sig_type=std_logic lab=vcmr5}
C {devices/lab_pin.sym} 4800 1530 0 1 {name=l124 sig_type=std_logic lab=vcmr6}
C {devices/lab_pin.sym} 4780 1500 0 0 {name=l125 sig_type=std_logic lab=vss}
T {unit Ru, 7 in series as in R3} 4700 1550 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 4800 1800 0 0 {name=Rvcm6 W=0.69 L=43.4 mult=1 model=res_high_po spiceprefix=X}
C {devices/lab_pin.sym} 4800 1770 0 1 {name=l126 sig_type=std_logic lab=vcmr6}
C {devices/lab_pin.sym} 4800 1830 0 1 {name=l127 sig_type=std_logic lab=vcmf}
C {devices/lab_pin.sym} 4780 1800 0 0 {name=l128 sig_type=std_logic lab=vss}
T {unit Ru, 7 in series as in R3} 4700 1850 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 4800 2100 0 0 {name=Cvcm W=7.55 L=7.55 MF=32 model=cap_mim_m3_1 spiceprefix=X}
C {devices/lab_pin.sym} 4800 2070 0 1 {name=l129 sig_type=std_logic lab=vcmf}
C {devices/lab_pin.sym} 4800 2130 0 1 {name=l130 sig_type=std_logic lab=vss}
T {corner near 250 kHz, far below the shaping band, bottom plate on vss} 4700 2150 0 0 0.2 0.2 {}
T {R2 and C2 bank} 5700 -200 0 0 0.4 0.4 {}
C {sky130_fd_pr/res_high_po.sym} 5700 0 0 0 {name=R2 W=0.69 L=43.4 mult=1 model=res_high_po spiceprefix=X}
C {devices/lab_pin.sym} 5700 -30 0 1 {name=l131 sig_type=std_logic lab=n2}
C {devices/lab_pin.sym} 5700 30 0 1 {name=l132 sig_type=std_logic lab=vsum}
C {devices/lab_pin.sym} 5680 0 0 0 {name=l133 sig_type=std_logic lab=vss}
T {one unit Ru} 5600 50 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 5700 300 0 0 {name=C2b0 W=8.2 L=8.2 MF=7 model=cap_mim_m3_1 spiceprefix=X}
C {devices/lab_pin.sym} 5700 270 0 1 {name=l134 sig_type=std_logic lab=p2b0}
C {devices/lab_pin.sym} 5700 330 0 1 {name=l135 sig_type=std_logic lab=in}
T {bottom plate on the low-impedance in node} 5600 350 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 5700 900 0 0 {name=Ms2b0 L=0.15 W=3 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 5720 870 0 1 {name=l138 sig_type=std_logic lab=n2}
C {devices/lab_pin.sym} 5680 900 0 0 {name=l139 sig_type=std_logic lab=tau0}
C {devices/lab_pin.sym} 5720 930 0 1 {name=l140 sig_type=std_logic lab=p2b0}
C {devices/lab_pin.sym} 5720 900 0 1 {name=l141 sig_type=std_logic lab=vss}
T {Ron x C2 bit near 1% of the 20.6 ns unit, sized with the bit} 5600 950 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 5700 1200 0 0 {name=Mk2b0 L=2 W=0.42 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 5720 1170 0 1 {name=l142 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 5680 1200 0 0 {name=l143 sig_type=std_logic lab=tau0}
C {devices/lab_pin.sym} 5720 1230 0 1 {name=l144 sig_type=std_logic lab=p2b0}
C {devices/lab_pin.sym} 5720 1200 0 1 {name=l145 sig_type=std_logic lab=vdd}
T {weak keeper, off plate at vdd falls by 0.25 V at most} 5600 1250 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 5700 1800 0 0 {name=C2b1 W=8.2 L=8.2 MF=14 model=cap_mim_m3_1 spiceprefix=X}
C {devices/lab_pin.sym} 5700 1770 0 1 {name=l148 sig_type=std_logic lab=p2b1}
C {devices/lab_pin.sym} 5700 1830 0 1 {name=l149 sig_type=std_logic lab=in}
T {bottom plate on the low-impedance in node} 5600 1850 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 6400 0 0 0 {name=Ms2b1 L=0.15 W=6 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 6420 -30 0 1 {name=l152 sig_type=std_logic lab=n2}
C {devices/lab_pin.sym} 6380 0 0 0 {name=l153 sig_type=std_logic lab=tau1}
C {devices/lab_pin.sym} 6420 30 0 1 {name=l154 sig_type=std_logic lab=p2b1}
C {devices/lab_pin.sym} 6420 0 0 1 {name=l155 sig_type=std_logic lab=vss}
T {Ron x C2 bit near 1% of the 20.6 ns unit, sized with the bit} 6300 50 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 6400 300 0 0 {name=Mk2b1 L=2 W=0.42 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 6420 270 0 1 {name=l156 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 6380 300 0 0 {name=l157 sig_type=std_logic lab=tau1}
C {devices/lab_pin.sym} 6420 330 0 1 {name=l158 sig_type=std_logic lab=p2b1}
C {devices/lab_pin.sym} 6420 300 0 1 {name=l159 sig_type=std_logic lab=vdd}
T {weak keeper, off plate at vdd falls by 0.25 V at most} 6300 350 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 6400 900 0 0 {name=C2b2 W=8.2 L=8.2 MF=28 model=cap_mim_m3_1 spiceprefix=X}
C {devices/lab_pin.sym} 6400 870 0 1 {name=l162 sig_type=std_logic lab=p2b2}
C {devices/lab_pin.sym} 6400 930 0 1 {name=l163 sig_type=std_logic lab=in}
T {bottom plate on the low-impedance in node} 6300 950 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 6400 1500 0 0 {name=Ms2b2 L=0.15 W=12 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 6420 1470 0 1 {name=l166 sig_type=std_logic lab=n2}
C {devices/lab_pin.sym} 6380 1500 0 0 {name=l167 sig_type=std_logic lab=tau2}
C {devices/lab_pin.sym} 6420 1530 0 1 {name=l168 sig_type=std_logic lab=p2b2}
C {devices/lab_pin.sym} 6420 1500 0 1 {name=l169 sig_type=std_logic lab=vss}
T {Ron x C2 bit near 1% of the 20.6 ns unit, sized with the bit} 6300 1550 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 6400 1800 0 0 {name=Mk2b2 L=2 W=0.42 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 6420 1770 0 1 {name=l170 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 6380 1800 0 0 {name=l171 sig_type=std_logic lab=tau2}
C {devices/lab_pin.sym} 6420 1830 0 1 {name=l172 sig_type=std_logic lab=p2b2}
C {devices/lab_pin.sym} 6420 1800 0 1 {name=l173 sig_type=std_logic lab=vdd}
T {weak keeper, off plate at vdd falls by 0.25 V at most} 6300 1850 0 0 0.2 0.2 {}
T {R3 and C3 bank} 8000 -200 0 0 0.4 0.4 {}
C {sky130_fd_pr/res_high_po.sym} 8000 0 0 0 {name=R3u0 W=0.69 L=43.4 mult=1 model=res_high_po spiceprefix=X}
C {devices/lab_pin.sym} 8000 -30 0 1 {name=l178 sig_type=std_logic lab=out}
C {devices/lab_pin.sym} 8000 30 0 1 {name=l179 sig_type=std_logic lab=r3n1}
C {devices/lab_pin.sym} 7980 0 0 0 {name=l180 sig_type=std_logic lab=vss}
T {unit Ru, 7 in series} 7900 50 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 8000 300 0 0 {name=R3u1 W=0.69 L=43.4 mult=1 model=res_high_po spiceprefix=X}
C {devices/lab_pin.sym} 8000 270 0 1 {name=l181 sig_type=std_logic lab=r3n1}
C {devices/lab_pin.sym} 8000 330 0 1 {name=l182 sig_type=std_logic lab=r3n2}
C {devices/lab_pin.sym} 7980 300 0 0 {name=l183 sig_type=std_logic lab=vss}
T {unit Ru, 7 in series} 7900 350 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 8000 600 0 0 {name=R3u2 W=0.69 L=43.4 mult=1 model=res_high_po spiceprefix=X}
C {devices/lab_pin.sym} 8000 570 0 1 {name=l184 sig_type=std_logic lab=r3n2}
C {devices/lab_pin.sym} 8000 630 0 1 {name=l185 sig_type=std_logic lab=r3n3}
C {devices/lab_pin.sym} 7980 600 0 0 {name=l186 sig_type=std_logic lab=vss}
T {unit Ru, 7 in series} 7900 650 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 8000 900 0 0 {name=R3u3 W=0.69 L=43.4 mult=1 model=res_high_po spiceprefix=X}
C {devices/lab_pin.sym} 8000 870 0 1 {name=l187 sig_type=std_logic lab=r3n3}
C {devices/lab_pin.sym} 8000 930 0 1 {name=l188 sig_type=std_logic lab=r3n4}
C {devices/lab_pin.sym} 7980 900 0 0 {name=l189 sig_type=std_logic lab=vss}
T {unit Ru, 7 in series} 7900 950 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 8000 1200 0 0 {name=R3u4 W=0.69 L=43.4 mult=1 model=res_high_po spiceprefix=X}
C {devices/lab_pin.sym} 8000 1170 0 1 {name=l190 sig_type=std_logic lab=r3n4}
C {devices/lab_pin.sym} 8000 1230 0 1 {name=l191 sig_type=std_logic lab=r3n5}
C {devices/lab_pin.sym} 7980 1200 0 0 {name=l192 sig_type=std_logic lab=vss}
T {unit Ru, 7 in series} 7900 1250 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 8000 1500 0 0 {name=R3u5 W=0.69 L=43.4 mult=1 model=res_high_po spiceprefix=X}
C {devices/lab_pin.sym} 8000 1470 0 1 {name=l193 sig_type=std_logic lab=r3n5}
C {devices/lab_pin.sym} 8000 1530 0 1 {name=l194 sig_type=std_logic lab=r3n6}
C {devices/lab_pin.sym} 7980 1500 0 0 {name=l195 sig_type=std_logic lab=vss}
T {unit Ru, 7 in series} 7900 1550 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 8000 1800 0 0 {name=R3u6 W=0.69 L=43.4 mult=1 model=res_high_po spiceprefix=X}
C {devices/lab_pin.sym} 8000 1770 0 1 {name=l196 sig_type=std_logic lab=r3n6}
C {devices/lab_pin.sym} 8000 1830 0 1 {name=l197 sig_type=std_logic lab=vsum}
C {devices/lab_pin.sym} 7980 1800 0 0 {name=l198 sig_type=std_logic lab=vss}
T {unit Ru, 7 in series} 7900 1850 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 8000 2100 0 0 {name=C3b0 W=8.2 L=8.2 MF=1 model=cap_mim_m3_1 spiceprefix=X}
C {devices/lab_pin.sym} 8000 2070 0 1 {name=l199 sig_type=std_logic lab=p3b0}
C {devices/lab_pin.sym} 8000 2130 0 1 {name=l200 sig_type=std_logic lab=out}
T {bottom plate on out, driven by the OTA} 7900 2150 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 8700 300 0 0 {name=Ms3b0 L=0.15 W=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 8720 270 0 1 {name=l203 sig_type=std_logic lab=p3b0}
C {devices/lab_pin.sym} 8680 300 0 0 {name=l204 sig_type=std_logic lab=tau0}
C {devices/lab_pin.sym} 8720 330 0 1 {name=l205 sig_type=std_logic lab=vsum}
C {devices/lab_pin.sym} 8720 300 0 1 {name=l206 sig_type=std_logic lab=vss}
T {small, its junction adds to the vsum load} 8600 350 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 8700 600 0 0 {name=Mk3b0 L=2 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 8720 570 0 1 {name=l207 sig_type=std_logic lab=p3b0}
C {devices/lab_pin.sym} 8680 600 0 0 {name=l208 sig_type=std_logic lab=taub0}
C {devices/lab_pin.sym} 8720 630 0 1 {name=l209 sig_type=std_logic lab=out}
C {devices/lab_pin.sym} 8720 600 0 1 {name=l210 sig_type=std_logic lab=vss}
T {weak keeper ties an off plate to out, so the bit carries no charge} 8600 650 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 8700 1200 0 0 {name=C3b1 W=8.2 L=8.2 MF=2 model=cap_mim_m3_1 spiceprefix=X}
C {devices/lab_pin.sym} 8700 1170 0 1 {name=l213 sig_type=std_logic lab=p3b1}
C {devices/lab_pin.sym} 8700 1230 0 1 {name=l214 sig_type=std_logic lab=out}
T {bottom plate on out, driven by the OTA} 8600 1250 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 8700 1800 0 0 {name=Ms3b1 L=0.15 W=2 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 8720 1770 0 1 {name=l217 sig_type=std_logic lab=p3b1}
C {devices/lab_pin.sym} 8680 1800 0 0 {name=l218 sig_type=std_logic lab=tau1}
C {devices/lab_pin.sym} 8720 1830 0 1 {name=l219 sig_type=std_logic lab=vsum}
C {devices/lab_pin.sym} 8720 1800 0 1 {name=l220 sig_type=std_logic lab=vss}
T {small, its junction adds to the vsum load} 8600 1850 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 8700 2100 0 0 {name=Mk3b1 L=2 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 8720 2070 0 1 {name=l221 sig_type=std_logic lab=p3b1}
C {devices/lab_pin.sym} 8680 2100 0 0 {name=l222 sig_type=std_logic lab=taub1}
C {devices/lab_pin.sym} 8720 2130 0 1 {name=l223 sig_type=std_logic lab=out}
C {devices/lab_pin.sym} 8720 2100 0 1 {name=l224 sig_type=std_logic lab=vss}
T {weak keeper ties an off plate to out, so the bit carries no charge} 8600 2150 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 9400 300 0 0 {name=C3b2 W=8.2 L=8.2 MF=4 model=cap_mim_m3_1 spiceprefix=X}
C {devices/lab_pin.sym} 9400 270 0 1 {name=l227 sig_type=std_logic lab=p3b2}
C {devices/lab_pin.sym} 9400 330 0 1 {name=l228 sig_type=std_logic lab=out}
T {bottom plate on out, driven by the OTA} 9300 350 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 9400 900 0 0 {name=Ms3b2 L=0.15 W=4 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 9420 870 0 1 {name=l231 sig_type=std_logic lab=p3b2}
C {devices/lab_pin.sym} 9380 900 0 0 {name=l232 sig_type=std_logic lab=tau2}
C {devices/lab_pin.sym} 9420 930 0 1 {name=l233 sig_type=std_logic lab=vsum}
C {devices/lab_pin.sym} 9420 900 0 1 {name=l234 sig_type=std_logic lab=vss}
T {small, its junction adds to the vsum load} 9300 950 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 9400 1200 0 0 {name=Mk3b2 L=2 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 9420 1170 0 1 {name=l235 sig_type=std_logic lab=p3b2}
C {devices/lab_pin.sym} 9380 1200 0 0 {name=l236 sig_type=std_logic lab=taub2}
C {devices/lab_pin.sym} 9420 1230 0 1 {name=l237 sig_type=std_logic lab=out}
C {devices/lab_pin.sym} 9420 1200 0 1 {name=l238 sig_type=std_logic lab=vss}
T {weak keeper ties an off plate to out, so the bit carries no charge} 9300 1250 0 0 0.2 0.2 {}
