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
C {devices/iopin.sym} 1200 -400 0 0 {name=p9 lab=vbp}
C {devices/iopin.sym} 1350 -400 0 0 {name=p10 lab=vbg}
T {input pair and folded cascode} -100 -350 0 0 0.35 0.35 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 -50 0 0 {name=M1 L=0.35 W=100 nf=20 mult=25 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 -80 0 1 {name=p11 sig_type=std_logic lab=f1}
C {devices/lab_pin.sym} -20 -50 0 0 {name=p12 sig_type=std_logic lab=inm}
C {devices/lab_pin.sym} 20 -20 0 1 {name=p13 sig_type=std_logic lab=tail}
C {devices/lab_pin.sym} 20 -50 0 1 {name=p14 sig_type=std_logic lab=vss}
T {input on IN, gm about 14 mS at 0.6 mA (tt); wider would load IN and f1 and slow the step} -60 30 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 500 -50 0 0 {name=M2 L=0.35 W=100 nf=20 mult=25 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 520 -80 0 1 {name=p15 sig_type=std_logic lab=f2}
C {devices/lab_pin.sym} 480 -50 0 0 {name=p16 sig_type=std_logic lab=vrf}
C {devices/lab_pin.sym} 520 -20 0 1 {name=p17 sig_type=std_logic lab=tail}
C {devices/lab_pin.sym} 520 -50 0 1 {name=p18 sig_type=std_logic lab=vss}
T {matched to M1, on the reference} 440 30 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1000 -50 0 0 {name=M11 L=1 W=104 nf=16 mult=6 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1020 -80 0 1 {name=p19 sig_type=std_logic lab=tail}
C {devices/lab_pin.sym} 980 -50 0 0 {name=p20 sig_type=std_logic lab=vbnf}
C {devices/lab_pin.sym} 1020 -20 0 1 {name=p21 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1020 -50 0 1 {name=p22 sig_type=std_logic lab=vss}
T {tail 1.2 mA, 120 units of the ib diode} 940 30 0 0 0.2 0.2 {}
C {devices/capa.sym} 1500 -50 0 0 {name=Cw1 value=0.3p}
C {devices/lab_pin.sym} 1500 -80 0 1 {name=p23 sig_type=std_logic lab=inm}
C {devices/lab_pin.sym} 1500 -20 0 1 {name=p24 sig_type=std_logic lab=vss}
T {estimated wire load} 1440 30 0 0 0.2 0.2 {}
C {devices/capa.sym} 2000 -50 0 0 {name=Cw2 value=0.3p}
C {devices/lab_pin.sym} 2000 -80 0 1 {name=p25 sig_type=std_logic lab=tail}
C {devices/lab_pin.sym} 2000 -20 0 1 {name=p26 sig_type=std_logic lab=vss}
T {estimated wire load} 1940 30 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 250 0 0 {name=M3 L=0.5 W=100 nf=20 mult=12 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 220 0 1 {name=p27 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} -20 250 0 0 {name=p28 sig_type=std_logic lab=vbpf}
C {devices/lab_pin.sym} 20 280 0 1 {name=p29 sig_type=std_logic lab=f1}
C {devices/lab_pin.sym} 20 250 0 1 {name=p30 sig_type=std_logic lab=vdd}
T {half the tail plus the branch, 30 x M14, VDSAT under 0.15 V at ss_cold} -60 330 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 500 250 0 0 {name=M4 L=0.5 W=100 nf=20 mult=12 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 520 220 0 1 {name=p31 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 480 250 0 0 {name=p32 sig_type=std_logic lab=vbpf}
C {devices/lab_pin.sym} 520 280 0 1 {name=p33 sig_type=std_logic lab=f2}
C {devices/lab_pin.sym} 520 250 0 1 {name=p34 sig_type=std_logic lab=vdd}
T {matched to M3} 440 330 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1000 250 0 0 {name=M6 L=0.35 W=100 nf=20 mult=3 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1020 220 0 1 {name=p35 sig_type=std_logic lab=f1}
C {devices/lab_pin.sym} 980 250 0 0 {name=p36 sig_type=std_logic lab=vcpf}
C {devices/lab_pin.sym} 1020 280 0 1 {name=p37 sig_type=std_logic lab=out}
C {devices/lab_pin.sym} 1020 250 0 1 {name=p38 sig_type=std_logic lab=vdd}
T {output cascode, 0.25 mA branch, L 0.35 for a fast fold} 940 330 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1500 250 0 0 {name=M5 L=0.35 W=100 nf=20 mult=3 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1520 220 0 1 {name=p39 sig_type=std_logic lab=f2}
C {devices/lab_pin.sym} 1480 250 0 0 {name=p40 sig_type=std_logic lab=vcpf}
C {devices/lab_pin.sym} 1520 280 0 1 {name=p41 sig_type=std_logic lab=mir}
C {devices/lab_pin.sym} 1520 250 0 1 {name=p42 sig_type=std_logic lab=vdd}
T {matched to M6} 1440 330 0 0 0.2 0.2 {}
C {devices/capa.sym} 2000 250 0 0 {name=Cw3 value=0.3p}
C {devices/lab_pin.sym} 2000 220 0 1 {name=p43 sig_type=std_logic lab=f1}
C {devices/lab_pin.sym} 2000 280 0 1 {name=p44 sig_type=std_logic lab=vss}
T {estimated wire load} 1940 330 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 550 0 0 {name=M8 L=0.35 W=100 nf=20 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 520 0 1 {name=p45 sig_type=std_logic lab=out}
C {devices/lab_pin.sym} -20 550 0 0 {name=p46 sig_type=std_logic lab=vcnf}
C {devices/lab_pin.sym} 20 580 0 1 {name=p47 sig_type=std_logic lab=n1}
C {devices/lab_pin.sym} 20 550 0 1 {name=p48 sig_type=std_logic lab=vss}
T {output cascode of the mirror, L 0.35} -60 630 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 500 550 0 0 {name=M7 L=0.35 W=100 nf=20 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 520 520 0 1 {name=p49 sig_type=std_logic lab=mir}
C {devices/lab_pin.sym} 480 550 0 0 {name=p50 sig_type=std_logic lab=vcnf}
C {devices/lab_pin.sym} 520 580 0 1 {name=p51 sig_type=std_logic lab=n2}
C {devices/lab_pin.sym} 520 550 0 1 {name=p52 sig_type=std_logic lab=vss}
T {matched to M8} 440 630 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1000 550 0 0 {name=M10 L=0.5 W=50 nf=10 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1020 520 0 1 {name=p53 sig_type=std_logic lab=n1}
C {devices/lab_pin.sym} 980 550 0 0 {name=p54 sig_type=std_logic lab=mir}
C {devices/lab_pin.sym} 1020 580 0 1 {name=p55 sig_type=std_logic lab=s10}
C {devices/lab_pin.sym} 1020 550 0 1 {name=p56 sig_type=std_logic lab=vss}
T {wide-swing mirror, short for a fast mirror pole} 940 630 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1500 550 0 0 {name=M9 L=0.5 W=50 nf=10 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1520 520 0 1 {name=p57 sig_type=std_logic lab=n2}
C {devices/lab_pin.sym} 1480 550 0 0 {name=p58 sig_type=std_logic lab=mir}
C {devices/lab_pin.sym} 1520 580 0 1 {name=p59 sig_type=std_logic lab=s9}
C {devices/lab_pin.sym} 1520 550 0 1 {name=p60 sig_type=std_logic lab=vss}
T {matched to M10} 1440 630 0 0 0.2 0.2 {}
C {devices/capa.sym} 2000 550 0 0 {name=Cw4 value=0.3p}
C {devices/lab_pin.sym} 2000 520 0 1 {name=p61 sig_type=std_logic lab=f2}
C {devices/lab_pin.sym} 2000 580 0 1 {name=p62 sig_type=std_logic lab=vss}
T {estimated wire load} 1940 630 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 0 850 0 0 {name=R10s W=5.73 L=7.6 mult=1 model=res_high_po spiceprefix=X}
C {devices/lab_pin.sym} 0 820 0 1 {name=p63 sig_type=std_logic lab=s10}
C {devices/lab_pin.sym} 0 880 0 1 {name=p64 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} -20 850 0 0 {name=p65 sig_type=std_logic lab=vss}
T {0.5 kOhm degeneration, a quarter of the mirror noise power for 0.13 V} -60 930 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 500 850 0 0 {name=R9s W=5.73 L=7.6 mult=1 model=res_high_po spiceprefix=X}
C {devices/lab_pin.sym} 500 820 0 1 {name=p66 sig_type=std_logic lab=s9}
C {devices/lab_pin.sym} 500 880 0 1 {name=p67 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 480 850 0 0 {name=p68 sig_type=std_logic lab=vss}
T {matched to R10s} 440 930 0 0 0.2 0.2 {}
T {replica of one half at 1/30} -100 1150 0 0 0.35 0.35 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 1450 0 0 {name=M14 L=0.5 W=40 nf=8 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 1420 0 1 {name=p69 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} -20 1450 0 0 {name=p70 sig_type=std_logic lab=vbg}
C {devices/lab_pin.sym} 20 1480 0 1 {name=p71 sig_type=std_logic lab=p1}
C {devices/lab_pin.sym} 20 1450 0 1 {name=p72 sig_type=std_logic lab=vdd}
T {M3 at 1/30} -60 1530 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 500 1450 0 0 {name=M24 L=0.35 W=10 nf=2 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 520 1420 0 1 {name=p73 sig_type=std_logic lab=p1}
C {devices/lab_pin.sym} 480 1450 0 0 {name=p74 sig_type=std_logic lab=vcp}
C {devices/lab_pin.sym} 520 1480 0 1 {name=p75 sig_type=std_logic lab=vbp}
C {devices/lab_pin.sym} 520 1450 0 1 {name=p76 sig_type=std_logic lab=vdd}
T {M6 at 1/30, holds p1 where f1 is} 440 1530 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1000 1450 0 0 {name=M31 L=0.35 W=85 nf=17 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1020 1420 0 1 {name=p77 sig_type=std_logic lab=p1}
C {devices/lab_pin.sym} 980 1450 0 0 {name=p78 sig_type=std_logic lab=vrf}
C {devices/lab_pin.sym} 1020 1480 0 1 {name=p79 sig_type=std_logic lab=rtail}
C {devices/lab_pin.sym} 1020 1450 0 1 {name=p80 sig_type=std_logic lab=vss}
T {M2 at 1/30} 940 1530 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1500 1450 0 0 {name=M32 L=1 W=10.4 nf=2 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1520 1420 0 1 {name=p81 sig_type=std_logic lab=rtail}
C {devices/lab_pin.sym} 1480 1450 0 0 {name=p82 sig_type=std_logic lab=vbnf}
C {devices/lab_pin.sym} 1520 1480 0 1 {name=p83 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1520 1450 0 1 {name=p84 sig_type=std_logic lab=vss}
T {two tail units, 1/30 of half the tail} 1440 1530 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2000 1450 0 0 {name=M13 L=1 W=4.8 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2020 1420 0 1 {name=p85 sig_type=std_logic lab=vbp}
C {devices/lab_pin.sym} 1980 1450 0 0 {name=p86 sig_type=std_logic lab=ib}
C {devices/lab_pin.sym} 2020 1480 0 1 {name=p87 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 2020 1450 0 1 {name=p88 sig_type=std_logic lab=vss}
T {about 8.3 uA, so each branch carries 0.22 to 0.27 mA over the corners} 1940 1530 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 0 1750 0 0 {name=C8 W=22 L=22 MF=1 model=cap_mim_m3_1 spiceprefix=X}
C {devices/lab_pin.sym} 0 1720 0 1 {name=p89 sig_type=std_logic lab=vbg}
C {devices/lab_pin.sym} 0 1780 0 1 {name=p90 sig_type=std_logic lab=vdd}
T {1 pF, holds the replica loop through M24 above 45 deg} -60 1830 0 0 0.2 0.2 {}
T {local bias from ib} -100 2050 0 0 0.35 0.35 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 2350 0 0 {name=M12 L=1 W=5.2 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 2320 0 1 {name=p91 sig_type=std_logic lab=ib}
C {devices/lab_pin.sym} -20 2350 0 0 {name=p92 sig_type=std_logic lab=ib}
C {devices/lab_pin.sym} 20 2380 0 1 {name=p93 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 20 2350 0 1 {name=p94 sig_type=std_logic lab=vss}
T {ib diode, 10 uA} -60 2430 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 500 2350 0 0 {name=M25 L=1 W=5.2 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 520 2320 0 1 {name=p95 sig_type=std_logic lab=vcp}
C {devices/lab_pin.sym} 480 2350 0 0 {name=p96 sig_type=std_logic lab=ib}
C {devices/lab_pin.sym} 520 2380 0 1 {name=p97 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 520 2350 0 1 {name=p98 sig_type=std_logic lab=vss}
T {10 uA sink} 440 2430 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1000 2350 0 0 {name=M26 L=0.5 W=6 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1020 2320 0 1 {name=p99 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 980 2350 0 0 {name=p100 sig_type=std_logic lab=pd}
C {devices/lab_pin.sym} 1020 2380 0 1 {name=p101 sig_type=std_logic lab=pd}
C {devices/lab_pin.sym} 1020 2350 0 1 {name=p102 sig_type=std_logic lab=vdd}
T {denser than M3, sets VDS of M3 with R1} 940 2430 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 1500 2350 0 0 {name=R1 W=0.69 L=31 mult=1 model=res_high_po spiceprefix=X}
C {devices/lab_pin.sym} 1500 2320 0 1 {name=p103 sig_type=std_logic lab=pd}
C {devices/lab_pin.sym} 1500 2380 0 1 {name=p104 sig_type=std_logic lab=vcp}
C {devices/lab_pin.sym} 1480 2350 0 0 {name=p105 sig_type=std_logic lab=vss}
T {0.7 Ru, VDS of M3 0.16 to 0.19 V, the rest of the top to M6} 1440 2430 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2000 2350 0 0 {name=M15 L=0.5 W=15 nf=3 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2020 2320 0 1 {name=p106 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 1980 2350 0 0 {name=p107 sig_type=std_logic lab=vbg}
C {devices/lab_pin.sym} 2020 2380 0 1 {name=p108 sig_type=std_logic lab=vcn}
C {devices/lab_pin.sym} 2020 2350 0 1 {name=p109 sig_type=std_logic lab=vdd}
T {about 10 uA} 1940 2430 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 0 2650 0 0 {name=R2 W=0.69 L=66.5 mult=1 model=res_high_po spiceprefix=X}
C {devices/lab_pin.sym} 0 2620 0 1 {name=p110 sig_type=std_logic lab=vcn}
C {devices/lab_pin.sym} 0 2680 0 1 {name=p111 sig_type=std_logic lab=nd}
C {devices/lab_pin.sym} -20 2650 0 0 {name=p112 sig_type=std_logic lab=vss}
T {1.5 Ru above the diode, so vcn leaves M9 and M10 their VDS over the degeneration} -60 2730 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 500 2650 0 0 {name=M16 L=1 W=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 520 2620 0 1 {name=p113 sig_type=std_logic lab=nd}
C {devices/lab_pin.sym} 480 2650 0 0 {name=p114 sig_type=std_logic lab=nd}
C {devices/lab_pin.sym} 520 2680 0 1 {name=p115 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 520 2650 0 1 {name=p116 sig_type=std_logic lab=vss}
T {denser than M9 and M10, so vcn leaves them their VDS} 440 2730 0 0 0.2 0.2 {}
T {bias filters} -100 2950 0 0 0.35 0.35 {}
C {sky130_fd_pr/res_high_po.sym} 0 3250 0 0 {name=RB1 W=0.69 L=44.3 mult=1 model=res_high_po spiceprefix=X}
C {devices/lab_pin.sym} 0 3220 0 1 {name=p117 sig_type=std_logic lab=vbg}
C {devices/lab_pin.sym} 0 3280 0 1 {name=p118 sig_type=std_logic lab=bf1}
C {devices/lab_pin.sym} -20 3250 0 0 {name=p119 sig_type=std_logic lab=vss}
T {source gate filter unit 1} -60 3330 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 500 3250 0 0 {name=RB2 W=0.69 L=44.3 mult=1 model=res_high_po spiceprefix=X}
C {devices/lab_pin.sym} 500 3220 0 1 {name=p120 sig_type=std_logic lab=bf1}
C {devices/lab_pin.sym} 500 3280 0 1 {name=p121 sig_type=std_logic lab=bf2}
C {devices/lab_pin.sym} 480 3250 0 0 {name=p122 sig_type=std_logic lab=vss}
T {source gate filter unit 2} 440 3330 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 1000 3250 0 0 {name=RB3 W=0.69 L=44.3 mult=1 model=res_high_po spiceprefix=X}
C {devices/lab_pin.sym} 1000 3220 0 1 {name=p123 sig_type=std_logic lab=bf2}
C {devices/lab_pin.sym} 1000 3280 0 1 {name=p124 sig_type=std_logic lab=bf3}
C {devices/lab_pin.sym} 980 3250 0 0 {name=p125 sig_type=std_logic lab=vss}
T {source gate filter unit 3} 940 3330 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 1500 3250 0 0 {name=RB4 W=0.69 L=44.3 mult=1 model=res_high_po spiceprefix=X}
C {devices/lab_pin.sym} 1500 3220 0 1 {name=p126 sig_type=std_logic lab=bf3}
C {devices/lab_pin.sym} 1500 3280 0 1 {name=p127 sig_type=std_logic lab=bf4}
C {devices/lab_pin.sym} 1480 3250 0 0 {name=p128 sig_type=std_logic lab=vss}
T {source gate filter unit 4} 1440 3330 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 2000 3250 0 0 {name=RB5 W=0.69 L=44.3 mult=1 model=res_high_po spiceprefix=X}
C {devices/lab_pin.sym} 2000 3220 0 1 {name=p129 sig_type=std_logic lab=bf4}
C {devices/lab_pin.sym} 2000 3280 0 1 {name=p130 sig_type=std_logic lab=bf5}
C {devices/lab_pin.sym} 1980 3250 0 0 {name=p131 sig_type=std_logic lab=vss}
T {source gate filter unit 5} 1940 3330 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 0 3550 0 0 {name=RB6 W=0.69 L=44.3 mult=1 model=res_high_po spiceprefix=X}
C {devices/lab_pin.sym} 0 3520 0 1 {name=p132 sig_type=std_logic lab=bf5}
C {devices/lab_pin.sym} 0 3580 0 1 {name=p133 sig_type=std_logic lab=bf6}
C {devices/lab_pin.sym} -20 3550 0 0 {name=p134 sig_type=std_logic lab=vss}
T {source gate filter unit 6} -60 3630 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 500 3550 0 0 {name=RB7 W=0.69 L=44.3 mult=1 model=res_high_po spiceprefix=X}
C {devices/lab_pin.sym} 500 3520 0 1 {name=p135 sig_type=std_logic lab=bf6}
C {devices/lab_pin.sym} 500 3580 0 1 {name=p136 sig_type=std_logic lab=bf7}
C {devices/lab_pin.sym} 480 3550 0 0 {name=p137 sig_type=std_logic lab=vss}
T {source gate filter unit 7} 440 3630 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 1000 3550 0 0 {name=RB8 W=0.69 L=44.3 mult=1 model=res_high_po spiceprefix=X}
C {devices/lab_pin.sym} 1000 3520 0 1 {name=p138 sig_type=std_logic lab=bf7}
C {devices/lab_pin.sym} 1000 3580 0 1 {name=p139 sig_type=std_logic lab=bf8}
C {devices/lab_pin.sym} 980 3550 0 0 {name=p140 sig_type=std_logic lab=vss}
T {source gate filter unit 8} 940 3630 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 1500 3550 0 0 {name=RB9 W=0.69 L=44.3 mult=1 model=res_high_po spiceprefix=X}
C {devices/lab_pin.sym} 1500 3520 0 1 {name=p141 sig_type=std_logic lab=bf8}
C {devices/lab_pin.sym} 1500 3580 0 1 {name=p142 sig_type=std_logic lab=bf9}
C {devices/lab_pin.sym} 1480 3550 0 0 {name=p143 sig_type=std_logic lab=vss}
T {source gate filter unit 9} 1440 3630 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 2000 3550 0 0 {name=RB10 W=0.69 L=44.3 mult=1 model=res_high_po spiceprefix=X}
C {devices/lab_pin.sym} 2000 3520 0 1 {name=p144 sig_type=std_logic lab=bf9}
C {devices/lab_pin.sym} 2000 3580 0 1 {name=p145 sig_type=std_logic lab=bf10}
C {devices/lab_pin.sym} 1980 3550 0 0 {name=p146 sig_type=std_logic lab=vss}
T {source gate filter unit 10} 1940 3630 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 0 3850 0 0 {name=RB11 W=0.69 L=44.3 mult=1 model=res_high_po spiceprefix=X}
C {devices/lab_pin.sym} 0 3820 0 1 {name=p147 sig_type=std_logic lab=bf10}
C {devices/lab_pin.sym} 0 3880 0 1 {name=p148 sig_type=std_logic lab=bf11}
C {devices/lab_pin.sym} -20 3850 0 0 {name=p149 sig_type=std_logic lab=vss}
T {source gate filter unit 11} -60 3930 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 500 3850 0 0 {name=RB12 W=0.69 L=44.3 mult=1 model=res_high_po spiceprefix=X}
C {devices/lab_pin.sym} 500 3820 0 1 {name=p150 sig_type=std_logic lab=bf11}
C {devices/lab_pin.sym} 500 3880 0 1 {name=p151 sig_type=std_logic lab=bf12}
C {devices/lab_pin.sym} 480 3850 0 0 {name=p152 sig_type=std_logic lab=vss}
T {source gate filter unit 12} 440 3930 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 1000 3850 0 0 {name=RB13 W=0.69 L=44.3 mult=1 model=res_high_po spiceprefix=X}
C {devices/lab_pin.sym} 1000 3820 0 1 {name=p153 sig_type=std_logic lab=bf12}
C {devices/lab_pin.sym} 1000 3880 0 1 {name=p154 sig_type=std_logic lab=bf13}
C {devices/lab_pin.sym} 980 3850 0 0 {name=p155 sig_type=std_logic lab=vss}
T {source gate filter unit 13} 940 3930 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 1500 3850 0 0 {name=RB14 W=0.69 L=44.3 mult=1 model=res_high_po spiceprefix=X}
C {devices/lab_pin.sym} 1500 3820 0 1 {name=p156 sig_type=std_logic lab=bf13}
C {devices/lab_pin.sym} 1500 3880 0 1 {name=p157 sig_type=std_logic lab=bf14}
C {devices/lab_pin.sym} 1480 3850 0 0 {name=p158 sig_type=std_logic lab=vss}
T {source gate filter unit 14} 1440 3930 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 2000 3850 0 0 {name=RB15 W=0.69 L=44.3 mult=1 model=res_high_po spiceprefix=X}
C {devices/lab_pin.sym} 2000 3820 0 1 {name=p159 sig_type=std_logic lab=bf14}
C {devices/lab_pin.sym} 2000 3880 0 1 {name=p160 sig_type=std_logic lab=bf15}
C {devices/lab_pin.sym} 1980 3850 0 0 {name=p161 sig_type=std_logic lab=vss}
T {source gate filter unit 15} 1940 3930 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 0 4150 0 0 {name=RB16 W=0.69 L=44.3 mult=1 model=res_high_po spiceprefix=X}
C {devices/lab_pin.sym} 0 4120 0 1 {name=p162 sig_type=std_logic lab=bf15}
C {devices/lab_pin.sym} 0 4180 0 1 {name=p163 sig_type=std_logic lab=bf16}
C {devices/lab_pin.sym} -20 4150 0 0 {name=p164 sig_type=std_logic lab=vss}
T {source gate filter unit 16} -60 4230 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 500 4150 0 0 {name=RB17 W=0.69 L=44.3 mult=1 model=res_high_po spiceprefix=X}
C {devices/lab_pin.sym} 500 4120 0 1 {name=p165 sig_type=std_logic lab=bf16}
C {devices/lab_pin.sym} 500 4180 0 1 {name=p166 sig_type=std_logic lab=bf17}
C {devices/lab_pin.sym} 480 4150 0 0 {name=p167 sig_type=std_logic lab=vss}
T {source gate filter unit 17} 440 4230 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 1000 4150 0 0 {name=RB18 W=0.69 L=44.3 mult=1 model=res_high_po spiceprefix=X}
C {devices/lab_pin.sym} 1000 4120 0 1 {name=p168 sig_type=std_logic lab=bf17}
C {devices/lab_pin.sym} 1000 4180 0 1 {name=p169 sig_type=std_logic lab=bf18}
C {devices/lab_pin.sym} 980 4150 0 0 {name=p170 sig_type=std_logic lab=vss}
T {source gate filter unit 18} 940 4230 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 1500 4150 0 0 {name=RB19 W=0.69 L=44.3 mult=1 model=res_high_po spiceprefix=X}
C {devices/lab_pin.sym} 1500 4120 0 1 {name=p171 sig_type=std_logic lab=bf18}
C {devices/lab_pin.sym} 1500 4180 0 1 {name=p172 sig_type=std_logic lab=bf19}
C {devices/lab_pin.sym} 1480 4150 0 0 {name=p173 sig_type=std_logic lab=vss}
T {source gate filter unit 19} 1440 4230 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 2000 4150 0 0 {name=RB20 W=0.69 L=44.3 mult=1 model=res_high_po spiceprefix=X}
C {devices/lab_pin.sym} 2000 4120 0 1 {name=p174 sig_type=std_logic lab=bf19}
C {devices/lab_pin.sym} 2000 4180 0 1 {name=p175 sig_type=std_logic lab=vbpf}
C {devices/lab_pin.sym} 1980 4150 0 0 {name=p176 sig_type=std_logic lab=vss}
T {source gate filter unit 20} 1940 4230 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 0 4450 0 0 {name=C4 W=24.85 L=24.85 MF=32 model=cap_mim_m3_1 spiceprefix=X}
C {devices/lab_pin.sym} 0 4420 0 1 {name=p177 sig_type=std_logic lab=vbpf}
C {devices/lab_pin.sym} 0 4480 0 1 {name=p178 sig_type=std_logic lab=vdd}
T {40 pF to vdd, 17 us with the 20 Ru, keeps the replica's noise off M3 and M4} -60 4530 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 500 4450 0 0 {name=RCP1 W=0.69 L=44.3 mult=1 model=res_high_po spiceprefix=X}
C {devices/lab_pin.sym} 500 4420 0 1 {name=p179 sig_type=std_logic lab=vcp}
C {devices/lab_pin.sym} 500 4480 0 1 {name=p180 sig_type=std_logic lab=cpm}
C {devices/lab_pin.sym} 480 4450 0 0 {name=p181 sig_type=std_logic lab=vss}
T {cascode gate filter} 440 4530 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 1000 4450 0 0 {name=RCP2 W=0.69 L=44.3 mult=1 model=res_high_po spiceprefix=X}
C {devices/lab_pin.sym} 1000 4420 0 1 {name=p182 sig_type=std_logic lab=cpm}
C {devices/lab_pin.sym} 1000 4480 0 1 {name=p183 sig_type=std_logic lab=vcpf}
C {devices/lab_pin.sym} 980 4450 0 0 {name=p184 sig_type=std_logic lab=vss}
T {cascode gate filter} 940 4530 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1500 4450 0 0 {name=C5 W=24.85 L=24.85 MF=8 model=cap_mim_m3_1 spiceprefix=X}
C {devices/lab_pin.sym} 1500 4420 0 1 {name=p185 sig_type=std_logic lab=vcpf}
C {devices/lab_pin.sym} 1500 4480 0 1 {name=p186 sig_type=std_logic lab=vdd}
T {10 pF to vdd, so M5 and M6 follow vdd with M3 and M4} 1440 4530 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 2000 4450 0 0 {name=RCN1 W=0.69 L=44.3 mult=1 model=res_high_po spiceprefix=X}
C {devices/lab_pin.sym} 2000 4420 0 1 {name=p187 sig_type=std_logic lab=vcn}
C {devices/lab_pin.sym} 2000 4480 0 1 {name=p188 sig_type=std_logic lab=cnm}
C {devices/lab_pin.sym} 1980 4450 0 0 {name=p189 sig_type=std_logic lab=vss}
T {cascode gate filter} 1940 4530 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 0 4750 0 0 {name=RCN2 W=0.69 L=44.3 mult=1 model=res_high_po spiceprefix=X}
C {devices/lab_pin.sym} 0 4720 0 1 {name=p190 sig_type=std_logic lab=cnm}
C {devices/lab_pin.sym} 0 4780 0 1 {name=p191 sig_type=std_logic lab=vcnf}
C {devices/lab_pin.sym} -20 4750 0 0 {name=p192 sig_type=std_logic lab=vss}
T {cascode gate filter} -60 4830 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 500 4750 0 0 {name=C6 W=24.85 L=24.85 MF=8 model=cap_mim_m3_1 spiceprefix=X}
C {devices/lab_pin.sym} 500 4720 0 1 {name=p193 sig_type=std_logic lab=vcnf}
C {devices/lab_pin.sym} 500 4780 0 1 {name=p194 sig_type=std_logic lab=vss}
T {10 pF to vss, M7 and M8 are referred to vss} 440 4830 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 1000 4750 0 0 {name=R30 W=0.69 L=44.3 mult=1 model=res_high_po spiceprefix=X}
C {devices/lab_pin.sym} 1000 4720 0 1 {name=p195 sig_type=std_logic lab=ib}
C {devices/lab_pin.sym} 1000 4780 0 1 {name=p196 sig_type=std_logic lab=vbnf}
C {devices/lab_pin.sym} 980 4750 0 0 {name=p197 sig_type=std_logic lab=vss}
T {tail gate filter, one Ru} 940 4830 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1500 4750 0 0 {name=C7 W=24.85 L=24.85 MF=16 model=cap_mim_m3_1 spiceprefix=X}
C {devices/lab_pin.sym} 1500 4720 0 1 {name=p198 sig_type=std_logic lab=vbnf}
C {devices/lab_pin.sym} 1500 4780 0 1 {name=p199 sig_type=std_logic lab=vss}
T {20 pF, 0.4 us with R30, keeps the ib noise out of the tail} 1440 4830 0 0 0.2 0.2 {}
T {reference filter} -100 5050 0 0 0.35 0.35 {}
C {sky130_fd_pr/res_high_po.sym} 0 5350 0 0 {name=RV1 W=0.69 L=44.3 mult=1 model=res_high_po spiceprefix=X}
C {devices/lab_pin.sym} 0 5320 0 1 {name=p200 sig_type=std_logic lab=vref}
C {devices/lab_pin.sym} 0 5380 0 1 {name=p201 sig_type=std_logic lab=vf1}
C {devices/lab_pin.sym} -20 5350 0 0 {name=p202 sig_type=std_logic lab=vss}
T {reference filter unit 1} -60 5430 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 500 5350 0 0 {name=RV2 W=0.69 L=44.3 mult=1 model=res_high_po spiceprefix=X}
C {devices/lab_pin.sym} 500 5320 0 1 {name=p203 sig_type=std_logic lab=vf1}
C {devices/lab_pin.sym} 500 5380 0 1 {name=p204 sig_type=std_logic lab=vf2}
C {devices/lab_pin.sym} 480 5350 0 0 {name=p205 sig_type=std_logic lab=vss}
T {reference filter unit 2} 440 5430 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 1000 5350 0 0 {name=RV3 W=0.69 L=44.3 mult=1 model=res_high_po spiceprefix=X}
C {devices/lab_pin.sym} 1000 5320 0 1 {name=p206 sig_type=std_logic lab=vf2}
C {devices/lab_pin.sym} 1000 5380 0 1 {name=p207 sig_type=std_logic lab=vf3}
C {devices/lab_pin.sym} 980 5350 0 0 {name=p208 sig_type=std_logic lab=vss}
T {reference filter unit 3} 940 5430 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 1500 5350 0 0 {name=RV4 W=0.69 L=44.3 mult=1 model=res_high_po spiceprefix=X}
C {devices/lab_pin.sym} 1500 5320 0 1 {name=p209 sig_type=std_logic lab=vf3}
C {devices/lab_pin.sym} 1500 5380 0 1 {name=p210 sig_type=std_logic lab=vf4}
C {devices/lab_pin.sym} 1480 5350 0 0 {name=p211 sig_type=std_logic lab=vss}
T {reference filter unit 4} 1440 5430 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 2000 5350 0 0 {name=RV5 W=0.69 L=44.3 mult=1 model=res_high_po spiceprefix=X}
C {devices/lab_pin.sym} 2000 5320 0 1 {name=p212 sig_type=std_logic lab=vf4}
C {devices/lab_pin.sym} 2000 5380 0 1 {name=p213 sig_type=std_logic lab=vf5}
C {devices/lab_pin.sym} 1980 5350 0 0 {name=p214 sig_type=std_logic lab=vss}
T {reference filter unit 5} 1940 5430 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 0 5650 0 0 {name=RV6 W=0.69 L=44.3 mult=1 model=res_high_po spiceprefix=X}
C {devices/lab_pin.sym} 0 5620 0 1 {name=p215 sig_type=std_logic lab=vf5}
C {devices/lab_pin.sym} 0 5680 0 1 {name=p216 sig_type=std_logic lab=vf6}
C {devices/lab_pin.sym} -20 5650 0 0 {name=p217 sig_type=std_logic lab=vss}
T {reference filter unit 6} -60 5730 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 500 5650 0 0 {name=RV7 W=0.69 L=44.3 mult=1 model=res_high_po spiceprefix=X}
C {devices/lab_pin.sym} 500 5620 0 1 {name=p218 sig_type=std_logic lab=vf6}
C {devices/lab_pin.sym} 500 5680 0 1 {name=p219 sig_type=std_logic lab=vf7}
C {devices/lab_pin.sym} 480 5650 0 0 {name=p220 sig_type=std_logic lab=vss}
T {reference filter unit 7} 440 5730 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 1000 5650 0 0 {name=RV8 W=0.69 L=44.3 mult=1 model=res_high_po spiceprefix=X}
C {devices/lab_pin.sym} 1000 5620 0 1 {name=p221 sig_type=std_logic lab=vf7}
C {devices/lab_pin.sym} 1000 5680 0 1 {name=p222 sig_type=std_logic lab=vf8}
C {devices/lab_pin.sym} 980 5650 0 0 {name=p223 sig_type=std_logic lab=vss}
T {reference filter unit 8} 940 5730 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 1500 5650 0 0 {name=RV9 W=0.69 L=44.3 mult=1 model=res_high_po spiceprefix=X}
C {devices/lab_pin.sym} 1500 5620 0 1 {name=p224 sig_type=std_logic lab=vf8}
C {devices/lab_pin.sym} 1500 5680 0 1 {name=p225 sig_type=std_logic lab=vf9}
C {devices/lab_pin.sym} 1480 5650 0 0 {name=p226 sig_type=std_logic lab=vss}
T {reference filter unit 9} 1440 5730 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 2000 5650 0 0 {name=RV10 W=0.69 L=44.3 mult=1 model=res_high_po spiceprefix=X}
C {devices/lab_pin.sym} 2000 5620 0 1 {name=p227 sig_type=std_logic lab=vf9}
C {devices/lab_pin.sym} 2000 5680 0 1 {name=p228 sig_type=std_logic lab=vf10}
C {devices/lab_pin.sym} 1980 5650 0 0 {name=p229 sig_type=std_logic lab=vss}
T {reference filter unit 10} 1940 5730 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 0 5950 0 0 {name=RV11 W=0.69 L=44.3 mult=1 model=res_high_po spiceprefix=X}
C {devices/lab_pin.sym} 0 5920 0 1 {name=p230 sig_type=std_logic lab=vf10}
C {devices/lab_pin.sym} 0 5980 0 1 {name=p231 sig_type=std_logic lab=vf11}
C {devices/lab_pin.sym} -20 5950 0 0 {name=p232 sig_type=std_logic lab=vss}
T {reference filter unit 11} -60 6030 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 500 5950 0 0 {name=RV12 W=0.69 L=44.3 mult=1 model=res_high_po spiceprefix=X}
C {devices/lab_pin.sym} 500 5920 0 1 {name=p233 sig_type=std_logic lab=vf11}
C {devices/lab_pin.sym} 500 5980 0 1 {name=p234 sig_type=std_logic lab=vf12}
C {devices/lab_pin.sym} 480 5950 0 0 {name=p235 sig_type=std_logic lab=vss}
T {reference filter unit 12} 440 6030 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 1000 5950 0 0 {name=RV13 W=0.69 L=44.3 mult=1 model=res_high_po spiceprefix=X}
C {devices/lab_pin.sym} 1000 5920 0 1 {name=p236 sig_type=std_logic lab=vf12}
C {devices/lab_pin.sym} 1000 5980 0 1 {name=p237 sig_type=std_logic lab=vf13}
C {devices/lab_pin.sym} 980 5950 0 0 {name=p238 sig_type=std_logic lab=vss}
T {reference filter unit 13} 940 6030 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 1500 5950 0 0 {name=RV14 W=0.69 L=44.3 mult=1 model=res_high_po spiceprefix=X}
C {devices/lab_pin.sym} 1500 5920 0 1 {name=p239 sig_type=std_logic lab=vf13}
C {devices/lab_pin.sym} 1500 5980 0 1 {name=p240 sig_type=std_logic lab=vf14}
C {devices/lab_pin.sym} 1480 5950 0 0 {name=p241 sig_type=std_logic lab=vss}
T {reference filter unit 14} 1440 6030 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 2000 5950 0 0 {name=RV15 W=0.69 L=44.3 mult=1 model=res_high_po spiceprefix=X}
C {devices/lab_pin.sym} 2000 5920 0 1 {name=p242 sig_type=std_logic lab=vf14}
C {devices/lab_pin.sym} 2000 5980 0 1 {name=p243 sig_type=std_logic lab=vf15}
C {devices/lab_pin.sym} 1980 5950 0 0 {name=p244 sig_type=std_logic lab=vss}
T {reference filter unit 15} 1940 6030 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 0 6250 0 0 {name=RV16 W=0.69 L=44.3 mult=1 model=res_high_po spiceprefix=X}
C {devices/lab_pin.sym} 0 6220 0 1 {name=p245 sig_type=std_logic lab=vf15}
C {devices/lab_pin.sym} 0 6280 0 1 {name=p246 sig_type=std_logic lab=vf16}
C {devices/lab_pin.sym} -20 6250 0 0 {name=p247 sig_type=std_logic lab=vss}
T {reference filter unit 16} -60 6330 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 500 6250 0 0 {name=RV17 W=0.69 L=44.3 mult=1 model=res_high_po spiceprefix=X}
C {devices/lab_pin.sym} 500 6220 0 1 {name=p248 sig_type=std_logic lab=vf16}
C {devices/lab_pin.sym} 500 6280 0 1 {name=p249 sig_type=std_logic lab=vf17}
C {devices/lab_pin.sym} 480 6250 0 0 {name=p250 sig_type=std_logic lab=vss}
T {reference filter unit 17} 440 6330 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 1000 6250 0 0 {name=RV18 W=0.69 L=44.3 mult=1 model=res_high_po spiceprefix=X}
C {devices/lab_pin.sym} 1000 6220 0 1 {name=p251 sig_type=std_logic lab=vf17}
C {devices/lab_pin.sym} 1000 6280 0 1 {name=p252 sig_type=std_logic lab=vf18}
C {devices/lab_pin.sym} 980 6250 0 0 {name=p253 sig_type=std_logic lab=vss}
T {reference filter unit 18} 940 6330 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 1500 6250 0 0 {name=RV19 W=0.69 L=44.3 mult=1 model=res_high_po spiceprefix=X}
C {devices/lab_pin.sym} 1500 6220 0 1 {name=p254 sig_type=std_logic lab=vf18}
C {devices/lab_pin.sym} 1500 6280 0 1 {name=p255 sig_type=std_logic lab=vf19}
C {devices/lab_pin.sym} 1480 6250 0 0 {name=p256 sig_type=std_logic lab=vss}
T {reference filter unit 19} 1440 6330 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 2000 6250 0 0 {name=RV20 W=0.69 L=44.3 mult=1 model=res_high_po spiceprefix=X}
C {devices/lab_pin.sym} 2000 6220 0 1 {name=p257 sig_type=std_logic lab=vf19}
C {devices/lab_pin.sym} 2000 6280 0 1 {name=p258 sig_type=std_logic lab=vrf}
C {devices/lab_pin.sym} 1980 6250 0 0 {name=p259 sig_type=std_logic lab=vss}
T {reference filter unit 20} 1940 6330 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 0 6550 0 0 {name=C3 W=24.85 L=24.85 MF=32 model=cap_mim_m3_1 spiceprefix=X}
C {devices/lab_pin.sym} 0 6520 0 1 {name=p260 sig_type=std_logic lab=vrf}
C {devices/lab_pin.sym} 0 6580 0 1 {name=p261 sig_type=std_logic lab=vss}
T {40 pF, 17 us with the 20 Ru, the reference's noise would add to IN's} -60 6630 0 0 0.2 0.2 {}
T {feedback} -100 6850 0 0 0.35 0.35 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 0 7150 0 0 {name=C1 W=24.85 L=24.85 MF=24 model=cap_mim_m3_1 spiceprefix=X}
C {devices/lab_pin.sym} 0 7120 0 1 {name=p262 sig_type=std_logic lab=out}
C {devices/lab_pin.sym} 0 7180 0 1 {name=p263 sig_type=std_logic lab=cfz}
T {Cf 30 pF, bottom plate on cfz, off the output} -60 7230 0 0 0.2 0.2 {}
C {devices/capa.sym} 500 7150 0 0 {name=Cw5 value=1.5p}
C {devices/lab_pin.sym} 500 7120 0 1 {name=p264 sig_type=std_logic lab=cfz}
C {devices/lab_pin.sym} 500 7180 0 1 {name=p265 sig_type=std_logic lab=vss}
T {estimated bottom plate and wire load} 440 7230 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 1000 7150 0 0 {name=R3 W=0.69 L=44.3 mult=1 model=res_high_po spiceprefix=X}
C {devices/lab_pin.sym} 1000 7120 0 1 {name=p266 sig_type=std_logic lab=out}
C {devices/lab_pin.sym} 1000 7180 0 1 {name=p267 sig_type=std_logic lab=rf1}
C {devices/lab_pin.sym} 980 7150 0 0 {name=p268 sig_type=std_logic lab=vss}
T {Rf unit 1, 7 Ru for Rf Cf of 4.5 us} 940 7230 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 1500 7150 0 0 {name=R4 W=0.69 L=44.3 mult=1 model=res_high_po spiceprefix=X}
C {devices/lab_pin.sym} 1500 7120 0 1 {name=p269 sig_type=std_logic lab=rf1}
C {devices/lab_pin.sym} 1500 7180 0 1 {name=p270 sig_type=std_logic lab=rf2}
C {devices/lab_pin.sym} 1480 7150 0 0 {name=p271 sig_type=std_logic lab=vss}
T {Rf unit 2, 7 Ru for Rf Cf of 4.5 us} 1440 7230 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 2000 7150 0 0 {name=R5 W=0.69 L=44.3 mult=1 model=res_high_po spiceprefix=X}
C {devices/lab_pin.sym} 2000 7120 0 1 {name=p272 sig_type=std_logic lab=rf2}
C {devices/lab_pin.sym} 2000 7180 0 1 {name=p273 sig_type=std_logic lab=rf3}
C {devices/lab_pin.sym} 1980 7150 0 0 {name=p274 sig_type=std_logic lab=vss}
T {Rf unit 3, 7 Ru for Rf Cf of 4.5 us} 1940 7230 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 0 7450 0 0 {name=R6 W=0.69 L=44.3 mult=1 model=res_high_po spiceprefix=X}
C {devices/lab_pin.sym} 0 7420 0 1 {name=p275 sig_type=std_logic lab=rf3}
C {devices/lab_pin.sym} 0 7480 0 1 {name=p276 sig_type=std_logic lab=rf4}
C {devices/lab_pin.sym} -20 7450 0 0 {name=p277 sig_type=std_logic lab=vss}
T {Rf unit 4, 7 Ru for Rf Cf of 4.5 us} -60 7530 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 500 7450 0 0 {name=R7 W=0.69 L=44.3 mult=1 model=res_high_po spiceprefix=X}
C {devices/lab_pin.sym} 500 7420 0 1 {name=p278 sig_type=std_logic lab=rf4}
C {devices/lab_pin.sym} 500 7480 0 1 {name=p279 sig_type=std_logic lab=rf5}
C {devices/lab_pin.sym} 480 7450 0 0 {name=p280 sig_type=std_logic lab=vss}
T {Rf unit 5, 7 Ru for Rf Cf of 4.5 us} 440 7530 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 1000 7450 0 0 {name=R8 W=0.69 L=44.3 mult=1 model=res_high_po spiceprefix=X}
C {devices/lab_pin.sym} 1000 7420 0 1 {name=p281 sig_type=std_logic lab=rf5}
C {devices/lab_pin.sym} 1000 7480 0 1 {name=p282 sig_type=std_logic lab=rf6}
C {devices/lab_pin.sym} 980 7450 0 0 {name=p283 sig_type=std_logic lab=vss}
T {Rf unit 6, 7 Ru for Rf Cf of 4.5 us} 940 7530 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 1500 7450 0 0 {name=R9 W=0.69 L=44.3 mult=1 model=res_high_po spiceprefix=X}
C {devices/lab_pin.sym} 1500 7420 0 1 {name=p284 sig_type=std_logic lab=rf6}
C {devices/lab_pin.sym} 1500 7480 0 1 {name=p285 sig_type=std_logic lab=fb}
C {devices/lab_pin.sym} 1480 7450 0 0 {name=p286 sig_type=std_logic lab=vss}
T {Rf unit 7, 7 Ru for Rf Cf of 4.5 us} 1440 7530 0 0 0.2 0.2 {}
C {devices/capa.sym} 2000 7450 0 0 {name=Cw6 value=0.5p}
C {devices/lab_pin.sym} 2000 7420 0 1 {name=p287 sig_type=std_logic lab=fb}
C {devices/lab_pin.sym} 2000 7480 0 1 {name=p288 sig_type=std_logic lab=vss}
T {estimated wire load} 1940 7530 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 0 7750 0 0 {name=Rz1 W=5.73 L=20 mult=1 model=res_high_po spiceprefix=X}
C {devices/lab_pin.sym} 0 7720 0 1 {name=p289 sig_type=std_logic lab=cfz}
C {devices/lab_pin.sym} 0 7780 0 1 {name=p290 sig_type=std_logic lab=fb}
C {devices/lab_pin.sym} -20 7750 0 0 {name=p291 sig_type=std_logic lab=vss}
T {zero Cf (Rz - 1/gm), about 20 ns at tt} -60 7830 0 0 0.2 0.2 {}
T {GAIN switch} -100 8050 0 0 0.35 0.35 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 0 8350 0 0 {name=C2 W=24.85 L=24.85 MF=24 model=cap_mim_m3_1 spiceprefix=X}
C {devices/lab_pin.sym} 0 8320 0 1 {name=p292 sig_type=std_logic lab=cg}
C {devices/lab_pin.sym} 0 8380 0 1 {name=p293 sig_type=std_logic lab=out}
T {second 30 pF for the 100-pe range} -60 8430 0 0 0.2 0.2 {}
C {devices/capa.sym} 500 8350 0 0 {name=Cw7 value=1.5p}
C {devices/lab_pin.sym} 500 8320 0 1 {name=p294 sig_type=std_logic lab=out}
C {devices/lab_pin.sym} 500 8380 0 1 {name=p295 sig_type=std_logic lab=vss}
T {estimated wire load} 440 8430 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1000 8350 0 0 {name=M17 L=0.35 W=100 nf=20 mult=2 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 1020 8320 0 1 {name=p296 sig_type=std_logic lab=fb}
C {devices/lab_pin.sym} 980 8350 0 0 {name=p297 sig_type=std_logic lab=gainn}
C {devices/lab_pin.sym} 1020 8380 0 1 {name=p298 sig_type=std_logic lab=cgs}
C {devices/lab_pin.sym} 1020 8350 0 1 {name=p299 sig_type=std_logic lab=vdd}
T {lvt gate, Ron under 75 Ohm with M18} 940 8430 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1500 8350 0 0 {name=M18 L=0.35 W=50 nf=10 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 1520 8320 0 1 {name=p300 sig_type=std_logic lab=cgs}
C {devices/lab_pin.sym} 1480 8350 0 0 {name=p301 sig_type=std_logic lab=gainp}
C {devices/lab_pin.sym} 1520 8380 0 1 {name=p302 sig_type=std_logic lab=fb}
C {devices/lab_pin.sym} 1520 8350 0 1 {name=p303 sig_type=std_logic lab=vss}
T {carries most of the current at the IN level} 1440 8430 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 2000 8350 0 0 {name=M19 L=4 W=1 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 2020 8320 0 1 {name=p304 sig_type=std_logic lab=out}
C {devices/lab_pin.sym} 1980 8350 0 0 {name=p305 sig_type=std_logic lab=gainp}
C {devices/lab_pin.sym} 2020 8380 0 1 {name=p306 sig_type=std_logic lab=cg}
C {devices/lab_pin.sym} 2020 8350 0 1 {name=p307 sig_type=std_logic lab=vdd}
T {weak keeper, off plate follows out} 1940 8430 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 0 8650 0 0 {name=Rz2 W=5.73 L=20 mult=1 model=res_high_po spiceprefix=X}
C {devices/lab_pin.sym} 0 8620 0 1 {name=p308 sig_type=std_logic lab=cg}
C {devices/lab_pin.sym} 0 8680 0 1 {name=p309 sig_type=std_logic lab=cgs}
C {devices/lab_pin.sym} -20 8650 0 0 {name=p310 sig_type=std_logic lab=vss}
T {matched to Rz1} -60 8730 0 0 0.2 0.2 {}
C {devices/capa.sym} 500 8650 0 0 {name=Cw8 value=0.2p}
C {devices/lab_pin.sym} 500 8620 0 1 {name=p311 sig_type=std_logic lab=cg}
C {devices/lab_pin.sym} 500 8680 0 1 {name=p312 sig_type=std_logic lab=vss}
T {estimated wire load} 440 8730 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1000 8650 0 0 {name=M20 L=0.15 W=2 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1020 8620 0 1 {name=p313 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 980 8650 0 0 {name=p314 sig_type=std_logic lab=gain}
C {devices/lab_pin.sym} 1020 8680 0 1 {name=p315 sig_type=std_logic lab=gainn}
C {devices/lab_pin.sym} 1020 8650 0 1 {name=p316 sig_type=std_logic lab=vdd}
T {pin buffer} 940 8730 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1500 8650 0 0 {name=M21 L=0.15 W=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1520 8620 0 1 {name=p317 sig_type=std_logic lab=gainn}
C {devices/lab_pin.sym} 1480 8650 0 0 {name=p318 sig_type=std_logic lab=gain}
C {devices/lab_pin.sym} 1520 8680 0 1 {name=p319 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1520 8650 0 1 {name=p320 sig_type=std_logic lab=vss}
T {pin buffer} 1440 8730 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2000 8650 0 0 {name=M22 L=0.15 W=4 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2020 8620 0 1 {name=p321 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 1980 8650 0 0 {name=p322 sig_type=std_logic lab=gainn}
C {devices/lab_pin.sym} 2020 8680 0 1 {name=p323 sig_type=std_logic lab=gainp}
C {devices/lab_pin.sym} 2020 8650 0 1 {name=p324 sig_type=std_logic lab=vdd}
T {switch driver} 1940 8730 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 8950 0 0 {name=M23 L=0.15 W=2 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 8920 0 1 {name=p325 sig_type=std_logic lab=gainp}
C {devices/lab_pin.sym} -20 8950 0 0 {name=p326 sig_type=std_logic lab=gainn}
C {devices/lab_pin.sym} 20 8980 0 1 {name=p327 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 20 8950 0 1 {name=p328 sig_type=std_logic lab=vss}
T {switch driver} -60 9030 0 0 0.2 0.2 {}
