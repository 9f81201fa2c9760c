bitwise_dac datasheet
=====================

The block is described in the document bitwise_dac. The whole block is laid out and passes DRC, LVS and extraction, with its unit cell, switch pair, bias mirror, unit array and four retiming latches signed off as cells too. The next block's release stage, unit cell and unit array (release_pair, release_unit and release_array) are signed off as cells, and the project's own unit and array rows are measured on them. Its full-scale and compliance rows of the specification are met. Its timing, settling and power rows are measured on the extracted block and missed, and its linearity rows are not yet measured on the whole block. Every one of them stands in signoff/pending with its reason.

Block
-----

The figures below come from ``signoff run signoff/bitwise_dac.toml`` (signoff 1.6c) on the commit that carries this page, on the extracted block with R and C, with the phase pulses held high so that the latches are transparent.

.. list-table::
   :header-rows: 1

   * - Figure
     - tt
     - ss
     - ff
     - Limit
   * - current sunk from OUTP at code 15, both outputs at 0.6 V (row full_scale)
     - 300.90 uA
     - 301.18 uA
     - 299.95 uA
     - 291 uA to 309 uA
   * - largest span of a group's current over OUTP = 0.4 V to 0.8 V, groups 8, 4, 2 + 1 and bit 0 alone (row compliance)
     - 0.389 %
     - 0.325 %
     - 0.478 %
     - at most 1 %
   * - area (stretch row area)
     - 65720 um2
     -
     -
     - none

The linearity rows inl, dnl and unit_sigma are not yet measured on the whole block (see signoff/pending). The project's own unit and array rows below measure the next block's unit cell and array, release_unit and release_array, with their release stages held transparent.

Transient figures
-----------------

The figures below come from ``signoff run signoff/bitwise_dac.toml`` (signoff 1.6c) in the CI run of commit 8f347db on 2 cores, on the extracted block with R and C, read from the post logs of its timing, settle, glitch and power runs. The benches and the way each figure is taken are described in the document bitwise_dac. Each column gives the worst step at that corner; the timing rows list the most negative and the most positive error.

.. list-table::
   :header-rows: 1

   * - Figure
     - tt
     - ss
     - ff
     - Limit
   * - MSB error from 0.25 Ts (row phase_msb)
     - -53 ps to -43 ps
     - +67 ps to +80 ps
     - -126 ps to -118 ps
     - -40 ps to 40 ps
   * - bit 2 error from 0.5 Ts (row phase_bit2)
     - -76 ps to -65 ps
     - +27 ps to +30 ps
     - -45 ps to -28 ps
     - -40 ps to 40 ps
   * - bits 1 and 0 error from 0.75 Ts, group and each bit alone (row phase_lsb)
     - -128 ps to -30 ps
     - +20 ps to +77 ps
     - -189 ps to +14 ps
     - -40 ps to 40 ps
   * - delay from phase pin to output, every step
     - 444 ps to 542 ps
     - 599 ps to 656 ps
     - 377 ps to 581 ps
     -
   * - 1% settling from the target phase, worst step (row settling)
     - 2543 ps
     - 2680 ps
     - 2576 ps
     - at most 400 ps
   * - lowest common-source voltage of one MSB pair (CS3), from the settle run named below
     - 0.377 V
     - 0.341 V
     - 0.399 V
     -
   * - power from VDD with IREF and both output currents, 16 random codes (row power)
     - 1945 uW
     - 1604 uW
     - 2336 uW
     - at most 1000 uW
   * - glitch charge at the MSB edge, rise and fall (stretch row glitch_msb)
     - -9.6 fC, -23.2 fC
     - -31.4 fC, -45.1 fC
     - -8.8 fC, -22.5 fC
     - none

The power bench also prints the power that the three phase pins draw from the clock generator's supply, which the row does not count (design review finding 19): the charge that each pin takes from its driver while the driver holds it high, from 50 ps before each rise to 50 ps before the fall, times the supply, over a period (``benches/transient.py``). ``signoff sim signoff/bitwise_dac.toml power`` with this bench on the layout of commit ed3b017 gave 295.0 uW, 243.0 uW and 357.5 uW at tt, ss and ff, beside 1944.5 uW, 1603.0 uW and 2334.2 uW in the row's terms in the same runs. The bench is checked against C V^2 f on the stand-in block with 100 fF on each phase pin, 172.8 uW, where it reads 179.6 uW, because 50 ps before each edge the driver's input already kicks the pin by up to 37 mV (tests/test_block_benches.py).

The clock lead is 557 ps in every bench and at every corner. It is the mean of the 20 delays from phase pin to output at ss and ff, set from an earlier run of the same benches, which gave 557.8 ps on the ss and ff timing runs of the CI run above, with the delays spread over 278 ps (377 ps to 656 ps). The lead rule is now the midpoint of the least and greatest delay over tt, ss and ff (Release path, attempt 3), and ``benches/lead.py`` computes it that way: on the timing runs of the CI run of a clean clone of commit 019485e, whose block is the same, it gives 514.7 ps, with a worst error of 141.8 ps either way. Today's block keeps 557 ps until the block of bitwise_dac 3e takes its lead from its own extracted timing run. With a spread that wide no single lead can hold the 40 ps window, which is the subject of design review finding 13. The shortest settling time of any step is 755 ps (bit 2 rising at ss). Bit 0 rising alone at ss is still moving when the next bit changes, so its 1701 ps is a lower bound. The CI run above probed the common source of the bit 0 pair (0.368 V, 0.328 V and 0.400 V). The MSB pair's figures come from ``signoff sim signoff/bitwise_dac.toml settle`` after the CS3 label was added. In that run every settling figure stayed within 5 ps of the CI run's but one, bit 2 rising at ss, which moved from 755 ps to 1425 ps. A bump of its output about 1.4 ns after the target reaches the edge of its 1% band in one run and stays just inside it in the other, so this figure is sensitive to any small change of the layout. The planted fault clocks_swapped moves the MSB step to +1033 ps to +1178 ps in the same run, but phase_msb already fails without it, so signoff does not count it as caught.

Clock lead and data deadlines
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

A bit must reach its release stage its set-up time before its phase rises, and its phase rises the
lead before its target, so the latest time after the sampling edge at which the quantizer may
deliver a group's bit is the group's target less the lead, less the set-up time at ss, less a
margin of 50 ps for the quantizer's own spread. The figures below come from attempt 3 of Release
path, on release_array with the drawn stage of twice the width, as signoff extracted it in
``signoff run build/variants/f8/stage_f8.toml --only drc,lvs,pex`` on the layout of commit 5dadc64,
with the bit input inverters of the study in front of it: ``benches/release/study.py --candidates
extracted --array build/signoff/stage_f8/netlists/release_array.spice --phb-shifts --kinds timing
power setup``, whose figures ``--reread`` prints again from its runs. The lead that centres the
errors from the driven sampling edge is 285.4 ps, and the set-up time at ss is 178.7 ps.
``benches/lead.py --setup`` prints the deadlines from a sign-off timing run; it takes the delays
from the phase pins, whose midpoint in these runs is 289.2 ps, so its deadlines would come out
3.8 ps shorter.

.. list-table:: Data deadlines of the drawn release array, after the sampling edge (Ts = 2.5 ns)
   :header-rows: 1

   * - Group
     - Target
     - Deadline
     - Share of Ts
   * - bit 3 (MSB)
     - 625 ps
     - 110.9 ps
     - 0.044
   * - bit 2
     - 1250 ps
     - 735.9 ps
     - 0.294
   * - bits 1 and 0
     - 1875 ps
     - 1360.9 ps
     - 0.544

The paper's premise is that the SAR quantizer feeds the MSB back 0.25 Ts after the sampling edge.
With the drawn release path the quantizer has 0.044 Ts (110.9 ps) to decide the MSB, because the
release path's 285 ps of lead and 179 ps of set-up time take 0.19 Ts of the MSB's quarter period.
The stage of attempt 2, on the array of commit be79dd4, gave 126.0 ps: a lead of 312.2 ps, 26.8 ps longer, and a set-up time of 136.8 ps, 41.9 ps shorter. With no lead and no set-up time at all the quantizer would have 575 ps, the quarter period less the margin.

Table of rows
-------------

Every row of the specification and the project's own rows, with the worst corner or sample, its figure and its margin to the nearest limit (negative where the row is missed). The table is written by ``doc/spec_table.py`` from the spec/table.md and spec/values.csv of the run named in its first line.

.. include:: spec_table.rst

Unit cell and mirror
--------------------

One release_unit with the mirror, both extracted with R and C, with 20 uA into IREF, PH at VDD and PHB at 0 V, so that the unit's release stage is transparent, and DB at 0 V, so that the unit steers into OUTP. Every figure below comes from ``signoff run signoff/bitwise_dac.toml`` (signoff 1.6c) in the CI run of a clean clone of commit 5dadc64 on 8 cores, whose release_unit has the stage of twice the width (Release path, attempt 3), read from its spec/values.csv.

.. list-table::
   :header-rows: 1

   * - Figure
     - tt
     - ss
     - ff
     - Limit
   * - unit current at OUTP = 0.6 V (row unit_current)
     - 20.047 uA
     - 20.065 uA
     - 19.981 uA
     - 19.4 uA to 20.6 uA
   * - span of the unit current over OUTP = 0.4 V to 0.8 V (row unit_span)
     - 0.358 %
     - 0.261 %
     - 0.456 %
     - at most 1 %
   * - sigma/mean of the unit current, 40 samples at 1.08 V (row unit_mismatch)
     - 0.430 %
     - 0.359 %
     - 0.538 %
     - at most 1 %

The corners are tt (1.2 V, 27 C), ss (1.08 V, 85 C, worst-case R and C) and ff (1.32 V, -40 C, best-case R and C). The mismatch rows run at 1.08 V and each corner's temperature, with seeds fixed by signoff. Today's unit_source, which the block still uses, last gave 20.07 uA at ss, a span of 0.456 % at ff and a sigma/mean of 0.567 % at ff in the CI run of commit 8f347db, the last run in which these rows measured it.

Unit array
----------

release_array holds the 15 units of bits 3 to 0 (8, 4, 2 and 1 units) on the 4 by 4 map of Release path, with one dummy slot, one ring of dummies around the map, a p+ guard ring tied to VSS, and the mirror below the ring. Each bit has a unit cell of its own (release_unit_3 to release_unit_0), on a pitch of 21.29 um by 32.58 um, so a bit's unit can be sized alone. Each dummy is the unit's source row in the same outline, every terminal on VSS, with an NMOS capacitor of 63 um by 2 um from VDD to VSS where a unit has its stage. Each group's PH and PHB and each bit's data line (DB3 to DB0) reach their units over an H-tree from a pin above the ring, vertical on Metal5 lanes over the release stages and horizontal on Metal4, pruned to the units of the net, so every unit of a net sees the same wire from its pin. In the order of the lanes no phase lies beside its complement, and no data line beside a phase of its own group; the risers of a unit's PH and PHB still lie 0.21 um apart over about 2 um, and where pruning empties the lanes between them, DB0 and PH3B lie 0.68 um apart along part of their lanes (over 57 um in the layout of commit be79dd4). The tree wires that cross a source row run over a VSS Metal3 plate, and VDD lines on Metal5 keep the lanes from the output risers and from the next column's cascode. OUTP and OUTN run along every unit row to one Metal5 spine each beside the trees' trunks, which leaves as the pin between two VDD spines. Each row's output tracks lie between two VDD tracks, and VDD tracks also keep VBN and VCAS apart from the trees. VBN, VCAS and VDD run to spines over the dummy columns, joined to the mirror below the ring by buses in the bottom dummy row. VDD enters on its pin in the middle of its bus, and its bus and spines are 3 um wide, and six Metal3 risers join each unit's n-well tap strap, which feeds its stage, to its row's VDD track. ``python3 benches/wiring.py --resistance VDD`` on the extraction of the sign-off run of a clean clone of commit 5dadc64 puts the median piece of VDD 8.8 ohm from the pin (9.2 ohm in that of be79dd4, with the stage of attempt 2), where it lay 47.6 ohm from the pin on the mirror in that of commit eb01412. The array takes 31,278 um2 with its ring and mirror, against 53,216 um2 for today's centroid_array; with the stage of attempt 2 it took 26,766 um2, and the stage of twice the width makes each unit row 5.74 um taller. The redraw that brought the trees over the stages, the plate, the shields and the decoupling (design review finding 28) kept the unit cell and the array's outline of that time.

.. list-table::
   :header-rows: 1

   * - Port
     - Direction
     - Description
   * - DB3 to DB0
     - input
     - data lines, one for each bit; a unit steers into OUTP when its data line is low
   * - PH1, PH2, PH3
     - input
     - phase pulses of bit 3, bit 2, and bits 1 and 0
   * - PH1B, PH2B, PH3B
     - input
     - their complements
   * - OUTP, OUTN
     - output
     - differential output currents
   * - IREF
     - input
     - 20 uA reference current into the mirror
   * - VDD, VSS
     - supply
     - 1.2 V supply and ground

.. image:: release_array.png
   :alt: layout of release_array, drawn by make picture from the layout of commit 5dadc64

The picture above is drawn by ``make picture`` from the layout of commit 5dadc64.

The figures below come from the sign-off run of the CI run of a clean clone of commit 5dadc64 on 8 cores, on the extracted array with R and C, with the outputs held at 0.6 V, every phase high and every complement low. benches/array_dc.py sets codes 0, 1, 2, 4, 8 and 15 on the data lines in one run for each sample, builds codes 3 to 14 from the bit currents, and refuses a sample whose code 15 differs from the sum of its bits by more than 0.01 LSB. In this run the largest difference was 9.0e-5 LSB over all 120 samples, and on the array of commit a8ff5e6 the independent review found the six-point figures within 2.3e-5 LSB of all 16 codes set on the worst sample at ff (design review findings 24 and 26). The deck reads the extracted netlist without its capacitors, which carry no current in DC, because every operating point of the extracted array needs gmin stepping (design review finding 24). INL and DNL are in LSB of the differential current (40 uA), and each column gives the worst of 40 samples at 1.08 V and the corner's temperature.

.. list-table::
   :header-rows: 1

   * - Figure
     - tt
     - ss
     - ff
     - Limit
   * - endpoint INL, worst sample (row array_inl)
     - 0.018 LSB
     - 0.015 LSB
     - 0.024 LSB
     - at most 0.2 LSB
   * - DNL, worst sample (row array_dnl)
     - 0.031 LSB
     - 0.026 LSB
     - 0.038 LSB
     - at most 0.2 LSB
   * - sigma/mean of the bit 0 unit current (row array_unit_sigma)
     - 0.496 %
     - 0.411 %
     - 0.626 %
     - at most 1 %

One sample (six operating points) takes about 13 s on one core. As a check by hand, a unit sigma of 0.5 % of 20 uA gives a DNL sigma at the 7 to 8 step of 2 x 0.1 uA x sqrt(15) / 40 uA = 0.019 LSB, and the largest of 40 samples lies near 2.5 sigma, about 0.05 LSB, as found. Today's centroid_array last gave a worst INL of 0.034 LSB, a worst DNL of 0.069 LSB and a unit sigma/mean of 0.613 %, all at ff, in the CI run of commit 8f347db.

Wiring and trees
~~~~~~~~~~~~~~~~

The wiring capacitance of each net is the sum of every extracted capacitor with one end on it, to ground and to other nets alike, from ``python3 benches/wiring.py`` on the extractions of release_array and release_unit in the sign-off run of the CI run of a clean clone of commit 5dadc64 on 8 cores. The gate lines GP and GN lie inside each unit cell, from the stage's driver to the switch gate. As a check by hand on the layout of commit be79dd4, whose unit was 5.7 um shorter, DB0's wire from its pin to its one unit was 163.5 um long (113.7 um on Metal5, 43.9 um on Metal4 and 5.9 um of risers), which at the 0.2 fF/um of Release path gives 32.7 fF against 59.2 fF extracted in that commit's sign-off run. The difference comes from its closer neighbours since the redraw: the lanes lie 0.24 um apart, and a VSS plate lies under the Metal4 over every source row.

.. list-table::
   :header-rows: 1

   * - Net
     - Wiring capacitance
     - Skew at tt
     - Delay at tt
   * - PH1, PH1B
     - 137.2 fF, 154.9 fF
     - 1.44 ps, 4.50 ps
     - 12.6 ps, 17.8 ps
   * - PH2, PH2B
     - 114.7 fF, 96.1 fF
     - 2.65 ps, 2.72 ps
     - 11.4 ps, 11.4 ps
   * - PH3, PH3B
     - 105.2 fF, 94.0 fF
     - 1.02 ps, 0.73 ps
     - 9.0 ps, 9.1 ps
   * - DB3, DB2
     - 188.7 fF, 124.1 fF
     - 3.13 ps, 3.11 ps
     - 24.9 ps, 16.1 ps
   * - DB1, DB0
     - 102.0 fF, 69.9 fF
     - 2.54 ps, 0.09 ps
     - 13.0 ps, 11.8 ps
   * - GP, GN of one unit
     - 7.8 fF, 7.5 fF
     -
     -
   * - XP, XN of one unit
     - 17.9 fF, 18.0 fF
     -
     -
   * - OUTP, OUTN
     - 208.1 fF, 198.6 fF
     -
     -

The skew and delay come from benches/tree_skew.py in the same sign-off run. Each tree is driven in turn through the bench's clock driver, and the skew is the spread of the 50% crossings over every gate that the tree drives, the delay the latest of them after the pin's crossing. The row phase_tree_skew (at most 2 ps) is missed at 4.50 ps and stands open as a tool item (design review finding 25): the extraction puts each net's wiring capacitance on a few nodes in equal parts, so the simulated skew follows where those parts sit. The extracted resistance from each phase pin to its gates spreads by 0.22 ohm or less and from each data pin by 0.52 ohm, and each tree's wire lengths to its units are equal on each layer. PH1 and PH1B couple 0.17 fF and 0.15 fF into OUTP and 0.28 fF and 0.17 fF into OUTN, PH3B 0.10 fF into each, PH1 10.31 fF into DB3 and DB0 5.05 fF into PH3B (``wiring.py --between`` on the same extraction).

Output kick
~~~~~~~~~~~

benches/array_kick.py holds each code of the settle bench in turn (0, 8, 4, 3, 2 and 1) in one transient, with the outputs loaded by 100 Ohm to 0.6 V and 200 fF as in the block's benches. Each code arrives with every phase high, all phases fall together 0.5 ns later, and 3 ns after that, when the output has settled from that fall within 0.004 uA (design review finding 29), each group's phase rises for 500 ps while its complement falls, one group after the other and 0.7 ns apart. After each edge the differential output current is compared, up to the next edge, with the level that the code held over the 100 ps before its first release. The kick is the largest difference, the tail the time from the edge to the last instant at which the difference exceeds 0.4 uA (1% of a one-unit step), and the charge the integral of the difference up to the next edge, which is what the modulator's integrator sees. A tail marked "or more" was still outside the band at the next edge. The bench also prints each code's drift, the level over the 100 ps that end the code less its held level. The table gives, for each edge, the largest kick over the six codes with its code, the longest tail and the range of the charge, from the array_kick runs of the sign-off run of a clean clone of commit 5dadc64 (``.ci/run`` on 8 cores), on release_array with the stage of twice the width, and is written by ``doc/kick_picture.py``, which also draws the picture below from the same runs.

.. list-table::
   :header-rows: 1

   * - Edge
     - tt: kick (code), tail, charge
     - ss: kick (code), tail, charge
     - ff: kick (code), tail, charge
   * - PH1 rising
     - 1.13 uA (8), 285 ps, +0.08 to +0.17 fC
     - 1.24 uA (8), 295 ps, +0.10 to +0.14 fC
     - 1.98 uA (8), 325 ps, +0.10 to +0.19 fC
   * - PH1 falling
     - 1.92 uA (8), 215 ps, -0.16 to +0.03 fC
     - 1.61 uA (8), 225 ps, -0.13 to -0.01 fC
     - 2.17 uA (8), 195 ps, -0.18 to +0.03 fC
   * - PH2 rising
     - 0.58 uA (3), 205 ps, -0.02 to +0.07 fC
     - 0.63 uA (0), 245 ps, +0.02 to +0.06 fC
     - 0.93 uA (1), 175 ps, -0.04 to +0.07 fC
   * - PH2 falling
     - 0.54 uA (4), 155 ps, -0.06 to +0.02 fC
     - 0.83 uA (4), 235 ps, -0.06 to -0.01 fC
     - 0.60 uA (3), 135 ps, -0.07 to +0.02 fC
   * - PH3 rising
     - 0.81 uA (0), 175 ps, -0.05 to +0.05 fC
     - 1.10 uA (0), 255 ps, -0.01 to +0.07 fC
     - 1.73 uA (0), 155 ps, -0.07 to +0.04 fC
   * - PH3 falling
     - 0.65 uA (0), 125 ps, -0.04 to +0.08 fC
     - 1.23 uA (1), 245 ps, -0.07 to +0.02 fC
     - 1.28 uA (0), 165 ps, -0.04 to +0.11 fC

.. image:: array_kick.png
   :alt: differential output current less its held level after each phase edge, for the six held codes at tt, ss and ff

The own row array_kick_tail (at most 400 ps) is met at every corner, with 285 ps at tt, 295 ps at ss and 325 ps at ff. The own row array_kick_peak (at most 0.4 uA, the band of a one-unit step) is missed at every corner, with 1.92 uA, 1.61 uA and 2.17 uA, and stands in signoff/pending. With the stage of attempt 2 the sign-off run of a clean clone of commit be79dd4 gave 1.54 uA, 1.61 uA and 1.81 uA with tails of 175 ps, 225 ps and 175 ps, so the stage of twice the width kicks 0.38 uA more at tt and 0.36 uA more at ff, within the 0.55 uA by which two extractions of one layout differ (Verification time), and its tails are 70 ps to 150 ps longer. Before the redraw of design review finding 28 the array kicked by up to 11.4 uA at tt with code 10 held, with tails of 687 ps. What remains is a short spike at each edge, and the net charge of any edge is 0.19 fC or less. The spikes on the PH1 edges with code 8 held, when the eight MSB units all steer into OUTP, are the release stage's own feedthrough, about 0.2 uA for each unit of the group with the stage of attempt 2. Attempt 3 of Release path ran this bench on its candidates: a stage with its clock devices at the rails moved the largest kicks between edges (1.13 uA, 1.45 uA and 1.83 uA at tt, ss and ff) and lengthened a tail at ss to 445 ps. Most of what the PH2 and PH3 edges kick with code 0, 3 or 4 held comes through the VDD and VSS networks (design review finding 28). Two extractions of one layout give peaks that differ by up to 0.55 uA at ff (Verification time), so a peak is known to about half a microampere, while a charge agrees within 0.005 fC.

Cells
-----

.. list-table::
   :header-rows: 1

   * - Cell
     - Area
     - Wiring capacitance
     - Devices in LVS
   * - switch_pair
     - 20.2 um2
     - 6.5 fF
     - 2
   * - unit_source
     - 1052.8 um2
     - 43.8 fF
     - 6, of which 2 are tied dummies
   * - mirror
     - 3647.9 um2
     - 262.1 fF
     - 49
   * - centroid_array
     - 53216 um2
     - 3958.8 fF
     - 265, of which 126 are in dummy units
   * - unit_source_ptap_ring
     - 1275.1 um2
     - 43.8 fF
     - 6
   * - switch_pair_ntap_ring
     - 71.0 um2
     - 10.1 fF
     - 2
   * - bitwise_dac
     - 65720 um2
     - 5241.5 fF
     - 345
   * - retiming_latch_8
     - 1406.8 um2
     - 502.9 fF
     - 20
   * - retiming_latch_4
     - 812.5 um2
     - 263.9 fF
     - 20
   * - retiming_latch_2
     - 525.8 um2
     - 148.9 fF
     - 20
   * - retiming_latch_1
     - 385.9 um2
     - 93.2 fF
     - 20
   * - release_pair
     - 268.0 um2
     - 59.5 fF
     - 18
   * - release_unit
     - 675.8 um2
     - 104.0 fF
     - 24, of which 2 are tied dummies
   * - release_array
     - 31278 um2
     - 3984.0 fF
     - 493, of which 63 are in dummy sources and 21 decouple VDD
   * - release_dac
     - 34270 um2
     - 4112.3 fF
     - 501, of which 63 are in dummy sources and 21 decouple VDD

Each cell has zero errors in the kit's KLayout DRC deck (antenna and density rules are not run on cells) and matches its netlist view in LVS with its ports and device sizes, in the same run. The two ringed cells are the guard_ring generator's output around a unit and a switch pair. The four retiming latches, one for each bit, are described with their schematic timing in Release path; their release path does not yet meet the plan's 70 ps at tt. release_pair, 15.4 um by 17.4 um, is the release stage of twice the width that attempt 3 of Release path chose and drew for every unit of the next block, each device in one finger; the stage of attempt 2 was 15.4 um by 11.7 um. It is signed off as a cell, and Release path measures it inside the extracted release_array. release_unit, 21.0 um by 32.2 um, is the next block's unit cell: the unit's source, cascode and switch pair with a release_pair beside them, whose drivers drive the switch gates inside the cell. Its source row is drawn for sources up to 24 um at 4.5 um, so a narrower source changes the devices and neither the outline nor the pins, and it has one tied dummy finger on each side of the source where unit_source has two. The rows of release_pair, release_unit and release_array come from the figures CELL.area_um2 and CELL.wiring_fF of the report.json of the sign-off run of a clean clone of commit 5dadc64; their devices are counted from their netlist views. release_dac, 131.0 um by 261.6 um, is the next block laid out whole: release_array with an input inverter for each bit above it (bit_input_3 to bit_input_0, NMOS of 26.9 um, 16.4 um, 12.2 um and 8.0 um and PMOS of twice that, in fingers of at most 4 um, each NMOS the bit's data line's load over 10 fF, from the wiring of the extraction of 5dadc64 and 10 fF a unit, as Release path sizes them), with the ports of the document bitwise_dac and the complements PH1B to PH3B. The phase and output lanes of the array's trees run on up to the block's pins on Metal5; each data lane turns on Metal4 at a height of its own to its inverter, bits 3 and 1 to the left of the lanes and bits 2 and 0 to the right; the inverters' VSS straps reach down onto the array's guard ring, and their VDD taps join a Metal4 rail that the array's two VDD lanes beside the outputs reach. Its row comes from a one-cell run, ``signoff run --only drc,lvs,pex`` on a configuration that includes the specification and lists this cell alone, on the layout of the commit that adds the cell; the CI run checks it with the other cells. The block's benches still run on today's block until bitwise_dac 3e moves them to this one. ``bac rules`` finds the guard ring closed, contacted and tied to VSS in both arrays and in the block.

.. image:: release_dac.png
   :alt: layout of release_dac, the array with the four input inverters above it, drawn by make picture

The picture above is drawn by ``make picture`` from the layout of the commit that adds release_dac.

Bias
----

The mirror draws IREF and 4.1 uA to 4.4 uA of cascode bias current, about 24.2 uA in all. VBN is 0.33 V to 0.38 V and VCAS 0.47 V to 0.57 V over the corners. These figures come from the schematic sizing runs of Unit cell and mirror sizing (``make sizing``), not from the extracted netlists.
