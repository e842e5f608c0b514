v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {sky130_fd_pr/nfet_01v8.sym} 0 0 0 0 {name=M0 W=4 L=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 -30 0 1 {name=l_M0_D sig_type=std_logic lab=ib}
C {devices/lab_pin.sym} -20 0 0 0 {name=l_M0_G sig_type=std_logic lab=ib}
C {devices/lab_pin.sym} 20 30 0 1 {name=l_M0_S sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 20 0 0 1 {name=l_M0_B sig_type=std_logic lab=vss}
T {bias diode, 10 uA at moderate inversion} 40 40 0 0 0.18 0.18 {}
C {sky130_fd_pr/nfet_01v8.sym} 420 0 0 0 {name=M3 W=4 L=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 440 -30 0 1 {name=l_M3_D sig_type=std_logic lab=pb}
C {devices/lab_pin.sym} 400 0 0 0 {name=l_M3_G sig_type=std_logic lab=ib}
C {devices/lab_pin.sym} 440 30 0 1 {name=l_M3_S sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 440 0 0 1 {name=l_M3_B sig_type=std_logic lab=vss}
T {10 uA into the PMOS diode} 460 40 0 0 0.18 0.18 {}
C {sky130_fd_pr/pfet_01v8.sym} 840 0 0 0 {name=M4 W=4 L=1 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 860 -30 0 1 {name=l_M4_S sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 820 0 0 0 {name=l_M4_G sig_type=std_logic lab=pb}
C {devices/lab_pin.sym} 860 30 0 1 {name=l_M4_D sig_type=std_logic lab=pb}
C {devices/lab_pin.sym} 860 0 0 1 {name=l_M4_B sig_type=std_logic lab=vdd}
T {PMOS diode of the current source} 880 40 0 0 0.18 0.18 {}
C {sky130_fd_pr/pfet_01v8.sym} 1260 0 0 0 {name=M5 W=48 L=1 nf=4 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1280 -30 0 1 {name=l_M5_S sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 1240 0 0 0 {name=l_M5_G sig_type=std_logic lab=pbf}
C {devices/lab_pin.sym} 1280 30 0 1 {name=l_M5_D sig_type=std_logic lab=drain}
C {devices/lab_pin.sym} 1280 0 0 1 {name=l_M5_B sig_type=std_logic lab=vdd}
T {120 uA follower current, L=1 for output resistance} 1300 40 0 0 0.18 0.18 {}
C {sky130_fd_pr/nfet_01v8.sym} 1680 0 0 0 {name=M6 W=0.42 L=10 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1700 -30 0 1 {name=l_M6_D sig_type=std_logic lab=pbf}
C {devices/lab_pin.sym} 1660 0 0 0 {name=l_M6_G sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 1700 30 0 1 {name=l_M6_S sig_type=std_logic lab=pb}
C {devices/lab_pin.sym} 1700 0 0 1 {name=l_M6_B sig_type=std_logic lab=vss}
T {triode resistor of about 0.3 MOhm, gate on vdd so it stays on at every corner} 1720 40 0 0 0.18 0.18 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 0 260 0 0 {name=CF W=7.55 L=7.55 MF=24 model=cap_mim_m3_1 spiceprefix=X}
C {devices/lab_pin.sym} 0 230 0 1 {name=l_CF_c0 sig_type=std_logic lab=pbf}
C {devices/lab_pin.sym} 0 290 0 1 {name=l_CF_c1 sig_type=std_logic lab=vdd}
T {24 Cu to vdd, a filter corner near 200 kHz} 40 300 0 0 0.18 0.18 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 420 260 0 0 {name=M1 W=40 L=0.5 nf=4 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 440 230 0 1 {name=l_M1_D sig_type=std_logic lab=drain}
C {devices/lab_pin.sym} 400 260 0 0 {name=l_M1_G sig_type=std_logic lab=in}
C {devices/lab_pin.sym} 440 290 0 1 {name=l_M1_S sig_type=std_logic lab=out}
C {devices/lab_pin.sym} 440 260 0 1 {name=l_M1_B sig_type=std_logic lab=out}
T {lvt follower in an isolated p-well with body on source, W=40 keeps VGS and its gate load low} 460 300 0 0 0.18 0.18 {}
C {sky130_fd_pr/nfet_01v8.sym} 840 260 0 0 {name=M2 W=3 L=0.5 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 860 230 0 1 {name=l_M2_D sig_type=std_logic lab=out}
C {devices/lab_pin.sym} 820 260 0 0 {name=l_M2_G sig_type=std_logic lab=gate}
C {devices/lab_pin.sym} 860 290 0 1 {name=l_M2_S sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 860 260 0 1 {name=l_M2_B sig_type=std_logic lab=vss}
T {small W/L raises VGS, which lifts the upper window edge above vref_csa} 880 300 0 0 0.18 0.18 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1260 260 0 0 {name=Cc W=10.7 L=10.7 MF=1 model=cap_mim_m3_1 spiceprefix=X}
C {devices/lab_pin.sym} 1260 230 0 1 {name=l_Cc_c0 sig_type=std_logic lab=drain}
C {devices/lab_pin.sym} 1260 290 0 1 {name=l_Cc_c1 sig_type=std_logic lab=vss}
T {two Cu of area set the drain pole, so the loop keeps 60 deg with the drawn band-pass input as its load} 1300 300 0 0 0.18 0.18 {}
C {devices/capa.sym} 1680 260 0 0 {name=Cdnw value=0.14p m=1}
C {devices/lab_pin.sym} 1680 230 0 1 {name=l_Cdnw_c0 sig_type=std_logic lab=out}
C {devices/lab_pin.sym} 1680 290 0 1 {name=l_Cdnw_c1 sig_type=std_logic lab=vdd}
T {estimated junction of the follower's isolated p-well to its deep n-well on vdd, 104 um2 at the kit's zero-bias pw2nd figure} 1720 300 0 0 0.18 0.18 {}
C {devices/ipin.sym} -300 0 0 0 {name=p1 lab=in}
C {devices/opin.sym} -300 40 0 0 {name=p2 lab=out}
C {devices/iopin.sym} -300 80 0 0 {name=p3 lab=drain}
C {devices/iopin.sym} -300 120 0 0 {name=p4 lab=gate}
C {devices/iopin.sym} -300 160 0 0 {name=p5 lab=ib}
C {devices/iopin.sym} -300 200 0 0 {name=p6 lab=vdd}
C {devices/iopin.sym} -300 240 0 0 {name=p7 lab=vss}
