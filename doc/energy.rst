Read energy by block
====================

The pattern bench gives one read energy for the whole macro (pattern bench at tt, 1.2 V, 27 C,
TRIM = 0, taken as the supply charge from each read's clock edge over one 10 ns period). To see
where it goes, we ran a short deck in which each block draws VDD through its own 0 V source,
and integrated each source's current over the same window.

How the figures were made
-------------------------

The short deck is a copy of the whole macro on the schematic, with the same cells, supply ramp,
stimulus generator, probe and tolerances as the trim bench. It writes 0xFF and 0x00 into the far
row (addresses 30 and 31) and then reads 30, 31 and 30 again at code 0. Only the supply pins of
the instances were changed: the control's instances were split into groups by their supply, and
the sense timer, the completion tree, the row decoder, the array, the bitline precharge, the rest
of the column slices and the output latches each got their own meter. The deck was generated in
a scratch folder and is not part of the project.

The deck runs with the default sparse solver instead of KLU. With KLU and the 19 meters, a
5-access run had not finished after 40 minutes, while without KLU it took 245 s.

We take the mean of the second and third reads, because those change every Q bit (one rising, one
falling) as every read of the pattern does. The first read leaves Q unchanged and gives about
0.1 pJ less. The sum of the meters matches the main supply's charge to 0.1 fJ, and the mean of
2.27 pJ is within 2% of the 2.31 pJ that the pattern bench gave in CI.

Energy per read at tt, 1.2 V, 27 C, code 0 (schematic)
------------------------------------------------------

The first column is the sense timer of the second cut (14 stages, code 0 on chain node 14) and
the second the present one (8 stages, code 0 on chain node 8, see the split table).

.. list-table:: Read energy (pJ)
   :header-rows: 1

   * - Block
     - 14-stage timer
     - 8-stage timer
   * - Clock buffer and the 18 registers
     - 0.330
     - 0.330
   * - Start pulse and access state
     - 0.142
     - 0.142
   * - WLEN and WLEN_EARLY drivers
     - 0.279
     - 0.279
   * - PRE_N driver and its delay
     - 0.183
     - 0.183
   * - Read gate drivers (RSEL_N0, RSEL_N1)
     - 0.060
     - 0.055
   * - Sense state, OPEN and SAE_N
     - 0.200
     - 0.200
   * - Write gates and the end of access
     - 0.034
     - 0.034
   * - Replica wordline
     - 0.070
     - 0.070
   * - Tracking chain
     - 0.026
     - 0.020
   * - Taps, tap mux and SAE buffer
     - 0.046
     - 0.053
   * - Completion tree (sense_done)
     - 0.069
     - 0.069
   * - Row decoder and wordline drivers
     - 0.071
     - 0.071
   * - Bitline precharge (bitline restore)
     - 0.249
     - 0.249
   * - Column slices (data-line precharge, amplifier, write driver)
     - 0.362
     - 0.319
   * - Output latches and Q into 10 fF
     - 0.144
     - 0.144
   * - Total
     - 2.266
     - 2.216

The array's own supply and the write timer draw under 1 fJ a read.

What the table shows
--------------------

The sense timer itself is small. The replica, the chain and the taps take 0.14 pJ together, and
the completion tree 0.07 pJ. Crowbar current in the slow-edged tracking stages is inside the
chain's 0.026 pJ, so it cannot be what raised the read energy.

The code-0 wordline length matters less than expected. Cutting code 0 from 14 to 8 stages (220 mV
to 170 mV of split at this point) saved 0.05 pJ, almost all of it on the data lines, which the
amplifier discharges less. The bitline restore did not move at all (0.249 pJ). A likely reason is
the unselected column of each pair, which has no data line on it and falls about five times
faster, so that most of its swing is already made at the shorter code. We have not probed the
bitlines to confirm this.

The largest lines are in the fixed access path: the registers and clock (0.33 pJ), the WLEN
driver, which drives the gates of all 16 wordline drivers (0.28 pJ), the PRE_N driver (0.18 pJ),
the start pulse's eleven slow stages (0.14 pJ) and the sense state with the SAE_N driver
(0.20 pJ). The column slices, the bitline restore and the Q loads take 0.71 pJ. Reaching 2 pJ
with margin needs cuts in those lines. The sense timer alone cannot give them.

Standby with the 8-stage timer
------------------------------

The falling-node taps leave a 0.5 um PMOS off in standby, and six stages and three tap inverters
are gone. The same short deck at ff, 1.32 V, 85 C (typical passives), followed by the pattern's
idle window with CLK stopped and CS low, gives 753.95 nA, against the 752 nA that the pattern
bench gave in CI on the 14-stage timer. This is the short deck's figure. The pattern bench at
fast was not run on the new timer.
