Verification time
=================

The whole of .ci/run (set-up, build, bac rules, the sign-off and the tests) took 13 min 46 s on a clean clone of commit 5f39ed3 with an empty HOME, confined to 2 cores with ``taskset -c 0,1``. That run had the unit, array and block DC benches and no transient bench. Of the sign-off, DRC took 99 s, LVS 77 s, extraction 83 s, the benches 696 s and the two faults 32 s, as signoff printed them. The same run on commit 9620c67, before the full-scale bench had a first guess for the latches, took 20 min 4 s.

One extracted run of each bench, at tt on one core of an idle machine, rerun from the folders of that sign-off:

.. list-table::
   :header-rows: 1

   * - Bench
     - Cell
     - Runs a corner
     - One run
   * - unit_mismatch
     - unit_source, mirror
     - 1 and 40 samples
     - 0.7 s
   * - unit_compliance
     - unit_source, mirror
     - 1
     - 0.9 s
   * - array_linearity
     - centroid_array
     - 40 samples
     - 8.8 s
   * - compliance
     - bitwise_dac
     - 1
     - 45.8 s
   * - fullscale
     - bitwise_dac
     - 1
     - 140.2 s, then 24 s once the latches' nodes had a first guess

The array's 120 linearity samples dominate the run. The block's linearity bench is not in the configuration yet, because its operating points fall back to gmin stepping (see signoff/pending).
