Verification time
=================

The CI of the landing of commit a0904d9 passed in 2580 s. .ci/run on a clean clone of commit 27e864c with an empty HOME on 8 cores, which runs of the release study shared for its first 25 minutes, exited 0 in 1852 s: SIGNOFF OPEN, the spec in 1330 s, the faults in 326 s and 941 tests passed. The fault clocks_swapped ran but is not judged while phase_msb fails without it (signoff/pending). Its timing bench runs 11 frames at each corner and its timing_range bench 15 frames in each of six runs, against 9 and 13 in commit a0904d9, 18 more frames of about 20 s of one core each, which adds about 4 % to the benches' core time; no run of commit 27e864c on 2 cores was made. On the layout of commit 6b5c728 at ss, the timing deck of commit 27e864c with a 2 ps time step moved no error reckoned from the pins by more than 1.0 ps from the deck's 20 ps step (the MSB's step from 8 to 0: +40.91 ps against +40.98 ps) and took 784 s against 185 s of one core, and a largest step of 5 ps came within 1.0 ps in 351 s, so the deck keeps its 20 ps step.

.ci/run on a clean clone of commit 12c3742 with an empty HOME, confined to 2 cores with ``taskset -c 0,1`` and with nothing else simulating on the machine, took 50 min 44 s up to the end of the sign-off (set-up, build, bac rules and the sign-off). Of the sign-off, DRC took 44 s, LVS 9 s, extraction 32 s, the benches 2642 s and the faults 364 s, as signoff printed them. Its fault msb_width_halved did not apply, because its patch named a line of bac/library.py that commit 12c3742 had changed, so that run failed before the tests, which take about 2 minutes on 2 cores. The patch was mended in commit e8d9d95, whose .ci/run on a clean clone with an empty HOME on 8 cores passed in 28 min 7 s with 120 min of user time: SIGNOFF OPEN, the four faults caught, and 893 tests passed. Its timing errors ran from -38.5 ps to +35.5 ps. On commit df2f18d, whose configuration still signed off the first layout's unit_source, switch_pair, centroid_array and ringed cells, the whole of .ci/run took 45 min 17 s on 2 cores, with 39 s of DRC, 21 s of LVS, 53 s of extraction, 2265 s of benches, 311 s of faults and 103 s of tests, while other simulations ran on the machine's other cores. The benches of the two runs took 71 and 83 minutes of core time for the same decks, so a run on 2 cores varies by about a sixth between runs, and the whole of .ci/run is expected near 50 minutes there, past the 45 minutes that bitwise_dac 3e asks and within the 60 of CI.

One extracted run of each bench on one core, from the file times of the run folders of the CI run of df2f18d on 2 cores:

.. list-table::
   :header-rows: 1

   * - Bench
     - Cell
     - Runs a corner
     - One run, tt / ss / ff
   * - unit_mismatch
     - release_unit, mirror
     - 1 and 40 samples
     - about 0.4 s
   * - unit_compliance
     - release_unit, mirror
     - 1
     - under 1 s
   * - array_linearity
     - release_array
     - 40 samples
     - 13.3 s (median of all 120 samples)
   * - tree_skew
     - release_array
     - 1, at tt only
     - 135 s
   * - array_kick, six codes
     - release_array
     - 1
     - 192 s / 196 s / 184 s
   * - fullscale
     - bitwise_dac
     - 1
     - 15 s / 16 s / 8 s
   * - compliance
     - bitwise_dac
     - 1
     - 24 s / 29 s / 22 s
   * - timing, 7 frames
     - bitwise_dac
     - 1
     - 112 s / 97 s / 106 s
   * - settle, 12 frames
     - bitwise_dac
     - 1
     - 155 s / 148 s / 169 s
   * - glitch, 3 frames
     - bitwise_dac
     - 1
     - 41 s / 39 s / 43 s
   * - power, 16 frames
     - bitwise_dac
     - 1
     - 223 s / 215 s / 230 s
   * - setup, 15 frames
     - bitwise_dac
     - 1, at ss only
     - 229 s

The benches took 71 minutes of core time in all, of which the array's linearity samples took 27, the power bench 11, the kick bench 9.5 and the settle bench 8. A transient frame of the extracted block costs about 13 s of one core, after an operating point of about 11 s, against 22 s to 25 s a frame on the first layout's block. The block's transient decks use the KLU solver and a 20 ps largest time step. On the block at tt, ss and ff, three runs of the timing bench with a 10 ps step gave worst errors within the spread of three runs with a 20 ps step at the same lead, because the extraction moves them more than the step does: two extractions of one layout lump the wiring differently, and each signoff run extracts again. The setup deck uses a 10 ps step. The power bench needs its 16 frames: over the first 8 frames of its runs on commit ab89f70 the same figure reads 12 % lower at every corner, because the power follows the codes. The full-scale deck's operating point took 79 s at ss with the default solver and 6.5 s with KLU, with the same current (300.95 uA).

benches/array_kick.py holds six codes in one transient of 42.6 ns with a largest time step of 10 ps. On signoff's extraction of the array of commit 8fd7296 at tt, the deck of that commit with a 2 ps step moved no edge's kick by more than 0.06 uA, its charge by more than 0.001 fC or its tail by more than 12 ps, and took four times as long; a 5 ps step came within 0.02 uA and 4 ps of the 2 ps run. Two extractions of the layout of be79dd4, one by ``signoff run --only pex`` on a configuration of the cell alone and one in the sign-off run, gave the PH3 rise with code 0 held 1.26 uA and 1.81 uA at ff, and no other edge's peak moved by more than that 0.55 uA, no charge by more than 0.005 fC and no tail by more than 75 ps.

The kick's figures are compared with a hand figure in tests/test_array_kick.py, which runs the bench's deck on a stand-in array whose PH1 couples 2 fF into OUTP and nothing else kicks. Each PH1 edge leaves 2.400 fC against C times the 1.2 V swing, 2.4 fC, with the sign of the edge, and the peaks of 19.0 uA and 19.5 uA lie within a factor of 2 of the 17.7 uA that C dV/dt gives on the driver's measured 20% to 80% slew.

The release array's 120 linearity samples take six operating points a sample with no capacitors in the DC deck; sixteen operating points with the capacitors would have taken about two hours of core time (design review finding 24). The block's linearity bench is not in the configuration yet (see signoff/pending).

The runs of the release studies (Release path) are not part of .ci/run. A timing run of the study's deck of seven frames on the extracted array took about 6 minutes of one core at tt, and a candidate's twelve runs took 40 to 60 minutes with five to eight runs sharing the 8 cores.

Earlier runs, with the first layout of the block and its benches: on commit 8f347db .ci/run took 45 min 10 s on 2 cores, and on commit 0823507 66 min 13 s on 2 cores with other simulations on the machine; on a clean clone of commit 5dadc64 it took 34 min 20 s on 8 cores with 153 min of user time. The sign-off of commit ab89f70, the block on release_array before the phase drivers' dummy loads, took 24 min 13 s on 8 cores with 116 min of user time and eight runs at a time sharing the cores.
