# Layout check

Made by `$PYTHON_EXE checks/layout_check.py input_pairs feedback_array --sizes design/sizes.json --report doc/layout_check.md`.

Each line is one item of the check: the guard ring and its contact gaps, the dummies of every row, the drawn sizes against the sizes file, the centroid of every matched device against the array centre, and metal over the working resistor bodies.

## input_pairs

```
ok   devices: 96 working fingers and 8 dummies, ring net vss
ok   ring: every tap of the ring is p+ (psdm)
ok   ring: tap band closed around all 104 devices
ok   ring: li band closed around all 104 devices
ok   ring: metal1 band closed around all 104 devices
ok   ring: licon (tap to li) largest contact gap 0.300 um at (-4.583, 10.910) um, bound 0.45 um
ok   ring: mcon (li to metal1) largest contact gap 0.346 um at (-4.598, -0.805) um, bound 0.45 um
ok   dummies: row 0 (y 6.290 um): 24 devices between two dummies on the ring net
ok   dummies: row 1 (y 17.655 um): 24 devices between two dummies on the ring net
ok   dummies: row 2 (y 29.020 um): 24 devices between two dummies on the ring net
ok   dummies: row 3 (y 40.385 um): 24 devices between two dummies on the ring net
ok   sizes: g4p has 24 fingers, the sizes file 24
ok   sizes: g4n has 24 fingers, the sizes file 24
ok   sizes: g13p has 24 fingers, the sizes file 24
ok   sizes: g13n has 24 fingers, the sizes file 24
ok   sizes: all 96 devices are W 5 by L 0.9 um
ok   sizes: 4 rows, the sizes file 4
ok   centroid g13n: 24 parts at (23.7400, 23.3375) um, dx +0.0000 um, dy +0.0000 um
ok   centroid g13p: 24 parts at (23.7400, 23.3375) um, dx +0.0000 um, dy +0.0000 um
ok   centroid g4n: 24 parts at (23.7400, 23.3375) um, dx +0.0000 um, dy +0.0000 um
ok   centroid g4p: 24 parts at (23.7400, 23.3375) um, dx +0.0000 um, dy +0.0000 um
ok   centroid largest: 0.0000 um in x (g13n), bound 0.005 um; array centre (23.7400, 23.3375) um
ok   metal over bodies: the cell has no resistor bodies
layout_check input_pairs: PASS
```

## feedback_array

```
ok   devices: 228 working units and 12 dummies, ring net vss
ok   ring: every tap of the ring is p+ (psdm)
ok   ring: tap band closed around all 240 devices
ok   ring: li band closed around all 240 devices
ok   ring: metal1 band closed around all 240 devices
ok   ring: licon (tap to li) largest contact gap 0.276 um at (-1.910, -0.283) um, bound 0.45 um
ok   ring: mcon (li to metal1) largest contact gap 0.256 um at (-1.698, -0.505) um, bound 0.45 um
ok   dummies: row 0 (y 5.360 um): 38 devices between two dummies on the ring net
ok   dummies: row 1 (y 14.480 um): 38 devices between two dummies on the ring net
ok   dummies: row 2 (y 23.600 um): 38 devices between two dummies on the ring net
ok   dummies: row 3 (y 32.720 um): 38 devices between two dummies on the ring net
ok   dummies: row 4 (y 41.840 um): 38 devices between two dummies on the ring net
ok   dummies: row 5 (y 50.960 um): 38 devices between two dummies on the ring net
ok   sizes: rin_p has 4 units, the sizes file 4
ok   sizes: rin_n has 4 units, the sizes file 4
ok   sizes: rf4_p has 16 units, the sizes file 16
ok   sizes: rf4_n has 16 units, the sizes file 16
ok   sizes: rf13_p has 54 units, the sizes file 54
ok   sizes: rf13_n has 54 units, the sizes file 54
ok   sizes: sense_p has 40 units, the sizes file 40
ok   sizes: sense_n has 40 units, the sizes file 40
ok   sizes: all 228 devices are W 1.41 by L 0.96 um
ok   sizes: 6 rows, the sizes file 6
ok   centroid rf13_n: 54 parts at (36.8550, 28.1600) um, dx +0.0000 um, dy +0.0000 um
ok   centroid rf13_p: 54 parts at (36.8550, 28.1600) um, dx +0.0000 um, dy +0.0000 um
ok   centroid rf4_n: 16 parts at (36.8550, 28.1600) um, dx +0.0000 um, dy +0.0000 um
ok   centroid rf4_p: 16 parts at (36.8550, 28.1600) um, dx +0.0000 um, dy +0.0000 um
ok   centroid rin_n: 4 parts at (36.8550, 28.1600) um, dx +0.0000 um, dy +0.0000 um
ok   centroid rin_p: 4 parts at (36.8550, 28.1600) um, dx +0.0000 um, dy +0.0000 um
ok   centroid sense_n: 40 parts at (36.8550, 28.1600) um, dx +0.0000 um, dy +0.0000 um
ok   centroid sense_p: 40 parts at (36.8550, 28.1600) um, dx +0.0000 um, dy +0.0000 um
ok   centroid largest: 0.0000 um in x (rf13_n), bound 0.005 um; array centre (36.8550, 28.1600) um
ok   metal over bodies: no metal crosses any of 228 working units
layout_check feedback_array: PASS
```
