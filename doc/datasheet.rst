bitwise_dac datasheet
=====================

The block is described in bitwise_dac.rst. So far its unit cell (unit_source), the switch pair and the bias mirror are built and signed off as cells. The rows of the specification that need the whole block stand open in signoff/pending.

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

Each cell has zero errors in the kit's KLayout DRC deck (antenna and density rules are not run on cells) and matches its netlist view in LVS with its ports and device sizes, in the same run.

Bias
----

The mirror draws IREF and 4.1 uA to 4.4 uA of cascode bias current, about 24.2 uA in all. VBN is 0.33 V to 0.38 V and VCAS 0.47 V to 0.57 V over the corners. These figures come from the schematic sizing runs of unit_sizing.rst (``make sizing``), not from the extracted netlists.
