Peak detector: falling tail coupled into OUT
============================================

With the bodies of M1 and M2 on the tail, OUT fell by 4.6 mV within 180 ns
after the peak of a 0.4 V event at tt. After the peak the input falls, M1
takes the whole tail current and the tail follows the input down. M2 is then
off, and its gate capacitance to the body (the tail) coupled that fall into
OUT. The loss grew with the height, and the held error spread over 0.2 to
0.75 V was 19.7 mV.

The bodies of M1 and M2 now go to ``vdd``, which also raises the pair's VSG by
0.1 to 0.2 V. The drop after the peak fell to 0.9 mV and the spread to 11.6 mV,
before the mirror change in ``peak_det-offset-shift.rst``. The remaining
coupling goes through the overlap capacitance of M2 and is listed as a
limitation in ``doc/peak_det.rst``. With 0.75 V at the input at ss_cold the
tail source keeps 0.11 V across it (VDSAT 0.085 V) and loses 7% of its
current.
