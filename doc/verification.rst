Verification time
=================

The whole of .ci/run (set-up, build, bac rules, the sign-off and the tests) took 45 min 10 s on a clean clone of commit 8f347db with an empty HOME, confined to 2 cores with ``taskset -c 0,1``. That run had every bench of the configuration, the four transient benches among them, and the three faults. Of the sign-off, DRC took 50 s, LVS 75 s, extraction 94 s, the benches 2016 s and the faults 570 s, as signoff printed them, and the tests took 45 s. Most of the fault time is clocks_swapped, which rebuilds and extracts the block and reruns the timing bench at three corners.

The commits after 8f347db add the session, command-line and model tests, about 1 minute on one core, and no bench. The run before the transient benches, on commit 5f39ed3, took 13 min 46 s.

On commit 1d4f0dd the unit and array rows measure release_unit and release_array, and the tree_skew bench is added. Its .ci/run on a clean clone with an empty HOME and 8 cores took 14 min 22 s, with 65 min of user time. Of the sign-off, DRC took 38 s, LVS 8 s, extraction 31 s, the benches 517 s and the faults 247 s. On commit aad369b, which has the same benches, .ci/run took 41 min 27 s on a clean clone with an empty HOME, confined to 2 cores with ``taskset -c 0,1``; the benches took 1921 s and the faults 442 s. The array_kick bench came after that run and adds about 8 minutes of core time at three corners.

On commit be79dd4, with the redrawn release_array and the kick bench of six codes, .ci/run on a clean clone with an empty HOME took 49 min 6 s with 170 min of user time, confined to 6 cores (``taskset -c 2-7``) while another .ci/run held the other two. Of the sign-off, DRC took 115 s, LVS 32 s, extraction 88 s, the benches 2136 s and the faults 520 s, and the tests took 171 s. A run confined to 2 cores (``taskset -c 0,1``) was started on commit 64b8045 beside that run and stopped after 68 minutes, still in the sign-off's benches, because the two runs shared the machine, so the time on 2 cores of this configuration is not measured. On commit 0823507 the same kind of run took 66 min 13 s, also with other simulations on the machine, and the kick bench of six codes takes about 23 minutes of one core at three corners where the bench of one code took about 8, so this configuration is expected to take about 75 minutes on 2 cores, past the 60-minute limit. On a clean clone of commit bf404d8 with 8 cores and nothing else running, .ci/run took 38 min 22 s with 169 min of user time. The old block's four transient benches, about 45 minutes of core time, go with the old block in bitwise_dac 3e, which must bring the run on 2 cores under 45 minutes.

One extracted run of each bench, each on one core, from the file times of the CI run of 8f347db, and for the benches of release_unit and release_array from those of the runs of 1d4f0dd and, for array_kick, of the sign-off run of a clean clone of be79dd4 on 6 cores, in which the other benches ran beside it:

.. list-table::
   :header-rows: 1

   * - Bench
     - Cell
     - Runs a corner
     - One run, tt / ss / ff
   * - unit_mismatch
     - release_unit, mirror
     - 1 and 40 samples
     - about 0.5 s
   * - unit_compliance
     - release_unit, mirror
     - 1
     - about 0.6 s
   * - array_linearity
     - release_array
     - 40 samples
     - 10 s (median of all 120 samples)
   * - tree_skew
     - release_array
     - 1, at tt only
     - 80 s
   * - array_kick, six codes
     - release_array
     - 1
     - 473 s / 479 s / 456 s
   * - fullscale
     - bitwise_dac
     - 1
     - 16 s / 14 s / 14 s
   * - compliance
     - bitwise_dac
     - 1
     - 35 s / 52 s / 43 s
   * - timing, 7 frames
     - bitwise_dac
     - 1
     - 169 s / 181 s / 186 s
   * - settle, 12 frames
     - bitwise_dac
     - 1
     - 265 s / 271 s / 286 s
   * - glitch, 3 frames
     - bitwise_dac
     - 1
     - 66 s / 73 s / 65 s
   * - power, 16 frames
     - bitwise_dac
     - 1
     - 347 s / 352 s / 391 s

A transient frame of the extracted block costs about 22 s to 25 s of one core, so the four transient benches take about 45 minutes of core time at three corners, and the 32 frames that the plan gives the power bench would have added about 19 more. The power bench therefore runs 16 frames. The transient decks use the KLU solver and a 20 ps largest time step. In a trial on an earlier version of the timing deck at tt, a 10 ps step moved the figures by up to 2.5 ps and took 34 % longer.

benches/array_kick.py holds six codes in one transient of 42.6 ns with a largest time step of 10 ps, about 8 minutes of one core a corner. On signoff's extraction of the array of commit 8fd7296 at tt, the deck of that commit with a 2 ps step moved no edge's kick by more than 0.06 uA, its charge by more than 0.001 fC or its tail by more than 12 ps, and took four times as long (21 minutes of one core); a 5 ps step came within 0.02 uA and 4 ps of the 2 ps run. On the extraction of commit 0823507, whose kicks reach 11 uA, the 2 ps step moved no kick by more than 0.19 uA. The extraction itself limits the peaks more than the step does. Two extractions of the layout of be79dd4, one by ``signoff run --only pex`` on a configuration of the cell alone and one in the sign-off run, differ in the lumps into which they cut the wiring, and with the same deck at ff they gave the PH3 rise with code 0 held 1.26 uA and 1.81 uA. No other edge's peak moved by more than that 0.55 uA, no charge by more than 0.005 fC and no tail by more than 75 ps. Two extractions of 8fd7296 differed by up to 0.19 uA in a peak at tt.

The kick's figures are compared with a hand figure in tests/test_array_kick.py, which runs the bench's deck on a stand-in array whose PH1 couples 2 fF into OUTP and nothing else kicks. Each PH1 edge leaves 2.400 fC against C times the 1.2 V swing, 2.4 fC, with the sign of the edge, and the peaks of 19.0 uA and 19.5 uA lie within a factor of 2 of the 17.7 uA that C dV/dt gives on the driver's measured 20% to 80% slew.

The release array's 120 linearity samples take about 21 minutes of core time with six operating points a sample and no capacitors in the DC deck; sixteen operating points with the capacitors would have taken about two hours (design review finding 24). centroid_array's samples took about 18 minutes. The block's linearity bench is not in the configuration yet, because its operating points fall back to gmin stepping (see signoff/pending).

The study of attempt 3 of Release path runs the release study's deck on release_array as signoff extracted it. A timing run of seven frames took about 6 minutes of one core at tt with nothing else running, and a candidate's twelve runs (pin loads, nine timing runs, power and set-up) took 40 to 60 minutes with five to eight runs sharing the 8 cores; the power runs of 16 frames at ff took 12 to 18 minutes each. Each candidate's three kick runs took 8 to 15 minutes each. None of these runs is part of .ci/run. For the drawn stages, ``signoff run --only drc,lvs,pex`` on the configuration of the three cells that benches/release/variant.py writes took about 25 s for DRC, 10 s for LVS and 25 s for extraction, and the studies of f8 and m6, 24 runs with eight sharing the 8 cores, took 35 minutes from their first pin-load run to the last power run; their kick runs took about 7 minutes each beside them.

On a clean clone of commit 019485e with an empty HOME and 8 cores, .ci/run took 40 min 49 s with 162 min of user time, while the study runs of attempt 3 shared the machine. Its sign-off took 1756 s in the benches and 428 s in the faults, and the tests took 157 s. The time on 2 cores is not measured; bitwise_dac 3e must bring it under 45 minutes.

On a clean clone of commit 5dadc64, whose release_array has the stage of twice the width, .ci/run with an empty HOME and 8 cores took 34 min 20 s with 153 min of user time, while the three runs of the lead check of Release path shared the machine for its first 20 minutes. Of the sign-off, DRC took 69 s, LVS 14 s, extraction 54 s, the benches 1465 s and the faults 377 s, and the 770 tests took 139 s. The time on 2 cores is not measured.
