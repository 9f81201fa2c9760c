bitwise_dac datasheet
=====================

The block is described in the document bitwise_dac. It is laid out whole as bitwise_dac: the unit array release_array, whose fifteen units (release_unit_3 to release_unit_0, each a release_unit with its own release_pair), ring of dummy sources, guard ring and mirror are its cells, and an input inverter for each bit above the array (bit_input_3 to bit_input_0). The block passes DRC, LVS and extraction, and so do release_pair, release_unit, release_array and the mirror as cells of their own. The cells of the first layout of the block (unit_source, switch_pair, centroid_array and the two ringed cells) are no longer signed off, because the block does not use them (Cells). Its full-scale and compliance rows are met, and so is the timing row phase_bit2 with both outputs at 0.6 V. There phase_msb lies on its limit at ss on the MSB's step from 8 to 0, missed on three extractions of four, phase_lsb fails on the steps in which bits 1 and 0 move in opposite directions, and toward the ends of the 0.4 V to 0.8 V output range the timing rows fail for every group. Its settling and power rows are missed, and its linearity rows are not yet measured on the whole block. Every row that is not met stands in signoff/pending with its reason.

Every figure of this page comes from ``signoff run signoff/bitwise_dac.toml`` (signoff 1.6c) in the CI run of a clean clone of commit 12c3742 on 2 cores, on the extracted netlists with R and C, unless the text names another run.

Block
-----

The DC rows are measured with the phase pulses held high and their complements low, so that the release stages are transparent.

.. list-table::
   :header-rows: 1

   * - Figure
     - tt
     - ss
     - ff
     - Limit
   * - current sunk from OUTP at code 15, both outputs at 0.6 V (row full_scale)
     - 300.65 uA
     - 300.95 uA
     - 299.64 uA
     - 291 uA to 309 uA
   * - largest span of a group's current over OUTP = 0.4 V to 0.8 V, groups 8, 4, 2 + 1 and bit 0 alone (row compliance)
     - 0.369 %
     - 0.281 %
     - 0.464 %
     - at most 1 %
   * - area (stretch row area)
     - 34270 um2
     -
     -
     - none

Transient figures
-----------------

The benches and the way each figure is taken are described in the document bitwise_dac. Each column gives the worst step at that corner, and the timing rows list the most negative and the most positive error.

.. list-table::
   :header-rows: 1

   * - Figure
     - tt
     - ss
     - ff
     - Limit
   * - MSB error from 0.25 Ts, outputs at 0.57 V to 0.60 V (row phase_msb)
     - -28.5 ps to -4.9 ps
     - +34.6 ps to +40.6 ps
     - -31.1 ps to -17.4 ps
     - -40 ps to 40 ps
   * - bit 2 error from 0.5 Ts, outputs at 0.57 V to 0.60 V (row phase_bit2)
     - -6.3 ps to +0.0 ps
     - +29.6 ps to +35.1 ps
     - -15.7 ps to -11.2 ps
     - -40 ps to 40 ps
   * - bits 1 and 0 error from 0.75 Ts, outputs at 0.57 V to 0.60 V, group, each bit alone and both in opposite directions (row phase_lsb)
     - -81.9 ps to +25.5 ps
     - +14.7 ps to +36.8 ps
     - -92.2 ps to +2.2 ps
     - -40 ps to 40 ps
   * - delay from the phase pins to the output, every step, outputs at 0.57 V to 0.60 V
     - 204 ps to 311 ps
     - 300 ps to 326 ps
     - 193 ps to 288 ps
     -
   * - MSB error, outputs at 0.40 V to 0.43 V and at 0.77 V to 0.80 V (own row range_msb)
     - -6.5 ps to +11.8 ps, -22.1 ps to -18.7 ps
     - +22.4 ps to +57.5 ps, +38.7 ps to +41.1 ps
     - -19.9 ps to -9.5 ps, -56.1 ps to -46.1 ps
     - -40 ps to 40 ps
   * - bit 2 error, outputs at 0.40 V to 0.43 V and at 0.77 V to 0.80 V (own row range_bit2)
     - -9.8 ps to +18.7 ps, -29.4 ps to -23.6 ps
     - +10.8 ps to +62.7 ps, +28.3 ps to +33.5 ps
     - -18.1 ps to -2.8 ps, -55.6 ps to -40.9 ps
     - -40 ps to 40 ps
   * - bits 1 and 0 error, outputs at 0.40 V to 0.43 V and at 0.77 V to 0.80 V (own row range_lsb)
     - -93.8 ps to +34.1 ps, -35.9 ps to -25.8 ps
     - -21.8 ps to +102.4 ps, +19.9 ps to +32.4 ps
     - -56.0 ps to +8.8 ps, -86.1 ps to -28.7 ps
     - -40 ps to 40 ps
   * - 1% settling from the target phase, worst step (row settling)
     - 2893 ps
     - 2874 ps
     - 2906 ps
     - at most 400 ps
   * - lowest common-source voltage of one MSB unit (CS3)
     - 0.529 V
     - 0.463 V
     - 0.535 V
     -
   * - power from VDD with IREF and both output currents, 16 random codes (row power)
     - 1008 uW
     - 844 uW
     - 1193 uW
     - at most 1000 uW
   * - power of the six phase pins from the clock generator's supply, not counted by the row
     - 626 uW
     - 515 uW
     - 747 uW
     -
   * - glitch charge at the MSB edge, rise and fall (stretch row glitch_msb)
     - -25.0 fC, -32.6 fC
     - -35.2 fC, -38.0 fC
     - -25.0 fC, -33.2 fC
     - none
   * - set-up time of the MSB (own row setup_time)
     - 
     - 253.1 ps
     - 
     - at most 270 ps

The timing and range rows above come from the CI run of a clean clone of commit 27e864c on 8 cores, on the layout of commit 6b5c728, the layout of the run of this page. Every error is reckoned at the pins: a step's crossing less the lead after the midpoint of its group's PH rise and PHB fall (Clock lead and data deadlines). The output voltages named in the rows are the settled levels at the ends of the frames; at the steps the outputs swing to 0.38 V to 0.45 V and to 0.75 V to 0.83 V for a few tens of picoseconds (``signoff sim signoff/bitwise_dac.toml timing_range --at vout=0.43`` and ``--at vout=0.8`` of the same commit and layout). With both outputs at 0.6 V phase_bit2 is met with 4.9 ps to spare. phase_msb fails at ss on the MSB's step from 8 to 0 with bits 2 to 0 at 0, at +40.6 ps, and at +41.0 ps in a second sign-off run of the same timing deck and layout, which extracted it again; the CI runs of clean clones of c11521a and 3bdda87, on the same layout, gave +41.2 ps and +39.7 ps, so the step lies on the limit and the row's verdict follows the extraction; the MSB's step from 0 to 8 crosses at +37.0 ps. phase_lsb fails on the step from code 1 to 2, in which bit 1 rises and bit 0 falls: it crosses 81.9 ps early at tt and 92.2 ps early at ff. Leaving out the steps from 1 to 2 and 2 to 1, the errors at 0.6 V run from -36.9 ps (bit 1 alone rising at tt) to +40.6 ps. The on switch works in triode at tt and ff, so its common source follows its output, and with bits 3 and 2 at code 0 OUTN sits 26 mV below OUTP. A unit steered into OUTP must raise its common source, which draws charge from OUTP and speeds the step, and one steered into OUTN must lower it, which slows the step, so bit 0 alone rises sooner than it falls at tt. In the step from 1 to 2 bit 1's two units then carry the output through its 50% level before bit 0's unit has begun to fall. The same dependence makes the delay follow the output voltage: with the outputs at 0.40 V to 0.43 V the switches work in triode at ss too, and the falling steps there cross up to 102.4 ps late, while with the outputs at 0.77 V to 0.80 V every step at ff crosses 29 ps to 86 ps early and the MSB's steps at ss up to 41.1 ps late, so no one lead can meet the rows over the output range. Attempt 4 of Release path traces the cause on the extracted block and studies a switch drive whose high level follows the corner; its review found five faults, so no repair is drawn yet. The settling row is missed by 26 of the 30 steps, because every phase edge moves the held output by more than the 0.4 uA band of a one-unit step (Output kick). The power row is missed at tt and ff, and the phase pins draw 747 uW more at ff from the clock generator. The power bench needs its 16 frames: on the runs of commit ab89f70, the same figure over the first 8 frames read 12 % lower at every corner, because the power follows the codes.

The power bench also gives each phase pin's load, the charge that it takes from its driver while the driver holds it high, over the supply:

.. list-table::
   :header-rows: 1

   * - Pin
     - tt
     - ss
     - ff
   * - PH1
     - 216.8 fF
     - 220.8 fF
     - 214.9 fF
   * - PH1B
     - 265.2 fF
     - 267.9 fF
     - 264.0 fF
   * - PH2
     - 160.1 fF
     - 163.9 fF
     - 156.8 fF
   * - PH2B
     - 155.5 fF
     - 157.1 fF
     - 153.3 fF
   * - PH3
     - 140.1 fF
     - 142.3 fF
     - 136.9 fF
   * - PH3B
     - 149.6 fF
     - 152.3 fF
     - 145.7 fF

The sampling clock's driver carries 268 fF, the heaviest pin's load (PH1B) in the power run at tt of ``signoff sim signoff/bitwise_dac.toml power --corner tt`` on the layout of commit 6821895, and every phase driver carries a dummy load ahead of its pin that brings it to 268 fF with that run's pin loads (benches/clock.sp). The phase pins' power and loads count the pins alone, after the 0 V source, and not the dummy loads. The bench is checked against C V^2 f on the stand-in block with 100 fF on each of the six pins (tests/test_block_benches.py).

Clock lead and data deadlines
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The clock lead is 285.6 ps in every bench and at every corner. It was chosen to centre the errors of the block's timing runs of an earlier deck, which stepped no bits in opposite directions, as ``benches/lead.py --ran-at`` gives it: two runs of ``signoff sim signoff/bitwise_dac.toml timing`` at tt, ss and ff on the layout of commit 6821895, with the dummy loads and a lead of 274.4 ps, erred from -26.6 ps to +49.2 ps and from -26.7 ps to +48.8 ps, which a lead of 285.7 ps and 285.5 ps centre. The lead runs at the pins from the midpoint of PH's rising and PHB's falling 50% crossings, from which the timing rows and the own rows range_msb, range_bit2 and range_lsb reckon each error. The lead and the timing figures hold with each phase pin driven as in the testbenches, by a two-inverter driver of NMOS 8 um then 32 um and PMOS 16 um then 64 um (L 0.13 um) that carries 268 fF with its pin, whose release edges at the pins take 56 ps to 68 ps from 10% to 90% at tt, 81 ps to 97 ps at ss and 37 ps to 46 ps at ff, and with PHB falling 0 ps to 11 ps after PH rises. Slower edges release the groups later, more at ss than at ff, and with one sg13g2_buf_16 on each pin phase_msb fails at ss. A PHB 10 ps later than on time widened the spread of the delays from 75.5 ps to 84.5 ps in attempt 3 of Release path, more than one lead can centre. In the testbenches the midpoint of PH2 and PH2B and that of PH3 and PH3B cross within 2.1 ps of the time that the sampling clock and the lead give them, at every corner, while at the MSB's steps the midpoint of PH1 and PH1B crosses 5.5 ps to 6.4 ps ahead of it, so the benches give the MSB that much more lead at its pins. These edge times and skews come from ``signoff sim signoff/bitwise_dac.toml timing`` on the layout of commit 6b5c728. In the CI run of a clean clone of commit 27e864c, ``benches/lead.py --ran-at 285.6`` gives errors from -92.2 ps to +40.6 ps and delays from the pins that spread by 132.9 ps, more than one lead can centre; without the steps from 1 to 2 and 2 to 1 the errors spread by 77.5 ps.

A bit must reach its release stage its set-up time before its phase rises, and its phase rises the lead before its target, so the latest time after the sampling edge at which the quantizer may deliver a group's bit is the group's target less the lead, less the set-up time at ss, less a margin of 50 ps for the quantizer's own spread. The set-up time is 253.1 ps (own row setup_time): in the setup bench the MSB's falling step is 9.6 ps slower when D3 reaches its pin 223 ps ahead of PH1 than when it does so 383 ps ahead, while the rising step moves 5 ps only between 172 ps and 131 ps ahead. The transient benches set each bit 320 ps ahead of its phase.

.. list-table:: Data deadlines of the block, after the sampling edge (Ts = 2.5 ns)
   :header-rows: 1

   * - Group
     - Target
     - Deadline
     - Share of Ts
   * - bit 3 (MSB)
     - 625 ps
     - 36.3 ps
     - 0.015
   * - bit 2
     - 1250 ps
     - 661.3 ps
     - 0.265
   * - bits 1 and 0
     - 1875 ps
     - 1286.3 ps
     - 0.515

The paper's premise is that the SAR quantizer feeds the MSB back 0.25 Ts after the sampling edge. The block leaves the quantizer 0.015 Ts (36.3 ps) to decide the MSB, because the release path's 286 ps of lead and 253 ps of set-up time take most of the MSB's quarter period. Attempt 3 of Release path gave 110.9 ps on the extracted array with the bit inputs of its study (a lead of 285.4 ps and a set-up time of 178.7 ps). On the block the falling MSB needs 74 ps more set-up, and its cause is not traced yet.

Table of rows
-------------

Every row of the specification and the project's own rows, with the worst corner or sample, its figure and its margin to the nearest limit (negative where the row is missed). The table is written by ``doc/spec_table.py`` from the spec/table.md and spec/values.csv of the run named in its first line.

.. include:: spec_table.rst

Unit cell and mirror
--------------------

One release_unit with the mirror, both extracted with R and C, with 20 uA into IREF, PH at VDD and PHB at 0 V, so that the unit's release stage is transparent, and DB at 0 V, so that the unit steers into OUTP. Its release stage is the stage of twice the width of Release path, attempt 3.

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

The corners are tt (1.2 V, 27 C), ss (1.08 V, 85 C, worst-case R and C) and ff (1.32 V, -40 C, best-case R and C). The mismatch rows run at 1.08 V and each corner's temperature, with seeds fixed by signoff. The first layout's unit_source last gave 20.07 uA at ss, a span of 0.456 % at ff and a sigma/mean of 0.567 % at ff in the CI run of commit 8f347db, the last run in which these rows measured it.

Unit array
----------

release_array holds the 15 units of bits 3 to 0 (8, 4, 2 and 1 units) on the 4 by 4 map of Release path, with one dummy slot, one ring of dummies around the map, a p+ guard ring tied to VSS, and the mirror below the ring. Each bit has a unit cell of its own (release_unit_3 to release_unit_0), on a pitch of 21.29 um by 32.58 um, so a bit's unit can be sized alone. Each dummy is the unit's source row in the same outline, every terminal on VSS, with an NMOS capacitor of 63 um by 2 um from VDD to VSS where a unit has its stage. Each group's PH and PHB and each bit's data line (DB3 to DB0) reach their units over an H-tree from a pin above the ring, vertical on Metal5 lanes over the release stages and horizontal on Metal4, pruned to the units of the net, so every unit of a net sees the same wire from its pin. In the order of the lanes no phase lies beside its complement, and no data line beside a phase of its own group; the risers of a unit's PH and PHB still lie 0.21 um apart over about 2 um, and where pruning empties the lanes between them, DB0 and PH3B lie 0.68 um apart along part of their lanes (over 57 um in the layout of commit be79dd4). The tree wires that cross a source row run over a VSS Metal3 plate, and VDD lines on Metal5 keep the lanes from the output risers and from the next column's cascode. OUTP and OUTN run along every unit row to one Metal5 spine each beside the trees' trunks, which leaves as the pin between two VDD spines. Each row's output tracks lie between two VDD tracks, and VDD tracks also keep VBN and VCAS apart from the trees. VBN, VCAS and VDD run to spines over the dummy columns, joined to the mirror below the ring by buses in the bottom dummy row. VDD enters on its pin in the middle of its bus, and its bus and spines are 3 um wide, and six Metal3 risers join each unit's n-well tap strap, which feeds its stage, to its row's VDD track. ``python3 benches/wiring.py --resistance VDD`` on the extraction of the sign-off run of a clean clone of commit 5dadc64 puts the median piece of VDD 8.8 ohm from the pin (9.2 ohm in that of be79dd4, with the stage of attempt 2), where it lay 47.6 ohm from the pin on the mirror in that of commit eb01412. The array takes 31,278 um2 with its ring and mirror, against 53,216 um2 for the first layout's centroid_array; with the stage of attempt 2 it took 26,766 um2, and the stage of twice the width makes each unit row 5.74 um taller. The redraw that brought the trees over the stages, the plate, the shields and the decoupling (design review finding 28) kept the unit cell and the array's outline of that time.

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

The figures below are taken on the extracted array with R and C, with the outputs held at 0.6 V, every phase high and every complement low. benches/array_dc.py sets codes 0, 1, 2, 4, 8 and 15 on the data lines in one run for each sample, builds codes 3 to 14 from the bit currents, and refuses a sample whose code 15 differs from the sum of its bits by more than 0.01 LSB. In the CI run of a clean clone of commit 5dadc64 the largest difference was 9.0e-5 LSB over all 120 samples, and on the array of commit a8ff5e6 the independent review found the six-point figures within 2.3e-5 LSB of all 16 codes set on the worst sample at ff (design review findings 24 and 26). The deck reads the extracted netlist without its capacitors, which carry no current in DC, because every operating point of the extracted array needs gmin stepping (design review finding 24). INL and DNL are in LSB of the differential current (40 uA), and each column gives the worst of 40 samples at 1.08 V and the corner's temperature.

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

One sample (six operating points) takes about 13 s on one core. As a check by hand, a unit sigma of 0.5 % of 20 uA gives a DNL sigma at the 7 to 8 step of 2 x 0.1 uA x sqrt(15) / 40 uA = 0.019 LSB, and the largest of 40 samples lies near 2.5 sigma, about 0.05 LSB, as found. The first layout's centroid_array last gave a worst INL of 0.034 LSB, a worst DNL of 0.069 LSB and a unit sigma/mean of 0.613 %, all at ff, in the CI run of commit 8f347db.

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

The skew and delay come from benches/tree_skew.py in the same sign-off run. Each tree is driven in turn through the bench's clock driver, and the skew is the spread of the 50% crossings over every gate that the tree drives, the delay the latest of them after the pin's crossing. The row phase_tree_skew (at most 2 ps) is missed, at 4.51 ps in the run of this page and 4.50 ps in that of 5dadc64, and stands open as a tool item (design review finding 25): the extraction puts each net's wiring capacitance on a few nodes in equal parts, so the simulated skew follows where those parts sit. The extracted resistance from each phase pin to its gates spreads by 0.22 ohm or less and from each data pin by 0.52 ohm, and each tree's wire lengths to its units are equal on each layer. PH1 and PH1B couple 0.17 fF and 0.15 fF into OUTP and 0.28 fF and 0.17 fF into OUTN, PH3B 0.10 fF into each, PH1 10.31 fF into DB3 and DB0 5.05 fF into PH3B (``wiring.py --between`` on the same extraction).

Output kick
~~~~~~~~~~~

benches/array_kick.py holds each code of the settle bench in turn (0, 8, 4, 3, 2 and 1) in one transient, with the outputs loaded by 100 Ohm to 0.6 V and 200 fF as in the block's benches. Each code arrives with every phase high, all phases fall together 0.5 ns later, and 3 ns after that, when the output has settled from that fall within 0.004 uA (design review finding 29), each group's phase rises for 500 ps while its complement falls, one group after the other and 0.7 ns apart. After each edge the differential output current is compared, up to the next edge, with the level that the code held over the 100 ps before its first release. The kick is the largest difference, the tail the time from the edge to the last instant at which the difference exceeds 0.4 uA (1% of a one-unit step), and the charge the integral of the difference up to the next edge, which is what the modulator's integrator sees. A tail marked "or more" was still outside the band at the next edge. The bench also prints each code's drift, the level over the 100 ps that end the code less its held level. The table gives, for each edge, the largest kick over the six codes with its code, the longest tail and the range of the charge, from the array_kick runs of the run of this page, on release_array with the stage of twice the width, and is written by ``doc/kick_picture.py``, which also draws the picture below from the same runs.

.. list-table::
   :header-rows: 1

   * - Edge
     - tt: kick (code), tail, charge
     - ss: kick (code), tail, charge
     - ff: kick (code), tail, charge
   * - PH1 rising
     - 1.20 uA (8), 295 ps, +0.09 to +0.17 fC
     - 1.32 uA (8), 295 ps, +0.10 to +0.14 fC
     - 1.92 uA (8), 325 ps, +0.10 to +0.19 fC
   * - PH1 falling
     - 1.98 uA (8), 215 ps, -0.16 to +0.02 fC
     - 1.70 uA (8), 235 ps, -0.13 to -0.02 fC
     - 2.19 uA (8), 195 ps, -0.18 to +0.03 fC
   * - PH2 rising
     - 0.61 uA (3), 205 ps, -0.02 to +0.07 fC
     - 0.58 uA (0), 245 ps, +0.02 to +0.06 fC
     - 0.96 uA (3), 175 ps, -0.04 to +0.07 fC
   * - PH2 falling
     - 0.60 uA (4), 155 ps, -0.05 to +0.02 fC
     - 0.85 uA (4), 235 ps, -0.06 to -0.01 fC
     - 0.54 uA (3), 135 ps, -0.07 to +0.02 fC
   * - PH3 rising
     - 0.80 uA (4), 175 ps, -0.05 to +0.05 fC
     - 0.86 uA (0), 255 ps, -0.02 to +0.06 fC
     - 1.53 uA (0), 155 ps, -0.07 to +0.04 fC
   * - PH3 falling
     - 0.61 uA (4), 155 ps, -0.03 to +0.09 fC
     - 1.10 uA (3), 245 ps, -0.06 to +0.03 fC
     - 1.09 uA (0), 165 ps, -0.04 to +0.11 fC

.. image:: array_kick.png
   :alt: differential output current less its held level after each phase edge, for the six held codes at tt, ss and ff

The own row array_kick_tail (at most 400 ps) is met at every corner, with 295 ps at tt, 295 ps at ss and 325 ps at ff. The own row array_kick_peak (at most 0.4 uA, the band of a one-unit step) is missed at every corner, with 1.98 uA, 1.70 uA and 2.19 uA, and stands in signoff/pending. The sign-off run of a clean clone of commit 5dadc64, the same layout, gave 1.92 uA, 1.61 uA and 2.17 uA. With the stage of attempt 2 the sign-off run of a clean clone of commit be79dd4 gave 1.54 uA, 1.61 uA and 1.81 uA with tails of 175 ps, 225 ps and 175 ps, so the stage of twice the width kicks 0.38 uA more at tt and 0.36 uA more at ff, within the 0.55 uA by which two extractions of one layout differ (Verification time), and its tails are 70 ps to 150 ps longer. Before the redraw of design review finding 28 the array kicked by up to 11.4 uA at tt with code 10 held, with tails of 687 ps. What remains is a short spike at each edge, and the net charge of any edge is 0.19 fC or less. The spikes on the PH1 edges with code 8 held, when the eight MSB units all steer into OUTP, are the release stage's own feedthrough, about 0.2 uA for each unit of the group with the stage of attempt 2. Attempt 3 of Release path ran this bench on its candidates: a stage with its clock devices at the rails moved the largest kicks between edges (1.13 uA, 1.45 uA and 1.83 uA at tt, ss and ff) and lengthened a tail at ss to 445 ps. Most of what the PH2 and PH3 edges kick with code 0, 3 or 4 held comes through the VDD and VSS networks (design review finding 28). Two extractions of one layout give peaks that differ by up to 0.55 uA at ff (Verification time), so a peak is known to about half a microampere, while a charge agrees within 0.005 fC.

Cells
-----

.. list-table::
   :header-rows: 1

   * - Cell
     - Area
     - Wiring capacitance
     - Devices in LVS
   * - bitwise_dac
     - 34270.3 um2
     - 4112.3 fF
     - 501, of which 63 are in dummy sources and 21 decouple VDD
   * - release_array
     - 31277.6 um2
     - 3984.0 fF
     - 493, of which 63 are in dummy sources and 21 decouple VDD
   * - release_unit
     - 675.8 um2
     - 104.0 fF
     - 24, of which 2 are tied dummies
   * - release_pair
     - 268.0 um2
     - 59.5 fF
     - 18
   * - mirror
     - 3647.9 um2
     - 262.1 fF
     - 49

The rows come from the figures CELL.area_um2 and CELL.wiring_fF of the run's report.json, and the devices are counted from the cells' netlist views. Each cell has zero errors in the kit's KLayout DRC deck (antenna and density rules are not run on cells) and matches its netlist view in LVS with its ports and device sizes, in the same run.

bitwise_dac, 131.0 um by 261.6 um, is release_array with an input inverter for each bit above it (bit_input_3 to bit_input_0, NMOS of 26.9 um, 16.4 um, 12.2 um and 8.0 um and PMOS of twice that, in fingers of at most 4 um, each NMOS the bit's data line's load over 10 fF, from the wiring of the extraction of commit 5dadc64 and 10 fF a unit, as Release path sizes them). The phase and output lanes of the array's trees run on up to the block's pins on Metal5. Each data lane turns on Metal4 at a height of its own to its inverter, bits 3 and 1 to the left of the lanes and bits 2 and 0 to the right. The inverters' VSS straps reach down onto the array's guard ring, and their VDD taps join a Metal4 rail that the array's two VDD lanes beside the outputs reach. The common source of the first MSB unit carries the label CS3, which the settle bench probes. ``bac rules`` finds the guard ring closed, contacted and tied to VSS in release_array and in the block.

release_pair, 15.4 um by 17.4 um, is the release stage of twice the width that attempt 3 of Release path chose and drew for every unit, each device in one finger. release_unit, 21.0 um by 32.2 um, is the unit cell: the unit's source, cascode and switch pair with a release_pair beside them, whose drivers drive the switch gates inside the cell. Its source row is drawn for sources up to 24 um at 4.5 um, so a narrower source changes the devices and neither the outline nor the pins, and it has one tied dummy finger on each side of the source. The cells of the first layout (unit_source, switch_pair, centroid_array and the two ringed cells, the guard_ring generator's output around a unit and a switch pair) take no part in the block and are no longer signed off. In their last sign-off, the CI run of a clean clone of commit df2f18d, each passed DRC, LVS and extraction, with areas of 1052.8 um2, 20.2 um2, 53216.1 um2, 1275.1 um2 and 71.0 um2 and wiring of 43.8 fF, 6.5 fF, 3958.8 fF, 43.8 fF and 10.1 fF. The four retiming latches of that layout are no longer built as cells, and their generator serves the schematic study of attempt 1 of Release path.

.. image:: bitwise_dac.png
   :alt: layout of bitwise_dac, the array with the four input inverters above it, drawn by make picture

The picture above is drawn by ``make picture`` from the layout of commit 12c3742.

Bias
----

The mirror draws IREF and 4.1 uA to 4.4 uA of cascode bias current, about 24.2 uA in all. VBN is 0.33 V to 0.38 V and VCAS 0.47 V to 0.57 V over the corners. These figures come from the schematic sizing runs of Unit cell and mirror sizing (``make sizing``), not from the extracted netlists.
