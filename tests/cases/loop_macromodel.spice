* two-pole macromodel of amp_core and gain_network for the loop bench, ideal elements
* Each loop has one pole inside the core and one at the outputs, so its loop gain is exactly
* two-pole. The differential loop is the transconductor g1 into r1 and c1, then g2 into each
* output. The common-mode loop is the transconductor gc into ry and cy, then g3 into both
* outputs. Each output carries ro to the mid-supply reference and co. The element values are
* repeated in tests/test_loop.py, which works out both phase margins from them.

.subckt amp_core ap an outp outn cms gain_hi vdd vss
* supply draw and mid-supply reference
rdraw vdd vss 2k
eref ref vss vdd vss 0.5

* differential loop
g1 vss x ap an 1m
r1 x vss 100k
c1 x vss 15.9p
g2p outp vss x vss 80m
g2n vss outn x vss 80m

* common-mode loop
gc vss y cms ref 1m
ry y vss 100k
cy y vss 15.9p
g3p outp vss y vss 1.2m
g3n outn vss y vss 1.2m

* outputs
rop outp ref 5k
ron outn ref 5k
cop outp vss 1p
con outn vss 1p
.ends amp_core

.subckt gain_network inp inn ap an outp outn cms gain_hi vdd vss
rinp inp ap 1k
rinn inn an 1k
rfp outp ap 4k
rfn outn an 4k
rsp outp cms 20k
rsn outn cms 20k
.ends gain_network
