v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {sky130_fd_pr/res_high_po.sym} 0 0 0 0 {name=R1 W=0.69 L=43.4 mult=1 model=res_high_po spiceprefix=X}
C {devices/lab_pin.sym} 0 -30 0 1 {name=l_R1_P sig_type=std_logic lab=in}
C {devices/lab_pin.sym} 0 30 0 1 {name=l_R1_M sig_type=std_logic lab=out}
C {devices/lab_pin.sym} -20 0 0 0 {name=l_R1_B sig_type=std_logic lab=vss}
T {one Ru, 21.0 kOhm at tt} 40 40 0 0 0.18 0.18 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 420 0 0 0 {name=C1A W=8.2 L=8.2 MF=7 model=cap_mim_m3_1 spiceprefix=X}
C {devices/lab_pin.sym} 420 -30 0 1 {name=l_C1A_c0 sig_type=std_logic lab=out}
C {devices/lab_pin.sym} 420 30 0 1 {name=l_C1A_c1 sig_type=std_logic lab=plate0}
T {7 Cu of 8.2 um, 20.6 ns with one Ru at tt} 460 40 0 0 0.18 0.18 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 840 0 0 0 {name=C1B W=8.2 L=8.2 MF=14 model=cap_mim_m3_1 spiceprefix=X}
C {devices/lab_pin.sym} 840 -30 0 1 {name=l_C1B_c0 sig_type=std_logic lab=out}
C {devices/lab_pin.sym} 840 30 0 1 {name=l_C1B_c1 sig_type=std_logic lab=plate1}
T {14 Cu} 880 40 0 0 0.18 0.18 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1260 0 0 0 {name=C1C W=8.2 L=8.2 MF=28 model=cap_mim_m3_1 spiceprefix=X}
C {devices/lab_pin.sym} 1260 -30 0 1 {name=l_C1C_c0 sig_type=std_logic lab=out}
C {devices/lab_pin.sym} 1260 30 0 1 {name=l_C1C_c1 sig_type=std_logic lab=plate2}
T {28 Cu} 1300 40 0 0 0.18 0.18 {}
C {sky130_fd_pr/pfet_01v8.sym} 1680 0 0 0 {name=MS0 W=6 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1700 -30 0 1 {name=l_MS0_S sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 1660 0 0 0 {name=l_MS0_G sig_type=std_logic lab=taub0}
C {devices/lab_pin.sym} 1700 30 0 1 {name=l_MS0_D sig_type=std_logic lab=plate0}
C {devices/lab_pin.sym} 1700 0 0 1 {name=l_MS0_B sig_type=std_logic lab=vdd}
T {Ron 700 Ohm at ss puts its zero with the bit near 270 MHz, and a small junction keeps the off plate light} 1720 40 0 0 0.18 0.18 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 260 0 0 {name=MS1 W=12 L=0.15 nf=2 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 230 0 1 {name=l_MS1_S sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} -20 260 0 0 {name=l_MS1_G sig_type=std_logic lab=taub1}
C {devices/lab_pin.sym} 20 290 0 1 {name=l_MS1_D sig_type=std_logic lab=plate1}
C {devices/lab_pin.sym} 20 260 0 1 {name=l_MS1_B sig_type=std_logic lab=vdd}
T {scaled with the bit} 40 300 0 0 0.18 0.18 {}
C {sky130_fd_pr/pfet_01v8.sym} 420 260 0 0 {name=MS2 W=24 L=0.15 nf=4 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 440 230 0 1 {name=l_MS2_S sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 400 260 0 0 {name=l_MS2_G sig_type=std_logic lab=taub2}
C {devices/lab_pin.sym} 440 290 0 1 {name=l_MS2_D sig_type=std_logic lab=plate2}
C {devices/lab_pin.sym} 440 260 0 1 {name=l_MS2_B sig_type=std_logic lab=vdd}
T {scaled with the bit} 460 300 0 0 0.18 0.18 {}
C {sky130_fd_pr/pfet_01v8.sym} 840 260 0 0 {name=MI0P W=1 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 860 230 0 1 {name=l_MI0P_S sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 820 260 0 0 {name=l_MI0P_G sig_type=std_logic lab=tau0}
C {devices/lab_pin.sym} 860 290 0 1 {name=l_MI0P_D sig_type=std_logic lab=taub0}
C {devices/lab_pin.sym} 860 260 0 1 {name=l_MI0P_B sig_type=std_logic lab=vdd}
T {switch gate driver} 880 300 0 0 0.18 0.18 {}
C {sky130_fd_pr/nfet_01v8.sym} 1260 260 0 0 {name=MI0N W=0.5 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1280 230 0 1 {name=l_MI0N_D sig_type=std_logic lab=taub0}
C {devices/lab_pin.sym} 1240 260 0 0 {name=l_MI0N_G sig_type=std_logic lab=tau0}
C {devices/lab_pin.sym} 1280 290 0 1 {name=l_MI0N_S sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1280 260 0 1 {name=l_MI0N_B sig_type=std_logic lab=vss}
T {switch gate driver} 1300 300 0 0 0.18 0.18 {}
C {sky130_fd_pr/pfet_01v8.sym} 1680 260 0 0 {name=MI1P W=1 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1700 230 0 1 {name=l_MI1P_S sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 1660 260 0 0 {name=l_MI1P_G sig_type=std_logic lab=tau1}
C {devices/lab_pin.sym} 1700 290 0 1 {name=l_MI1P_D sig_type=std_logic lab=taub1}
C {devices/lab_pin.sym} 1700 260 0 1 {name=l_MI1P_B sig_type=std_logic lab=vdd}
T {switch gate driver} 1720 300 0 0 0.18 0.18 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 520 0 0 {name=MI1N W=0.5 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 490 0 1 {name=l_MI1N_D sig_type=std_logic lab=taub1}
C {devices/lab_pin.sym} -20 520 0 0 {name=l_MI1N_G sig_type=std_logic lab=tau1}
C {devices/lab_pin.sym} 20 550 0 1 {name=l_MI1N_S sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 20 520 0 1 {name=l_MI1N_B sig_type=std_logic lab=vss}
T {switch gate driver} 40 560 0 0 0.18 0.18 {}
C {sky130_fd_pr/pfet_01v8.sym} 420 520 0 0 {name=MI2P W=1 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 440 490 0 1 {name=l_MI2P_S sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 400 520 0 0 {name=l_MI2P_G sig_type=std_logic lab=tau2}
C {devices/lab_pin.sym} 440 550 0 1 {name=l_MI2P_D sig_type=std_logic lab=taub2}
C {devices/lab_pin.sym} 440 520 0 1 {name=l_MI2P_B sig_type=std_logic lab=vdd}
T {switch gate driver} 460 560 0 0 0.18 0.18 {}
C {sky130_fd_pr/nfet_01v8.sym} 840 520 0 0 {name=MI2N W=0.5 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 860 490 0 1 {name=l_MI2N_D sig_type=std_logic lab=taub2}
C {devices/lab_pin.sym} 820 520 0 0 {name=l_MI2N_G sig_type=std_logic lab=tau2}
C {devices/lab_pin.sym} 860 550 0 1 {name=l_MI2N_S sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 860 520 0 1 {name=l_MI2N_B sig_type=std_logic lab=vss}
T {switch gate driver} 880 560 0 0 0.18 0.18 {}
C {devices/capa.sym} 1260 520 0 0 {name=Cw0 value=20f m=1}
C {devices/lab_pin.sym} 1260 490 0 1 {name=l_Cw0_p sig_type=std_logic lab=plate0}
C {devices/lab_pin.sym} 1260 550 0 1 {name=l_Cw0_m sig_type=std_logic lab=vss}
T {estimated wire load, MIM bottom plate 2%} 1300 560 0 0 0.18 0.18 {}
C {devices/capa.sym} 1680 520 0 0 {name=Cw1 value=40f m=1}
C {devices/lab_pin.sym} 1680 490 0 1 {name=l_Cw1_p sig_type=std_logic lab=plate1}
C {devices/lab_pin.sym} 1680 550 0 1 {name=l_Cw1_m sig_type=std_logic lab=vss}
T {estimated wire load, MIM bottom plate 2%} 1720 560 0 0 0.18 0.18 {}
C {devices/capa.sym} 0 780 0 0 {name=Cw2 value=79f m=1}
C {devices/lab_pin.sym} 0 750 0 1 {name=l_Cw2_p sig_type=std_logic lab=plate2}
C {devices/lab_pin.sym} 0 810 0 1 {name=l_Cw2_m sig_type=std_logic lab=vss}
T {estimated wire load, MIM bottom plate 2%} 40 820 0 0 0.18 0.18 {}
C {devices/capa.sym} 420 780 0 0 {name=Cw3 value=30f m=1}
C {devices/lab_pin.sym} 420 750 0 1 {name=l_Cw3_p sig_type=std_logic lab=out}
C {devices/lab_pin.sym} 420 810 0 1 {name=l_Cw3_m sig_type=std_logic lab=vss}
T {estimated wire load of x} 460 820 0 0 0.18 0.18 {}
C {devices/ipin.sym} -300 0 0 0 {name=p1 lab=in}
C {devices/opin.sym} -300 40 0 0 {name=p2 lab=out}
C {devices/ipin.sym} -300 80 0 0 {name=p3 lab=tau0}
C {devices/ipin.sym} -300 120 0 0 {name=p4 lab=tau1}
C {devices/ipin.sym} -300 160 0 0 {name=p5 lab=tau2}
C {devices/iopin.sym} -300 200 0 0 {name=p6 lab=vdd}
C {devices/iopin.sym} -300 240 0 0 {name=p7 lab=vss}
T {C1 bank top plates sit on out, bottom plates switch to vdd.} -300 340 0 0 0.3 0.3 {}
T {An off bottom plate idles at vdd through the leakage of its own PMOS switch and} -300 380 0 0 0.3 0.3 {}
T {only swings down with out, so it stays inside the rails with no keeper to load it.} -300 420 0 0 0.3 0.3 {}
