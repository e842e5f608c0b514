v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Charge preamplifier, folded-cascode OTA} 0 -520 0 0 0.5 0.5 {}
C {devices/iopin.sym} 0 -400 0 0 {name=p1 lab=fb}
C {devices/ipin.sym} 150 -400 0 0 {name=p2 lab=inm}
C {devices/opin.sym} 300 -400 0 0 {name=p3 lab=out}
C {devices/ipin.sym} 450 -400 0 0 {name=p4 lab=vref}
C {devices/ipin.sym} 600 -400 0 0 {name=p5 lab=gain}
C {devices/ipin.sym} 750 -400 0 0 {name=p6 lab=ib}
C {devices/iopin.sym} 900 -400 0 0 {name=p7 lab=vdd}
C {devices/iopin.sym} 1050 -400 0 0 {name=p8 lab=vss}
T {input pair and tail} -100 -200 0 0 0.35 0.35 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 -50 0 0 {name=M1 L=0.35 W=100 nf=20 mult=30 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 -80 0 1 {name=p9 sig_type=std_logic lab=f1}
C {devices/lab_pin.sym} -20 -50 0 0 {name=p10 sig_type=std_logic lab=inm}
C {devices/lab_pin.sym} 20 -20 0 1 {name=p11 sig_type=std_logic lab=tail}
C {devices/lab_pin.sym} 20 -50 0 1 {name=p12 sig_type=std_logic lab=vss}
T {gm 18.7 mS at 0.81 mA (tt), W 3000 L 0.35 near weak inversion} -60 30 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 500 -50 0 0 {name=M2 L=0.35 W=100 nf=20 mult=30 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 520 -80 0 1 {name=p13 sig_type=std_logic lab=f2}
C {devices/lab_pin.sym} 480 -50 0 0 {name=p14 sig_type=std_logic lab=vrf}
C {devices/lab_pin.sym} 520 -20 0 1 {name=p15 sig_type=std_logic lab=tail}
C {devices/lab_pin.sym} 520 -50 0 1 {name=p16 sig_type=std_logic lab=vss}
T {matched to M1, separate instance} 440 30 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1000 -50 0 0 {name=M11 L=1 W=104 nf=16 mult=8 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1020 -80 0 1 {name=p17 sig_type=std_logic lab=tail}
C {devices/lab_pin.sym} 980 -50 0 0 {name=p18 sig_type=std_logic lab=vbn}
C {devices/lab_pin.sym} 1020 -20 0 1 {name=p19 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1020 -50 0 1 {name=p20 sig_type=std_logic lab=vss}
T {tail 1.62 mA, 160 x the ib diode} 940 30 0 0 0.2 0.2 {}
C {devices/capa.sym} 1500 -50 0 0 {name=Cw1 value=0.3p}
C {devices/lab_pin.sym} 1500 -80 0 1 {name=p21 sig_type=std_logic lab=inm}
C {devices/lab_pin.sym} 1500 -20 0 1 {name=p22 sig_type=std_logic lab=vss}
T {estimated wire load} 1440 30 0 0 0.2 0.2 {}
C {devices/capa.sym} 2000 -50 0 0 {name=Cw2 value=0.3p}
C {devices/lab_pin.sym} 2000 -80 0 1 {name=p23 sig_type=std_logic lab=tail}
C {devices/lab_pin.sym} 2000 -20 0 1 {name=p24 sig_type=std_logic lab=vss}
T {estimated wire load} 1940 30 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 2500 -50 0 0 {name=R30 W=0.69 L=44.3 mult=1 model=res_high_po spiceprefix=X}
C {devices/lab_pin.sym} 2500 -80 0 1 {name=p222 sig_type=std_logic lab=ib}
C {devices/lab_pin.sym} 2500 -20 0 1 {name=p223 sig_type=std_logic lab=vbn}
C {devices/lab_pin.sym} 2480 -50 0 0 {name=p224 sig_type=std_logic lab=vss}
T {tail gate filter, one Ru} 2440 30 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 3000 -50 0 0 {name=C4 W=24.85 L=24.85 MF=16 model=cap_mim_m3_1 spiceprefix=X}
C {devices/lab_pin.sym} 3000 -80 0 1 {name=p225 sig_type=std_logic lab=vbn}
C {devices/lab_pin.sym} 3000 -20 0 1 {name=p226 sig_type=std_logic lab=vss}
T {20 pF, 0.4 us with R30, ib noise kept out of the tail} 2940 30 0 0 0.2 0.2 {}
T {folded cascode} -100 300 0 0 0.35 0.35 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 450 0 0 {name=M3 L=0.5 W=105 nf=21 mult=15 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 420 0 1 {name=p25 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} -20 450 0 0 {name=p26 sig_type=std_logic lab=vbp}
C {devices/lab_pin.sym} 20 480 0 1 {name=p27 sig_type=std_logic lab=f1}
C {devices/lab_pin.sym} 20 450 0 1 {name=p28 sig_type=std_logic lab=vdd}
T {1.02 mA, VDSAT under 0.15 V at ss_cold} -60 530 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 500 450 0 0 {name=M4 L=0.5 W=105 nf=21 mult=15 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 520 420 0 1 {name=p29 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 480 450 0 0 {name=p30 sig_type=std_logic lab=vbp}
C {devices/lab_pin.sym} 520 480 0 1 {name=p31 sig_type=std_logic lab=f2}
C {devices/lab_pin.sym} 520 450 0 1 {name=p32 sig_type=std_logic lab=vdd}
T {matched to M3} 440 530 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1000 450 0 0 {name=M5 L=0.5 W=100 nf=20 mult=3 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1020 420 0 1 {name=p33 sig_type=std_logic lab=f2}
C {devices/lab_pin.sym} 980 450 0 0 {name=p34 sig_type=std_logic lab=vcp}
C {devices/lab_pin.sym} 1020 480 0 1 {name=p35 sig_type=std_logic lab=mir}
C {devices/lab_pin.sym} 1020 450 0 1 {name=p36 sig_type=std_logic lab=vdd}
T {cascode, low VDSAT keeps out up to vref + 50 mV} 940 530 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1500 450 0 0 {name=M6 L=0.5 W=100 nf=20 mult=3 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1520 420 0 1 {name=p37 sig_type=std_logic lab=f1}
C {devices/lab_pin.sym} 1480 450 0 0 {name=p38 sig_type=std_logic lab=vcp}
C {devices/lab_pin.sym} 1520 480 0 1 {name=p39 sig_type=std_logic lab=out}
C {devices/lab_pin.sym} 1520 450 0 1 {name=p40 sig_type=std_logic lab=vdd}
T {matched to M5} 1440 530 0 0 0.2 0.2 {}
C {devices/capa.sym} 2000 450 0 0 {name=Cw3 value=0.3p}
C {devices/lab_pin.sym} 2000 420 0 1 {name=p41 sig_type=std_logic lab=f1}
C {devices/lab_pin.sym} 2000 480 0 1 {name=p42 sig_type=std_logic lab=vss}
T {estimated wire load} 1940 530 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 750 0 0 {name=M7 L=0.5 W=100 nf=20 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 720 0 1 {name=p43 sig_type=std_logic lab=mir}
C {devices/lab_pin.sym} -20 750 0 0 {name=p44 sig_type=std_logic lab=vcn}
C {devices/lab_pin.sym} 20 780 0 1 {name=p45 sig_type=std_logic lab=n2}
C {devices/lab_pin.sym} 20 750 0 1 {name=p46 sig_type=std_logic lab=vss}
T {cascode of the mirror} -60 830 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 500 750 0 0 {name=M8 L=0.5 W=100 nf=20 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 520 720 0 1 {name=p47 sig_type=std_logic lab=out}
C {devices/lab_pin.sym} 480 750 0 0 {name=p48 sig_type=std_logic lab=vcn}
C {devices/lab_pin.sym} 520 780 0 1 {name=p49 sig_type=std_logic lab=n1}
C {devices/lab_pin.sym} 520 750 0 1 {name=p50 sig_type=std_logic lab=vss}
T {matched to M7} 440 830 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1000 750 0 0 {name=M9 L=1 W=100 nf=20 mult=2 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1020 720 0 1 {name=p51 sig_type=std_logic lab=n2}
C {devices/lab_pin.sym} 980 750 0 0 {name=p52 sig_type=std_logic lab=mir}
C {devices/lab_pin.sym} 1020 780 0 1 {name=p53 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1020 750 0 1 {name=p54 sig_type=std_logic lab=vss}
T {wide-swing mirror, L 1, W 200 for ff_hot margin} 940 830 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1500 750 0 0 {name=M10 L=1 W=100 nf=20 mult=2 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1520 720 0 1 {name=p55 sig_type=std_logic lab=n1}
C {devices/lab_pin.sym} 1480 750 0 0 {name=p56 sig_type=std_logic lab=mir}
C {devices/lab_pin.sym} 1520 780 0 1 {name=p57 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1520 750 0 1 {name=p58 sig_type=std_logic lab=vss}
T {matched to M9} 1440 830 0 0 0.2 0.2 {}
C {devices/capa.sym} 2000 750 0 0 {name=Cw4 value=0.3p}
C {devices/lab_pin.sym} 2000 720 0 1 {name=p59 sig_type=std_logic lab=f2}
C {devices/lab_pin.sym} 2000 780 0 1 {name=p60 sig_type=std_logic lab=vss}
T {estimated wire load} 1940 830 0 0 0.2 0.2 {}
T {local bias from ib} -100 1100 0 0 0.35 0.35 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 1250 0 0 {name=M12 L=1 W=5.2 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 1220 0 1 {name=p61 sig_type=std_logic lab=ib}
C {devices/lab_pin.sym} -20 1250 0 0 {name=p62 sig_type=std_logic lab=ib}
C {devices/lab_pin.sym} 20 1280 0 1 {name=p63 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 20 1250 0 1 {name=p64 sig_type=std_logic lab=vss}
T {ib diode, 10 uA, tail at 160 x} -60 1330 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 500 1250 0 0 {name=M13 L=1 W=5.2 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 520 1220 0 1 {name=p65 sig_type=std_logic lab=vbp}
C {devices/lab_pin.sym} 480 1250 0 0 {name=p66 sig_type=std_logic lab=ib}
C {devices/lab_pin.sym} 520 1280 0 1 {name=p67 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 520 1250 0 1 {name=p68 sig_type=std_logic lab=vss}
T {10 uA sink} 440 1330 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1000 1250 0 0 {name=M14 L=0.5 W=15.6 nf=3 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1020 1220 0 1 {name=p69 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 980 1250 0 0 {name=p70 sig_type=std_logic lab=vbp}
C {devices/lab_pin.sym} 1020 1280 0 1 {name=p71 sig_type=std_logic lab=p1}
C {devices/lab_pin.sym} 1020 1250 0 1 {name=p72 sig_type=std_logic lab=vdd}
T {replica of M3 at 1/101} 940 1330 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1500 1250 0 0 {name=M24 L=0.5 W=15 nf=3 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1520 1220 0 1 {name=p73 sig_type=std_logic lab=p1}
C {devices/lab_pin.sym} 1480 1250 0 0 {name=p74 sig_type=std_logic lab=vcp}
C {devices/lab_pin.sym} 1520 1280 0 1 {name=p75 sig_type=std_logic lab=vbp}
C {devices/lab_pin.sym} 1520 1250 0 1 {name=p76 sig_type=std_logic lab=vdd}
T {cascode so that M14 sees the VDS of M3} 1440 1330 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2000 1250 0 0 {name=M25 L=1 W=5.2 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2020 1220 0 1 {name=p77 sig_type=std_logic lab=vcp}
C {devices/lab_pin.sym} 1980 1250 0 0 {name=p78 sig_type=std_logic lab=ib}
C {devices/lab_pin.sym} 2020 1280 0 1 {name=p79 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 2020 1250 0 1 {name=p80 sig_type=std_logic lab=vss}
T {10 uA sink} 1940 1330 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 1550 0 0 {name=M26 L=0.5 W=6 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 1520 0 1 {name=p81 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} -20 1550 0 0 {name=p82 sig_type=std_logic lab=pd}
C {devices/lab_pin.sym} 20 1580 0 1 {name=p83 sig_type=std_logic lab=pd}
C {devices/lab_pin.sym} 20 1550 0 1 {name=p84 sig_type=std_logic lab=vdd}
T {denser than M3, sets VDS of M3 with R1} -60 1630 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 500 1550 0 0 {name=R1 W=0.69 L=44.3 mult=1 model=res_high_po spiceprefix=X}
C {devices/lab_pin.sym} 500 1520 0 1 {name=p85 sig_type=std_logic lab=pd}
C {devices/lab_pin.sym} 500 1580 0 1 {name=p86 sig_type=std_logic lab=vcp}
C {devices/lab_pin.sym} 480 1550 0 0 {name=p87 sig_type=std_logic lab=vss}
T {one Ru, VDS of M3 about 0.22 V} 440 1630 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1000 1550 0 0 {name=M15 L=0.5 W=15.6 nf=3 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1020 1520 0 1 {name=p88 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 980 1550 0 0 {name=p89 sig_type=std_logic lab=vbp}
C {devices/lab_pin.sym} 1020 1580 0 1 {name=p90 sig_type=std_logic lab=vcn}
C {devices/lab_pin.sym} 1020 1550 0 1 {name=p91 sig_type=std_logic lab=vdd}
T {10 uA source for vcn} 940 1630 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 1500 1550 0 0 {name=R2 W=0.69 L=44.3 mult=1 model=res_high_po spiceprefix=X}
C {devices/lab_pin.sym} 1500 1520 0 1 {name=p92 sig_type=std_logic lab=vcn}
C {devices/lab_pin.sym} 1500 1580 0 1 {name=p93 sig_type=std_logic lab=nd}
C {devices/lab_pin.sym} 1480 1550 0 0 {name=p94 sig_type=std_logic lab=vss}
T {one Ru sets VDS of M9, M10} 1440 1630 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2000 1550 0 0 {name=M16 L=1 W=2 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2020 1520 0 1 {name=p95 sig_type=std_logic lab=nd}
C {devices/lab_pin.sym} 1980 1550 0 0 {name=p96 sig_type=std_logic lab=nd}
C {devices/lab_pin.sym} 2020 1580 0 1 {name=p97 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 2020 1550 0 1 {name=p98 sig_type=std_logic lab=vss}
T {denser than M9, M10} 1940 1630 0 0 0.2 0.2 {}
T {feedback network} -100 1900 0 0 0.35 0.35 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 0 2050 0 0 {name=C1 W=24.85 L=24.85 MF=24 model=cap_mim_m3_1 spiceprefix=X}
C {devices/lab_pin.sym} 0 2020 0 1 {name=p99 sig_type=std_logic lab=cfz}
C {devices/lab_pin.sym} 0 2080 0 1 {name=p100 sig_type=std_logic lab=out}
T {Cf 30 pF, bottom plate on out} -60 2130 0 0 0.2 0.2 {}
C {devices/capa.sym} 500 2050 0 0 {name=Cw5 value=1.5p}
C {devices/lab_pin.sym} 500 2020 0 1 {name=p101 sig_type=std_logic lab=out}
C {devices/lab_pin.sym} 500 2080 0 1 {name=p102 sig_type=std_logic lab=vss}
T {estimated wire load} 440 2130 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 1000 2050 0 0 {name=R3 W=0.69 L=44.3 mult=1 model=res_high_po spiceprefix=X}
C {devices/lab_pin.sym} 1000 2020 0 1 {name=p103 sig_type=std_logic lab=out}
C {devices/lab_pin.sym} 1000 2080 0 1 {name=p104 sig_type=std_logic lab=rf1}
C {devices/lab_pin.sym} 980 2050 0 0 {name=p105 sig_type=std_logic lab=vss}
T {Rf 150 kOhm, 7 Ru, Rf Cf 4.5 us} 940 2130 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 1500 2050 0 0 {name=R4 W=0.69 L=44.3 mult=1 model=res_high_po spiceprefix=X}
C {devices/lab_pin.sym} 1500 2020 0 1 {name=p106 sig_type=std_logic lab=rf1}
C {devices/lab_pin.sym} 1500 2080 0 1 {name=p107 sig_type=std_logic lab=rf2}
C {devices/lab_pin.sym} 1480 2050 0 0 {name=p108 sig_type=std_logic lab=vss}
T {Rf unit 2 of 7} 1440 2130 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 2000 2050 0 0 {name=R5 W=0.69 L=44.3 mult=1 model=res_high_po spiceprefix=X}
C {devices/lab_pin.sym} 2000 2020 0 1 {name=p109 sig_type=std_logic lab=rf2}
C {devices/lab_pin.sym} 2000 2080 0 1 {name=p110 sig_type=std_logic lab=rf3}
C {devices/lab_pin.sym} 1980 2050 0 0 {name=p111 sig_type=std_logic lab=vss}
T {Rf unit 3 of 7} 1940 2130 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 0 2350 0 0 {name=R6 W=0.69 L=44.3 mult=1 model=res_high_po spiceprefix=X}
C {devices/lab_pin.sym} 0 2320 0 1 {name=p112 sig_type=std_logic lab=rf3}
C {devices/lab_pin.sym} 0 2380 0 1 {name=p113 sig_type=std_logic lab=rf4}
C {devices/lab_pin.sym} -20 2350 0 0 {name=p114 sig_type=std_logic lab=vss}
T {Rf unit 4 of 7} -60 2430 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 500 2350 0 0 {name=R7 W=0.69 L=44.3 mult=1 model=res_high_po spiceprefix=X}
C {devices/lab_pin.sym} 500 2320 0 1 {name=p115 sig_type=std_logic lab=rf4}
C {devices/lab_pin.sym} 500 2380 0 1 {name=p116 sig_type=std_logic lab=rf5}
C {devices/lab_pin.sym} 480 2350 0 0 {name=p117 sig_type=std_logic lab=vss}
T {Rf unit 5 of 7} 440 2430 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 1000 2350 0 0 {name=R8 W=0.69 L=44.3 mult=1 model=res_high_po spiceprefix=X}
C {devices/lab_pin.sym} 1000 2320 0 1 {name=p118 sig_type=std_logic lab=rf5}
C {devices/lab_pin.sym} 1000 2380 0 1 {name=p119 sig_type=std_logic lab=rf6}
C {devices/lab_pin.sym} 980 2350 0 0 {name=p120 sig_type=std_logic lab=vss}
T {Rf unit 6 of 7} 940 2430 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 1500 2350 0 0 {name=R9 W=0.69 L=44.3 mult=1 model=res_high_po spiceprefix=X}
C {devices/lab_pin.sym} 1500 2320 0 1 {name=p121 sig_type=std_logic lab=rf6}
C {devices/lab_pin.sym} 1500 2380 0 1 {name=p122 sig_type=std_logic lab=fb}
C {devices/lab_pin.sym} 1480 2350 0 0 {name=p123 sig_type=std_logic lab=vss}
T {Rf unit 7 of 7} 1440 2430 0 0 0.2 0.2 {}
C {devices/capa.sym} 2000 2350 0 0 {name=Cw6 value=0.5p}
C {devices/lab_pin.sym} 2000 2320 0 1 {name=p124 sig_type=std_logic lab=fb}
C {devices/lab_pin.sym} 2000 2380 0 1 {name=p125 sig_type=std_logic lab=vss}
T {estimated wire load} 1940 2430 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 2500 2050 0 0 {name=Rz1 W=5.73 L=12.5 mult=1 model=res_high_po spiceprefix=X}
C {devices/lab_pin.sym} 2500 2020 0 1 {name=p233 sig_type=std_logic lab=fb}
C {devices/lab_pin.sym} 2500 2080 0 1 {name=p234 sig_type=std_logic lab=cfz}
C {devices/lab_pin.sym} 2480 2050 0 0 {name=p235 sig_type=std_logic lab=vss}
T {Rz 0.78 kOhm, zero Cf (Rz - 1/gm) near 22 ns at tt cancels most of the input pole and tracks the unit RC over corners} 2440 2130 0 0 0.2 0.2 {}
T {GAIN capacitor and switch} -100 2700 0 0 0.35 0.35 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 0 2850 0 0 {name=C2 W=24.85 L=24.85 MF=24 model=cap_mim_m3_1 spiceprefix=X}
C {devices/lab_pin.sym} 0 2820 0 1 {name=p126 sig_type=std_logic lab=cg}
C {devices/lab_pin.sym} 0 2880 0 1 {name=p127 sig_type=std_logic lab=out}
T {second 30 pF, bottom plate on out} -60 2930 0 0 0.2 0.2 {}
C {devices/capa.sym} 500 2850 0 0 {name=Cw7 value=1.5p}
C {devices/lab_pin.sym} 500 2820 0 1 {name=p128 sig_type=std_logic lab=out}
C {devices/lab_pin.sym} 500 2880 0 1 {name=p129 sig_type=std_logic lab=vss}
T {estimated wire load} 440 2930 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1000 2850 0 0 {name=M17 L=0.35 W=100 nf=20 mult=2 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 1020 2820 0 1 {name=p130 sig_type=std_logic lab=fb}
C {devices/lab_pin.sym} 980 2850 0 0 {name=p131 sig_type=std_logic lab=gainn}
C {devices/lab_pin.sym} 1020 2880 0 1 {name=p132 sig_type=std_logic lab=cgs}
C {devices/lab_pin.sym} 1020 2850 0 1 {name=p133 sig_type=std_logic lab=vdd}
T {lvt, wide so that Ron is 41 Ohm at ss_cold} 940 2930 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1500 2850 0 0 {name=M18 L=0.35 W=50 nf=10 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 1520 2820 0 1 {name=p134 sig_type=std_logic lab=cgs}
C {devices/lab_pin.sym} 1480 2850 0 0 {name=p135 sig_type=std_logic lab=gainp}
C {devices/lab_pin.sym} 1520 2880 0 1 {name=p136 sig_type=std_logic lab=fb}
C {devices/lab_pin.sym} 1520 2850 0 1 {name=p137 sig_type=std_logic lab=vss}
T {helps at ff_hot where fb is low} 1440 2930 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 2000 2850 0 0 {name=M19 L=4 W=1 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 2020 2820 0 1 {name=p138 sig_type=std_logic lab=out}
C {devices/lab_pin.sym} 1980 2850 0 0 {name=p139 sig_type=std_logic lab=gainp}
C {devices/lab_pin.sym} 2020 2880 0 1 {name=p140 sig_type=std_logic lab=cg}
C {devices/lab_pin.sym} 2020 2850 0 1 {name=p141 sig_type=std_logic lab=vdd}
T {weak keeper, holds cg at out while GAIN = 0} 1940 2930 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 2500 2850 0 0 {name=Rz2 W=5.73 L=12.5 mult=1 model=res_high_po spiceprefix=X}
C {devices/lab_pin.sym} 2500 2820 0 1 {name=p236 sig_type=std_logic lab=cgs}
C {devices/lab_pin.sym} 2500 2880 0 1 {name=p237 sig_type=std_logic lab=cg}
C {devices/lab_pin.sym} 2480 2850 0 0 {name=p238 sig_type=std_logic lab=vss}
T {matched to Rz1, same zero with GAIN = 1} 2440 2930 0 0 0.2 0.2 {}
C {devices/capa.sym} 0 3150 0 0 {name=Cw8 value=0.2p}
C {devices/lab_pin.sym} 0 3120 0 1 {name=p142 sig_type=std_logic lab=cg}
C {devices/lab_pin.sym} 0 3180 0 1 {name=p143 sig_type=std_logic lab=vss}
T {estimated wire load} -60 3230 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 500 3150 0 0 {name=M20 L=0.15 W=2 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 520 3120 0 1 {name=p144 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 480 3150 0 0 {name=p145 sig_type=std_logic lab=gain}
C {devices/lab_pin.sym} 520 3180 0 1 {name=p146 sig_type=std_logic lab=gainn}
C {devices/lab_pin.sym} 520 3150 0 1 {name=p147 sig_type=std_logic lab=vdd}
T {minimum size, gain is static} 440 3230 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1000 3150 0 0 {name=M21 L=0.15 W=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1020 3120 0 1 {name=p148 sig_type=std_logic lab=gainn}
C {devices/lab_pin.sym} 980 3150 0 0 {name=p149 sig_type=std_logic lab=gain}
C {devices/lab_pin.sym} 1020 3180 0 1 {name=p150 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1020 3150 0 1 {name=p151 sig_type=std_logic lab=vss}
T {minimum size, gain is static} 940 3230 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1500 3150 0 0 {name=M22 L=0.15 W=4 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1520 3120 0 1 {name=p152 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 1480 3150 0 0 {name=p153 sig_type=std_logic lab=gainn}
C {devices/lab_pin.sym} 1520 3180 0 1 {name=p154 sig_type=std_logic lab=gainp}
C {devices/lab_pin.sym} 1520 3150 0 1 {name=p155 sig_type=std_logic lab=vdd}
T {drives M18 and M19} 1440 3230 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2000 3150 0 0 {name=M23 L=0.15 W=2 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2020 3120 0 1 {name=p156 sig_type=std_logic lab=gainp}
C {devices/lab_pin.sym} 1980 3150 0 0 {name=p157 sig_type=std_logic lab=gainn}
C {devices/lab_pin.sym} 2020 3180 0 1 {name=p158 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 2020 3150 0 1 {name=p159 sig_type=std_logic lab=vss}
T {drives M18 and M19} 1940 3230 0 0 0.2 0.2 {}
T {vref filter} -100 3500 0 0 0.35 0.35 {}
C {sky130_fd_pr/res_high_po.sym} 0 3650 0 0 {name=R10 W=0.69 L=44.3 mult=1 model=res_high_po spiceprefix=X}
C {devices/lab_pin.sym} 0 3620 0 1 {name=p227 sig_type=std_logic lab=vref}
C {devices/lab_pin.sym} 0 3680 0 1 {name=p228 sig_type=std_logic lab=vf1}
C {devices/lab_pin.sym} -20 3650 0 0 {name=p229 sig_type=std_logic lab=vss}
T {vref filter, 20 Ru} -60 3730 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 500 3650 0 0 {name=R11 W=0.69 L=44.3 mult=1 model=res_high_po spiceprefix=X}
C {devices/lab_pin.sym} 500 3620 0 1 {name=p230 sig_type=std_logic lab=vf1}
C {devices/lab_pin.sym} 500 3680 0 1 {name=p231 sig_type=std_logic lab=vf2}
C {devices/lab_pin.sym} 480 3650 0 0 {name=p232 sig_type=std_logic lab=vss}
T {filter unit 2} 440 3730 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 1000 3650 0 0 {name=R12 W=0.69 L=44.3 mult=1 model=res_high_po spiceprefix=X}
C {devices/lab_pin.sym} 1000 3620 0 1 {name=p166 sig_type=std_logic lab=vf2}
C {devices/lab_pin.sym} 1000 3680 0 1 {name=p167 sig_type=std_logic lab=vf3}
C {devices/lab_pin.sym} 980 3650 0 0 {name=p168 sig_type=std_logic lab=vss}
T {filter unit 3} 940 3730 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 1500 3650 0 0 {name=R13 W=0.69 L=44.3 mult=1 model=res_high_po spiceprefix=X}
C {devices/lab_pin.sym} 1500 3620 0 1 {name=p169 sig_type=std_logic lab=vf3}
C {devices/lab_pin.sym} 1500 3680 0 1 {name=p170 sig_type=std_logic lab=vf4}
C {devices/lab_pin.sym} 1480 3650 0 0 {name=p171 sig_type=std_logic lab=vss}
T {filter unit 4} 1440 3730 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 2000 3650 0 0 {name=R14 W=0.69 L=44.3 mult=1 model=res_high_po spiceprefix=X}
C {devices/lab_pin.sym} 2000 3620 0 1 {name=p172 sig_type=std_logic lab=vf4}
C {devices/lab_pin.sym} 2000 3680 0 1 {name=p173 sig_type=std_logic lab=vf5}
C {devices/lab_pin.sym} 1980 3650 0 0 {name=p174 sig_type=std_logic lab=vss}
T {filter unit 5} 1940 3730 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 0 3950 0 0 {name=R15 W=0.69 L=44.3 mult=1 model=res_high_po spiceprefix=X}
C {devices/lab_pin.sym} 0 3920 0 1 {name=p175 sig_type=std_logic lab=vf5}
C {devices/lab_pin.sym} 0 3980 0 1 {name=p176 sig_type=std_logic lab=vf6}
C {devices/lab_pin.sym} -20 3950 0 0 {name=p177 sig_type=std_logic lab=vss}
T {filter unit 6} -60 4030 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 500 3950 0 0 {name=R16 W=0.69 L=44.3 mult=1 model=res_high_po spiceprefix=X}
C {devices/lab_pin.sym} 500 3920 0 1 {name=p178 sig_type=std_logic lab=vf6}
C {devices/lab_pin.sym} 500 3980 0 1 {name=p179 sig_type=std_logic lab=vf7}
C {devices/lab_pin.sym} 480 3950 0 0 {name=p180 sig_type=std_logic lab=vss}
T {filter unit 7} 440 4030 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 1000 3950 0 0 {name=R17 W=0.69 L=44.3 mult=1 model=res_high_po spiceprefix=X}
C {devices/lab_pin.sym} 1000 3920 0 1 {name=p181 sig_type=std_logic lab=vf7}
C {devices/lab_pin.sym} 1000 3980 0 1 {name=p182 sig_type=std_logic lab=vf8}
C {devices/lab_pin.sym} 980 3950 0 0 {name=p183 sig_type=std_logic lab=vss}
T {filter unit 8} 940 4030 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 1500 3950 0 0 {name=R18 W=0.69 L=44.3 mult=1 model=res_high_po spiceprefix=X}
C {devices/lab_pin.sym} 1500 3920 0 1 {name=p184 sig_type=std_logic lab=vf8}
C {devices/lab_pin.sym} 1500 3980 0 1 {name=p185 sig_type=std_logic lab=vf9}
C {devices/lab_pin.sym} 1480 3950 0 0 {name=p186 sig_type=std_logic lab=vss}
T {filter unit 9} 1440 4030 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 2000 3950 0 0 {name=R19 W=0.69 L=44.3 mult=1 model=res_high_po spiceprefix=X}
C {devices/lab_pin.sym} 2000 3920 0 1 {name=p187 sig_type=std_logic lab=vf9}
C {devices/lab_pin.sym} 2000 3980 0 1 {name=p188 sig_type=std_logic lab=vf10}
C {devices/lab_pin.sym} 1980 3950 0 0 {name=p189 sig_type=std_logic lab=vss}
T {filter unit 10} 1940 4030 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 0 4250 0 0 {name=R20 W=0.69 L=44.3 mult=1 model=res_high_po spiceprefix=X}
C {devices/lab_pin.sym} 0 4220 0 1 {name=p190 sig_type=std_logic lab=vf10}
C {devices/lab_pin.sym} 0 4280 0 1 {name=p191 sig_type=std_logic lab=vf11}
C {devices/lab_pin.sym} -20 4250 0 0 {name=p192 sig_type=std_logic lab=vss}
T {filter unit 11} -60 4330 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 500 4250 0 0 {name=R21 W=0.69 L=44.3 mult=1 model=res_high_po spiceprefix=X}
C {devices/lab_pin.sym} 500 4220 0 1 {name=p193 sig_type=std_logic lab=vf11}
C {devices/lab_pin.sym} 500 4280 0 1 {name=p194 sig_type=std_logic lab=vf12}
C {devices/lab_pin.sym} 480 4250 0 0 {name=p195 sig_type=std_logic lab=vss}
T {filter unit 12} 440 4330 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 1000 4250 0 0 {name=R22 W=0.69 L=44.3 mult=1 model=res_high_po spiceprefix=X}
C {devices/lab_pin.sym} 1000 4220 0 1 {name=p196 sig_type=std_logic lab=vf12}
C {devices/lab_pin.sym} 1000 4280 0 1 {name=p197 sig_type=std_logic lab=vf13}
C {devices/lab_pin.sym} 980 4250 0 0 {name=p198 sig_type=std_logic lab=vss}
T {filter unit 13} 940 4330 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 1500 4250 0 0 {name=R23 W=0.69 L=44.3 mult=1 model=res_high_po spiceprefix=X}
C {devices/lab_pin.sym} 1500 4220 0 1 {name=p199 sig_type=std_logic lab=vf13}
C {devices/lab_pin.sym} 1500 4280 0 1 {name=p200 sig_type=std_logic lab=vf14}
C {devices/lab_pin.sym} 1480 4250 0 0 {name=p201 sig_type=std_logic lab=vss}
T {filter unit 14} 1440 4330 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 2000 4250 0 0 {name=R24 W=0.69 L=44.3 mult=1 model=res_high_po spiceprefix=X}
C {devices/lab_pin.sym} 2000 4220 0 1 {name=p202 sig_type=std_logic lab=vf14}
C {devices/lab_pin.sym} 2000 4280 0 1 {name=p203 sig_type=std_logic lab=vf15}
C {devices/lab_pin.sym} 1980 4250 0 0 {name=p204 sig_type=std_logic lab=vss}
T {filter unit 15} 1940 4330 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 0 4550 0 0 {name=R25 W=0.69 L=44.3 mult=1 model=res_high_po spiceprefix=X}
C {devices/lab_pin.sym} 0 4520 0 1 {name=p205 sig_type=std_logic lab=vf15}
C {devices/lab_pin.sym} 0 4580 0 1 {name=p206 sig_type=std_logic lab=vf16}
C {devices/lab_pin.sym} -20 4550 0 0 {name=p207 sig_type=std_logic lab=vss}
T {filter unit 16} -60 4630 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 500 4550 0 0 {name=R26 W=0.69 L=44.3 mult=1 model=res_high_po spiceprefix=X}
C {devices/lab_pin.sym} 500 4520 0 1 {name=p208 sig_type=std_logic lab=vf16}
C {devices/lab_pin.sym} 500 4580 0 1 {name=p209 sig_type=std_logic lab=vf17}
C {devices/lab_pin.sym} 480 4550 0 0 {name=p210 sig_type=std_logic lab=vss}
T {filter unit 17} 440 4630 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 1000 4550 0 0 {name=R27 W=0.69 L=44.3 mult=1 model=res_high_po spiceprefix=X}
C {devices/lab_pin.sym} 1000 4520 0 1 {name=p211 sig_type=std_logic lab=vf17}
C {devices/lab_pin.sym} 1000 4580 0 1 {name=p212 sig_type=std_logic lab=vf18}
C {devices/lab_pin.sym} 980 4550 0 0 {name=p213 sig_type=std_logic lab=vss}
T {filter unit 18} 940 4630 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 1500 4550 0 0 {name=R28 W=0.69 L=44.3 mult=1 model=res_high_po spiceprefix=X}
C {devices/lab_pin.sym} 1500 4520 0 1 {name=p214 sig_type=std_logic lab=vf18}
C {devices/lab_pin.sym} 1500 4580 0 1 {name=p215 sig_type=std_logic lab=vf19}
C {devices/lab_pin.sym} 1480 4550 0 0 {name=p216 sig_type=std_logic lab=vss}
T {filter unit 19} 1440 4630 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 2000 4550 0 0 {name=R29 W=0.69 L=44.3 mult=1 model=res_high_po spiceprefix=X}
C {devices/lab_pin.sym} 2000 4520 0 1 {name=p217 sig_type=std_logic lab=vf19}
C {devices/lab_pin.sym} 2000 4580 0 1 {name=p218 sig_type=std_logic lab=vrf}
C {devices/lab_pin.sym} 1980 4550 0 0 {name=p219 sig_type=std_logic lab=vss}
T {filter unit 20} 1940 4630 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 0 4850 0 0 {name=C3 W=24.85 L=24.85 MF=32 model=cap_mim_m3_1 spiceprefix=X}
C {devices/lab_pin.sym} 0 4820 0 1 {name=p220 sig_type=std_logic lab=vrf}
C {devices/lab_pin.sym} 0 4880 0 1 {name=p221 sig_type=std_logic lab=vss}
T {40 pF, 17 us with the 20 Ru, bottom plate on vss} -60 4930 0 0 0.2 0.2 {}
