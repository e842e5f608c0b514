v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Charge preamplifier, recycling folded-cascode OTA} 0 -520 0 0 0.5 0.5 {}
C {devices/iopin.sym} 0 -400 0 0 {name=p1 lab=fb}
C {devices/ipin.sym} 150 -400 0 0 {name=p2 lab=inm}
C {devices/opin.sym} 300 -400 0 0 {name=p3 lab=out}
C {devices/ipin.sym} 450 -400 0 0 {name=p4 lab=vref}
C {devices/ipin.sym} 600 -400 0 0 {name=p5 lab=gain}
C {devices/ipin.sym} 750 -400 0 0 {name=p6 lab=ib}
C {devices/iopin.sym} 900 -400 0 0 {name=p7 lab=vdd}
C {devices/iopin.sym} 1050 -400 0 0 {name=p8 lab=vss}
C {devices/iopin.sym} 1200 -400 0 0 {name=p9 lab=dbd}
C {devices/iopin.sym} 1350 -400 0 0 {name=p10 lab=dbg}
T {input pairs and recycling folded cascode} -100 -350 0 0 0.35 0.35 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 -50 0 0 {name=M1 L=0.5 W=100 nf=20 mult=7 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 -80 0 1 {name=p11 sig_type=std_logic lab=f1}
C {devices/lab_pin.sym} -20 -50 0 0 {name=p12 sig_type=std_logic lab=inm}
C {devices/lab_pin.sym} 20 -20 0 1 {name=p13 sig_type=std_logic lab=tail}
C {devices/lab_pin.sym} 20 -50 0 1 {name=p14 sig_type=std_logic lab=vss}
T {input on IN into f1, a quarter of the tail; at L 0.5 it takes at most a quarter more than M1A, whose drain sits 0.8 V lower} -60 30 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 500 -50 0 0 {name=M1A L=0.5 W=100 nf=20 mult=7 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 520 -80 0 1 {name=p15 sig_type=std_logic lab=da}
C {devices/lab_pin.sym} 480 -50 0 0 {name=p16 sig_type=std_logic lab=inm}
C {devices/lab_pin.sym} 520 -20 0 1 {name=p17 sig_type=std_logic lab=tail}
C {devices/lab_pin.sym} 520 -50 0 1 {name=p18 sig_type=std_logic lab=vss}
T {input on IN into the diode da, recycled into f2 by M4} 440 30 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1000 -50 0 0 {name=M2 L=0.5 W=100 nf=20 mult=7 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1020 -80 0 1 {name=p19 sig_type=std_logic lab=f2}
C {devices/lab_pin.sym} 980 -50 0 0 {name=p20 sig_type=std_logic lab=vrf}
C {devices/lab_pin.sym} 1020 -20 0 1 {name=p21 sig_type=std_logic lab=tail}
C {devices/lab_pin.sym} 1020 -50 0 1 {name=p22 sig_type=std_logic lab=vss}
T {matched to M1, on the reference} 940 30 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1500 -50 0 0 {name=M2A L=0.5 W=100 nf=20 mult=7 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1520 -80 0 1 {name=p23 sig_type=std_logic lab=dbd}
C {devices/lab_pin.sym} 1480 -50 0 0 {name=p24 sig_type=std_logic lab=vrf}
C {devices/lab_pin.sym} 1520 -20 0 1 {name=p25 sig_type=std_logic lab=tail}
C {devices/lab_pin.sym} 1520 -50 0 1 {name=p26 sig_type=std_logic lab=vss}
T {matched to M1A, recycled into f1 by M3} 1440 30 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2000 -50 0 0 {name=M11 L=1 W=98.8 nf=19 mult=5 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2020 -80 0 1 {name=p27 sig_type=std_logic lab=tail}
C {devices/lab_pin.sym} 1980 -50 0 0 {name=p28 sig_type=std_logic lab=vbnf}
C {devices/lab_pin.sym} 2020 -20 0 1 {name=p29 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 2020 -50 0 1 {name=p30 sig_type=std_logic lab=vss}
T {tail 0.95 mA, 95 units of the ib diode} 1940 30 0 0 0.2 0.2 {}
C {devices/capa.sym} 0 250 0 0 {name=Cw1 value=0.3p}
C {devices/lab_pin.sym} 0 220 0 1 {name=p31 sig_type=std_logic lab=inm}
C {devices/lab_pin.sym} 0 280 0 1 {name=p32 sig_type=std_logic lab=vss}
T {estimated wire load} -60 330 0 0 0.2 0.2 {}
C {devices/capa.sym} 500 250 0 0 {name=Cw2 value=0.3p}
C {devices/lab_pin.sym} 500 220 0 1 {name=p33 sig_type=std_logic lab=tail}
C {devices/lab_pin.sym} 500 280 0 1 {name=p34 sig_type=std_logic lab=vss}
T {estimated wire load} 440 330 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1000 250 0 0 {name=M3A L=0.5 W=100 nf=20 mult=3 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1020 220 0 1 {name=p35 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 980 250 0 0 {name=p36 sig_type=std_logic lab=dbg}
C {devices/lab_pin.sym} 1020 280 0 1 {name=p37 sig_type=std_logic lab=pb}
C {devices/lab_pin.sym} 1020 250 0 1 {name=p38 sig_type=std_logic lab=vdd}
T {diode of M2A's current, its gate at the loop port} 940 330 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1500 250 0 0 {name=M3C L=0.35 W=100 nf=20 mult=3 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1520 220 0 1 {name=p39 sig_type=std_logic lab=pb}
C {devices/lab_pin.sym} 1480 250 0 0 {name=p40 sig_type=std_logic lab=vcpf}
C {devices/lab_pin.sym} 1520 280 0 1 {name=p41 sig_type=std_logic lab=dbd}
C {devices/lab_pin.sym} 1520 250 0 1 {name=p42 sig_type=std_logic lab=vdd}
T {cascode, holds M3A at the VDS of M3} 1440 330 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2000 250 0 0 {name=M3 L=0.5 W=100 nf=20 mult=6 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2020 220 0 1 {name=p43 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 1980 250 0 0 {name=p44 sig_type=std_logic lab=dbg}
C {devices/lab_pin.sym} 2020 280 0 1 {name=p45 sig_type=std_logic lab=f1}
C {devices/lab_pin.sym} 2020 250 0 1 {name=p46 sig_type=std_logic lab=vdd}
T {K = 2 copy of M2A, so the folding device carries signal} 1940 330 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 550 0 0 {name=M4A L=0.5 W=100 nf=20 mult=3 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 520 0 1 {name=p47 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} -20 550 0 0 {name=p48 sig_type=std_logic lab=da}
C {devices/lab_pin.sym} 20 580 0 1 {name=p49 sig_type=std_logic lab=pa}
C {devices/lab_pin.sym} 20 550 0 1 {name=p50 sig_type=std_logic lab=vdd}
T {diode of M1A's current} -60 630 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 500 550 0 0 {name=M4C L=0.35 W=100 nf=20 mult=3 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 520 520 0 1 {name=p51 sig_type=std_logic lab=pa}
C {devices/lab_pin.sym} 480 550 0 0 {name=p52 sig_type=std_logic lab=vcpf}
C {devices/lab_pin.sym} 520 580 0 1 {name=p53 sig_type=std_logic lab=da}
C {devices/lab_pin.sym} 520 550 0 1 {name=p54 sig_type=std_logic lab=vdd}
T {matched to M3C} 440 630 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1000 550 0 0 {name=M4 L=0.5 W=100 nf=20 mult=6 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1020 520 0 1 {name=p55 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 980 550 0 0 {name=p56 sig_type=std_logic lab=da}
C {devices/lab_pin.sym} 1020 580 0 1 {name=p57 sig_type=std_logic lab=f2}
C {devices/lab_pin.sym} 1020 550 0 1 {name=p58 sig_type=std_logic lab=vdd}
T {K = 2 copy of M1A} 940 630 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1500 550 0 0 {name=M6 L=0.35 W=100 nf=20 mult=3 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1520 520 0 1 {name=p59 sig_type=std_logic lab=f1}
C {devices/lab_pin.sym} 1480 550 0 0 {name=p60 sig_type=std_logic lab=vcpf}
C {devices/lab_pin.sym} 1520 580 0 1 {name=p61 sig_type=std_logic lab=out}
C {devices/lab_pin.sym} 1520 550 0 1 {name=p62 sig_type=std_logic lab=vdd}
T {output cascode, L 0.35 for a fast fold} 1440 630 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2000 550 0 0 {name=M5 L=0.35 W=100 nf=20 mult=3 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2020 520 0 1 {name=p63 sig_type=std_logic lab=f2}
C {devices/lab_pin.sym} 1980 550 0 0 {name=p64 sig_type=std_logic lab=vcpf}
C {devices/lab_pin.sym} 2020 580 0 1 {name=p65 sig_type=std_logic lab=mir}
C {devices/lab_pin.sym} 2020 550 0 1 {name=p66 sig_type=std_logic lab=vdd}
T {matched to M6} 1940 630 0 0 0.2 0.2 {}
C {devices/capa.sym} 0 850 0 0 {name=Cw3 value=0.3p}
C {devices/lab_pin.sym} 0 820 0 1 {name=p67 sig_type=std_logic lab=f1}
C {devices/lab_pin.sym} 0 880 0 1 {name=p68 sig_type=std_logic lab=vss}
T {estimated wire load} -60 930 0 0 0.2 0.2 {}
C {devices/capa.sym} 500 850 0 0 {name=Cw4 value=0.3p}
C {devices/lab_pin.sym} 500 820 0 1 {name=p69 sig_type=std_logic lab=f2}
C {devices/lab_pin.sym} 500 880 0 1 {name=p70 sig_type=std_logic lab=vss}
T {estimated wire load} 440 930 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1000 850 0 0 {name=M8 L=0.35 W=100 nf=20 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1020 820 0 1 {name=p71 sig_type=std_logic lab=out}
C {devices/lab_pin.sym} 980 850 0 0 {name=p72 sig_type=std_logic lab=vcnf}
C {devices/lab_pin.sym} 1020 880 0 1 {name=p73 sig_type=std_logic lab=n1}
C {devices/lab_pin.sym} 1020 850 0 1 {name=p74 sig_type=std_logic lab=vss}
T {output cascode of the mirror, L 0.35} 940 930 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1500 850 0 0 {name=M7 L=0.35 W=100 nf=20 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1520 820 0 1 {name=p75 sig_type=std_logic lab=mir}
C {devices/lab_pin.sym} 1480 850 0 0 {name=p76 sig_type=std_logic lab=vcnf}
C {devices/lab_pin.sym} 1520 880 0 1 {name=p77 sig_type=std_logic lab=n2}
C {devices/lab_pin.sym} 1520 850 0 1 {name=p78 sig_type=std_logic lab=vss}
T {matched to M8} 1440 930 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2000 850 0 0 {name=M10 L=0.5 W=50 nf=10 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2020 820 0 1 {name=p79 sig_type=std_logic lab=n1}
C {devices/lab_pin.sym} 1980 850 0 0 {name=p80 sig_type=std_logic lab=mir}
C {devices/lab_pin.sym} 2020 880 0 1 {name=p81 sig_type=std_logic lab=s10}
C {devices/lab_pin.sym} 2020 850 0 1 {name=p82 sig_type=std_logic lab=vss}
T {wide-swing mirror, short for a fast mirror pole} 1940 930 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 1150 0 0 {name=M9 L=0.5 W=50 nf=10 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 1120 0 1 {name=p83 sig_type=std_logic lab=n2}
C {devices/lab_pin.sym} -20 1150 0 0 {name=p84 sig_type=std_logic lab=mir}
C {devices/lab_pin.sym} 20 1180 0 1 {name=p85 sig_type=std_logic lab=s9}
C {devices/lab_pin.sym} 20 1150 0 1 {name=p86 sig_type=std_logic lab=vss}
T {matched to M10} -60 1230 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 500 1150 0 0 {name=R10s W=5.73 L=7.6 mult=1 model=res_high_po spiceprefix=X}
C {devices/lab_pin.sym} 500 1120 0 1 {name=p87 sig_type=std_logic lab=s10}
C {devices/lab_pin.sym} 500 1180 0 1 {name=p88 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 480 1150 0 0 {name=p89 sig_type=std_logic lab=vss}
T {0.5 kOhm degeneration, a quarter of the mirror noise power for 0.1 V} 440 1230 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 1000 1150 0 0 {name=R9s W=5.73 L=7.6 mult=1 model=res_high_po spiceprefix=X}
C {devices/lab_pin.sym} 1000 1120 0 1 {name=p90 sig_type=std_logic lab=s9}
C {devices/lab_pin.sym} 1000 1180 0 1 {name=p91 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 980 1150 0 0 {name=p92 sig_type=std_logic lab=vss}
T {matched to R10s} 940 1230 0 0 0.2 0.2 {}
T {local bias from ib} -100 1450 0 0 0.35 0.35 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 1750 0 0 {name=M12 L=1 W=5.2 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 1720 0 1 {name=p93 sig_type=std_logic lab=ib}
C {devices/lab_pin.sym} -20 1750 0 0 {name=p94 sig_type=std_logic lab=ib}
C {devices/lab_pin.sym} 20 1780 0 1 {name=p95 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 20 1750 0 1 {name=p96 sig_type=std_logic lab=vss}
T {ib diode, 10 uA} -60 1830 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 500 1750 0 0 {name=M25 L=1 W=5.2 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 520 1720 0 1 {name=p97 sig_type=std_logic lab=vcp}
C {devices/lab_pin.sym} 480 1750 0 0 {name=p98 sig_type=std_logic lab=ib}
C {devices/lab_pin.sym} 520 1780 0 1 {name=p99 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 520 1750 0 1 {name=p100 sig_type=std_logic lab=vss}
T {10 uA sink} 440 1830 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1000 1750 0 0 {name=M26 L=0.5 W=6 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1020 1720 0 1 {name=p101 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 980 1750 0 0 {name=p102 sig_type=std_logic lab=pd}
C {devices/lab_pin.sym} 1020 1780 0 1 {name=p103 sig_type=std_logic lab=pd}
C {devices/lab_pin.sym} 1020 1750 0 1 {name=p104 sig_type=std_logic lab=vdd}
T {denser than M3, sets its VDS with R1} 940 1830 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 1500 1750 0 0 {name=R1 W=0.69 L=31 mult=1 model=res_high_po spiceprefix=X}
C {devices/lab_pin.sym} 1500 1720 0 1 {name=p105 sig_type=std_logic lab=pd}
C {devices/lab_pin.sym} 1500 1780 0 1 {name=p106 sig_type=std_logic lab=vcp}
C {devices/lab_pin.sym} 1480 1750 0 0 {name=p107 sig_type=std_logic lab=vss}
T {0.7 Ru, VDS of M3 and M4 about 0.2 V, the rest of the top to M6} 1440 1830 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2000 1750 0 0 {name=M15 L=0.5 W=6 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2020 1720 0 1 {name=p108 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 1980 1750 0 0 {name=p109 sig_type=std_logic lab=pd}
C {devices/lab_pin.sym} 2020 1780 0 1 {name=p110 sig_type=std_logic lab=vcn}
C {devices/lab_pin.sym} 2020 1750 0 1 {name=p111 sig_type=std_logic lab=vdd}
T {10 uA from the M26 diode} 1940 1830 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 0 2050 0 0 {name=R2 W=0.69 L=66.5 mult=1 model=res_high_po spiceprefix=X}
C {devices/lab_pin.sym} 0 2020 0 1 {name=p112 sig_type=std_logic lab=vcn}
C {devices/lab_pin.sym} 0 2080 0 1 {name=p113 sig_type=std_logic lab=nd}
C {devices/lab_pin.sym} -20 2050 0 0 {name=p114 sig_type=std_logic lab=vss}
T {1.5 Ru above the diode, so vcn leaves M9 and M10 their VDS over the degeneration} -60 2130 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 500 2050 0 0 {name=M16 L=1 W=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 520 2020 0 1 {name=p115 sig_type=std_logic lab=nd}
C {devices/lab_pin.sym} 480 2050 0 0 {name=p116 sig_type=std_logic lab=nd}
C {devices/lab_pin.sym} 520 2080 0 1 {name=p117 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 520 2050 0 1 {name=p118 sig_type=std_logic lab=vss}
T {denser than M9 and M10} 440 2130 0 0 0.2 0.2 {}
T {bias filters} -100 2350 0 0 0.35 0.35 {}
C {sky130_fd_pr/res_high_po.sym} 0 2650 0 0 {name=RCP1 W=0.69 L=44.3 mult=1 model=res_high_po spiceprefix=X}
C {devices/lab_pin.sym} 0 2620 0 1 {name=p119 sig_type=std_logic lab=vcp}
C {devices/lab_pin.sym} 0 2680 0 1 {name=p120 sig_type=std_logic lab=cpm}
C {devices/lab_pin.sym} -20 2650 0 0 {name=p121 sig_type=std_logic lab=vss}
T {cascode gate filter} -60 2730 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 500 2650 0 0 {name=RCP2 W=0.69 L=44.3 mult=1 model=res_high_po spiceprefix=X}
C {devices/lab_pin.sym} 500 2620 0 1 {name=p122 sig_type=std_logic lab=cpm}
C {devices/lab_pin.sym} 500 2680 0 1 {name=p123 sig_type=std_logic lab=vcpf}
C {devices/lab_pin.sym} 480 2650 0 0 {name=p124 sig_type=std_logic lab=vss}
T {cascode gate filter} 440 2730 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1000 2650 0 0 {name=C5 W=24.85 L=24.85 MF=8 model=cap_mim_m3_1 spiceprefix=X}
C {devices/lab_pin.sym} 1000 2620 0 1 {name=p125 sig_type=std_logic lab=vcpf}
C {devices/lab_pin.sym} 1000 2680 0 1 {name=p126 sig_type=std_logic lab=vdd}
T {10 pF to vdd, so M5 and M6 follow vdd with M3 and M4} 940 2730 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 1500 2650 0 0 {name=RCN1 W=0.69 L=44.3 mult=1 model=res_high_po spiceprefix=X}
C {devices/lab_pin.sym} 1500 2620 0 1 {name=p127 sig_type=std_logic lab=vcn}
C {devices/lab_pin.sym} 1500 2680 0 1 {name=p128 sig_type=std_logic lab=cnm}
C {devices/lab_pin.sym} 1480 2650 0 0 {name=p129 sig_type=std_logic lab=vss}
T {cascode gate filter} 1440 2730 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 2000 2650 0 0 {name=RCN2 W=0.69 L=44.3 mult=1 model=res_high_po spiceprefix=X}
C {devices/lab_pin.sym} 2000 2620 0 1 {name=p130 sig_type=std_logic lab=cnm}
C {devices/lab_pin.sym} 2000 2680 0 1 {name=p131 sig_type=std_logic lab=vcnf}
C {devices/lab_pin.sym} 1980 2650 0 0 {name=p132 sig_type=std_logic lab=vss}
T {cascode gate filter} 1940 2730 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 0 2950 0 0 {name=C6 W=24.85 L=24.85 MF=8 model=cap_mim_m3_1 spiceprefix=X}
C {devices/lab_pin.sym} 0 2920 0 1 {name=p133 sig_type=std_logic lab=vcnf}
C {devices/lab_pin.sym} 0 2980 0 1 {name=p134 sig_type=std_logic lab=vss}
T {10 pF to vss, M7 and M8 are referred to vss} -60 3030 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 500 2950 0 0 {name=R30 W=0.69 L=44.3 mult=1 model=res_high_po spiceprefix=X}
C {devices/lab_pin.sym} 500 2920 0 1 {name=p135 sig_type=std_logic lab=ib}
C {devices/lab_pin.sym} 500 2980 0 1 {name=p136 sig_type=std_logic lab=vbnf}
C {devices/lab_pin.sym} 480 2950 0 0 {name=p137 sig_type=std_logic lab=vss}
T {tail gate filter, one Ru} 440 3030 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1000 2950 0 0 {name=C7 W=24.85 L=24.85 MF=16 model=cap_mim_m3_1 spiceprefix=X}
C {devices/lab_pin.sym} 1000 2920 0 1 {name=p138 sig_type=std_logic lab=vbnf}
C {devices/lab_pin.sym} 1000 2980 0 1 {name=p139 sig_type=std_logic lab=vss}
T {20 pF, 0.4 us with R30, keeps the ib noise out of the tail} 940 3030 0 0 0.2 0.2 {}
T {reference filter} -100 3250 0 0 0.35 0.35 {}
C {sky130_fd_pr/res_high_po.sym} 0 3550 0 0 {name=RV1 W=0.69 L=44.3 mult=1 model=res_high_po spiceprefix=X}
C {devices/lab_pin.sym} 0 3520 0 1 {name=p140 sig_type=std_logic lab=vref}
C {devices/lab_pin.sym} 0 3580 0 1 {name=p141 sig_type=std_logic lab=vf1}
C {devices/lab_pin.sym} -20 3550 0 0 {name=p142 sig_type=std_logic lab=vss}
T {reference filter unit 1} -60 3630 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 500 3550 0 0 {name=RV2 W=0.69 L=44.3 mult=1 model=res_high_po spiceprefix=X}
C {devices/lab_pin.sym} 500 3520 0 1 {name=p143 sig_type=std_logic lab=vf1}
C {devices/lab_pin.sym} 500 3580 0 1 {name=p144 sig_type=std_logic lab=vf2}
C {devices/lab_pin.sym} 480 3550 0 0 {name=p145 sig_type=std_logic lab=vss}
T {reference filter unit 2} 440 3630 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 1000 3550 0 0 {name=RV3 W=0.69 L=44.3 mult=1 model=res_high_po spiceprefix=X}
C {devices/lab_pin.sym} 1000 3520 0 1 {name=p146 sig_type=std_logic lab=vf2}
C {devices/lab_pin.sym} 1000 3580 0 1 {name=p147 sig_type=std_logic lab=vf3}
C {devices/lab_pin.sym} 980 3550 0 0 {name=p148 sig_type=std_logic lab=vss}
T {reference filter unit 3} 940 3630 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 1500 3550 0 0 {name=RV4 W=0.69 L=44.3 mult=1 model=res_high_po spiceprefix=X}
C {devices/lab_pin.sym} 1500 3520 0 1 {name=p149 sig_type=std_logic lab=vf3}
C {devices/lab_pin.sym} 1500 3580 0 1 {name=p150 sig_type=std_logic lab=vf4}
C {devices/lab_pin.sym} 1480 3550 0 0 {name=p151 sig_type=std_logic lab=vss}
T {reference filter unit 4} 1440 3630 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 2000 3550 0 0 {name=RV5 W=0.69 L=44.3 mult=1 model=res_high_po spiceprefix=X}
C {devices/lab_pin.sym} 2000 3520 0 1 {name=p152 sig_type=std_logic lab=vf4}
C {devices/lab_pin.sym} 2000 3580 0 1 {name=p153 sig_type=std_logic lab=vf5}
C {devices/lab_pin.sym} 1980 3550 0 0 {name=p154 sig_type=std_logic lab=vss}
T {reference filter unit 5} 1940 3630 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 0 3850 0 0 {name=RV6 W=0.69 L=44.3 mult=1 model=res_high_po spiceprefix=X}
C {devices/lab_pin.sym} 0 3820 0 1 {name=p155 sig_type=std_logic lab=vf5}
C {devices/lab_pin.sym} 0 3880 0 1 {name=p156 sig_type=std_logic lab=vf6}
C {devices/lab_pin.sym} -20 3850 0 0 {name=p157 sig_type=std_logic lab=vss}
T {reference filter unit 6} -60 3930 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 500 3850 0 0 {name=RV7 W=0.69 L=44.3 mult=1 model=res_high_po spiceprefix=X}
C {devices/lab_pin.sym} 500 3820 0 1 {name=p158 sig_type=std_logic lab=vf6}
C {devices/lab_pin.sym} 500 3880 0 1 {name=p159 sig_type=std_logic lab=vf7}
C {devices/lab_pin.sym} 480 3850 0 0 {name=p160 sig_type=std_logic lab=vss}
T {reference filter unit 7} 440 3930 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 1000 3850 0 0 {name=RV8 W=0.69 L=44.3 mult=1 model=res_high_po spiceprefix=X}
C {devices/lab_pin.sym} 1000 3820 0 1 {name=p161 sig_type=std_logic lab=vf7}
C {devices/lab_pin.sym} 1000 3880 0 1 {name=p162 sig_type=std_logic lab=vf8}
C {devices/lab_pin.sym} 980 3850 0 0 {name=p163 sig_type=std_logic lab=vss}
T {reference filter unit 8} 940 3930 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 1500 3850 0 0 {name=RV9 W=0.69 L=44.3 mult=1 model=res_high_po spiceprefix=X}
C {devices/lab_pin.sym} 1500 3820 0 1 {name=p164 sig_type=std_logic lab=vf8}
C {devices/lab_pin.sym} 1500 3880 0 1 {name=p165 sig_type=std_logic lab=vf9}
C {devices/lab_pin.sym} 1480 3850 0 0 {name=p166 sig_type=std_logic lab=vss}
T {reference filter unit 9} 1440 3930 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 2000 3850 0 0 {name=RV10 W=0.69 L=44.3 mult=1 model=res_high_po spiceprefix=X}
C {devices/lab_pin.sym} 2000 3820 0 1 {name=p167 sig_type=std_logic lab=vf9}
C {devices/lab_pin.sym} 2000 3880 0 1 {name=p168 sig_type=std_logic lab=vf10}
C {devices/lab_pin.sym} 1980 3850 0 0 {name=p169 sig_type=std_logic lab=vss}
T {reference filter unit 10} 1940 3930 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 0 4150 0 0 {name=RV11 W=0.69 L=44.3 mult=1 model=res_high_po spiceprefix=X}
C {devices/lab_pin.sym} 0 4120 0 1 {name=p170 sig_type=std_logic lab=vf10}
C {devices/lab_pin.sym} 0 4180 0 1 {name=p171 sig_type=std_logic lab=vf11}
C {devices/lab_pin.sym} -20 4150 0 0 {name=p172 sig_type=std_logic lab=vss}
T {reference filter unit 11} -60 4230 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 500 4150 0 0 {name=RV12 W=0.69 L=44.3 mult=1 model=res_high_po spiceprefix=X}
C {devices/lab_pin.sym} 500 4120 0 1 {name=p173 sig_type=std_logic lab=vf11}
C {devices/lab_pin.sym} 500 4180 0 1 {name=p174 sig_type=std_logic lab=vf12}
C {devices/lab_pin.sym} 480 4150 0 0 {name=p175 sig_type=std_logic lab=vss}
T {reference filter unit 12} 440 4230 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 1000 4150 0 0 {name=RV13 W=0.69 L=44.3 mult=1 model=res_high_po spiceprefix=X}
C {devices/lab_pin.sym} 1000 4120 0 1 {name=p176 sig_type=std_logic lab=vf12}
C {devices/lab_pin.sym} 1000 4180 0 1 {name=p177 sig_type=std_logic lab=vf13}
C {devices/lab_pin.sym} 980 4150 0 0 {name=p178 sig_type=std_logic lab=vss}
T {reference filter unit 13} 940 4230 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 1500 4150 0 0 {name=RV14 W=0.69 L=44.3 mult=1 model=res_high_po spiceprefix=X}
C {devices/lab_pin.sym} 1500 4120 0 1 {name=p179 sig_type=std_logic lab=vf13}
C {devices/lab_pin.sym} 1500 4180 0 1 {name=p180 sig_type=std_logic lab=vf14}
C {devices/lab_pin.sym} 1480 4150 0 0 {name=p181 sig_type=std_logic lab=vss}
T {reference filter unit 14} 1440 4230 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 2000 4150 0 0 {name=RV15 W=0.69 L=44.3 mult=1 model=res_high_po spiceprefix=X}
C {devices/lab_pin.sym} 2000 4120 0 1 {name=p182 sig_type=std_logic lab=vf14}
C {devices/lab_pin.sym} 2000 4180 0 1 {name=p183 sig_type=std_logic lab=vf15}
C {devices/lab_pin.sym} 1980 4150 0 0 {name=p184 sig_type=std_logic lab=vss}
T {reference filter unit 15} 1940 4230 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 0 4450 0 0 {name=RV16 W=0.69 L=44.3 mult=1 model=res_high_po spiceprefix=X}
C {devices/lab_pin.sym} 0 4420 0 1 {name=p185 sig_type=std_logic lab=vf15}
C {devices/lab_pin.sym} 0 4480 0 1 {name=p186 sig_type=std_logic lab=vf16}
C {devices/lab_pin.sym} -20 4450 0 0 {name=p187 sig_type=std_logic lab=vss}
T {reference filter unit 16} -60 4530 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 500 4450 0 0 {name=RV17 W=0.69 L=44.3 mult=1 model=res_high_po spiceprefix=X}
C {devices/lab_pin.sym} 500 4420 0 1 {name=p188 sig_type=std_logic lab=vf16}
C {devices/lab_pin.sym} 500 4480 0 1 {name=p189 sig_type=std_logic lab=vf17}
C {devices/lab_pin.sym} 480 4450 0 0 {name=p190 sig_type=std_logic lab=vss}
T {reference filter unit 17} 440 4530 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 1000 4450 0 0 {name=RV18 W=0.69 L=44.3 mult=1 model=res_high_po spiceprefix=X}
C {devices/lab_pin.sym} 1000 4420 0 1 {name=p191 sig_type=std_logic lab=vf17}
C {devices/lab_pin.sym} 1000 4480 0 1 {name=p192 sig_type=std_logic lab=vf18}
C {devices/lab_pin.sym} 980 4450 0 0 {name=p193 sig_type=std_logic lab=vss}
T {reference filter unit 18} 940 4530 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 1500 4450 0 0 {name=RV19 W=0.69 L=44.3 mult=1 model=res_high_po spiceprefix=X}
C {devices/lab_pin.sym} 1500 4420 0 1 {name=p194 sig_type=std_logic lab=vf18}
C {devices/lab_pin.sym} 1500 4480 0 1 {name=p195 sig_type=std_logic lab=vf19}
C {devices/lab_pin.sym} 1480 4450 0 0 {name=p196 sig_type=std_logic lab=vss}
T {reference filter unit 19} 1440 4530 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 2000 4450 0 0 {name=RV20 W=0.69 L=44.3 mult=1 model=res_high_po spiceprefix=X}
C {devices/lab_pin.sym} 2000 4420 0 1 {name=p197 sig_type=std_logic lab=vf19}
C {devices/lab_pin.sym} 2000 4480 0 1 {name=p198 sig_type=std_logic lab=vrf}
C {devices/lab_pin.sym} 1980 4450 0 0 {name=p199 sig_type=std_logic lab=vss}
T {reference filter unit 20} 1940 4530 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 0 4750 0 0 {name=C3 W=24.85 L=24.85 MF=32 model=cap_mim_m3_1 spiceprefix=X}
C {devices/lab_pin.sym} 0 4720 0 1 {name=p200 sig_type=std_logic lab=vrf}
C {devices/lab_pin.sym} 0 4780 0 1 {name=p201 sig_type=std_logic lab=vss}
T {40 pF, 17 us with the 20 Ru, the reference's noise would add to IN's} -60 4830 0 0 0.2 0.2 {}
T {feedback} -100 5050 0 0 0.35 0.35 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 0 5350 0 0 {name=C1 W=24.85 L=24.85 MF=24 model=cap_mim_m3_1 spiceprefix=X}
C {devices/lab_pin.sym} 0 5320 0 1 {name=p202 sig_type=std_logic lab=out}
C {devices/lab_pin.sym} 0 5380 0 1 {name=p203 sig_type=std_logic lab=cfz}
T {Cf 30 pF, bottom plate on cfz, off the output} -60 5430 0 0 0.2 0.2 {}
C {devices/capa.sym} 500 5350 0 0 {name=Cw5 value=1.5p}
C {devices/lab_pin.sym} 500 5320 0 1 {name=p204 sig_type=std_logic lab=cfz}
C {devices/lab_pin.sym} 500 5380 0 1 {name=p205 sig_type=std_logic lab=vss}
T {estimated bottom plate and wire load} 440 5430 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 1000 5350 0 0 {name=R3 W=0.69 L=44.3 mult=1 model=res_high_po spiceprefix=X}
C {devices/lab_pin.sym} 1000 5320 0 1 {name=p206 sig_type=std_logic lab=out}
C {devices/lab_pin.sym} 1000 5380 0 1 {name=p207 sig_type=std_logic lab=rf1}
C {devices/lab_pin.sym} 980 5350 0 0 {name=p208 sig_type=std_logic lab=vss}
T {Rf unit 1, 7 Ru for Rf Cf of 4.5 us} 940 5430 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 1500 5350 0 0 {name=R4 W=0.69 L=44.3 mult=1 model=res_high_po spiceprefix=X}
C {devices/lab_pin.sym} 1500 5320 0 1 {name=p209 sig_type=std_logic lab=rf1}
C {devices/lab_pin.sym} 1500 5380 0 1 {name=p210 sig_type=std_logic lab=rf2}
C {devices/lab_pin.sym} 1480 5350 0 0 {name=p211 sig_type=std_logic lab=vss}
T {Rf unit 2, 7 Ru for Rf Cf of 4.5 us} 1440 5430 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 2000 5350 0 0 {name=R5 W=0.69 L=44.3 mult=1 model=res_high_po spiceprefix=X}
C {devices/lab_pin.sym} 2000 5320 0 1 {name=p212 sig_type=std_logic lab=rf2}
C {devices/lab_pin.sym} 2000 5380 0 1 {name=p213 sig_type=std_logic lab=rf3}
C {devices/lab_pin.sym} 1980 5350 0 0 {name=p214 sig_type=std_logic lab=vss}
T {Rf unit 3, 7 Ru for Rf Cf of 4.5 us} 1940 5430 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 0 5650 0 0 {name=R6 W=0.69 L=44.3 mult=1 model=res_high_po spiceprefix=X}
C {devices/lab_pin.sym} 0 5620 0 1 {name=p215 sig_type=std_logic lab=rf3}
C {devices/lab_pin.sym} 0 5680 0 1 {name=p216 sig_type=std_logic lab=rf4}
C {devices/lab_pin.sym} -20 5650 0 0 {name=p217 sig_type=std_logic lab=vss}
T {Rf unit 4, 7 Ru for Rf Cf of 4.5 us} -60 5730 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 500 5650 0 0 {name=R7 W=0.69 L=44.3 mult=1 model=res_high_po spiceprefix=X}
C {devices/lab_pin.sym} 500 5620 0 1 {name=p218 sig_type=std_logic lab=rf4}
C {devices/lab_pin.sym} 500 5680 0 1 {name=p219 sig_type=std_logic lab=rf5}
C {devices/lab_pin.sym} 480 5650 0 0 {name=p220 sig_type=std_logic lab=vss}
T {Rf unit 5, 7 Ru for Rf Cf of 4.5 us} 440 5730 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 1000 5650 0 0 {name=R8 W=0.69 L=44.3 mult=1 model=res_high_po spiceprefix=X}
C {devices/lab_pin.sym} 1000 5620 0 1 {name=p221 sig_type=std_logic lab=rf5}
C {devices/lab_pin.sym} 1000 5680 0 1 {name=p222 sig_type=std_logic lab=rf6}
C {devices/lab_pin.sym} 980 5650 0 0 {name=p223 sig_type=std_logic lab=vss}
T {Rf unit 6, 7 Ru for Rf Cf of 4.5 us} 940 5730 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 1500 5650 0 0 {name=R9 W=0.69 L=44.3 mult=1 model=res_high_po spiceprefix=X}
C {devices/lab_pin.sym} 1500 5620 0 1 {name=p224 sig_type=std_logic lab=rf6}
C {devices/lab_pin.sym} 1500 5680 0 1 {name=p225 sig_type=std_logic lab=fb}
C {devices/lab_pin.sym} 1480 5650 0 0 {name=p226 sig_type=std_logic lab=vss}
T {Rf unit 7, 7 Ru for Rf Cf of 4.5 us} 1440 5730 0 0 0.2 0.2 {}
C {devices/capa.sym} 2000 5650 0 0 {name=Cw6 value=0.5p}
C {devices/lab_pin.sym} 2000 5620 0 1 {name=p227 sig_type=std_logic lab=fb}
C {devices/lab_pin.sym} 2000 5680 0 1 {name=p228 sig_type=std_logic lab=vss}
T {estimated wire load} 1940 5730 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 0 5950 0 0 {name=Rz1 W=5.73 L=20 mult=1 model=res_high_po spiceprefix=X}
C {devices/lab_pin.sym} 0 5920 0 1 {name=p229 sig_type=std_logic lab=cfz}
C {devices/lab_pin.sym} 0 5980 0 1 {name=p230 sig_type=std_logic lab=fb}
C {devices/lab_pin.sym} -20 5950 0 0 {name=p231 sig_type=std_logic lab=vss}
T {zero Cf (Rz - 1/gm), about 20 ns at tt} -60 6030 0 0 0.2 0.2 {}
T {GAIN switch} -100 6250 0 0 0.35 0.35 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 0 6550 0 0 {name=C2 W=24.85 L=24.85 MF=24 model=cap_mim_m3_1 spiceprefix=X}
C {devices/lab_pin.sym} 0 6520 0 1 {name=p232 sig_type=std_logic lab=cg}
C {devices/lab_pin.sym} 0 6580 0 1 {name=p233 sig_type=std_logic lab=out}
T {second 30 pF for the 100-pe range} -60 6630 0 0 0.2 0.2 {}
C {devices/capa.sym} 500 6550 0 0 {name=Cw7 value=1.5p}
C {devices/lab_pin.sym} 500 6520 0 1 {name=p234 sig_type=std_logic lab=out}
C {devices/lab_pin.sym} 500 6580 0 1 {name=p235 sig_type=std_logic lab=vss}
T {estimated wire load} 440 6630 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1000 6550 0 0 {name=M17 L=0.35 W=100 nf=20 mult=2 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 1020 6520 0 1 {name=p236 sig_type=std_logic lab=fb}
C {devices/lab_pin.sym} 980 6550 0 0 {name=p237 sig_type=std_logic lab=gainn}
C {devices/lab_pin.sym} 1020 6580 0 1 {name=p238 sig_type=std_logic lab=cgs}
C {devices/lab_pin.sym} 1020 6550 0 1 {name=p239 sig_type=std_logic lab=vdd}
T {lvt gate, Ron under 75 Ohm with M18} 940 6630 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1500 6550 0 0 {name=M18 L=0.35 W=50 nf=10 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 1520 6520 0 1 {name=p240 sig_type=std_logic lab=cgs}
C {devices/lab_pin.sym} 1480 6550 0 0 {name=p241 sig_type=std_logic lab=gainp}
C {devices/lab_pin.sym} 1520 6580 0 1 {name=p242 sig_type=std_logic lab=fb}
C {devices/lab_pin.sym} 1520 6550 0 1 {name=p243 sig_type=std_logic lab=vss}
T {carries most of the current at the IN level} 1440 6630 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 2000 6550 0 0 {name=M19 L=4 W=1 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 2020 6520 0 1 {name=p244 sig_type=std_logic lab=out}
C {devices/lab_pin.sym} 1980 6550 0 0 {name=p245 sig_type=std_logic lab=gainp}
C {devices/lab_pin.sym} 2020 6580 0 1 {name=p246 sig_type=std_logic lab=cg}
C {devices/lab_pin.sym} 2020 6550 0 1 {name=p247 sig_type=std_logic lab=vdd}
T {weak keeper, off plate follows out} 1940 6630 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 0 6850 0 0 {name=Rz2 W=5.73 L=20 mult=1 model=res_high_po spiceprefix=X}
C {devices/lab_pin.sym} 0 6820 0 1 {name=p248 sig_type=std_logic lab=cg}
C {devices/lab_pin.sym} 0 6880 0 1 {name=p249 sig_type=std_logic lab=cgs}
C {devices/lab_pin.sym} -20 6850 0 0 {name=p250 sig_type=std_logic lab=vss}
T {matched to Rz1} -60 6930 0 0 0.2 0.2 {}
C {devices/capa.sym} 500 6850 0 0 {name=Cw8 value=0.2p}
C {devices/lab_pin.sym} 500 6820 0 1 {name=p251 sig_type=std_logic lab=cg}
C {devices/lab_pin.sym} 500 6880 0 1 {name=p252 sig_type=std_logic lab=vss}
T {estimated wire load} 440 6930 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1000 6850 0 0 {name=M20 L=0.15 W=2 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1020 6820 0 1 {name=p253 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 980 6850 0 0 {name=p254 sig_type=std_logic lab=gain}
C {devices/lab_pin.sym} 1020 6880 0 1 {name=p255 sig_type=std_logic lab=gainn}
C {devices/lab_pin.sym} 1020 6850 0 1 {name=p256 sig_type=std_logic lab=vdd}
T {pin buffer} 940 6930 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1500 6850 0 0 {name=M21 L=0.15 W=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1520 6820 0 1 {name=p257 sig_type=std_logic lab=gainn}
C {devices/lab_pin.sym} 1480 6850 0 0 {name=p258 sig_type=std_logic lab=gain}
C {devices/lab_pin.sym} 1520 6880 0 1 {name=p259 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1520 6850 0 1 {name=p260 sig_type=std_logic lab=vss}
T {pin buffer} 1440 6930 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2000 6850 0 0 {name=M22 L=0.15 W=4 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2020 6820 0 1 {name=p261 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 1980 6850 0 0 {name=p262 sig_type=std_logic lab=gainn}
C {devices/lab_pin.sym} 2020 6880 0 1 {name=p263 sig_type=std_logic lab=gainp}
C {devices/lab_pin.sym} 2020 6850 0 1 {name=p264 sig_type=std_logic lab=vdd}
T {switch driver} 1940 6930 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 7150 0 0 {name=M23 L=0.15 W=2 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 7120 0 1 {name=p265 sig_type=std_logic lab=gainp}
C {devices/lab_pin.sym} -20 7150 0 0 {name=p266 sig_type=std_logic lab=gainn}
C {devices/lab_pin.sym} 20 7180 0 1 {name=p267 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 20 7150 0 1 {name=p268 sig_type=std_logic lab=vss}
T {switch driver} -60 7230 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 0 7500 0 0 {name=Rg1 W=0.69 L=44.3 mult=1 model=res_high_po spiceprefix=X}
C {devices/lab_pin.sym} 0 7470 0 1 {name=p301 sig_type=std_logic lab=out}
C {devices/lab_pin.sym} 0 7530 0 1 {name=p302 sig_type=std_logic lab=rg1}
C {devices/lab_pin.sym} -20 7500 0 0 {name=p303 sig_type=std_logic lab=vss}
T {second Rf unit 1, in with the second Cf so Rf Cf stays 4.5 us} -60 7580 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 500 7500 0 0 {name=Rg2 W=0.69 L=44.3 mult=1 model=res_high_po spiceprefix=X}
C {devices/lab_pin.sym} 500 7470 0 1 {name=p304 sig_type=std_logic lab=rg1}
C {devices/lab_pin.sym} 500 7530 0 1 {name=p305 sig_type=std_logic lab=rg2}
C {devices/lab_pin.sym} 480 7500 0 0 {name=p306 sig_type=std_logic lab=vss}
T {second Rf unit 2, in with the second Cf so Rf Cf stays 4.5 us} 440 7580 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 1000 7500 0 0 {name=Rg3 W=0.69 L=44.3 mult=1 model=res_high_po spiceprefix=X}
C {devices/lab_pin.sym} 1000 7470 0 1 {name=p307 sig_type=std_logic lab=rg2}
C {devices/lab_pin.sym} 1000 7530 0 1 {name=p308 sig_type=std_logic lab=rg3}
C {devices/lab_pin.sym} 980 7500 0 0 {name=p309 sig_type=std_logic lab=vss}
T {second Rf unit 3, in with the second Cf so Rf Cf stays 4.5 us} 940 7580 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 1500 7500 0 0 {name=Rg4 W=0.69 L=44.3 mult=1 model=res_high_po spiceprefix=X}
C {devices/lab_pin.sym} 1500 7470 0 1 {name=p310 sig_type=std_logic lab=rg3}
C {devices/lab_pin.sym} 1500 7530 0 1 {name=p311 sig_type=std_logic lab=rg4}
C {devices/lab_pin.sym} 1480 7500 0 0 {name=p312 sig_type=std_logic lab=vss}
T {second Rf unit 4, in with the second Cf so Rf Cf stays 4.5 us} 1440 7580 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 2000 7500 0 0 {name=Rg5 W=0.69 L=44.3 mult=1 model=res_high_po spiceprefix=X}
C {devices/lab_pin.sym} 2000 7470 0 1 {name=p313 sig_type=std_logic lab=rg4}
C {devices/lab_pin.sym} 2000 7530 0 1 {name=p314 sig_type=std_logic lab=rg5}
C {devices/lab_pin.sym} 1980 7500 0 0 {name=p315 sig_type=std_logic lab=vss}
T {second Rf unit 5, in with the second Cf so Rf Cf stays 4.5 us} 1940 7580 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 2500 7500 0 0 {name=Rg6 W=0.69 L=44.3 mult=1 model=res_high_po spiceprefix=X}
C {devices/lab_pin.sym} 2500 7470 0 1 {name=p316 sig_type=std_logic lab=rg5}
C {devices/lab_pin.sym} 2500 7530 0 1 {name=p317 sig_type=std_logic lab=rg6}
C {devices/lab_pin.sym} 2480 7500 0 0 {name=p318 sig_type=std_logic lab=vss}
T {second Rf unit 6, in with the second Cf so Rf Cf stays 4.5 us} 2440 7580 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 3000 7500 0 0 {name=Rg7 W=0.69 L=44.3 mult=1 model=res_high_po spiceprefix=X}
C {devices/lab_pin.sym} 3000 7470 0 1 {name=p319 sig_type=std_logic lab=rg6}
C {devices/lab_pin.sym} 3000 7530 0 1 {name=p320 sig_type=std_logic lab=rgs}
C {devices/lab_pin.sym} 2980 7500 0 0 {name=p321 sig_type=std_logic lab=vss}
T {second Rf unit 7, in with the second Cf so Rf Cf stays 4.5 us} 2940 7580 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 0 7800 0 0 {name=M27 L=0.35 W=10 nf=2 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 20 7770 0 1 {name=p322 sig_type=std_logic lab=rgs}
C {devices/lab_pin.sym} -20 7800 0 0 {name=p323 sig_type=std_logic lab=gainn}
C {devices/lab_pin.sym} 20 7830 0 1 {name=p324 sig_type=std_logic lab=fb}
C {devices/lab_pin.sym} 20 7800 0 1 {name=p325 sig_type=std_logic lab=vdd}
T {lvt gate, Ron under 1% of Rf at IN's level} -60 7880 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 500 7800 0 0 {name=M28 L=0.35 W=5 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 520 7770 0 1 {name=p326 sig_type=std_logic lab=rgs}
C {devices/lab_pin.sym} 480 7800 0 0 {name=p327 sig_type=std_logic lab=gainp}
C {devices/lab_pin.sym} 520 7830 0 1 {name=p328 sig_type=std_logic lab=fb}
C {devices/lab_pin.sym} 520 7800 0 1 {name=p329 sig_type=std_logic lab=vss}
T {helps M24 at the fast corners} 440 7880 0 0 0.2 0.2 {}
