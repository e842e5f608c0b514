v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Charge preamplifier, common-source input} 0 -520 0 0 0.5 0.5 {}
C {devices/iopin.sym} 0 -400 0 0 {name=p1 lab=fb}
C {devices/ipin.sym} 150 -400 0 0 {name=p2 lab=inm}
C {devices/opin.sym} 300 -400 0 0 {name=p3 lab=out}
C {devices/ipin.sym} 450 -400 0 0 {name=p4 lab=gain}
C {devices/ipin.sym} 600 -400 0 0 {name=p5 lab=ib}
C {devices/iopin.sym} 750 -400 0 0 {name=p6 lab=vdd}
C {devices/iopin.sym} 900 -400 0 0 {name=p7 lab=vss}
T {input device and cascodes} -100 -350 0 0 0.35 0.35 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 -50 0 0 {name=M1 L=0.35 W=100 nf=20 mult=30 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 -80 0 1 {name=p8 sig_type=std_logic lab=d1}
C {devices/lab_pin.sym} -20 -50 0 0 {name=p9 sig_type=std_logic lab=inm}
C {devices/lab_pin.sym} 20 -20 0 1 {name=p10 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 20 -50 0 1 {name=p11 sig_type=std_logic lab=vss}
T {gm 17.8 mS at 0.8 mA (tt), the whole branch current gives gm to IN} -60 30 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 500 -50 0 0 {name=M2 L=0.35 W=100 nf=20 mult=6 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 520 -80 0 1 {name=p12 sig_type=std_logic lab=out}
C {devices/lab_pin.sym} 480 -50 0 0 {name=p13 sig_type=std_logic lab=vcnf}
C {devices/lab_pin.sym} 520 -20 0 1 {name=p14 sig_type=std_logic lab=d1}
C {devices/lab_pin.sym} 520 -50 0 1 {name=p15 sig_type=std_logic lab=vss}
T {cascode, holds M1 at a VDS of about 0.27 V} 440 30 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1000 -50 0 0 {name=M3 L=0.5 W=105 nf=21 mult=12 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1020 -80 0 1 {name=p16 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 980 -50 0 0 {name=p17 sig_type=std_logic lab=vbpf}
C {devices/lab_pin.sym} 1020 -20 0 1 {name=p18 sig_type=std_logic lab=p3}
C {devices/lab_pin.sym} 1020 -50 0 1 {name=p19 sig_type=std_logic lab=vdd}
T {0.8 mA source, 81 x M14, VDSAT 0.11 V (tt)} 940 30 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1500 -50 0 0 {name=M4 L=0.5 W=100 nf=20 mult=12 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1520 -80 0 1 {name=p20 sig_type=std_logic lab=p3}
C {devices/lab_pin.sym} 1480 -50 0 0 {name=p21 sig_type=std_logic lab=vcpf}
C {devices/lab_pin.sym} 1520 -20 0 1 {name=p22 sig_type=std_logic lab=out}
C {devices/lab_pin.sym} 1520 -50 0 1 {name=p23 sig_type=std_logic lab=vdd}
T {wide cascode, low VDSAT keeps out up to vref_csa + 50 mV at ss_hot} 1440 30 0 0 0.2 0.2 {}
C {devices/capa.sym} 2000 -50 0 0 {name=Cw1 value=0.3p}
C {devices/lab_pin.sym} 2000 -80 0 1 {name=p24 sig_type=std_logic lab=inm}
C {devices/lab_pin.sym} 2000 -20 0 1 {name=p25 sig_type=std_logic lab=vss}
T {estimated wire load} 1940 30 0 0 0.2 0.2 {}
C {devices/capa.sym} 0 250 0 0 {name=Cw2 value=0.3p}
C {devices/lab_pin.sym} 0 220 0 1 {name=p26 sig_type=std_logic lab=d1}
C {devices/lab_pin.sym} 0 280 0 1 {name=p27 sig_type=std_logic lab=vss}
T {estimated wire load} -60 330 0 0 0.2 0.2 {}
C {devices/capa.sym} 500 250 0 0 {name=Cw3 value=0.3p}
C {devices/lab_pin.sym} 500 220 0 1 {name=p28 sig_type=std_logic lab=p3}
C {devices/lab_pin.sym} 500 280 0 1 {name=p29 sig_type=std_logic lab=vss}
T {estimated wire load} 440 330 0 0 0.2 0.2 {}
T {local bias from ib} -100 750 0 0 0.35 0.35 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 1050 0 0 {name=M12 L=1 W=5.2 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 1020 0 1 {name=p30 sig_type=std_logic lab=ib}
C {devices/lab_pin.sym} -20 1050 0 0 {name=p31 sig_type=std_logic lab=ib}
C {devices/lab_pin.sym} 20 1080 0 1 {name=p32 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 20 1050 0 1 {name=p33 sig_type=std_logic lab=vss}
T {ib diode, 10 uA} -60 1130 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 500 1050 0 0 {name=M13 L=1 W=5.2 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 520 1020 0 1 {name=p34 sig_type=std_logic lab=vbp}
C {devices/lab_pin.sym} 480 1050 0 0 {name=p35 sig_type=std_logic lab=ib}
C {devices/lab_pin.sym} 520 1080 0 1 {name=p36 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 520 1050 0 1 {name=p37 sig_type=std_logic lab=vss}
T {10 uA into the replica} 440 1130 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1000 1050 0 0 {name=M14 L=0.5 W=15.6 nf=3 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1020 1020 0 1 {name=p38 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 980 1050 0 0 {name=p39 sig_type=std_logic lab=vbp}
C {devices/lab_pin.sym} 1020 1080 0 1 {name=p40 sig_type=std_logic lab=p1}
C {devices/lab_pin.sym} 1020 1050 0 1 {name=p41 sig_type=std_logic lab=vdd}
T {replica of M3 at 1/81} 940 1130 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1500 1050 0 0 {name=M24 L=0.5 W=15 nf=3 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1520 1020 0 1 {name=p42 sig_type=std_logic lab=p1}
C {devices/lab_pin.sym} 1480 1050 0 0 {name=p43 sig_type=std_logic lab=vcp}
C {devices/lab_pin.sym} 1520 1080 0 1 {name=p44 sig_type=std_logic lab=vbp}
C {devices/lab_pin.sym} 1520 1050 0 1 {name=p45 sig_type=std_logic lab=vdd}
T {cascode so that M14 sees the VDS of M3} 1440 1130 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2000 1050 0 0 {name=M25 L=1 W=5.2 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2020 1020 0 1 {name=p46 sig_type=std_logic lab=vcp}
C {devices/lab_pin.sym} 1980 1050 0 0 {name=p47 sig_type=std_logic lab=ib}
C {devices/lab_pin.sym} 2020 1080 0 1 {name=p48 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 2020 1050 0 1 {name=p49 sig_type=std_logic lab=vss}
T {10 uA sink} 1940 1130 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 1350 0 0 {name=M26 L=0.5 W=6 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 1320 0 1 {name=p50 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} -20 1350 0 0 {name=p51 sig_type=std_logic lab=pd}
C {devices/lab_pin.sym} 20 1380 0 1 {name=p52 sig_type=std_logic lab=pd}
C {devices/lab_pin.sym} 20 1350 0 1 {name=p53 sig_type=std_logic lab=vdd}
T {denser than M3, sets VDS of M3 with R1} -60 1430 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 500 1350 0 0 {name=R1 W=0.69 L=31 mult=1 model=res_high_po spiceprefix=X}
C {devices/lab_pin.sym} 500 1320 0 1 {name=p54 sig_type=std_logic lab=pd}
C {devices/lab_pin.sym} 500 1380 0 1 {name=p55 sig_type=std_logic lab=vcp}
C {devices/lab_pin.sym} 480 1350 0 0 {name=p56 sig_type=std_logic lab=vss}
T {0.7 Ru, VDS of M3 about 0.15 V, the rest of the top to M4} 440 1430 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1000 1350 0 0 {name=M15 L=0.5 W=15.6 nf=3 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1020 1320 0 1 {name=p57 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 980 1350 0 0 {name=p58 sig_type=std_logic lab=vbp}
C {devices/lab_pin.sym} 1020 1380 0 1 {name=p59 sig_type=std_logic lab=vcn}
C {devices/lab_pin.sym} 1020 1350 0 1 {name=p60 sig_type=std_logic lab=vdd}
T {10 uA source} 940 1430 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 1500 1350 0 0 {name=R2 W=0.69 L=44.3 mult=1 model=res_high_po spiceprefix=X}
C {devices/lab_pin.sym} 1500 1320 0 1 {name=p61 sig_type=std_logic lab=vcn}
C {devices/lab_pin.sym} 1500 1380 0 1 {name=p62 sig_type=std_logic lab=nd}
C {devices/lab_pin.sym} 1480 1350 0 0 {name=p63 sig_type=std_logic lab=vss}
T {one Ru above the replica diode} 1440 1430 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2000 1350 0 0 {name=M16 L=0.35 W=2 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2020 1320 0 1 {name=p64 sig_type=std_logic lab=nd}
C {devices/lab_pin.sym} 1980 1350 0 0 {name=p65 sig_type=std_logic lab=nd}
C {devices/lab_pin.sym} 2020 1380 0 1 {name=p66 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 2020 1350 0 1 {name=p67 sig_type=std_logic lab=vss}
T {denser than M2, so vcn leaves M1 its VDS} 1940 1430 0 0 0.2 0.2 {}
T {bias filters} -100 1650 0 0 0.35 0.35 {}
C {sky130_fd_pr/res_high_po.sym} 0 1950 0 0 {name=RB1 W=0.69 L=44.3 mult=1 model=res_high_po spiceprefix=X}
C {devices/lab_pin.sym} 0 1920 0 1 {name=p68 sig_type=std_logic lab=vbp}
C {devices/lab_pin.sym} 0 1980 0 1 {name=p69 sig_type=std_logic lab=bf1}
C {devices/lab_pin.sym} -20 1950 0 0 {name=p70 sig_type=std_logic lab=vss}
T {source gate filter unit 1} -60 2030 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 500 1950 0 0 {name=RB2 W=0.69 L=44.3 mult=1 model=res_high_po spiceprefix=X}
C {devices/lab_pin.sym} 500 1920 0 1 {name=p71 sig_type=std_logic lab=bf1}
C {devices/lab_pin.sym} 500 1980 0 1 {name=p72 sig_type=std_logic lab=bf2}
C {devices/lab_pin.sym} 480 1950 0 0 {name=p73 sig_type=std_logic lab=vss}
T {source gate filter unit 2} 440 2030 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 1000 1950 0 0 {name=RB3 W=0.69 L=44.3 mult=1 model=res_high_po spiceprefix=X}
C {devices/lab_pin.sym} 1000 1920 0 1 {name=p74 sig_type=std_logic lab=bf2}
C {devices/lab_pin.sym} 1000 1980 0 1 {name=p75 sig_type=std_logic lab=bf3}
C {devices/lab_pin.sym} 980 1950 0 0 {name=p76 sig_type=std_logic lab=vss}
T {source gate filter unit 3} 940 2030 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 1500 1950 0 0 {name=RB4 W=0.69 L=44.3 mult=1 model=res_high_po spiceprefix=X}
C {devices/lab_pin.sym} 1500 1920 0 1 {name=p77 sig_type=std_logic lab=bf3}
C {devices/lab_pin.sym} 1500 1980 0 1 {name=p78 sig_type=std_logic lab=bf4}
C {devices/lab_pin.sym} 1480 1950 0 0 {name=p79 sig_type=std_logic lab=vss}
T {source gate filter unit 4} 1440 2030 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 2000 1950 0 0 {name=RB5 W=0.69 L=44.3 mult=1 model=res_high_po spiceprefix=X}
C {devices/lab_pin.sym} 2000 1920 0 1 {name=p80 sig_type=std_logic lab=bf4}
C {devices/lab_pin.sym} 2000 1980 0 1 {name=p81 sig_type=std_logic lab=bf5}
C {devices/lab_pin.sym} 1980 1950 0 0 {name=p82 sig_type=std_logic lab=vss}
T {source gate filter unit 5} 1940 2030 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 0 2250 0 0 {name=RB6 W=0.69 L=44.3 mult=1 model=res_high_po spiceprefix=X}
C {devices/lab_pin.sym} 0 2220 0 1 {name=p83 sig_type=std_logic lab=bf5}
C {devices/lab_pin.sym} 0 2280 0 1 {name=p84 sig_type=std_logic lab=bf6}
C {devices/lab_pin.sym} -20 2250 0 0 {name=p85 sig_type=std_logic lab=vss}
T {source gate filter unit 6} -60 2330 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 500 2250 0 0 {name=RB7 W=0.69 L=44.3 mult=1 model=res_high_po spiceprefix=X}
C {devices/lab_pin.sym} 500 2220 0 1 {name=p86 sig_type=std_logic lab=bf6}
C {devices/lab_pin.sym} 500 2280 0 1 {name=p87 sig_type=std_logic lab=bf7}
C {devices/lab_pin.sym} 480 2250 0 0 {name=p88 sig_type=std_logic lab=vss}
T {source gate filter unit 7} 440 2330 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 1000 2250 0 0 {name=RB8 W=0.69 L=44.3 mult=1 model=res_high_po spiceprefix=X}
C {devices/lab_pin.sym} 1000 2220 0 1 {name=p89 sig_type=std_logic lab=bf7}
C {devices/lab_pin.sym} 1000 2280 0 1 {name=p90 sig_type=std_logic lab=bf8}
C {devices/lab_pin.sym} 980 2250 0 0 {name=p91 sig_type=std_logic lab=vss}
T {source gate filter unit 8} 940 2330 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 1500 2250 0 0 {name=RB9 W=0.69 L=44.3 mult=1 model=res_high_po spiceprefix=X}
C {devices/lab_pin.sym} 1500 2220 0 1 {name=p92 sig_type=std_logic lab=bf8}
C {devices/lab_pin.sym} 1500 2280 0 1 {name=p93 sig_type=std_logic lab=bf9}
C {devices/lab_pin.sym} 1480 2250 0 0 {name=p94 sig_type=std_logic lab=vss}
T {source gate filter unit 9} 1440 2330 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 2000 2250 0 0 {name=RB10 W=0.69 L=44.3 mult=1 model=res_high_po spiceprefix=X}
C {devices/lab_pin.sym} 2000 2220 0 1 {name=p95 sig_type=std_logic lab=bf9}
C {devices/lab_pin.sym} 2000 2280 0 1 {name=p96 sig_type=std_logic lab=bf10}
C {devices/lab_pin.sym} 1980 2250 0 0 {name=p97 sig_type=std_logic lab=vss}
T {source gate filter unit 10} 1940 2330 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 0 2550 0 0 {name=RB11 W=0.69 L=44.3 mult=1 model=res_high_po spiceprefix=X}
C {devices/lab_pin.sym} 0 2520 0 1 {name=p98 sig_type=std_logic lab=bf10}
C {devices/lab_pin.sym} 0 2580 0 1 {name=p99 sig_type=std_logic lab=bf11}
C {devices/lab_pin.sym} -20 2550 0 0 {name=p100 sig_type=std_logic lab=vss}
T {source gate filter unit 11} -60 2630 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 500 2550 0 0 {name=RB12 W=0.69 L=44.3 mult=1 model=res_high_po spiceprefix=X}
C {devices/lab_pin.sym} 500 2520 0 1 {name=p101 sig_type=std_logic lab=bf11}
C {devices/lab_pin.sym} 500 2580 0 1 {name=p102 sig_type=std_logic lab=bf12}
C {devices/lab_pin.sym} 480 2550 0 0 {name=p103 sig_type=std_logic lab=vss}
T {source gate filter unit 12} 440 2630 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 1000 2550 0 0 {name=RB13 W=0.69 L=44.3 mult=1 model=res_high_po spiceprefix=X}
C {devices/lab_pin.sym} 1000 2520 0 1 {name=p104 sig_type=std_logic lab=bf12}
C {devices/lab_pin.sym} 1000 2580 0 1 {name=p105 sig_type=std_logic lab=bf13}
C {devices/lab_pin.sym} 980 2550 0 0 {name=p106 sig_type=std_logic lab=vss}
T {source gate filter unit 13} 940 2630 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 1500 2550 0 0 {name=RB14 W=0.69 L=44.3 mult=1 model=res_high_po spiceprefix=X}
C {devices/lab_pin.sym} 1500 2520 0 1 {name=p107 sig_type=std_logic lab=bf13}
C {devices/lab_pin.sym} 1500 2580 0 1 {name=p108 sig_type=std_logic lab=bf14}
C {devices/lab_pin.sym} 1480 2550 0 0 {name=p109 sig_type=std_logic lab=vss}
T {source gate filter unit 14} 1440 2630 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 2000 2550 0 0 {name=RB15 W=0.69 L=44.3 mult=1 model=res_high_po spiceprefix=X}
C {devices/lab_pin.sym} 2000 2520 0 1 {name=p110 sig_type=std_logic lab=bf14}
C {devices/lab_pin.sym} 2000 2580 0 1 {name=p111 sig_type=std_logic lab=bf15}
C {devices/lab_pin.sym} 1980 2550 0 0 {name=p112 sig_type=std_logic lab=vss}
T {source gate filter unit 15} 1940 2630 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 0 2850 0 0 {name=RB16 W=0.69 L=44.3 mult=1 model=res_high_po spiceprefix=X}
C {devices/lab_pin.sym} 0 2820 0 1 {name=p113 sig_type=std_logic lab=bf15}
C {devices/lab_pin.sym} 0 2880 0 1 {name=p114 sig_type=std_logic lab=bf16}
C {devices/lab_pin.sym} -20 2850 0 0 {name=p115 sig_type=std_logic lab=vss}
T {source gate filter unit 16} -60 2930 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 500 2850 0 0 {name=RB17 W=0.69 L=44.3 mult=1 model=res_high_po spiceprefix=X}
C {devices/lab_pin.sym} 500 2820 0 1 {name=p116 sig_type=std_logic lab=bf16}
C {devices/lab_pin.sym} 500 2880 0 1 {name=p117 sig_type=std_logic lab=bf17}
C {devices/lab_pin.sym} 480 2850 0 0 {name=p118 sig_type=std_logic lab=vss}
T {source gate filter unit 17} 440 2930 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 1000 2850 0 0 {name=RB18 W=0.69 L=44.3 mult=1 model=res_high_po spiceprefix=X}
C {devices/lab_pin.sym} 1000 2820 0 1 {name=p119 sig_type=std_logic lab=bf17}
C {devices/lab_pin.sym} 1000 2880 0 1 {name=p120 sig_type=std_logic lab=bf18}
C {devices/lab_pin.sym} 980 2850 0 0 {name=p121 sig_type=std_logic lab=vss}
T {source gate filter unit 18} 940 2930 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 1500 2850 0 0 {name=RB19 W=0.69 L=44.3 mult=1 model=res_high_po spiceprefix=X}
C {devices/lab_pin.sym} 1500 2820 0 1 {name=p122 sig_type=std_logic lab=bf18}
C {devices/lab_pin.sym} 1500 2880 0 1 {name=p123 sig_type=std_logic lab=bf19}
C {devices/lab_pin.sym} 1480 2850 0 0 {name=p124 sig_type=std_logic lab=vss}
T {source gate filter unit 19} 1440 2930 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 2000 2850 0 0 {name=RB20 W=0.69 L=44.3 mult=1 model=res_high_po spiceprefix=X}
C {devices/lab_pin.sym} 2000 2820 0 1 {name=p125 sig_type=std_logic lab=bf19}
C {devices/lab_pin.sym} 2000 2880 0 1 {name=p126 sig_type=std_logic lab=vbpf}
C {devices/lab_pin.sym} 1980 2850 0 0 {name=p127 sig_type=std_logic lab=vss}
T {source gate filter unit 20} 1940 2930 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 0 3150 0 0 {name=C4 W=24.85 L=24.85 MF=32 model=cap_mim_m3_1 spiceprefix=X}
C {devices/lab_pin.sym} 0 3120 0 1 {name=p128 sig_type=std_logic lab=vbpf}
C {devices/lab_pin.sym} 0 3180 0 1 {name=p129 sig_type=std_logic lab=vdd}
T {40 pF to vdd, 17 us with the 20 Ru, keeps M13 and M14 noise off M3} -60 3230 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 500 3150 0 0 {name=RCP1 W=0.69 L=44.3 mult=1 model=res_high_po spiceprefix=X}
C {devices/lab_pin.sym} 500 3120 0 1 {name=p130 sig_type=std_logic lab=vcp}
C {devices/lab_pin.sym} 500 3180 0 1 {name=p131 sig_type=std_logic lab=cpm}
C {devices/lab_pin.sym} 480 3150 0 0 {name=p132 sig_type=std_logic lab=vss}
T {cascode gate filter} 440 3230 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 1000 3150 0 0 {name=RCP2 W=0.69 L=44.3 mult=1 model=res_high_po spiceprefix=X}
C {devices/lab_pin.sym} 1000 3120 0 1 {name=p133 sig_type=std_logic lab=cpm}
C {devices/lab_pin.sym} 1000 3180 0 1 {name=p134 sig_type=std_logic lab=vcpf}
C {devices/lab_pin.sym} 980 3150 0 0 {name=p135 sig_type=std_logic lab=vss}
T {cascode gate filter} 940 3230 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1500 3150 0 0 {name=C5 W=24.85 L=24.85 MF=8 model=cap_mim_m3_1 spiceprefix=X}
C {devices/lab_pin.sym} 1500 3120 0 1 {name=p136 sig_type=std_logic lab=vcpf}
C {devices/lab_pin.sym} 1500 3180 0 1 {name=p137 sig_type=std_logic lab=vdd}
T {10 pF to vdd, so M4 follows vdd with M3} 1440 3230 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 2000 3150 0 0 {name=RCN1 W=0.69 L=44.3 mult=1 model=res_high_po spiceprefix=X}
C {devices/lab_pin.sym} 2000 3120 0 1 {name=p138 sig_type=std_logic lab=vcn}
C {devices/lab_pin.sym} 2000 3180 0 1 {name=p139 sig_type=std_logic lab=cnm}
C {devices/lab_pin.sym} 1980 3150 0 0 {name=p140 sig_type=std_logic lab=vss}
T {cascode gate filter} 1940 3230 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 0 3450 0 0 {name=RCN2 W=0.69 L=44.3 mult=1 model=res_high_po spiceprefix=X}
C {devices/lab_pin.sym} 0 3420 0 1 {name=p141 sig_type=std_logic lab=cnm}
C {devices/lab_pin.sym} 0 3480 0 1 {name=p142 sig_type=std_logic lab=vcnf}
C {devices/lab_pin.sym} -20 3450 0 0 {name=p143 sig_type=std_logic lab=vss}
T {cascode gate filter} -60 3530 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 500 3450 0 0 {name=C6 W=24.85 L=24.85 MF=8 model=cap_mim_m3_1 spiceprefix=X}
C {devices/lab_pin.sym} 500 3420 0 1 {name=p144 sig_type=std_logic lab=vcnf}
C {devices/lab_pin.sym} 500 3480 0 1 {name=p145 sig_type=std_logic lab=vss}
T {10 pF to vss, M2 is referred to vss} 440 3530 0 0 0.2 0.2 {}
T {feedback} -100 3750 0 0 0.35 0.35 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 0 4050 0 0 {name=C1 W=24.85 L=24.85 MF=24 model=cap_mim_m3_1 spiceprefix=X}
C {devices/lab_pin.sym} 0 4020 0 1 {name=p146 sig_type=std_logic lab=cfz}
C {devices/lab_pin.sym} 0 4080 0 1 {name=p147 sig_type=std_logic lab=out}
T {Cf 30 pF, bottom plate on out} -60 4130 0 0 0.2 0.2 {}
C {devices/capa.sym} 500 4050 0 0 {name=Cw5 value=1.5p}
C {devices/lab_pin.sym} 500 4020 0 1 {name=p148 sig_type=std_logic lab=out}
C {devices/lab_pin.sym} 500 4080 0 1 {name=p149 sig_type=std_logic lab=vss}
T {estimated wire load} 440 4130 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 1000 4050 0 0 {name=R3 W=0.69 L=44.3 mult=1 model=res_high_po spiceprefix=X}
C {devices/lab_pin.sym} 1000 4020 0 1 {name=p150 sig_type=std_logic lab=out}
C {devices/lab_pin.sym} 1000 4080 0 1 {name=p151 sig_type=std_logic lab=rf1}
C {devices/lab_pin.sym} 980 4050 0 0 {name=p152 sig_type=std_logic lab=vss}
T {Rf unit 1, 7 Ru for Rf Cf of 4.5 us} 940 4130 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 1500 4050 0 0 {name=R4 W=0.69 L=44.3 mult=1 model=res_high_po spiceprefix=X}
C {devices/lab_pin.sym} 1500 4020 0 1 {name=p153 sig_type=std_logic lab=rf1}
C {devices/lab_pin.sym} 1500 4080 0 1 {name=p154 sig_type=std_logic lab=rf2}
C {devices/lab_pin.sym} 1480 4050 0 0 {name=p155 sig_type=std_logic lab=vss}
T {Rf unit 2, 7 Ru for Rf Cf of 4.5 us} 1440 4130 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 2000 4050 0 0 {name=R5 W=0.69 L=44.3 mult=1 model=res_high_po spiceprefix=X}
C {devices/lab_pin.sym} 2000 4020 0 1 {name=p156 sig_type=std_logic lab=rf2}
C {devices/lab_pin.sym} 2000 4080 0 1 {name=p157 sig_type=std_logic lab=rf3}
C {devices/lab_pin.sym} 1980 4050 0 0 {name=p158 sig_type=std_logic lab=vss}
T {Rf unit 3, 7 Ru for Rf Cf of 4.5 us} 1940 4130 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 0 4350 0 0 {name=R6 W=0.69 L=44.3 mult=1 model=res_high_po spiceprefix=X}
C {devices/lab_pin.sym} 0 4320 0 1 {name=p159 sig_type=std_logic lab=rf3}
C {devices/lab_pin.sym} 0 4380 0 1 {name=p160 sig_type=std_logic lab=rf4}
C {devices/lab_pin.sym} -20 4350 0 0 {name=p161 sig_type=std_logic lab=vss}
T {Rf unit 4, 7 Ru for Rf Cf of 4.5 us} -60 4430 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 500 4350 0 0 {name=R7 W=0.69 L=44.3 mult=1 model=res_high_po spiceprefix=X}
C {devices/lab_pin.sym} 500 4320 0 1 {name=p162 sig_type=std_logic lab=rf4}
C {devices/lab_pin.sym} 500 4380 0 1 {name=p163 sig_type=std_logic lab=rf5}
C {devices/lab_pin.sym} 480 4350 0 0 {name=p164 sig_type=std_logic lab=vss}
T {Rf unit 5, 7 Ru for Rf Cf of 4.5 us} 440 4430 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 1000 4350 0 0 {name=R8 W=0.69 L=44.3 mult=1 model=res_high_po spiceprefix=X}
C {devices/lab_pin.sym} 1000 4320 0 1 {name=p165 sig_type=std_logic lab=rf5}
C {devices/lab_pin.sym} 1000 4380 0 1 {name=p166 sig_type=std_logic lab=rf6}
C {devices/lab_pin.sym} 980 4350 0 0 {name=p167 sig_type=std_logic lab=vss}
T {Rf unit 6, 7 Ru for Rf Cf of 4.5 us} 940 4430 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 1500 4350 0 0 {name=R9 W=0.69 L=44.3 mult=1 model=res_high_po spiceprefix=X}
C {devices/lab_pin.sym} 1500 4320 0 1 {name=p168 sig_type=std_logic lab=rf6}
C {devices/lab_pin.sym} 1500 4380 0 1 {name=p169 sig_type=std_logic lab=fb}
C {devices/lab_pin.sym} 1480 4350 0 0 {name=p170 sig_type=std_logic lab=vss}
T {Rf unit 7, 7 Ru for Rf Cf of 4.5 us} 1440 4430 0 0 0.2 0.2 {}
C {devices/capa.sym} 2000 4350 0 0 {name=Cw6 value=0.5p}
C {devices/lab_pin.sym} 2000 4320 0 1 {name=p171 sig_type=std_logic lab=fb}
C {devices/lab_pin.sym} 2000 4380 0 1 {name=p172 sig_type=std_logic lab=vss}
T {estimated wire load} 1940 4430 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 0 4650 0 0 {name=Rz1 W=5.73 L=12.5 mult=1 model=res_high_po spiceprefix=X}
C {devices/lab_pin.sym} 0 4620 0 1 {name=p173 sig_type=std_logic lab=fb}
C {devices/lab_pin.sym} 0 4680 0 1 {name=p174 sig_type=std_logic lab=cfz}
C {devices/lab_pin.sym} -20 4650 0 0 {name=p175 sig_type=std_logic lab=vss}
T {zero Cf (Rz - 1/gm), about 20 ns at tt} -60 4730 0 0 0.2 0.2 {}
T {GAIN switch} -100 4950 0 0 0.35 0.35 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 0 5250 0 0 {name=C2 W=24.85 L=24.85 MF=24 model=cap_mim_m3_1 spiceprefix=X}
C {devices/lab_pin.sym} 0 5220 0 1 {name=p176 sig_type=std_logic lab=cg}
C {devices/lab_pin.sym} 0 5280 0 1 {name=p177 sig_type=std_logic lab=out}
T {second 30 pF for the 100-pe range} -60 5330 0 0 0.2 0.2 {}
C {devices/capa.sym} 500 5250 0 0 {name=Cw7 value=1.5p}
C {devices/lab_pin.sym} 500 5220 0 1 {name=p178 sig_type=std_logic lab=out}
C {devices/lab_pin.sym} 500 5280 0 1 {name=p179 sig_type=std_logic lab=vss}
T {estimated wire load} 440 5330 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1000 5250 0 0 {name=M17 L=0.35 W=100 nf=20 mult=2 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 1020 5220 0 1 {name=p180 sig_type=std_logic lab=fb}
C {devices/lab_pin.sym} 980 5250 0 0 {name=p181 sig_type=std_logic lab=gainn}
C {devices/lab_pin.sym} 1020 5280 0 1 {name=p182 sig_type=std_logic lab=cgs}
C {devices/lab_pin.sym} 1020 5250 0 1 {name=p183 sig_type=std_logic lab=vdd}
T {lvt gate, Ron under 75 Ohm with M18} 940 5330 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1500 5250 0 0 {name=M18 L=0.35 W=50 nf=10 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 1520 5220 0 1 {name=p184 sig_type=std_logic lab=cgs}
C {devices/lab_pin.sym} 1480 5250 0 0 {name=p185 sig_type=std_logic lab=gainp}
C {devices/lab_pin.sym} 1520 5280 0 1 {name=p186 sig_type=std_logic lab=fb}
C {devices/lab_pin.sym} 1520 5250 0 1 {name=p187 sig_type=std_logic lab=vss}
T {carries most of the current at the IN level} 1440 5330 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 2000 5250 0 0 {name=M19 L=4 W=1 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 2020 5220 0 1 {name=p188 sig_type=std_logic lab=out}
C {devices/lab_pin.sym} 1980 5250 0 0 {name=p189 sig_type=std_logic lab=gainp}
C {devices/lab_pin.sym} 2020 5280 0 1 {name=p190 sig_type=std_logic lab=cg}
C {devices/lab_pin.sym} 2020 5250 0 1 {name=p191 sig_type=std_logic lab=vdd}
T {weak keeper, off plate follows out} 1940 5330 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 0 5550 0 0 {name=Rz2 W=5.73 L=12.5 mult=1 model=res_high_po spiceprefix=X}
C {devices/lab_pin.sym} 0 5520 0 1 {name=p192 sig_type=std_logic lab=cgs}
C {devices/lab_pin.sym} 0 5580 0 1 {name=p193 sig_type=std_logic lab=cg}
C {devices/lab_pin.sym} -20 5550 0 0 {name=p194 sig_type=std_logic lab=vss}
T {matched to Rz1} -60 5630 0 0 0.2 0.2 {}
C {devices/capa.sym} 500 5550 0 0 {name=Cw8 value=0.2p}
C {devices/lab_pin.sym} 500 5520 0 1 {name=p195 sig_type=std_logic lab=cg}
C {devices/lab_pin.sym} 500 5580 0 1 {name=p196 sig_type=std_logic lab=vss}
T {estimated wire load} 440 5630 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1000 5550 0 0 {name=M20 L=0.15 W=2 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1020 5520 0 1 {name=p197 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 980 5550 0 0 {name=p198 sig_type=std_logic lab=gain}
C {devices/lab_pin.sym} 1020 5580 0 1 {name=p199 sig_type=std_logic lab=gainn}
C {devices/lab_pin.sym} 1020 5550 0 1 {name=p200 sig_type=std_logic lab=vdd}
T {pin buffer} 940 5630 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1500 5550 0 0 {name=M21 L=0.15 W=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1520 5520 0 1 {name=p201 sig_type=std_logic lab=gainn}
C {devices/lab_pin.sym} 1480 5550 0 0 {name=p202 sig_type=std_logic lab=gain}
C {devices/lab_pin.sym} 1520 5580 0 1 {name=p203 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1520 5550 0 1 {name=p204 sig_type=std_logic lab=vss}
T {pin buffer} 1440 5630 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2000 5550 0 0 {name=M22 L=0.15 W=4 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2020 5520 0 1 {name=p205 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 1980 5550 0 0 {name=p206 sig_type=std_logic lab=gainn}
C {devices/lab_pin.sym} 2020 5580 0 1 {name=p207 sig_type=std_logic lab=gainp}
C {devices/lab_pin.sym} 2020 5550 0 1 {name=p208 sig_type=std_logic lab=vdd}
T {switch driver} 1940 5630 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 5850 0 0 {name=M23 L=0.15 W=2 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 5820 0 1 {name=p209 sig_type=std_logic lab=gainp}
C {devices/lab_pin.sym} -20 5850 0 0 {name=p210 sig_type=std_logic lab=gainn}
C {devices/lab_pin.sym} 20 5880 0 1 {name=p211 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 20 5850 0 1 {name=p212 sig_type=std_logic lab=vss}
T {switch driver} -60 5930 0 0 0.2 0.2 {}
