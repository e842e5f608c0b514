v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Baseline servo, one-sided} 0 -520 0 0 0.5 0.5 {}
C {devices/ipin.sym} 0 -400 0 0 {name=p1 lab=sense}
C {devices/ipin.sym} 150 -400 0 0 {name=p2 lab=ref}
C {devices/iopin.sym} 300 -400 0 0 {name=p3 lab=sink}
C {devices/iopin.sym} 450 -400 0 0 {name=p4 lab=hold}
C {devices/iopin.sym} 600 -400 0 0 {name=p5 lab=gate}
C {devices/ipin.sym} 750 -400 0 0 {name=p6 lab=ib}
C {devices/iopin.sym} 900 -400 0 0 {name=p7 lab=vdd}
C {devices/iopin.sym} 1050 -400 0 0 {name=p8 lab=vss}
T {currents from ib} -100 -350 0 0 0.35 0.35 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 -50 0 0 {name=MB0 L=1 W=4 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 -80 0 1 {name=p9 sig_type=std_logic lab=ib}
C {devices/lab_pin.sym} -20 -50 0 0 {name=p10 sig_type=std_logic lab=ib}
C {devices/lab_pin.sym} 20 -20 0 1 {name=p11 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 20 -50 0 1 {name=p12 sig_type=std_logic lab=vss}
T {ib diode, 10 uA} -60 30 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 500 -50 0 0 {name=MB1 L=1 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 520 -80 0 1 {name=p13 sig_type=std_logic lab=tail1}
C {devices/lab_pin.sym} 480 -50 0 0 {name=p14 sig_type=std_logic lab=ib}
C {devices/lab_pin.sym} 520 -20 0 1 {name=p15 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 520 -50 0 1 {name=p16 sig_type=std_logic lab=vss}
T {about 1 uA for the first stage} 440 30 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1000 -50 0 0 {name=MB2 L=1 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1020 -80 0 1 {name=p17 sig_type=std_logic lab=pb}
C {devices/lab_pin.sym} 980 -50 0 0 {name=p18 sig_type=std_logic lab=ib}
C {devices/lab_pin.sym} 1020 -20 0 1 {name=p19 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1020 -50 0 1 {name=p20 sig_type=std_logic lab=vss}
T {about 1 uA into MP0} 940 30 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1500 -50 0 0 {name=MP0 L=2 W=10 nf=10 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1520 -80 0 1 {name=p21 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 1480 -50 0 0 {name=p22 sig_type=std_logic lab=pb}
C {devices/lab_pin.sym} 1520 -20 0 1 {name=p23 sig_type=std_logic lab=pb}
C {devices/lab_pin.sym} 1520 -50 0 1 {name=p24 sig_type=std_logic lab=vdd}
T {ten units, so MP1 takes a fixed fraction} 1440 30 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2000 -50 0 0 {name=MP1 L=8 W=1 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2020 -80 0 1 {name=p25 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 1980 -50 0 0 {name=p26 sig_type=std_logic lab=pb}
C {devices/lab_pin.sym} 2020 -20 0 1 {name=p27 sig_type=std_logic lab=nb}
C {devices/lab_pin.sym} 2020 -50 0 1 {name=p28 sig_type=std_logic lab=vdd}
T {about 25 nA into MB3} 1940 30 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 250 0 0 {name=MB3 L=4 W=10 nf=10 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 220 0 1 {name=p29 sig_type=std_logic lab=nb}
C {devices/lab_pin.sym} -20 250 0 0 {name=p30 sig_type=std_logic lab=nb}
C {devices/lab_pin.sym} 20 280 0 1 {name=p31 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 20 250 0 1 {name=p32 sig_type=std_logic lab=vss}
T {weak-inversion diode of the nA currents} -60 330 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 500 250 0 0 {name=MB4 L=4 W=10 nf=10 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 520 220 0 1 {name=p33 sig_type=std_logic lab=fa}
C {devices/lab_pin.sym} 480 250 0 0 {name=p34 sig_type=std_logic lab=nb}
C {devices/lab_pin.sym} 520 280 0 1 {name=p35 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 520 250 0 1 {name=p36 sig_type=std_logic lab=vss}
T {follower current} 440 330 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1000 250 0 0 {name=MB5 L=4 W=10 nf=10 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1020 220 0 1 {name=p37 sig_type=std_logic lab=fb}
C {devices/lab_pin.sym} 980 250 0 0 {name=p38 sig_type=std_logic lab=nb}
C {devices/lab_pin.sym} 1020 280 0 1 {name=p39 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1020 250 0 1 {name=p40 sig_type=std_logic lab=vss}
T {follower current} 940 330 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1500 250 0 0 {name=MB6 L=4 W=10 nf=10 mult=2 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1520 220 0 1 {name=p41 sig_type=std_logic lab=tail2}
C {devices/lab_pin.sym} 1480 250 0 0 {name=p42 sig_type=std_logic lab=nb}
C {devices/lab_pin.sym} 1520 280 0 1 {name=p43 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1520 250 0 1 {name=p44 sig_type=std_logic lab=vss}
T {second-stage tail, about 50 nA, the fast pull-back} 1440 330 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2000 250 0 0 {name=MB7 L=20 W=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2020 220 0 1 {name=p45 sig_type=std_logic lab=hold}
C {devices/lab_pin.sym} 1980 250 0 0 {name=p46 sig_type=std_logic lab=nb}
C {devices/lab_pin.sym} 2020 280 0 1 {name=p47 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 2020 250 0 1 {name=p48 sig_type=std_logic lab=vss}
T {leak of about 0.7 nA, the slow ramp; W 0.42 at L 20 loses its operating point at ss} 1940 330 0 0 0.2 0.2 {}
T {first stage, gain of 6 to 8} -100 750 0 0 0.35 0.35 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 1050 0 0 {name=MA L=2 W=4 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 1020 0 1 {name=p49 sig_type=std_logic lab=va}
C {devices/lab_pin.sym} -20 1050 0 0 {name=p50 sig_type=std_logic lab=sense}
C {devices/lab_pin.sym} 20 1080 0 1 {name=p51 sig_type=std_logic lab=tail1}
C {devices/lab_pin.sym} 20 1050 0 1 {name=p52 sig_type=std_logic lab=vss}
T {sense side} -60 1130 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 500 1050 0 0 {name=MR L=2 W=6 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 520 1020 0 1 {name=p53 sig_type=std_logic lab=vb}
C {devices/lab_pin.sym} 480 1050 0 0 {name=p54 sig_type=std_logic lab=ref}
C {devices/lab_pin.sym} 520 1080 0 1 {name=p55 sig_type=std_logic lab=tail1}
C {devices/lab_pin.sym} 520 1050 0 1 {name=p56 sig_type=std_logic lab=vss}
T {1.5 x MA, offsets the second stage at tt} 440 1130 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 1000 1050 0 0 {name=RLA W=0.35 L=700 mult=1 model=res_high_po spiceprefix=X}
C {devices/lab_pin.sym} 1000 1020 0 1 {name=p57 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 1000 1080 0 1 {name=p58 sig_type=std_logic lab=va}
C {devices/lab_pin.sym} 980 1050 0 0 {name=p59 sig_type=std_logic lab=vss}
T {0.7 MOhm, 0.34 V drop sets the gain} 940 1130 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 1500 1050 0 0 {name=RLB W=0.35 L=700 mult=1 model=res_high_po spiceprefix=X}
C {devices/lab_pin.sym} 1500 1020 0 1 {name=p60 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 1500 1080 0 1 {name=p61 sig_type=std_logic lab=vb}
C {devices/lab_pin.sym} 1480 1050 0 0 {name=p62 sig_type=std_logic lab=vss}
T {matched to RLA} 1440 1130 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 2000 1050 0 0 {name=MFA L=1 W=1 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 2020 1020 0 1 {name=p63 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 1980 1050 0 0 {name=p64 sig_type=std_logic lab=va}
C {devices/lab_pin.sym} 2020 1080 0 1 {name=p65 sig_type=std_logic lab=fa}
C {devices/lab_pin.sym} 2020 1050 0 1 {name=p66 sig_type=std_logic lab=vss}
T {lvt follower, keeps MC out of triode when vb reaches vdd and tail2 off vss at ss_cold} 1940 1130 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 0 1350 0 0 {name=MFB L=1 W=1 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 20 1320 0 1 {name=p67 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} -20 1350 0 0 {name=p68 sig_type=std_logic lab=vb}
C {devices/lab_pin.sym} 20 1380 0 1 {name=p69 sig_type=std_logic lab=fb}
C {devices/lab_pin.sym} 20 1350 0 1 {name=p70 sig_type=std_logic lab=vss}
T {lvt follower} -60 1430 0 0 0.2 0.2 {}
T {second stage and hold node} -100 1650 0 0 0.35 0.35 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 1950 0 0 {name=MC L=4 W=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 1920 0 1 {name=p71 sig_type=std_logic lab=dc}
C {devices/lab_pin.sym} -20 1950 0 0 {name=p72 sig_type=std_logic lab=fb}
C {devices/lab_pin.sym} 20 1980 0 1 {name=p73 sig_type=std_logic lab=tail2}
C {devices/lab_pin.sym} 20 1950 0 1 {name=p74 sig_type=std_logic lab=vss}
T {conducts when csa_out is above ref} -60 2030 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 500 1950 0 0 {name=MD L=4 W=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 520 1920 0 1 {name=p75 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 480 1950 0 0 {name=p76 sig_type=std_logic lab=fa}
C {devices/lab_pin.sym} 520 1980 0 1 {name=p77 sig_type=std_logic lab=tail2}
C {devices/lab_pin.sym} 520 1950 0 1 {name=p78 sig_type=std_logic lab=vss}
T {matched to MC} 440 2030 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1000 1950 0 0 {name=MP2 L=4 W=1 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 1020 1920 0 1 {name=p79 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 980 1950 0 0 {name=p80 sig_type=std_logic lab=dc}
C {devices/lab_pin.sym} 1020 1980 0 1 {name=p81 sig_type=std_logic lab=dc}
C {devices/lab_pin.sym} 1020 1950 0 1 {name=p82 sig_type=std_logic lab=vdd}
T {lvt diode leaves MC its VDS at 1.62 V} 940 2030 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1500 1950 0 0 {name=MP3 L=4 W=1 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 1520 1920 0 1 {name=p83 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 1480 1950 0 0 {name=p84 sig_type=std_logic lab=dc}
C {devices/lab_pin.sym} 1520 1980 0 1 {name=p85 sig_type=std_logic lab=hold}
C {devices/lab_pin.sym} 1520 1950 0 1 {name=p86 sig_type=std_logic lab=vdd}
T {pull-back into hold} 1440 2030 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2000 1950 0 0 {name=CS W=24.85 L=24.85 MF=24 model=cap_mim_m3_1 spiceprefix=X}
C {devices/lab_pin.sym} 2000 1920 0 1 {name=p87 sig_type=std_logic lab=hold}
C {devices/lab_pin.sym} 2000 1980 0 1 {name=p88 sig_type=std_logic lab=vdd}
T {30 pF to vdd, so MQ keeps its VSG when vdd moves; slows the sink's ramp during events, which reaches sh_out through the pole-zero path} 1940 2030 0 0 0.2 0.2 {}
T {sink} -100 2250 0 0 0.35 0.35 {}
C {sky130_fd_pr/res_high_po.sym} 0 2550 0 0 {name=RQ W=0.69 L=210 mult=1 model=res_high_po spiceprefix=X}
C {devices/lab_pin.sym} 0 2520 0 1 {name=p89 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 0 2580 0 1 {name=p90 sig_type=std_logic lab=qs}
C {devices/lab_pin.sym} -20 2550 0 0 {name=p91 sig_type=std_logic lab=vss}
T {100 kOhm, gm of the sink about 17 uS} -60 2630 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 500 2550 0 0 {name=MQ L=1 W=20 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 520 2520 0 1 {name=p92 sig_type=std_logic lab=qs}
C {devices/lab_pin.sym} 480 2550 0 0 {name=p93 sig_type=std_logic lab=gate}
C {devices/lab_pin.sym} 520 2580 0 1 {name=p94 sig_type=std_logic lab=qd}
C {devices/lab_pin.sym} 520 2550 0 1 {name=p95 sig_type=std_logic lab=vdd}
T {lvt, with the x2 mirror the sink reaches about 9 uA at ss_cold} 440 2630 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1000 2550 0 0 {name=MN1 L=2 W=4 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1020 2520 0 1 {name=p96 sig_type=std_logic lab=qd}
C {devices/lab_pin.sym} 980 2550 0 0 {name=p97 sig_type=std_logic lab=qd}
C {devices/lab_pin.sym} 1020 2580 0 1 {name=p98 sig_type=std_logic lab=n1s}
C {devices/lab_pin.sym} 1020 2550 0 1 {name=p99 sig_type=std_logic lab=vss}
T {mirror input} 940 2630 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 1500 2550 0 0 {name=RN1 W=0.69 L=84 mult=1 model=res_high_po spiceprefix=X}
C {devices/lab_pin.sym} 1500 2520 0 1 {name=p100 sig_type=std_logic lab=n1s}
C {devices/lab_pin.sym} 1500 2580 0 1 {name=p101 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1480 2550 0 0 {name=p102 sig_type=std_logic lab=vss}
T {40 kOhm degeneration, for noise} 1440 2630 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2000 2550 0 0 {name=MN2 L=2 W=8 nf=2 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2020 2520 0 1 {name=p103 sig_type=std_logic lab=sink}
C {devices/lab_pin.sym} 1980 2550 0 0 {name=p104 sig_type=std_logic lab=qd}
C {devices/lab_pin.sym} 2020 2580 0 1 {name=p105 sig_type=std_logic lab=n2s}
C {devices/lab_pin.sym} 2020 2550 0 1 {name=p106 sig_type=std_logic lab=vss}
T {two units, twice the input current into IN} 1940 2630 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 0 2850 0 0 {name=RN2 W=0.69 L=42 mult=1 model=res_high_po spiceprefix=X}
C {devices/lab_pin.sym} 0 2820 0 1 {name=p107 sig_type=std_logic lab=n2s}
C {devices/lab_pin.sym} 0 2880 0 1 {name=p108 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} -20 2850 0 0 {name=p109 sig_type=std_logic lab=vss}
T {20 kOhm, 0.1 V at 5 uA} -60 2930 0 0 0.2 0.2 {}
