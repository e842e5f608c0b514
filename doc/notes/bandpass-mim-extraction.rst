Extra capacitance on the band-pass MIM units
============================================

Magic's extraction of the band-pass stage put about 7.9 fF of wiring capacitance between the plates of every 8.2 um unit of the C2 and C3 banks. That is 5.6% of the unit at tt, so the extracted R2 C2 and R3 C3 ran about 5.6% longer than R1 C1 of the integrator, which is simulated from its schematic. Cc carried 21 fF in the same way.

Cause
-----

Most of it is counted twice. Magic extracts each unit as the kit's ``sky130_fd_pr__cap_mim_m3_1`` subcircuit with its W and L, so the model already gives the capacitance between the plates. Magic's technology file for sky130A keeps the MIM layer and its contact on a plane of their own and orders that plane after metal5 in its extract section, with a remark that this was done on purpose. An overlap between metal4 and metal3 (84.03 aF/um2, and 70.52 aF/um of fringe along each metal4 edge) is shielded only by planes ordered between the two metals, and there are none. The metal4 that lands on each top plate (7.81 um square, 0.195 um inside the MIM) is therefore extracted as a second capacitor from the top-plate net to the bottom plate. In silicon the top plate lies between those two metals and ends that field.

The rest comes from wiring outside the device. The metal5 top-plate tracks crossed the merged metal3 of the bottom plates in the gaps between rows, and they pass over the rims of the other units in their column.

The figures below are for one unit at tt. The model was run in ngspice (``.ac`` at 1 MHz through ``scripts/run_deck.tcl``). The cell was drawn alone and as the array draws it (the generator's cell, its 12.5 by 12 um tile of merged metal3, its metal5 track and via4), and each was extracted flat with the commands that signoff uses. The last two rows used a scratch copy of the technology file in which the MIM plane is ordered between metal3 and metal4. That copy served only for these measurements.

============================================================== ================== ==============
Case                                                           Between the plates Over the model
============================================================== ================== ==============
Kit model, W = L = 8.2 um                                      139.45 fF
Drawn overlap, 67.24 um2 x 2.00 fF/um2 + 32.8 um x 0.19 fF/um  140.71 fF          +0.9%
Magic, cell alone                                              145.97 fF          +4.7%
Magic, cell as drawn in the array                              147.26 fF          +5.6%
Magic, the same metal4 square over metal3 with no MIM          6.18 fF of wiring
Magic with the MIM plane between metal3 and metal4, cell alone 140.41 fF          +0.7%
Magic with the MIM plane between metal3 and metal4, as drawn   141.64 fF          +1.6%
============================================================== ================== ==============

The model's edge term is a 0.15 um growth of W and L at tt, which gives almost the same figure as the perimeter term of the drawn overlap. The model scales with the capacitor corner (159.04 fF at ss_hot, 121.30 fF at ff_cold) while the extracted wiring does not, so the same 7.8 fF is 4.9% of a unit at ss_hot and 6.4% at ff_cold.

Fix
---

The bottom plates of the array are now drawn as one metal3 band per row, joined only in the column gaps, and the out plates of the middle row reach their strap through the column gaps too. No metal5 track crosses a bottom plate between rows any more. ``signoff run signoff/bandpass.toml`` ends in SIGNOFF PASS with zero DRC errors, 63 devices and 11 ports matched and a lowest phase margin of 57.4 deg at ff_cold. The block's wiring capacitance fell from 1,914 to 1,900 fF.

The double count was left in place. It comes from the kit's extraction rules, and the metal4 on the top plate belongs to the kit's device generator, so no change of the layout removes it. The peaking rows therefore still carry it.

Wiring between the plates of each bank bit, in fF per unit, from the extracted block:

============================================ ==== ==== ==== ==== ==== ====
Extraction                                   C2b0 C2b1 C2b2 C3b0 C3b1 C3b2
============================================ ==== ==== ==== ==== ==== ====
Signoff, earlier layout                      8.09 8.16 7.91 8.91 8.24 7.65
Signoff, this layout                         7.59 7.63 7.36 8.62 7.93 7.31
MIM plane between metal3 and metal4, earlier 2.45 2.52 2.28 3.31 2.64 2.05
MIM plane between metal3 and metal4, this    1.94 1.98 1.73 3.02 2.33 1.71
============================================ ==== ==== ==== ==== ==== ====

Of the 1.7 to 3.0 fF per unit that remain with the MIM plane in its place, part is fringe at the edge of each cell, which the model's edge term may already describe. It was not separated further. Cc drops from 20.7 to 1.9 fF in the same way.

The tracks also couple the top plates of different bits where they pass over other units (49.7 fF between p2b2 and p3b2). That coupling is real and lies across R2 when both bits are on. It is not in parallel with a unit, and it was not changed.

Effect per code
---------------

Extra capacitance of the extracted C2 and C3 banks over the schematic's, in percent of the bank, from the signoff extraction of this layout:

==== ===== ===== ========= ========= ========== ==========
Code C2 tt C3 tt C2 ss_hot C3 ss_hot C2 ff_cold C3 ff_cold
==== ===== ===== ========= ========= ========== ==========
1    5.44  6.18  4.77      5.42      6.25       7.10
2    5.47  5.68  4.80      4.98      6.29       6.53
3    5.46  5.85  4.79      5.13      6.28       6.72
4    5.28  5.24  4.63      4.60      6.07       6.02
5    5.31  5.43  4.66      4.76      6.11       6.24
6    5.34  5.39  4.69      4.72      6.14       6.19
7    5.36  5.50  4.70      4.82      6.16       6.32
==== ===== ===== ========= ========= ========== ==========

With the earlier layout the figures at tt were 5.67% to 5.85% on C2 and 5.48% to 6.39% on C3. With the MIM plane between metal3 and metal4 they are 1.24% to 1.42% on C2 and 1.23% to 2.16% on C3 at tt.

Each peaking run below is one plain run of ``sim/peaking.sp`` on the channel at transistor level, with the band-pass stage from its extracted layout (``make channel-extracted`` and ``make block DECK=sim/peaking.sp CORNER=... VIEW=extracted``). The third row at each corner takes the extraction with the MIM plane between metal3 and metal4 in place of the signoff extraction. Peaking times are in ns.

======= ============================== ===== ===== ===== ====== ====== ====== ====== ========
Corner  Band-pass netlist              tp_25 tp_50 tp_75 tp_100 tp_125 tp_150 tp_175 line_dev
======= ============================== ===== ===== ===== ====== ====== ====== ====== ========
ss_hot  signoff, earlier layout        72.1  130.8 183.7 235.7  288.7  338.4  387.5  1.05%
ss_hot  signoff, this layout           72.1  130.7 183.5 235.4  288.4  338.0  387.0  1.05%
ss_hot  MIM plane between, this layout 70.6  128.1 179.8 230.7  282.5  331.0  378.9  1.07%
ff_cold signoff, earlier layout        48.5  85.2  116.2 146.2  176.3  204.1  231.0  1.78%
ff_cold signoff, this layout           48.4  85.1  116.0 146.0  176.1  203.8  230.7  1.78%
ff_cold MIM plane between, this layout 47.2  83.1  113.2 142.5  171.8  198.8  224.8  1.82%
======= ============================== ===== ===== ===== ====== ====== ====== ====== ========

The layout change moves the peaking times by about 0.1%. The double count makes them about 2% longer at ss_hot and 2.5% longer at ff_cold than the shielded extraction gives, so the extracted rows overstate the margin at the short end of each window and understate it at the long end.

What was not run
----------------

* ``signoff run signoff/noonshaper.toml`` was not run on this layout. The channel rows in the README and the datasheet come from the earlier layout, and the runs above show how far the peaking rows move.
* The peaking bench was run at ss_hot and ff_cold only.
* No corrected extraction enters any signoff row. The scratch technology file was used for the measurements above and nowhere else.
