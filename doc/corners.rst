Start-up and corner crossings
=============================

Start-up from a slow supply ramp
--------------------------------

The control has no reset pin, so it must come up idle from the supply alone. The start-up
bench (``benches/startup.sp``) ramps the supply from 0 V to the corner's level in 10 us with
CLK and every input held low through 1 kOhm, and then holds it for 2 us. It contains the
control with its completion gates, the sense timer, the write timer and the row decoder as the
top level wires them. Each of the 32 wordlines carries its word (16 access gates and a cap_cmim
for the Metal1), and each control line to the slices carries the gates of the eight slices and the
8 fF wire of the top level. The amplifiers' OUT and OUTB are held low through 10 kOhm, as
their pre-discharge devices hold them while SAE_N is high.

After the ramp every idle signal is judged over the whole hold. PRE_N, WLEN, WEN, WSEL0,
WSEL1 and the 32 wordlines must stay below 10% of the supply and SAE_N above 90%. The bench
prints the number of signals that leave their idle level as ``wrong_idle``, which the
project's own row ``startup_idle`` limits to 0 at the slow and fast corners. The check itself
lives in ``benches/idle_check.ctl`` and is tested on sources with known faults in
``tests/test_idle_check.py``.

=========================  ==========
Corner                     wrong_idle
=========================  ==========
slow (ss, 0.9 V, -40 C)    0
fast (ff, 1.32 V, 85 C)    0
=========================  ==========

Both figures come from ``signoff sim signoff/bowlatch.toml startup --corner slow,fast`` on the
schematic, run on 2026-12-24. Every low signal stayed below 10 uV after the ramp and SAE_N
stayed at the supply.

Crossings
---------

The specification's corners put the slow devices at the lowest supply and the fast devices at
the highest. Its ranges also allow the opposite pairs and passives that move against the
transistors, so ``make corners`` runs each block's shortest bench at four crossings of its own
(``benches/corners.toml``).

=================  =======  ========  =====  ==============
Corner             Devices  Supply    Temp   Res, cap
=================  =======  ========  =====  ==============
slow_cold_high     ss       1.32 V    -40 C  wcs
fast_hot_low       ff       0.9 V     85 C   bcs
fast_rc_slow       ff       1.32 V    85 C   wcs
slow_rc_fast       ss       0.9 V     -40 C  bcs
=================  =======  ========  =====  ==============

The offset bench runs on the nominal die at each crossing's own supply, because ``signoff sim``
takes either no samples or at least two, and the read noise margin likewise. The whole-macro
pattern at sf (0.9 V, -40 C) and fs (0.9 V, 85 C) and the forced-code split-window bench at
the crossings are part of the target as well.

The block benches ran again on 2026-12-25 on the design with a wordline for each column and
the wordline's end (the second line of ``make corners``), on the nominal die. The offset bench
holds the extracted slice and ends each read on the amplifier's completion. The start-up and
read-margin benches hold no slice and ran on the schematic. The start-up bench ran here with
the step limit that it had before its 5 ns limit went in (see the design failures). It ran
again on 2026-12-26 on the design with the predecoder's line drivers, with its 5 ns limit
(``signoff sim benches/corners.toml startup --corner
slow_cold_high,fast_hot_low,fast_rc_slow,slow_rc_fast --samples 0``, schematic), and gave 0
wrong idle signals at each crossing, as in the table.

================  ==================  =================  ============  ============  ==========
Corner            Offset, data lines  Offset, VDD wells  Slowest read  Read margin   wrong_idle
================  ==================  =================  ============  ============  ==========
slow_cold_high    -5.92 mV            -6.72 mV           0.75 ns       273.8 mV      0
fast_hot_low      -4.57 mV            -5.27 mV           0.74 ns       132.7 mV      0
fast_rc_slow      -8.67 mV            -10.09 mV          0.29 ns       152.3 mV      0
slow_rc_fast      -1.99 mV            -2.28 mV           80.5 ns       211.8 mV      0
================  ==================  =================  ============  ============  ==========

The offsets moved by 0.04 mV at most from the fourth cut, since the slice and the amplifier did
not change. The read margin belongs to the bitcell alone and is the same.

Every crossing gives an offset. At slow_rc_fast, where the bench with a fixed SAE_N release
had failed, the reads near balance take up to 80 to 130 ns to resolve, and the bench waits for them
as the macro does. The macro itself has no bound on that time.

The trim bench runs at the twelve crossings of 0.9 V and 1.32 V with -40 C and 85 C for the ss,
tt and ff dies (the last line of ``make corners``), each die at the code that its own search
picks at 0.9 V and 27 C, under the row split_sae_crossings (at least 60 mV). Its points and
figures are in the split table record (section "The worst read at each die's code"): the
lowest is 81.15 mV, on the ff die at 0.9 V, 85 C (runs of 2026-12-26, extracted slice).

The offsets are the nominal die's, so they are the extracted slice's systematic offset rather
than mismatch. The schematic slice gave -0.04 mV at tt, 0.9 V, and the extracted one gives
-3.24 mV there and up to -8.67 mV (-10.06 mV with the wells on VDD) with fast devices and slow
passives. The extraction puts unequal caps on the two sides of the amplifier (DL to VDD
0.68 fF against DLB to VDD 1.91 fF, OUT to DL 0.86 fF against OUTB to DLB 1.43 fF), and the
layout has not yet been balanced. The offset rows limit the spread over samples, not this
mean, but it adds to every die's offset in the same direction.

Skewed-corner pattern
---------------------

The whole macro ran the pattern (checkerboard and its inverse over all 32 words and the address
pass, code 0) at sf and fs with ``signoff sim benches/corners.toml pattern --corner sf,fs``
(the first line of ``make corners``), with the extracted slice and every other block from its
schematic, at reltol 2e-4 after the start-up. The latest runs are on the design with the
predecoder's line drivers (2026-12-26).

=================  ==========  =========  ===========  ========  ===========  =============
Corner             Bit errors  split_max  Read energy  Standby   Time points  Analysis time
=================  ==========  =========  ===========  ========  ===========  =============
sf (0.9 V, -40 C)  0           119.4 mV   1.19 pJ      25.5 nA   23,822       3,711 s
fs (0.9 V, 85 C)   0           148.5 mV   1.24 pJ      193.6 nA  22,522       3,504 s
=================  ==========  =========  ===========  ========  ===========  =============

Both skewed corners read every word, and the largest split stays under 300 mV. On the sixth
cut, before the line drivers, the same runs gave 0 bit errors, 119.4 and 147.9 mV, 1.19 and
1.23 pJ, and 25.4 and 190.9 nA, in 23,741 and 22,360 points (3,749 and 3,543 s with more runs
than cores). On the fourth cut they gave 0 bit errors, 138.7 and 152.0 mV,
1.36 and 1.39 pJ, and 23.9 and 186.3 nA, in 25,381 and 23,734 points. On the second cut's sense
timing (schematic, reltol 1e-4) they had given 158.0 and 194.1 mV.

Split window at the crossings
-----------------------------

The split-window bench forces a code and runs the trim bench's measurement accesses (words 30,
0 and 31 written, then word 0, word 30 and word 31 read at the code, of which the first two
change the row group, and two reads at code 0) at the crossing's own point. It ran at code 0,
the pattern's code, with ``signoff sim benches/corners.toml split_window --corner
slow_cold_high,fast_hot_low,fast_rc_slow,slow_rc_fast --at code=0`` (the third line of ``make
corners``), with the extracted slice and every other block from its schematic, on 2026-12-26 on
the design with the predecoder's line drivers. The splits are those of the three reads at the
code.

==============  ==========  ================  ================  =============
Corner          Bit errors  Smallest split    Largest split     Clock to data
==============  ==========  ================  ================  =============
slow_cold_high  0           163.58 mV         166.56 mV         2.380 ns
fast_hot_low    0           116.77 mV         117.43 mV         3.859 ns
fast_rc_slow    0           143.16 mV         144.37 mV         1.956 ns
slow_rc_fast    0           144.67 mV         146.73 mV         7.565 ns
==============  ==========  ================  ================  =============

On the sixth cut, whose reads at the code were the far row's words alone, the same runs gave
155.35, 114.33, 142.33 and 143.40 mV of smallest split and 2.380, 3.858, 1.956 and 7.566 ns.
On the fourth cut the same runs gave 122.1, 82.0, 102.1 and 107.1 mV of smallest split and
2.349, 3.812, 1.911 and 7.706 ns. With the unselected column's bitlines held up, every crossing
gains 32 to 40 mV at code 0.

Every read is right and code 0 stays well under the 300 mV of split_max at every crossing. The
drawn slice's data-line load takes about 20% of the split that the schematic slice gave at
code 0 (212 mV on the slow devices at 1.32 V, -40 C, third cut). Clock to data at code 0 is
7.57 ns on the slow devices with fast passives at 0.9 V, within 0.5 ns of the 8 ns limit,
although that row is judged at the trim's code and not at code 0.
