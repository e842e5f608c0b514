v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {devices/ipin.sym} -400 0 0 0 {name=p1 lab=sense}
C {devices/ipin.sym} -400 40 0 0 {name=p2 lab=ref}
C {devices/iopin.sym} -400 80 0 0 {name=p3 lab=hold}
C {devices/ipin.sym} -400 120 0 0 {name=p4 lab=tau0}
C {devices/ipin.sym} -400 160 0 0 {name=p5 lab=tau1}
C {devices/ipin.sym} -400 200 0 0 {name=p6 lab=tau2}
C {devices/ipin.sym} -400 240 0 0 {name=p7 lab=ib}
C {devices/iopin.sym} -400 280 0 0 {name=p8 lab=vdd}
C {devices/iopin.sym} -400 320 0 0 {name=p9 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 0 0 0 0 {name=MB0 L=1 W=2 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 -30 0 1 {name=l1 sig_type=std_logic lab=ib}
C {devices/lab_pin.sym} 20 30 0 1 {name=l2 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} -20 0 0 0 {name=l3 sig_type=std_logic lab=ib}
C {devices/lab_pin.sym} 20 0 0 1 {name=l4 sig_type=std_logic lab=vss}
T {2 uA diode} -60 80 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 500 0 0 0 {name=MB2 L=1 W=2 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 520 -30 0 1 {name=l5 sig_type=std_logic lab=pb}
C {devices/lab_pin.sym} 520 30 0 1 {name=l6 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 480 0 0 0 {name=l7 sig_type=std_logic lab=ib}
C {devices/lab_pin.sym} 520 0 0 1 {name=l8 sig_type=std_logic lab=vss}
T {2 uA into the pfet diode} 440 80 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1000 0 0 0 {name=MP0 L=2 W=4 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1020 -30 0 1 {name=l9 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 1020 30 0 1 {name=l10 sig_type=std_logic lab=pb}
C {devices/lab_pin.sym} 980 0 0 0 {name=l11 sig_type=std_logic lab=pb}
C {devices/lab_pin.sym} 1020 0 0 1 {name=l12 sig_type=std_logic lab=vdd}
T {pfet diode} 940 80 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1500 0 0 0 {name=MP1 L=2 W=2 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1520 -30 0 1 {name=l13 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 1520 30 0 1 {name=l14 sig_type=std_logic lab=tail1}
C {devices/lab_pin.sym} 1480 0 0 0 {name=l15 sig_type=std_logic lab=pb}
C {devices/lab_pin.sym} 1520 0 0 1 {name=l16 sig_type=std_logic lab=vdd}
T {1 uA first-stage tail} 1440 80 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2000 0 0 0 {name=MP4 L=2 W=1 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2020 -30 0 1 {name=l17 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 2020 30 0 1 {name=l18 sig_type=std_logic lab=tail3}
C {devices/lab_pin.sym} 1980 0 0 0 {name=l19 sig_type=std_logic lab=pb}
C {devices/lab_pin.sym} 2020 0 0 1 {name=l20 sig_type=std_logic lab=vdd}
T {0.5 uA second-stage tail} 1940 80 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2500 0 0 0 {name=MP2 L=20 W=1 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2520 -30 0 1 {name=l21 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 2520 30 0 1 {name=l22 sig_type=std_logic lab=push}
C {devices/lab_pin.sym} 2480 0 0 0 {name=l23 sig_type=std_logic lab=pb}
C {devices/lab_pin.sym} 2520 0 0 1 {name=l24 sig_type=std_logic lab=vdd}
T {about 50 nA push tail} 2440 80 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 3000 0 0 0 {name=MP3 L=20 W=1 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 3020 -30 0 1 {name=l25 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 3020 30 0 1 {name=l26 sig_type=std_logic lab=nb}
C {devices/lab_pin.sym} 2980 0 0 0 {name=l27 sig_type=std_logic lab=pb}
C {devices/lab_pin.sym} 3020 0 0 1 {name=l28 sig_type=std_logic lab=vdd}
T {about 50 nA for the leak mirror} 2940 80 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 3500 0 0 0 {name=MB3 L=4 W=10 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 3520 -30 0 1 {name=l29 sig_type=std_logic lab=nb}
C {devices/lab_pin.sym} 3520 30 0 1 {name=l30 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 3480 0 0 0 {name=l31 sig_type=std_logic lab=nb}
C {devices/lab_pin.sym} 3520 0 0 1 {name=l32 sig_type=std_logic lab=vss}
T {weak-inversion diode} 3440 80 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 4000 0 0 0 {name=MB7 L=20 W=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 4020 -30 0 1 {name=l33 sig_type=std_logic lab=hold}
C {devices/lab_pin.sym} 4020 30 0 1 {name=l34 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 3980 0 0 0 {name=l35 sig_type=std_logic lab=nb}
C {devices/lab_pin.sym} 4020 0 0 1 {name=l36 sig_type=std_logic lab=vss}
T {leak, about 1 nA, sets how fast a pulse moves the hold node} 3940 80 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 0 400 0 0 {name=MA L=1 W=8 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 20 370 0 1 {name=l37 sig_type=std_logic lab=tail1}
C {devices/lab_pin.sym} 20 430 0 1 {name=l38 sig_type=std_logic lab=a}
C {devices/lab_pin.sym} -20 400 0 0 {name=l39 sig_type=std_logic lab=sense}
C {devices/lab_pin.sym} 20 400 0 1 {name=l40 sig_type=std_logic lab=vdd}
T {weak inversion, gain near 13; n-well on vdd keeps it saturated at ff_hot} -60 480 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 500 400 0 0 {name=MR L=1 W=8 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 520 370 0 1 {name=l41 sig_type=std_logic lab=tail1}
C {devices/lab_pin.sym} 520 430 0 1 {name=l42 sig_type=std_logic lab=r}
C {devices/lab_pin.sym} 480 400 0 0 {name=l43 sig_type=std_logic lab=ref}
C {devices/lab_pin.sym} 520 400 0 1 {name=l44 sig_type=std_logic lab=vdd}
T {matched to MA} 440 480 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 1000 400 0 0 {name=RLA W=0.35 L=900 mult=1 model=res_high_po spiceprefix=X}
C {devices/lab_pin.sym} 1000 370 0 1 {name=l45 sig_type=std_logic lab=a}
C {devices/lab_pin.sym} 1000 430 0 1 {name=l46 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 980 400 0 0 {name=l47 sig_type=std_logic lab=vss}
T {0.9 MOhm, outputs near 0.45 V} 940 480 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 1500 400 0 0 {name=RLB W=0.35 L=900 mult=1 model=res_high_po spiceprefix=X}
C {devices/lab_pin.sym} 1500 370 0 1 {name=l48 sig_type=std_logic lab=r}
C {devices/lab_pin.sym} 1500 430 0 1 {name=l49 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1480 400 0 0 {name=l50 sig_type=std_logic lab=vss}
T {matched to RLA} 1440 480 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 0 800 0 0 {name=MA2 L=1 W=4 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 20 770 0 1 {name=l51 sig_type=std_logic lab=tail3}
C {devices/lab_pin.sym} 20 830 0 1 {name=l52 sig_type=std_logic lab=a2}
C {devices/lab_pin.sym} -20 800 0 0 {name=l53 sig_type=std_logic lab=a}
C {devices/lab_pin.sym} 20 800 0 1 {name=l54 sig_type=std_logic lab=vdd}
T {second stage, gain near 10 into RLA2} -60 880 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 500 800 0 0 {name=MR2 L=1 W=4 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 520 770 0 1 {name=l55 sig_type=std_logic lab=tail3}
C {devices/lab_pin.sym} 520 830 0 1 {name=l56 sig_type=std_logic lab=r2}
C {devices/lab_pin.sym} 480 800 0 0 {name=l57 sig_type=std_logic lab=r}
C {devices/lab_pin.sym} 520 800 0 1 {name=l58 sig_type=std_logic lab=vdd}
T {matched to MA2} 440 880 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 2000 800 0 0 {name=RLA2 W=0.35 L=1400 mult=1 model=res_high_po spiceprefix=X}
C {devices/lab_pin.sym} 2000 770 0 1 {name=l65 sig_type=std_logic lab=a2}
C {devices/lab_pin.sym} 2000 830 0 1 {name=l66 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1980 800 0 0 {name=l67 sig_type=std_logic lab=vss}
T {1.4 MOhm, outputs near 0.35 V} 1940 880 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 2500 800 0 0 {name=RLB2 W=0.35 L=1400 mult=1 model=res_high_po spiceprefix=X}
C {devices/lab_pin.sym} 2500 770 0 1 {name=l68 sig_type=std_logic lab=r2}
C {devices/lab_pin.sym} 2500 830 0 1 {name=l69 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 2480 800 0 0 {name=l70 sig_type=std_logic lab=vss}
T {matched to RLA2} 2440 880 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 0 1200 0 0 {name=MC L=4 W=1 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 20 1170 0 1 {name=l71 sig_type=std_logic lab=tail2}
C {devices/lab_pin.sym} 20 1230 0 1 {name=l72 sig_type=std_logic lab=hold}
C {devices/lab_pin.sym} -20 1200 0 0 {name=l73 sig_type=std_logic lab=a2}
C {devices/lab_pin.sym} 20 1200 0 1 {name=l74 sig_type=std_logic lab=vdd}
T {pushes the hold node up while sense is below its rest point} -60 1280 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 500 1200 0 0 {name=MD L=1 W=10 nf=2 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 520 1170 0 1 {name=l75 sig_type=std_logic lab=tail2}
C {devices/lab_pin.sym} 520 1230 0 1 {name=l76 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 480 1200 0 0 {name=l77 sig_type=std_logic lab=r2}
C {devices/lab_pin.sym} 520 1200 0 1 {name=l78 sig_type=std_logic lab=vdd}
T {W/L 40 times MC, so MC carries about the leak with sense at ref; short for a small gate load on r2} 440 1280 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1000 1200 0 0 {name=MS L=0.5 W=1 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 1020 1170 0 1 {name=l79 sig_type=std_logic lab=push}
C {devices/lab_pin.sym} 1020 1230 0 1 {name=l80 sig_type=std_logic lab=tail2}
C {devices/lab_pin.sym} 980 1200 0 0 {name=l81 sig_type=std_logic lab=off}
C {devices/lab_pin.sym} 1020 1200 0 1 {name=l82 sig_type=std_logic lab=vdd}
T {opens the push at code 0, where the band-pass stage holds sh_out at vss} 940 1280 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1500 1200 0 0 {name=CH W=24.85 L=24.85 MF=8 model=cap_mim_m3_1 spiceprefix=X}
C {devices/lab_pin.sym} 1500 1170 0 1 {name=l83 sig_type=std_logic lab=hold}
C {devices/lab_pin.sym} 1500 1230 0 1 {name=l84 sig_type=std_logic lab=vss}
T {10 pF, with the leak 0.1 mV per us during a pulse} 1440 1280 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 1600 0 0 {name=MN0 L=0.15 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 1570 0 1 {name=l85 sig_type=std_logic lab=off}
C {devices/lab_pin.sym} 20 1630 0 1 {name=l86 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} -20 1600 0 0 {name=l87 sig_type=std_logic lab=tau0}
C {devices/lab_pin.sym} 20 1600 0 1 {name=l88 sig_type=std_logic lab=vss}
T {three-input nor} -60 1680 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 500 1600 0 0 {name=MN1 L=0.15 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 520 1570 0 1 {name=l89 sig_type=std_logic lab=off}
C {devices/lab_pin.sym} 520 1630 0 1 {name=l90 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 480 1600 0 0 {name=l91 sig_type=std_logic lab=tau1}
C {devices/lab_pin.sym} 520 1600 0 1 {name=l92 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 1000 1600 0 0 {name=MN2 L=0.15 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1020 1570 0 1 {name=l93 sig_type=std_logic lab=off}
C {devices/lab_pin.sym} 1020 1630 0 1 {name=l94 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 980 1600 0 0 {name=l95 sig_type=std_logic lab=tau2}
C {devices/lab_pin.sym} 1020 1600 0 1 {name=l96 sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 1500 1600 0 0 {name=MQ0 L=0.15 W=1 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1520 1570 0 1 {name=l97 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 1520 1630 0 1 {name=l98 sig_type=std_logic lab=q1}
C {devices/lab_pin.sym} 1480 1600 0 0 {name=l99 sig_type=std_logic lab=tau0}
C {devices/lab_pin.sym} 1520 1600 0 1 {name=l100 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 2000 1600 0 0 {name=MQ1 L=0.15 W=1 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2020 1570 0 1 {name=l101 sig_type=std_logic lab=q1}
C {devices/lab_pin.sym} 2020 1630 0 1 {name=l102 sig_type=std_logic lab=q2}
C {devices/lab_pin.sym} 1980 1600 0 0 {name=l103 sig_type=std_logic lab=tau1}
C {devices/lab_pin.sym} 2020 1600 0 1 {name=l104 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 2500 1600 0 0 {name=MQ2 L=0.15 W=1 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2520 1570 0 1 {name=l105 sig_type=std_logic lab=q2}
C {devices/lab_pin.sym} 2520 1630 0 1 {name=l106 sig_type=std_logic lab=off}
C {devices/lab_pin.sym} 2480 1600 0 0 {name=l107 sig_type=std_logic lab=tau2}
C {devices/lab_pin.sym} 2520 1600 0 1 {name=l108 sig_type=std_logic lab=vdd}
