bitwise_dac datasheet
=====================

The block is described in bitwise_dac.rst. The whole block is laid out and passes DRC, LVS and extraction, with its unit cell, switch pair, bias mirror, unit array and four retiming latches signed off as cells too. Its full-scale and compliance rows of the specification are met. Its timing, settling and power rows are measured on the extracted block and missed, and its linearity rows are not yet measured on the whole block. Every one of them stands in signoff/pending with its reason.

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

The linearity rows inl, dnl and unit_sigma are not yet measured on the whole block (see signoff/pending). The array's own rows below measure the same units and mirror with their gates driven directly.

Transient figures
-----------------

The figures below come from ``signoff run signoff/bitwise_dac.toml`` (signoff 1.6c) in the CI run of commit 8f347db on 2 cores, on the extracted block with R and C, read from the post logs of its timing, settle, glitch and power runs. The benches and the way each figure is taken are described in bitwise_dac.rst. Each column gives the worst step at that corner; the timing rows list the most negative and the most positive error.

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

The clock lead is 557 ps in every bench and at every corner. It is the mean of the 20 delays from phase pin to output at ss and ff, set from an earlier run of the same benches; ``benches/lead.py`` on the ss and ff timing runs of the CI run above gives 557.8 ps, with the delays spread over 278 ps (377 ps to 656 ps). With a spread that wide no single lead can hold the 40 ps window, which is the subject of design review finding 13. The shortest settling time of any step is 755 ps (bit 2 rising at ss). Bit 0 rising alone at ss is still moving when the next bit changes, so its 1701 ps is a lower bound. The CI run above probed the common source of the bit 0 pair (0.368 V, 0.328 V and 0.400 V). The MSB pair's figures come from ``signoff sim signoff/bitwise_dac.toml settle`` after the CS3 label was added. In that run every settling figure stayed within 5 ps of the CI run's but one, bit 2 rising at ss, which moved from 755 ps to 1425 ps. A bump of its output about 1.4 ns after the target reaches the edge of its 1% band in one run and stays just inside it in the other, so this figure is sensitive to any small change of the layout. The planted fault clocks_swapped moves the MSB step to +1033 ps to +1178 ps in the same run, but phase_msb already fails without it, so signoff does not count it as caught.

Table of rows
-------------

Every row of the specification and the project's own rows, with the worst corner or sample, its figure and its margin to the nearest limit (negative where the row is missed). The table is written by ``doc/spec_table.py`` from the spec/table.md and spec/values.csv of the run named in its first line.

.. include:: spec_table.rst

Unit cell and mirror
--------------------

One unit with the mirror, both extracted with R and C, with 20 uA into IREF, GP at VDD and GN at 0 V. Every figure below comes from ``signoff run signoff/bitwise_dac.toml`` (signoff 1.6c) on the commit that carries this page, read from its spec/values.csv and report.json.

.. list-table::
   :header-rows: 1

   * - Figure
     - tt
     - ss
     - ff
     - Limit
   * - unit current at OUTP = 0.6 V (row unit_current)
     - 20.057 uA
     - 20.073 uA
     - 19.992 uA
     - 19.4 uA to 20.6 uA
   * - span of the unit current over OUTP = 0.4 V to 0.8 V (row unit_span)
     - 0.358 %
     - 0.260 %
     - 0.456 %
     - at most 1 %
   * - sigma/mean of the unit current, 40 samples at 1.08 V (row unit_mismatch)
     - 0.448 %
     - 0.370 %
     - 0.567 %
     - at most 1 %

The corners are tt (1.2 V, 27 C), ss (1.08 V, 85 C, worst-case R and C) and ff (1.32 V, -40 C, best-case R and C). The mismatch rows run at 1.08 V and each corner's temperature, with seeds fixed by signoff.

Unit array
----------

The array (centroid_array) holds the 15 units of bits 3 to 0 (8, 4, 2 and 1 units) on a 4 by 4 common-centroid core with one dummy slot, one ring of dummy units around the core, a p+ guard ring tied to VSS, and the mirror below the ring. The switch gates of each bit are ports (GP3 to GP0 and GN3 to GN0), so a testbench sets a code in DC. Its layout is shown in centroid_array.png, generated by picture.py (``make picture``).

The figures below come from the same sign-off run as those above, on the extracted array with R and C, with the outputs held at 0.6 V and the codes 0 to 15 set on the gates in one run for each sample. INL and DNL are in LSB of the differential current (40 uA), and each column gives the worst of 40 samples at 1.08 V and the corner's temperature.

.. list-table::
   :header-rows: 1

   * - Figure
     - tt
     - ss
     - ff
     - Limit
   * - endpoint INL, worst sample (row array_inl)
     - 0.027 LSB
     - 0.023 LSB
     - 0.034 LSB
     - at most 0.2 LSB
   * - DNL, worst sample (row array_dnl)
     - 0.055 LSB
     - 0.045 LSB
     - 0.069 LSB
     - at most 0.2 LSB
   * - sigma/mean of the bit 0 unit current (row array_unit_sigma)
     - 0.483 %
     - 0.398 %
     - 0.613 %
     - at most 1 %

One sample (16 operating points) takes about 8 s on one core. As a check by hand, a unit sigma of 0.5 % of 20 uA gives a DNL sigma at the 7 to 8 step of 2 x 0.1 uA x sqrt(15) / 40 uA = 0.019 LSB, and the largest of 40 samples lies near 2.5 sigma, about 0.05 LSB, as found.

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
     - 179.6 um2
     - 42.4 fF
     - 18
   * - release_unit
     - 555.1 um2
     - 87.8 fF
     - 24, of which 2 are tied dummies

Each cell has zero errors in the kit's KLayout DRC deck (antenna and density rules are not run on cells) and matches its netlist view in LVS with its ports and device sizes, in the same run. The two ringed cells are the guard_ring generator's output around a unit and a switch pair. The four retiming latches, one for each bit, are described with their schematic timing in release_path.rst; their release path does not yet meet the plan's 70 ps at tt. release_pair, 15.4 um by 11.7 um, is the release stage that attempt 2 of release_path.rst chose for every unit of the next block. It is signed off as a cell, and no bench measures it yet; its row comes from a one-cell run, ``signoff run build/release_pair/release_pair.toml --only drc,lvs,pex``, on a configuration that includes the specification and lists this cell alone. release_unit, 21.0 um by 26.4 um, is the next block's unit cell: the unit's source, cascode and switch pair with a release_pair beside them, whose drivers drive the switch gates inside the cell. Its source row is drawn for sources up to 24 um at 4.5 um, so a narrower source changes the devices and neither the outline nor the pins, and it has one tied dummy finger on each side of the source where unit_source has two. Its row comes from the same kind of one-cell run (build/release_unit/release_unit.toml). ``bac rules`` finds the array's guard ring closed, contacted and tied to VSS, in the array and in the block.

Bias
----

The mirror draws IREF and 4.1 uA to 4.4 uA of cascode bias current, about 24.2 uA in all. VBN is 0.33 V to 0.38 V and VCAS 0.47 V to 0.57 V over the corners. These figures come from the schematic sizing runs of unit_sizing.rst (``make sizing``), not from the extracted netlists.
