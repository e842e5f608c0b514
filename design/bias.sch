v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {sky130_fd_pr/nfet_01v8.sym} 0 0 0 0 {name=MN0 W=4 L=2 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 -30 0 1 {name=l_MN0_D sig_type=std_logic lab=ibias}
C {devices/lab_pin.sym} -20 0 0 0 {name=l_MN0_G sig_type=std_logic lab=ibias}
C {devices/lab_pin.sym} 20 30 0 1 {name=l_MN0_S sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 20 0 0 1 {name=l_MN0_B sig_type=std_logic lab=vss}
T {input diode, L=2 for mirror accuracy} 40 40 0 0 0.18 0.18 {}
C {sky130_fd_pr/nfet_01v8.sym} 420 0 0 0 {name=MN1 W=4 L=2 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 440 -30 0 1 {name=l_MN1_D sig_type=std_logic lab=pmir}
C {devices/lab_pin.sym} 400 0 0 0 {name=l_MN1_G sig_type=std_logic lab=ibias}
C {devices/lab_pin.sym} 440 30 0 1 {name=l_MN1_S sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 440 0 0 1 {name=l_MN1_B sig_type=std_logic lab=vss}
T {turns the input current around} 460 40 0 0 0.18 0.18 {}
C {sky130_fd_pr/pfet_01v8.sym} 840 0 0 0 {name=MP0 W=8 L=2 nf=2 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 860 -30 0 1 {name=l_MP0_S sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 820 0 0 0 {name=l_MP0_G sig_type=std_logic lab=pmir}
C {devices/lab_pin.sym} 860 30 0 1 {name=l_MP0_D sig_type=std_logic lab=pmir}
C {devices/lab_pin.sym} 860 0 0 1 {name=l_MP0_B sig_type=std_logic lab=vdd}
T {PMOS diode, VSD about 1 V at ss_cold} 880 40 0 0 0.18 0.18 {}
C {sky130_fd_pr/nfet_01v8.sym} 1260 0 0 0 {name=MN3 W=0.42 L=10 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1280 -30 0 1 {name=l_MN3_D sig_type=std_logic lab=pmirf}
C {devices/lab_pin.sym} 1240 0 0 0 {name=l_MN3_G sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 1280 30 0 1 {name=l_MN3_S sig_type=std_logic lab=pmir}
C {devices/lab_pin.sym} 1280 0 0 1 {name=l_MN3_B sig_type=std_logic lab=vss}
T {triode resistor of about 0.3 MOhm, gate on vdd so it stays on at every corner} 1300 40 0 0 0.18 0.18 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1680 0 0 0 {name=CF W=7.55 L=7.55 MF=24 model=cap_mim_m3_1 spiceprefix=X}
C {devices/lab_pin.sym} 1680 -30 0 1 {name=l_CF_c0 sig_type=std_logic lab=pmirf}
C {devices/lab_pin.sym} 1680 30 0 1 {name=l_CF_c1 sig_type=std_logic lab=vdd}
T {24 Cu to vdd, a filter corner near 200 kHz} 1720 40 0 0 0.18 0.18 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 260 0 0 {name=MP1 W=8 L=2 nf=2 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 230 0 1 {name=l_MP1_S sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} -20 260 0 0 {name=l_MP1_G sig_type=std_logic lab=pmirf}
C {devices/lab_pin.sym} 20 290 0 1 {name=l_MP1_D sig_type=std_logic lab=ib_pre}
C {devices/lab_pin.sym} 20 260 0 1 {name=l_MP1_B sig_type=std_logic lab=vdd}
T {10 uA to the preamp} 40 300 0 0 0.18 0.18 {}
C {sky130_fd_pr/pfet_01v8.sym} 420 260 0 0 {name=MP2 W=8 L=2 nf=2 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 440 230 0 1 {name=l_MP2_S sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 400 260 0 0 {name=l_MP2_G sig_type=std_logic lab=pmirf}
C {devices/lab_pin.sym} 440 290 0 1 {name=l_MP2_D sig_type=std_logic lab=ib_fvf}
C {devices/lab_pin.sym} 440 260 0 1 {name=l_MP2_B sig_type=std_logic lab=vdd}
T {10 uA to the fvf} 460 300 0 0 0.18 0.18 {}
C {sky130_fd_pr/pfet_01v8.sym} 840 260 0 0 {name=MP3 W=8 L=2 nf=2 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 860 230 0 1 {name=l_MP3_S sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 820 260 0 0 {name=l_MP3_G sig_type=std_logic lab=pmirf}
C {devices/lab_pin.sym} 860 290 0 1 {name=l_MP3_D sig_type=std_logic lab=ib_bp}
C {devices/lab_pin.sym} 860 260 0 1 {name=l_MP3_B sig_type=std_logic lab=vdd}
T {10 uA to the band-pass stage} 880 300 0 0 0.18 0.18 {}
C {sky130_fd_pr/pfet_01v8.sym} 1260 260 0 0 {name=MP4 W=8 L=2 nf=2 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1280 230 0 1 {name=l_MP4_S sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 1240 260 0 0 {name=l_MP4_G sig_type=std_logic lab=pmirf}
C {devices/lab_pin.sym} 1280 290 0 1 {name=l_MP4_D sig_type=std_logic lab=ib_pd}
C {devices/lab_pin.sym} 1280 260 0 1 {name=l_MP4_B sig_type=std_logic lab=vdd}
T {10 uA to the peak detector} 1300 300 0 0 0.18 0.18 {}
C {sky130_fd_pr/pfet_01v8.sym} 1680 260 0 0 {name=MP5 W=8 L=2 nf=2 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1700 230 0 1 {name=l_MP5_S sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 1660 260 0 0 {name=l_MP5_G sig_type=std_logic lab=pmirf}
C {devices/lab_pin.sym} 1700 290 0 1 {name=l_MP5_D sig_type=std_logic lab=vref_csa}
C {devices/lab_pin.sym} 1700 260 0 1 {name=l_MP5_B sig_type=std_logic lab=vdd}
T {10 uA into the reference diode} 1720 300 0 0 0.18 0.18 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 520 0 0 {name=MP6 W=8 L=2 nf=2 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 490 0 1 {name=l_MP6_S sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} -20 520 0 0 {name=l_MP6_G sig_type=std_logic lab=pmirf}
C {devices/lab_pin.sym} 20 550 0 1 {name=l_MP6_D sig_type=std_logic lab=vcm_sh}
C {devices/lab_pin.sym} 20 520 0 1 {name=l_MP6_B sig_type=std_logic lab=vdd}
T {10 uA into the vcm_sh resistor} 40 560 0 0 0.18 0.18 {}
C {sky130_fd_pr/nfet_01v8.sym} 420 520 0 0 {name=MN2 W=1 L=3.3 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 440 490 0 1 {name=l_MN2_D sig_type=std_logic lab=vref_in}
C {devices/lab_pin.sym} 400 520 0 0 {name=l_MN2_G sig_type=std_logic lab=vref_csa}
C {devices/lab_pin.sym} 440 550 0 1 {name=l_MN2_S sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 440 520 0 1 {name=l_MN2_B sig_type=std_logic lab=vss}
T {deep strong inversion near the zero-TC point, 1.04 to 1.16 V over corners, inside the fvf window; gate on vref_csa, so RREF does not move it} 460 560 0 0 0.18 0.18 {}
C {sky130_fd_pr/res_high_po.sym} 840 520 0 0 {name=MR1 W=0.69 L=52.5 mult=1 model=res_high_po spiceprefix=X}
C {devices/lab_pin.sym} 840 490 0 1 {name=l_MR1_P sig_type=std_logic lab=vcm_sh}
C {devices/lab_pin.sym} 840 550 0 1 {name=l_MR1_M sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 820 520 0 0 {name=l_MR1_B sig_type=std_logic lab=vss}
T {25 kOhm gives vcm_sh about 0.25 V} 880 560 0 0 0.18 0.18 {}
C {devices/ipin.sym} -300 0 0 0 {name=p1 lab=ibias}
C {devices/opin.sym} -300 40 0 0 {name=p2 lab=ib_pre}
C {devices/opin.sym} -300 80 0 0 {name=p3 lab=ib_fvf}
C {devices/opin.sym} -300 120 0 0 {name=p4 lab=ib_bp}
C {devices/opin.sym} -300 160 0 0 {name=p5 lab=ib_pd}
C {devices/opin.sym} -300 200 0 0 {name=p6 lab=vref_csa}
C {devices/opin.sym} -300 220 0 0 {name=p11 lab=vref_in}
C {devices/opin.sym} -300 240 0 0 {name=p7 lab=vcm_sh}
C {devices/opin.sym} -300 280 0 0 {name=p10 lab=ib_srv}
C {devices/opin.sym} -300 300 0 0 {name=p12 lab=ib_blh}
C {devices/iopin.sym} -300 320 0 0 {name=p8 lab=vdd}
C {devices/iopin.sym} -300 360 0 0 {name=p9 lab=vss}
T {Every output sources 10 uA, ib_blh 2 uA. Blocks make their own cascode biases from it.} -300 420 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8.sym} 460 780 0 0 {name=MP7 W=8 L=2 nf=2 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 480 750 0 1 {name=l_MP7_S sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 440 780 0 0 {name=l_MP7_G sig_type=std_logic lab=pmirf}
C {devices/lab_pin.sym} 480 810 0 1 {name=l_MP7_D sig_type=std_logic lab=ib_srv}
C {devices/lab_pin.sym} 480 780 0 1 {name=l_MP7_B sig_type=std_logic lab=vdd}
T {10 uA to the baseline servo} 500 820 0 0 0.18 0.18 {}
C {sky130_fd_pr/res_high_po.sym} 880 780 0 0 {name=RREF W=0.69 L=10.35 mult=1 model=res_high_po spiceprefix=X}
C {devices/lab_pin.sym} 880 750 0 1 {name=l_RREF_P sig_type=std_logic lab=vref_csa}
C {devices/lab_pin.sym} 880 810 0 1 {name=l_RREF_M sig_type=std_logic lab=vref_in}
C {devices/lab_pin.sym} 860 780 0 0 {name=l_RREF_B sig_type=std_logic lab=vss}
T {5 kOhm, IN's reference 50 mV under vref_csa; the same res_high_po as Rf, so the servo's standing sink is about 0.33 uA at every corner} 920 820 0 0 0.18 0.18 {}
C {sky130_fd_pr/pfet_01v8.sym} 460 1080 0 0 {name=MP8 W=1.6 L=2 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 480 1050 0 1 {name=l_MP8_S sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 440 1080 0 0 {name=l_MP8_G sig_type=std_logic lab=pmirf}
C {devices/lab_pin.sym} 480 1110 0 1 {name=l_MP8_D sig_type=std_logic lab=ib_blh}
C {devices/lab_pin.sym} 480 1080 0 1 {name=l_MP8_B sig_type=std_logic lab=vdd}
T {2 uA to the baseline holder} 500 1120 0 0 0.18 0.18 {}
