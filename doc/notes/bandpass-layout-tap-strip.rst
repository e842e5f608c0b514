Local interconnect at the ends of the tap strips
================================================

The substrate and well tap strips along the transistor rows failed li.5 in both decks, at the two ends of each strip.

Cause
-----

A tap contact painted in Magic carries local interconnect only over its own area. The licon cuts nearest the strip ends then have less than the 0.08 um of local interconnect that the rule asks for along the strip.

Fix
---

Each strip now has local interconnect over its full length, 0.15 um past the contact at both ends, and the metal1 ties get a 0.29 x 0.23 um landing pad over their mcon (met1.4).
