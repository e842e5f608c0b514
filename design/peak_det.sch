v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {peak detector} -400 -200 0 0 0.5 0.5 {}
C {devices/ipin.sym} -400 0 0 0 {name=p1 lab=in}
C {devices/ipin.sym} -400 50 0 0 {name=p2 lab=fbn}
C {devices/ipin.sym} -400 100 0 0 {name=p3 lab=hold}
C {devices/ipin.sym} -400 150 0 0 {name=p4 lab=reset}
C {devices/ipin.sym} -400 200 0 0 {name=p5 lab=ib}
C {devices/opin.sym} -400 250 0 0 {name=p6 lab=out}
C {devices/iopin.sym} -400 300 0 0 {name=p7 lab=vdd}
C {devices/iopin.sym} -400 350 0 0 {name=p8 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 0 0 0 0 {name=M0 L=1 W=4 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 -30 0 1 {name=p9 sig_type=std_logic lab=ib}
C {devices/lab_pin.sym} -20 0 0 0 {name=p10 sig_type=std_logic lab=ib}
C {devices/lab_pin.sym} 20 30 0 1 {name=p11 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 20 0 0 1 {name=p12 sig_type=std_logic lab=vss}
T {ib diode, 10 uA} -60 60 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 400 0 0 0 {name=M5 L=1 W=4 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 420 -30 0 1 {name=p13 sig_type=std_logic lab=bias_p}
C {devices/lab_pin.sym} 380 0 0 0 {name=p14 sig_type=std_logic lab=ib}
C {devices/lab_pin.sym} 420 30 0 1 {name=p15 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 420 0 0 1 {name=p16 sig_type=std_logic lab=vss}
T {copies 10 uA into the PMOS reference} 340 60 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 800 0 0 0 {name=M6 L=1 W=32 nf=4 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 820 -30 0 1 {name=p17 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 780 0 0 0 {name=p18 sig_type=std_logic lab=bias_p}
C {devices/lab_pin.sym} 820 30 0 1 {name=p19 sig_type=std_logic lab=bias_p}
C {devices/lab_pin.sym} 820 0 0 1 {name=p20 sig_type=std_logic lab=vdd}
T {PMOS reference, wide for low VDSAT} 740 60 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1200 0 0 0 {name=M7 L=1 W=64 nf=8 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1220 -30 0 1 {name=p21 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 1180 0 0 0 {name=p22 sig_type=std_logic lab=bias_p}
C {devices/lab_pin.sym} 1220 30 0 1 {name=p23 sig_type=std_logic lab=tail}
C {devices/lab_pin.sym} 1220 0 0 1 {name=p24 sig_type=std_logic lab=vdd}
T {tail 20 uA, wide to stay saturated with 0.75 V in at ss_cold} 1140 60 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 0 250 0 0 {name=M1 L=1 W=32 nf=4 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 20 220 0 1 {name=p25 sig_type=std_logic lab=tail}
C {devices/lab_pin.sym} -20 250 0 0 {name=p26 sig_type=std_logic lab=in}
C {devices/lab_pin.sym} 20 280 0 1 {name=p27 sig_type=std_logic lab=drain_in}
C {devices/lab_pin.sym} 20 250 0 1 {name=p28 sig_type=std_logic lab=vdd}
T {lvt for 0.2 V input, body at vdd so the falling tail stays off out} -60 310 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 400 250 0 0 {name=M2 L=1 W=32 nf=4 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 420 220 0 1 {name=p29 sig_type=std_logic lab=tail}
C {devices/lab_pin.sym} 380 250 0 0 {name=p30 sig_type=std_logic lab=fbn}
C {devices/lab_pin.sym} 420 280 0 1 {name=p31 sig_type=std_logic lab=drain_fb}
C {devices/lab_pin.sym} 420 250 0 1 {name=p32 sig_type=std_logic lab=vdd}
T {matches M1} 340 310 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 800 250 0 0 {name=M3 L=2 W=8 nf=2 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 820 220 0 1 {name=p33 sig_type=std_logic lab=drain_in}
C {devices/lab_pin.sym} 780 250 0 0 {name=p34 sig_type=std_logic lab=drain_in}
C {devices/lab_pin.sym} 820 280 0 1 {name=p35 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 820 250 0 1 {name=p36 sig_type=std_logic lab=vss}
T {lvt diode, low VGS keeps M1 saturated at 0.25 V, ff_hot} 740 310 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1200 250 0 0 {name=M4 L=2 W=8 nf=2 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 1220 220 0 1 {name=p37 sig_type=std_logic lab=drain_fb}
C {devices/lab_pin.sym} 1180 250 0 0 {name=p38 sig_type=std_logic lab=drain_fb}
C {devices/lab_pin.sym} 1220 280 0 1 {name=p39 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1220 250 0 1 {name=p40 sig_type=std_logic lab=vss}
T {matches M3} 1140 310 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 0 500 0 0 {name=M8 L=2 W=20 nf=4 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 20 470 0 1 {name=p41 sig_type=std_logic lab=pull_up}
C {devices/lab_pin.sym} -20 500 0 0 {name=p42 sig_type=std_logic lab=drain_in}
C {devices/lab_pin.sym} 20 530 0 1 {name=p43 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 20 500 0 1 {name=p44 sig_type=std_logic lab=vss}
T {2.5 x M3, L 2 keeps the offset flat over the gate swing} -60 560 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 400 500 0 0 {name=M9 L=2 W=16 nf=2 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 420 470 0 1 {name=p45 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 380 500 0 0 {name=p46 sig_type=std_logic lab=pull_up}
C {devices/lab_pin.sym} 420 530 0 1 {name=p47 sig_type=std_logic lab=pull_up}
C {devices/lab_pin.sym} 420 500 0 1 {name=p48 sig_type=std_logic lab=vdd}
T {pull-up mirror diode} 340 560 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 800 500 0 0 {name=M10 L=2 W=16 nf=2 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 820 470 0 1 {name=p49 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 780 500 0 0 {name=p50 sig_type=std_logic lab=pull_up}
C {devices/lab_pin.sym} 820 530 0 1 {name=p51 sig_type=std_logic lab=gate}
C {devices/lab_pin.sym} 820 500 0 1 {name=p52 sig_type=std_logic lab=vdd}
T {pull-up, 25 uA at balance} 740 560 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1200 500 0 0 {name=M11 L=2 W=20 nf=4 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 1220 470 0 1 {name=p53 sig_type=std_logic lab=gate}
C {devices/lab_pin.sym} 1180 500 0 0 {name=p54 sig_type=std_logic lab=drain_fb}
C {devices/lab_pin.sym} 1220 530 0 1 {name=p55 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1220 500 0 1 {name=p56 sig_type=std_logic lab=vss}
T {pull-down, 2.5 x M4} 1140 560 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 750 0 0 {name=M12 L=0.5 W=4 nf=2 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 720 0 1 {name=p57 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} -20 750 0 0 {name=p58 sig_type=std_logic lab=gate}
C {devices/lab_pin.sym} 20 780 0 1 {name=p59 sig_type=std_logic lab=gate}
C {devices/lab_pin.sym} 20 750 0 1 {name=p60 sig_type=std_logic lab=vdd}
T {gate diode, 1:1 with M13, holds the gate pole high} -60 810 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 400 750 0 0 {name=M13 L=0.5 W=4 nf=2 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 420 720 0 1 {name=p61 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 380 750 0 0 {name=p62 sig_type=std_logic lab=gate}
C {devices/lab_pin.sym} 420 780 0 1 {name=p63 sig_type=std_logic lab=out}
C {devices/lab_pin.sym} 420 750 0 1 {name=p64 sig_type=std_logic lab=vdd}
T {charging device, 50 uA peak, L 0.5 for ff_hot leakage} 340 810 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 800 750 0 0 {name=M14 L=0.15 W=2 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 820 720 0 1 {name=p65 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 780 750 0 0 {name=p66 sig_type=std_logic lab=track}
C {devices/lab_pin.sym} 820 780 0 1 {name=p67 sig_type=std_logic lab=gate}
C {devices/lab_pin.sym} 820 750 0 1 {name=p68 sig_type=std_logic lab=vdd}
T {forces M13 off in hold and reset} 740 810 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1200 750 0 0 {name=M19 L=0.5 W=2 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1220 720 0 1 {name=p69 sig_type=std_logic lab=out}
C {devices/lab_pin.sym} 1180 750 0 0 {name=p70 sig_type=std_logic lab=reset}
C {devices/lab_pin.sym} 1220 780 0 1 {name=p71 sig_type=std_logic lab=in}
C {devices/lab_pin.sym} 1220 750 0 1 {name=p72 sig_type=std_logic lab=vss}
T {clears out to the baseline at in} 1140 810 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 1000 0 0 {name=M15 L=0.15 W=2 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 970 0 1 {name=p73 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} -20 1000 0 0 {name=p74 sig_type=std_logic lab=hold}
C {devices/lab_pin.sym} 20 1030 0 1 {name=p75 sig_type=std_logic lab=nor_mid}
C {devices/lab_pin.sym} 20 1000 0 1 {name=p76 sig_type=std_logic lab=vdd}
T {NOR of hold and reset gives track} -60 1060 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 400 1000 0 0 {name=M16 L=0.15 W=2 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 420 970 0 1 {name=p77 sig_type=std_logic lab=nor_mid}
C {devices/lab_pin.sym} 380 1000 0 0 {name=p78 sig_type=std_logic lab=reset}
C {devices/lab_pin.sym} 420 1030 0 1 {name=p79 sig_type=std_logic lab=track}
C {devices/lab_pin.sym} 420 1000 0 1 {name=p80 sig_type=std_logic lab=vdd}
T {NOR} 340 1060 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 800 1000 0 0 {name=M17 L=0.15 W=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 820 970 0 1 {name=p81 sig_type=std_logic lab=track}
C {devices/lab_pin.sym} 780 1000 0 0 {name=p82 sig_type=std_logic lab=hold}
C {devices/lab_pin.sym} 820 1030 0 1 {name=p83 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 820 1000 0 1 {name=p84 sig_type=std_logic lab=vss}
T {NOR} 740 1060 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1200 1000 0 0 {name=M18 L=0.15 W=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1220 970 0 1 {name=p85 sig_type=std_logic lab=track}
C {devices/lab_pin.sym} 1180 1000 0 0 {name=p86 sig_type=std_logic lab=reset}
C {devices/lab_pin.sym} 1220 1030 0 1 {name=p87 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1220 1000 0 1 {name=p88 sig_type=std_logic lab=vss}
T {NOR} 1140 1060 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 1250 0 0 {name=M20 L=8 W=0.42 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 1220 0 1 {name=p89 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} -20 1250 0 0 {name=p90 sig_type=std_logic lab=bias_p}
C {devices/lab_pin.sym} 20 1280 0 1 {name=p91 sig_type=std_logic lab=sink_bias}
C {devices/lab_pin.sym} 20 1250 0 1 {name=p92 sig_type=std_logic lab=vdd}
T {sink reference, about 60 nA} -60 1310 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 400 1250 0 0 {name=M21 L=1 W=4 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 420 1220 0 1 {name=p93 sig_type=std_logic lab=sink_bias}
C {devices/lab_pin.sym} 380 1250 0 0 {name=p94 sig_type=std_logic lab=sink_bias}
C {devices/lab_pin.sym} 420 1280 0 1 {name=p95 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 420 1250 0 1 {name=p96 sig_type=std_logic lab=vss}
T {sink mirror diode} 340 1310 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 800 1250 0 0 {name=M22 L=8 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 820 1220 0 1 {name=p97 sig_type=std_logic lab=out}
C {devices/lab_pin.sym} 780 1250 0 0 {name=p98 sig_type=std_logic lab=sink_bias}
C {devices/lab_pin.sym} 820 1280 0 1 {name=p99 sig_type=std_logic lab=sink_source}
C {devices/lab_pin.sym} 820 1250 0 1 {name=p100 sig_type=std_logic lab=vss}
T {sink about 2 nA, above the ff_hot upward leakage} 740 1310 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1200 1250 0 0 {name=M23 L=0.5 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1220 1220 0 1 {name=p101 sig_type=std_logic lab=sink_source}
C {devices/lab_pin.sym} 1180 1250 0 0 {name=p102 sig_type=std_logic lab=track}
C {devices/lab_pin.sym} 1220 1280 0 1 {name=p103 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1220 1250 0 1 {name=p104 sig_type=std_logic lab=vss}
T {sink off in hold} 1140 1310 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 0 1500 0 0 {name=C1 W=7.55 L=7.55 MF=17 model=cap_mim_m3_1 spiceprefix=X}
C {devices/lab_pin.sym} 0 1470 0 1 {name=p105 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 0 1530 0 1 {name=p106 sig_type=std_logic lab=out}
T {hold capacitor, 17 Cu, 2.0 pF} -60 1560 0 0 0.2 0.2 {}
C {devices/capa.sym} 400 1500 0 0 {name=Cw1 m=1 value=0.1p}
C {devices/lab_pin.sym} 400 1470 0 1 {name=p107 sig_type=std_logic lab=out}
C {devices/lab_pin.sym} 400 1530 0 1 {name=p108 sig_type=std_logic lab=vss}
T {estimated wire load} 340 1560 0 0 0.2 0.2 {}
