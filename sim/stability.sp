stability: loop gain of every feedback loop at its own port pair
* include
.include build/noonshaper.spice
.include sim/force.spice

* parameters
.param code=2 gain_level=0 npe=0
.param t_release=0 tq=1 t_hold=1

* dut
xdut in out tau0 tau1 tau2 gain hold reset ibias vdd 0 inm fvf_gate fvf_drain vn vsum fbn servo_gate servo_hold
+ recycle_gate recycle_drain blh_gate blh_hold noonshaper_loops

* baseline servo: closed at DC, its gate held for AC, so that the preamplifier's
* break does not also cross the servo's path from csa_out to IN. The servo
* bench measures that loop.
Lservo servo_gate servo_hold 1g
Cservo servo_gate 0 1

* baseline holder: closed at DC, its output held for AC, so that no other break
* also crosses the holder's path from sh_out to the band-pass reference. The
* holder bench measures that loop.
Lblh blh_gate blh_hold 1g
Cblh blh_gate 0 1

* probes: voltage and current injection at each break, x side first
Vcsa inm in dc 0 ac 0
Icsa 0 inm dc 0 ac 0
Vfvf fvf_gate fvf_drain dc 0 ac 0
Ifvf 0 fvf_gate dc 0 ac 0
Vbp vn vsum dc 0 ac 0
Ibp 0 vn dc 0 ac 0
Vpd fbn out dc 0 ac 0
Ipd 0 fbn dc 0 ac 0
Vrep recycle_gate recycle_drain dc 0 ac 0
Irep 0 recycle_gate dc 0 ac 0

* current drawn from OUT so that the charging device conducts
Idraw out 0 dc 0.5u

* control
.control
set num_threads=1
set wr_singlescale
set wr_vecnames

* preamplifier with the SiPM model
alter vcsa acmag=1
ac dec 20 100 10g
wrdata v_csa.txt v(inm) v(in)
alter vcsa acmag=0
alter icsa acmag=1
ac dec 20 100 10g
wrdata i_csa.txt i(vcsa)
alter icsa acmag=0

* cascoded PMOS diode of the preamplifier's recycling mirror
alter vrep acmag=1
ac dec 20 100 10g
wrdata v_recycle.txt v(recycle_gate) v(recycle_drain)
alter vrep acmag=0
alter irep acmag=1
ac dec 20 100 10g
wrdata i_recycle.txt i(vrep)
alter irep acmag=0

* flipped-voltage follower with the band-pass input as its load
alter vfvf acmag=1
ac dec 20 100 10g
wrdata v_fvf.txt v(fvf_gate) v(fvf_drain)
alter vfvf acmag=0
alter ifvf acmag=1
ac dec 20 100 10g
wrdata i_fvf.txt i(vfvf)
alter ifvf acmag=0

* peak detector tracking at 0.5 uA
alter vpd acmag=1
ac dec 20 100 10g
wrdata v_pd_low.txt v(fbn) v(out)
alter vpd acmag=0
alter ipd acmag=1
ac dec 20 100 10g
wrdata i_pd_low.txt i(vpd)
alter ipd acmag=0

* peak detector tracking at 25 uA
alter idraw dc=25u
alter vpd acmag=1
ac dec 20 100 10g
wrdata v_pd_high.txt v(fbn) v(out)
alter vpd acmag=0
alter ipd acmag=1
ac dec 20 100 10g
wrdata i_pd_high.txt i(vpd)

* band-pass stage at the 25 ns and 175 ns settings
foreach setting 1 7
  alterparam code=$setting
  reset
  alter vbp acmag=1
  ac dec 20 100 10g
  wrdata v_shaper{$setting}.txt v(vn) v(vsum)
  alter vbp acmag=0
  alter ibp acmag=1
  ac dec 20 100 10g
  wrdata i_shaper{$setting}.txt i(vbp)
end
.endc
.end
