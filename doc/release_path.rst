Release path
============

The release path carries each group's phase edge to its switch gates. One clock lead serves every
group, every direction and every corner, so the timing rows (40 ps either way) hold only if the
delay from the phase pin to the output's 50% crossing spreads by at most 80 ps over tt, ss and ff,
the three groups and both directions. The design aims at 70 ps. Attempt 1, a latch and a driver for
every bit, was the path of the first layout of the block and spreads by 143 ps on the schematic.
Attempt 2 is a schematic study of candidates for the block on release_array, and its chosen stage is
drawn in release_unit and release_array. Attempt 3 runs the study again on that array as signoff extracted it, where the drawn
stage spreads by 115.2 ps, and judges seven candidates there; a stage of twice the width spreads by
74.8 ps and is chosen for the timing rows. Drawn with each device in one finger and extracted, it
spreads by 75.5 ps and draws 1176.2 uW at ff against the power row's 1000 uW; it is the stage of
release_pair now. In the block, with the sign-off benches and every phase driver at one load, its
delays from the phase pins spread by 74.4 ps in the CI run of a clean clone of commit 12c3742, on a timing deck without the steps that now break the rows: steps of bits 1 and 0 in opposite directions, the MSB's step from 8 to 0 at ss, and outputs near either end of their range, because the on switch works in triode. Attempt 4 traces that on the extracted block and studies a switch drive whose high level follows the corner, which meets every timing case on the extracted block but, as its review found, breaks the MSB's data deadline, the set-up time and the timing rows over mismatch, so it is not drawn. Attempt 5 narrows the switches, which removes most of the output's part at ss but not the rise against fall near 0.4 V, and leaves ss about 90 ps behind ff. Attempt 6 keeps the output part off the switch with output cascodes that always carry a small current and shortens the stage by removing the drivers; edited into the extracted block with an ideal cascode gate and currents, every timing case lies within 40 ps, but drawn it misses the timing rows by more than the drawn block of attempt 3 and loses the compliance row at ss, so release_pair and release_unit keep attempt 3's stage.

Attempt 6: output cascodes kept on, and no drivers
--------------------------------------------------

The candidates of ``benches/release/block_study.py`` below edit the block as the sign-off run of a
checkout of commit f80e96f extracted it, and run the timing deck and the timing_range deck at 0.43 V
and 0.8 V at tt, ss and ff with the lead of 285.6 ps (edits.py): direct removes every unit's four
drivers and joins each gate line to the other rail's stage output, kept puts an NMOS of 5 um by
0.13 um between each switch and its output, its gate on an ideal source (``--vco``), with an ideal
current from its source to VSS, and direct_kept does both. The command is

``.venv/bin/python benches/release/block_study.py --candidates NAME --vco tt=V ss=V ff=V --cases timing
low high --run build/signoff/bitwise_dac --out build/release/attempt6 --jobs 8``

.. list-table:: Candidates of attempt 6, errors from the phase pins over the three cases
   :header-rows: 1

   * - Candidate
     - Cascode gate V, tt, ss, ff
     - Errors ps
     - Spread ps
   * - drawn
     - none
     - -90.4 to +104.2
     - 194.6
   * - direct
     - none
     - -1456.5 to +64.6
     - 1521.1
   * - kept1, 1 uA
     - 0.79, 0.79, 0.79
     - -1.4 to +97.4
     - 98.8
   * - kept3, 3 uA
     - 0.79, 0.79, 0.79
     - -8.1 to +91.1
     - 99.1
   * - kept1
     - 0.70, 0.70, 0.70
     - -39.5 to +99.1
     - 138.6
   * - direct_kept1
     - 0.70, 0.70, 0.70
     - -59.0 to +41.6
     - 100.6
   * - direct_kept1
     - 0.79, 0.86, 0.72
     - -47.3 to +36.4
     - 83.8
   * - direct_kept1
     - 0.79, 0.79, 0.79
     - -32.3 to +34.9
     - 67.2
   * - direct_kept05, 0.5 uA
     - 0.79, 0.79, 0.79
     - -29.8 to +38.9
     - 68.7

A cascode that always carries its small current holds its switch's drain still, so the switch no
longer sees its output: with kept the steps at 0.43 V and at 0.8 V lie within a few picoseconds of
those at 0.6 V, and the steps of bits 1 and 0 in opposite directions cross with the others. What
is left is the stage, whose delay at ss lies about 75 ps behind ff. Without the drivers kept's steps come
about 35 ps sooner at tt, 30 ps at ff and 55 ps at ss, and ss then lies about 40 ps behind ff. On
their own the drivers' removal fails: at 0.8 V at tt and ss bit 0's unit flips 700 ps to 1170 ps
before its phase, its stage output held by the keeper alone; this was not traced, and with the
cascodes it did not happen in these runs. With both, and the cascode gate at 0.79 V at every corner, every step of the three
cases lies within -32.3 ps to +34.9 ps with the present lead, and with 0.5 uA, which would keep the full-scale
current at code 15 within its row (300 uA and 15 times 0.5 uA), within -29.8 ps to +38.9 ps. A
gate that follows the corner (higher at ss, lower at ff) or lies lower does worse.

Drawn, as benches/release/attempt6.patch holds it, the candidate passes DRC and LVS: release_pair
loses its drivers, each switch reaches its output through a cascode of 5 um by 0.13 um whose gate
VOC comes from three NMOS diodes fed by a copy of the reference current (0.81 V to 0.82 V), and a
bleed of 0.15 um by 0.6 um from the source's drain, its gate on VCAS, keeps each cascode on. The
sign-off run of that patch on commit 0c90919 met the full-scale row (293.2 uA to 296.4 uA) and
drew 749 uW to 1051 uW, against 844 uW to 1193 uW for the library's block in the sign-off run of
the same checkout without the patch, but its timing errors
ran from +4.2 ps to +120.7 ps over tt, ss and ff (bit 2 from +57.1 ps to +103.5 ps, where the library's block meets
phase_bit2), up to +122.5 ps over the output range, and its compliance reached 1.74 % at ss
against 1 %, where the library's block meets the row. Its bleeds carry 0.15 uA to 0.27 uA each at code 15 (the
full-scale run's OUTN current over 15). Its errors are all late, most for the groups that step
after another in the same frame, and its settling times run from 844 ps to 2886 ps. The candidate drained of ``benches/release/block_study.py``
cuts the wiring capacitance on every switch's drain, about 10 fF on bit 0's unit where the edited
candidates above carry none, to a tenth in that run's extraction (``--candidates drained --cases
timing low high --run`` the patch's sign-off run): every step then lies within -37.6 ps to +33.4 ps
at 0.6 V, and within -49.8 ps to +33.6 ps over the three cases, a spread of 83.3 ps. The drawing
misses the timing rows through the wiring on its switch drains: with a tenth of it the copy meets
them at 0.6 V with the present lead and misses the low end of the range at tt by about 10 ps, while
the compliance row, a DC figure, does not change with it.
The library's block keeps attempt 3's stage.

Attempt 5: narrower switches
----------------------------

The switch pair is two NMOS of 5 um by 0.13 um, whose common source carries their diffusion with
the cascode's drain. The candidates narrow2 and narrow4 of ``benches/release/block_study.py`` divide
both switches' widths and diffusion areas by 2 and by 4 in every unit (edits.py), and were run as
attempt 4's candidates, on the extraction of the second sign-off run of the timing deck of commit
27e864c (datasheet) with the lead of 285.6 ps:

``.venv/bin/python benches/release/block_study.py --candidates drawn narrow2 narrow4 --cases timing
low high --run RUN --out build/release/attempt5 --jobs 8``

.. list-table:: Candidates of attempt 5, errors from the phase pins over the three cases
   :header-rows: 1

   * - Candidate
     - tt ps
     - ss ps
     - ff ps
     - Spread ps
   * - drawn, W 5 um
     - -92.3 to +37.5
     - -20.5 to +104.7
     - -87.1 to +12.0
     - 196.9
   * - narrow2, W 2.5 um
     - -108.4 to +0.5
     - -25.2 to +61.7
     - -135.8 to -29.4
     - 197.5
   * - narrow4, W 1.25 um
     - -108.8 to -22.6
     - -23.6 to +8.0
     - -149.2 to -51.0
     - 157.2

.. image:: attempt5.png
   :alt: every step's error from the phase pins for the drawn switches and the switches of half and a quarter of their width, at tt, ss and ff in the three cases

The picture is drawn by ``python doc/attempt4_picture.py doc/attempt5.png drawn=build/release/attempt5/drawn
narrow2=build/release/attempt5/narrow2 narrow4=build/release/attempt5/narrow4``.

A narrower switch needs more gate-source voltage for its 20 uA, so its gate lets it go sooner, and
every step comes 40 ps to 90 ps earlier. At a quarter of the width ss keeps every step within 31.6
ps over all three cases, at 0.8 V the steps of one corner agree within 16 ps at tt and 20 ps at ff,
and at 0.6 V bit 0 alone rises 10 ps sooner than it falls at tt, where the drawn switches give
47 ps, but 37 ps sooner at ff, against 27 ps. Two faults remain. With the outputs near 0.4 V the switch is still in deep triode,
and a bit alone still rises 41 ps sooner than it falls at tt and 52 ps at ff, so the step from 1 to
2 crosses 149.2 ps early at ff. And as with attempt 4's fixed low swing, once the output part no
longer offsets the stage, ss lies about 90 ps behind ff. With the output near 0.4 V no width keeps the
switch out of triode while its gate goes to VDD. A repair must keep the switch in saturation at 0.4 V and still hold
the stage's delay from ff to ss within the window, so narrower switches are not drawn.

Attempt 4: the release delay against the output voltage
--------------------------------------------------------

The timing bench steps bits 1 and 0 in opposite directions, and the timing_range bench holds the
outputs near 0.4 V and near 0.8 V (datasheet). Both cases break the timing rows on the drawn block,
and both come from one cause. With its gate at VDD the on switch works in triode at tt and ff, and
at ss too when its drain is near 0.4 V, so its common source follows its drain. A unit steered into
the higher output must raise its common source and draws that charge from the output, which speeds
the step, and a unit steered into the lower one must lower it, which slows the step. With bits 3
and 2 at code 0, OUTN sits 26 mV below OUTP, and in the timing run of the datasheet bit 0 alone
rises 47.0 ps sooner than it falls at tt. In the step from code 1 to 2, bit 1's two units carry the
output through its 50% level before bit 0's unit has begun to fall, 81.9 ps early. The switch's threshold on its gate moves with its
drain as well, so the delay follows the output voltage.

``benches/release/block_study.py`` edits copies of the block as the sign-off run of commit 6b5c728
extracted it (edits.py) and runs the timing deck at 0.6 V and the timing_range deck at
0.43 V and 0.8 V on them, at tt, ss and ff, with the lead of 285.6 ps. The runs below used the
timing_range deck of commit 3140572, codes 0 15 0 8 7 4 3 1 2 1 0, which lacked the rises of bit 1
and bit 0 alone and the MSB's fall alone that the deck now steps. Its figures are the errors
reckoned from the phase pins, and the study command is

``.venv/bin/python benches/release/block_study.py --candidates NAME [--vsw ...] [--vco ...] --run
build/signoff/bitwise_dac --out build/release/attempt4_NAME --jobs 4``

.. list-table:: Candidates of attempt 4 on the extracted block
   :header-rows: 1

   * - Candidate
     - Edit
     - Errors at tt, ss, ff over the three cases ps
     - Spread ps
     - Worst at the best lead ps
   * - drawn
     - none
     - -90.4 to +36.9, -20.3 to +104.2, -79.4 to +11.4
     - 194.5
     - 97.3
   * - cascoded
     - an NMOS of 5 um by 0.13 um between every switch and its output, its gate on an ideal 0.79 V
     - +7.3 to +123.2, +58.8 to +175.3, +8.8 to +88.8
     - 168.0
     - 84.0
   * - low_swing at 0.8 V
     - the switch drivers' PMOS sources on an ideal 0.8 V through 1 ohm (``--vsw tt=0.8 ss=0.8 ff=0.8``)
     - +8.8 to +25.2, +84.7 to +112.2, -43.7 to -27.6
     - 156.0
     - 78.0
   * - low_swing tracking
     - as low_swing, at 0.9 V at ss, 0.8 V at tt and 0.72 V at ff
     - +8.8 to +25.2, +49.5 to +65.9, -2.5 to +16.1
     - 68.4
     - 34.2
   * - regulated
     - the drivers' PMOS on VSW, held by the transistor-level regulator of edits.py
     - +9.5 to +38.2, +46.7 to +78.3, +39.6 to +71.9
     - 68.8
     - 34.4

.. image:: attempt4.png
   :alt: every step's error from the phase pins for each candidate of attempt 4, at tt, ss and ff in the three cases, with the window of 40 ps either way of each candidate's best lead

The picture is drawn by ``python doc/attempt4_picture.py doc/attempt4.png NAME=FOLDER ...`` from the
study's runs above, one panel a candidate, blue at tt, red at ss and green at ff.

The output cascodes keep the switches' drains still, but a cascode whose switch is off floats up and
must be pulled down again at its next step, so they spread the steps of one corner by up to 117 ps.
Switch drivers whose PMOS pull up to a level below VDD keep the switches out of triode: with 0.8 V
at every corner each corner's steps agree within 28 ps over all three cases, the steps of bits 1 and
0 in opposite directions among them, and move by at most 6 ps from one end of the output range to
the other. But ss then lies about 90 ps behind tt and ff about 50 ps ahead, because the stage's own
delay changes by that much from ff to ss, and the triode switch, whose slower output part at tt and
ff offset it in the drawn block, no longer does. The level is also a strong lever on the delay: at
ss, 0.9 V in place of 0.8 V takes 28 ps to 54 ps off every step. A level that rises at ss and falls
at ff by about that much leaves a spread of 68.4 ps, which one lead of 317.3 ps would centre within
34.2 ps.

Such a level comes from a diode-connected NMOS of 0.3 um by 4 um in strong inversion, whose gate
rises at ss, where the carriers are slow and the threshold high, and falls at ff. The regulated
candidate buffers it for the 30 drivers: a PMOS copy of a unit sink's current feeds the diode, a symmetric OTA compares VSW with it, and through a poly resistor and MOS
capacitor that lag its output, an NMOS follower and a pull-down it drives the diode that a PMOS pass
device of 16 um mirrors onto VSW, with 1450 um2 of NMOS decoupling and a bleed to VSS (edits.py
names every device). It holds VSW at 0.792 V, 0.898 V and 0.683 V at tt, ss and ff with
code 15 set (``--cases fullscale compliance``). Its steps spread by 68.8 ps, so a lead of 329.5 ps
would leave every error within 34.4 ps over the three cases and corners. The full-scale current is
296.2 uA to 299.9 uA and the largest span of a group's current over 0.4 V to 0.8 V 0.57 %, at ff,
where the drawn block gives 299.6 uA to 301.0 uA and 0.46 % on the same extraction.

The regulated drive changes the architecture: a supply net for the drivers in every unit,
decoupling beside the field, and a regulator below it that needs a poly resistor and a MIM
capacitor, which the library does not draw yet. It went to the review that an architecture change
takes, by one reviewer who had no part in it and was given the requirements and the changed
documents, and who ran copies of the study's decks, which are not kept in the project. The review
found five faults, each with its failing case, so the regulated drive is not drawn:

- the low swing adds about 44 ps to every delay, and at the lead of 329.5 ps with the set-up time of
  253.1 ps and the 50 ps margin the MSB's data deadline is -7.6 ps;
- VSW droops with the codes, by 16 mV to 23 mV on the power bench and by 41.5 mV with codes 0 and 15
  alternating at ss, so the MSB's delay follows the code history and the setup bench gives 335.5 ps
  at ss against the own row's 270 ps;
- the regulator's offset has a sigma of about 11 mV over 40 mismatch samples, which puts a step
  outside the timing rows in 9 of the 40 samples by a linear estimate (43.5 ps and -48.8 ps on two
  samples simulated);
- with the switches out of triode the common source of the MSB falls to 0.24 V at tt and 0.17 V at
  ff during a rise, and the MSB's rise settles in 1012 ps at tt and 1242 ps at ff, where the drawn
  block takes 422 ps and 406 ps;
- the power row stays missed at ff (1144.6 uW).

It found the loop stable at the three corners with code 15 held (79 to 85 degrees of phase margin)
and the regulator alone starting from supply ramps of 1 ns to 10 us. The next design of the
release path must therefore shorten the delay that the low swing adds, hold VSW within a few
millivolts at every code, match the reference and the OTA for the timing rows over mismatch, and
keep the common source up at the edges.

Attempt 3: the study on the extracted array
-------------------------------------------

Attempt 3 runs the study of attempt 2 on release_array as signoff extracted it with R and C, in the
sign-off run of a clean clone of commit bf404d8, whose array is the layout of be79dd4 (design review
finding 28). That netlist holds the fifteen drawn units with their stages and switch pairs, every
phase and data tree, the outputs and the mirror, so the extracted unit and the extracted tree wiring
both stand where attempt 2 had estimates, with the couplings between them. Each bit's input
inverter is sized as in attempt 2, for its data line's extracted wiring and 10 fF a unit: n = 24.3,
14.7, 10.8 and 6.9 for bits 3 to 0. The other candidates edit that netlist with
benches/release/edits.py, which changes devices found by their nets and keeps every parasitic of
the drawn layout; an edit fails unless it finds its devices in all fifteen stages
(tests/test_release_edits.py). The study command is

``.venv/bin/python benches/release/study.py --candidates extracted swapped strong --array NETLIST
--phb-shifts --kinds timing power setup --jobs 5 --out build/release/attempt3``

with fast, low, fastlow and short run the same way into folders of their own, and ``--reread`` on the same
options prints the figures again from the runs. Each candidate makes a run for its pin loads at tt,
nine timing runs (tt, ss and ff, each with PHB 10 ps early, on time and 10 ps late), the power run at
ff and the set-up sweep at ss; a run takes about 6 minutes of one core at tt. The kick is that of
bitwise_dac 3g's bench, benches/array_kick.py, run on each edited netlist at tt, ss and ff with the
header of the same sign-off run. The settle and hold runs of attempt 2 are not made: the kick bench
stands for the settling of held codes, and the block's settling is measured in bitwise_dac 3e.

One unit's internal nets keep their names in the extraction, the bit 0 unit in row 2 and column 2 of
the map (xu2_2), so the gate-line crossing and the common source are those of bit 0's unit, where
attempt 2 probed an MSB unit.

.. list-table:: Candidates of attempt 3
   :header-rows: 1

   * - Candidate
     - Edit of the extracted array
   * - extracted
     - none: driven, the stage of attempt 2, as drawn in release_unit
   * - swapped
     - each stage's clock devices at the rails and its data devices at the stage output, each device
       with its own width (the fix that design review finding 28 proposed for the stage's own kick)
   * - strong
     - as swapped, with every switch driver of twice the width
   * - fast
     - every stage's clock and data devices and every switch driver of twice the width (NMOS 2 um data,
       4 um clock and 2 um driver, PMOS 8 um each)
   * - low
     - as swapped, with the switch drivers' PMOS sources on a supply of their own, VSW at 0.9 V, so
       that the on switch stays at least 100 mV from triode at ss
   * - fastlow
     - as fast, with the switch drivers on VSW at 0.9 V
   * - short
     - as extracted, with every capacitor that has an end on a stage output (XP or XN) halved, for a
       stage drawn with shorter outputs; the devices stay as drawn

The level of VSW comes from operating points of one release_unit with the mirror at ss, its switch
gate forced and OUTP at 0.57 V (``benches/release/switch_bias.py``): with the gate at 1.08 V the
common source sits at 0.497 V, 73 mV below the drain, and with 0.9 V at 0.357 V, 213 mV below it,
while the unit current moves from 20.07 uA to 20.00 uA.
The bench gives VSW from an ideal source through 1 ohm, because with the source straight on the
drivers no operating point was found; its power is added to the power row's figure.

Results
~~~~~~~

Spreads are the range of the errors over tt, ss and ff, the three groups and both directions, with
every PHB on time, 10 ps early and 10 ps late, and over all three shifts together. Rise against fall
is the largest difference between the rising and falling delay of one step size of one group, and
group against group the range of the groups' mean delays, each at each corner. The kick is the
largest over the six codes and every edge at tt, ss and ff. The power is the power row's figure at
ff, the supply times the mean current from VDD (IREF included) and both outputs, with VSW's power
where there is one. The phase pins' power beside it is the charge that the six pins take from their
drivers while high, times the supply, over a period (study.py's phase_power), less the bench's
dummy loads, which bring every pin to the heaviest one's load and which the clock generator's
drivers, sized for each pin, do not carry (design review finding 19): the dummy part is the dummy
capacitance times the supply squared over the period. On the power run of extracted at ff
phase_power gave 800.1 uW, against 801.1 uW from the pins' edge charge times the supply, and less
243.1 uW of dummy load the array's own pins take 557.0 uW. The deadline is the MSB's data deadline at the best lead (below).

.. list-table:: Attempt 3 candidates on the extracted array
   :header-rows: 1

   * - Candidate
     - Spread ps, PHB on time, early, late, all
     - Best lead ps
     - Worst error at best lead ps
     - Rise against fall ps, tt, ss, ff
     - Group against group ps, tt, ss, ff
     - Kick uA, tt, ss, ff
     - Longest kick tail ps
     - Power at ff uW, block and phase pins
     - Set-up at ss ps
     - MSB deadline ps
   * - extracted
     - 115.2, 114.9, 120.3, 129.4
     - 312.2
     - 57.6
     - 40.5, 8.2, 22.9
     - 24.7, 0.9, 18.9
     - 1.56, 1.64, 1.63
     - 225
     - 953.4, 557.0
     - 136.8
     - 126.0
   * - swapped
     - 112.4, 110.3, 120.4, 126.1
     - 311.4
     - 56.2
     - 40.1, 7.8, 21.9
     - 24.4, 0.6, 18.1
     - 1.13, 1.45, 1.83
     - 445
     - 938.6, 592.5
     - 121.3
     - 142.3
   * - strong
     - 111.0, 110.3, 116.7, 124.8
     - 312.9
     - 55.5
     - 38.7, 9.3, 21.5
     - 24.1, 0.8, 17.5
     - 1.14, 1.31, 1.80
     - 415
     - 1002.6, 592.5
     - 123.7
     - 138.4
   * - fast
     - 74.8, 72.5, 83.3, 87.1
     - 273.5
     - 37.4
     - 37.3, 8.6, 21.7
     - 22.1, 0.7, 15.7
     - 1.58, 1.41, 1.97
     - 255
     - 1084.7, 663.6
     - 154.0
     - 147.5
   * - low
     - 157.6, 158.9, 154.9, 167.0
     - 323.3
     - 78.8
     - 3.4, 3.6, 4.4
     - 3.8, 6.0, 3.2
     - 2.36, 2.15, 2.50
     - 345
     - 880.4, 592.5
     - 132.9
     - 118.9
   * - fastlow
     - 108.5, 109.2, 106.9, 118.3
     - 275.2
     - 54.2
     - 5.5, 5.3, 6.7
     - 3.5, 4.7, 3.5
     - 2.50, 1.89, 2.67
     - 215
     - 1009.9, 663.5
     - 149.2
     - 150.7
   * - short
     - 88.7, 86.7, 96.8, 101.5
     - 282.7
     - 44.4
     - 39.4, 9.2, 22.3
     - 24.6, 1.9, 17.9
     - 1.39, 1.40, 1.70
     - 225
     - 892.4, 547.0
     - 136.3
     - 155.9

Rise against fall and group against group are the figures of the runs with PHB on time. The kick
tails of swapped and strong pass the 400 ps of the own row array_kick_tail at ss (445 ps and 415 ps
after a PH3 rise with code 0 held), where the drawn stage leaves 225 ps.

.. list-table:: Delay of extracted and fast from the phase pin to the output's 50% crossing, ps
   :header-rows: 1

   * - Step
     - extracted tt
     - extracted ss
     - extracted ff
     - fast tt
     - fast ss
     - fast ff
   * - bit 3, rise and fall
     - 280.5, 270.8
     - 366.9, 364.0
     - 269.1, 258.0
     - 251.6, 243.7
     - 306.8, 305.2
     - 248.5, 240.3
   * - bit 2, rise and fall
     - 307.6, 293.1
     - 369.7, 362.1
     - 289.5, 275.4
     - 276.6, 262.9
     - 310.8, 302.3
     - 266.8, 253.4
   * - bits 1 and 0, rise and fall
     - 316.0, 305.1
     - 372.2, 364.0
     - 291.7, 281.7
     - 282.5, 272.7
     - 313.5, 305.0
     - 267.9, 258.7
   * - bit 1 alone, rise and fall
     - 273.0, 307.2
     - 364.0, 364.4
     - 266.6, 283.0
     - 243.9, 274.6
     - 302.6, 305.7
     - 244.7, 259.9
   * - bit 0 alone, rise and fall
     - 273.4, 313.9
     - 366.1, 367.5
     - 266.6, 289.6
     - 243.7, 281.1
     - 304.8, 308.6
     - 244.5, 266.2

The kick of the drawn array at each edge, the largest over the six codes with its code, the longest
tail and the range of the net charge (``doc/kick_picture.py``'s table of the runs above):

.. list-table::
   :header-rows: 1

   * - Edge
     - tt: kick (code), tail, charge
     - ss: kick (code), tail, charge
     - ff: kick (code), tail, charge
   * - PH1 rising
     - 0.95 uA (8), 175 ps, +0.03 to +0.11 fC
     - 1.35 uA (8), 205 ps, +0.04 to +0.09 fC
     - 1.47 uA (8), 155 ps, +0.04 to +0.12 fC
   * - PH1 falling
     - 1.56 uA (8), 175 ps, -0.10 to -0.01 fC
     - 1.64 uA (8), 205 ps, -0.08 to -0.02 fC
     - 1.49 uA (8), 165 ps, -0.11 to -0.01 fC
   * - PH2 rising
     - 0.50 uA (3), 125 ps, -0.03 to +0.04 fC
     - 0.74 uA (0), 185 ps, -0.01 to +0.04 fC
     - 0.69 uA (3), 135 ps, -0.05 to +0.04 fC
   * - PH2 falling
     - 0.61 uA (8), 135 ps, -0.03 to +0.02 fC
     - 0.91 uA (4), 205 ps, -0.04 to -0.01 fC
     - 0.70 uA (8), 115 ps, -0.04 to +0.03 fC
   * - PH3 rising
     - 0.92 uA (0), 135 ps, -0.07 to +0.04 fC
     - 1.08 uA (0), 215 ps, -0.04 to +0.03 fC
     - 1.63 uA (0), 125 ps, -0.09 to +0.04 fC
   * - PH3 falling
     - 0.75 uA (1), 135 ps, -0.04 to +0.07 fC
     - 1.08 uA (3), 225 ps, -0.04 to +0.02 fC
     - 1.14 uA (0), 135 ps, -0.05 to +0.10 fC

Where the delay goes
~~~~~~~~~~~~~~~~~~~~

The probed unit of bit 0 splits each delay into a gate part, from the PH3 pin's 50% crossing to the
crossing of GP and GN, and an output part, from there to the output's 50% crossing.

.. list-table:: Parts of bit 0's delay in the drawn array (extracted), ps, rise and fall
   :header-rows: 1

   * - Corner
     - Gate part
     - Output part
     - Gate lines cross at
   * - tt
     - 161, 158
     - 113, 156
     - 0.63 V, 0.66 V
   * - ss
     - 253, 249
     - 113, 118
     - 0.51 V, 0.56 V
   * - ff
     - 109, 108
     - 157, 182
     - 0.64 V, 0.66 V

The gate part spreads by 143 ps from ff to ss. In a copy of extracted's ss timing run cut to 10 ns,
which also wrote the stage outputs XP and XN of the probed unit (as study.py's array runs now do), the held XP of that unit rose over 125 ps and XN fell over 180 ps from 20% to 80%,
and crossed half the supply 127 ps and 158 ps after the pin; the drivers took the gate lines over
63 ps and 80 ps. XP and XN each carry 14.7 fF of extracted wiring (``wiring.py`` on the extraction)
besides the driver's gates, and the stage pulls them through two stacked devices, a 1 um NMOS and
a 4 um PMOS at the data input. The output part works the other way: at ss the switches stay out of
triode and the step follows the gates in about 115 ps, while at tt and ff the on switch works in
triode, its common source follows the output, and the falling steps take up to 182 ps. That is also
why bits 1 and 0 alone rise up to 41 ps sooner than they fall at tt and 23 ps at ff, and at most
1.4 ps at ss: the same cause as in attempt 2, grown by the extracted outputs.

The stage of fast cuts the gate part to 120 ps, 185 ps and 83 ps at tt, ss and ff, which takes the
spread with PHB on time from 115.2 ps to 74.8 ps. The low-swing drivers of low keep the switches
out of triode at every corner and bring rise against fall to 5 ps and the groups within 6 ps, but
a PMOS of 4 um that pulls a gate line up to 0.9 V with its n-well on VDD is slow: the gate lines
cross at 0.07 V to 0.27 V, so both switches are nearly off at the crossing, and the gate part grows
to 179 ps, 270 ps and 128 ps.

Lead and set-up
~~~~~~~~~~~~~~~

The lead is the midpoint of the extreme errors over corners, groups and edges (design review finding
18). The study takes the errors from the driven sampling edge, and benches/lead.py, which reads the
tt, ss and ff timing runs of a sign-off run, takes the delays from the phase pins, with tests of
unequal extremes in either order and of a missing, garbled or non-finite run. The two differ by the
bench's skew between the phase pins and the sampling edge: the delays of extracted run from 258.0 ps
to 372.2 ps, whose midpoint is 315.1 ps, 2.9 ps above the study's best lead, so deadlines taken
with benches/lead.py come out 2.9 ps shorter. The plan's lead, the mean
of the ss and ff delays, would leave the drawn array a worst error of -67.0 ps where the midpoint
leaves 57.6 ps. A second study of extracted with the phases at its best lead of 312.2 ps
(``study.py --candidates extracted --kinds timing --lead 312.2 --out build/release/lead_check3``) gave
errors from -57.5 ps to +57.6 ps, as the first run predicts, and the same check of fast at 273.5 ps
(``--candidates fast --lead 273.5 --out build/release/lead_check3_fast``) gave -37.4 ps to +37.4 ps.

The set-up time at ss is the latest offset ahead of the phase at which the release delay stays
within 5 ps of its value at the earliest offset of the same direction (400 ps for rising steps,
350 ps for falling ones), as in attempt 2. The drawn stage's rising
delay grows by 4.0 ps at 120 ps ahead and its falling delay by 3.4 ps at 140 ps, 23.5 ps at 100 ps and
100.7 ps at 20 ps, which gives 136.8 ps. The chosen stage needs 154.0 ps, because the data devices
of twice the width load the data lines, whose input inverters the study sizes for the wiring and
10 fF a unit alone.

Decision
~~~~~~~~

No candidate holds every aim. Fast is the only one whose spread is within 80 ps: 74.8 ps with PHB on
time and 72.5 ps with PHB 10 ps early, so one lead of 273.5 ps leaves every error within 37.4 ps,
and it gives the quantizer 147.5 ps for the MSB where the drawn stage gives 126.0 ps. It is chosen
for the timing rows, and it misses three other aims and costs set-up time. It draws 1084.7 uW at ff in the power row's
terms, 84.7 uW over the row's 1000 uW, where the drawn stage draws 953.4 uW, because its stages and
drivers charge twice the gate area and its data lines carry twice the data devices; the phase pins
take another 663.6 uW from the clock generator, where the drawn stage's take 557.0 uW. Its set-up time at ss grows to 154.0 ps, and a
PHB 10 ps late spreads it by 83.3 ps, so the clock generator must hold PHB within about 5 ps of PH.
Bits 1 and 0 alone still rise up to 37 ps sooner than they fall at tt and the groups differ by up
to 22 ps, against 10 ps each. Its kick is that of the drawn stage within the 0.55 uA by which two
extractions of one layout differ (Verification time). Swapped and strong change no delay by more than
4.2 ps, and their kick tails break the own row array_kick_tail at ss. Low holds rise against fall
within 5 ps and the groups within 6 ps, but spreads by 157.6 ps and kicks up to 2.5 uA.
Fastlow holds rise against fall within 7 ps and the groups within 5 ps at every corner, and at each
corner its ten steps lie within 10 ps of each other, but its ss delays lie about 100 ps above its ff
delays, so it spreads by 108.5 ps, and it kicks up to 2.7 uA. Short, the drawn stage with half the
wiring capacitance on its outputs, spreads by 88.7 ps, gives the MSB 155.9 ps, the longest deadline
of all, and draws 892.4 uW at ff, 61.0 uW less than the drawn stage, with the same set-up time; it
kicks up to 1.70 uA, as the drawn stage does within the spread of two extractions.

The edit of fast keeps the drawn wiring and adds copies of each device (m = 2), so the chosen stage
still had to be drawn and extracted before its figures could stand; that is the next part.

The chosen stage drawn
~~~~~~~~~~~~~~~~~~~~~~

Fast's 8 um PMOS in two fingers would make release_pair 22.5 um by 13.7 um and release_unit 28.1 um
wide, which release_array's plan of the stage band, the tree pads and the lanes does not fit (a trial
of the generator, not kept). Drawn with each device in one finger, the stage grows in height
only, and the unit keeps its width and its pins, so the array's plan holds. One wide finger behaves
as the same width in fingers of 4 um at these sizes: at ss with 1.08 V on the gate and 0.54 V across
it, a PMOS of 8 um in one finger gives 757.2 uA against 768.1 uA in two, and one of 6 um gives
570.9 uA against 580.5 uA; an NMOS of 4 um gives 907.5 uA in one finger against 848.9 uA in two of
2 um, so f8's clock NMOS is about 7 % stronger than fast's edit made it (``benches/release/finger_width.sp``). The models part from the split
device only for far wider fingers, as a PMOS finger of 66 um showed in attempt 2.

Three stages were drawn this way with ``benches/release/variant.py``, each through DRC, LVS and
extraction by ``signoff run build/variants/NAME/stage_NAME.toml --only drc,lvs,pex``, a configuration
that includes the specification and lists release_pair, release_unit and release_array, and each
judged by the study on its own extraction (``study.py --candidates extracted --array
build/signoff/stage_NAME/netlists/release_array.spice --phb-shifts --kinds timing power setup --out
build/release/attempt3_draw_NAME``) and by the kick bench at tt, ss and ff with the header of the
sign-off run of bf404d8:

- f8, fast as drawn: data and clock devices and drivers of twice the width (NMOS 2 um data, 4 um
  clock and 2 um driver, PMOS 8 um each), each in one finger, and the local inverter's PMOS 8 um so
  that its gate faces the data PMOS's on DB for their Metal2 join (with 4 um the two gates do not
  face each other and the pair does not draw). release_pair is 15.4 um by 17.4 um, release_unit
  21.0 um by 32.2 um and release_array 131.0 um by 238.8 um;
- m6: every device of f8 at 1.5 times the width of attempt 2 (PMOS 6 um in one finger), the local
  inverter as attempt 2's: 15.4 um by 14.5 um, 21.0 um by 29.3 um and 131.0 um by 221.5 um;
- h8: f8's clock devices and drivers with attempt 2's data devices and local inverter, which would
  leave the data lines their load; its outline is f8's.

.. list-table:: Drawn stages on their own extractions
   :header-rows: 1

   * - Stage
     - Spread ps, PHB on time, early, late, all
     - Best lead ps
     - Worst error at best lead ps
     - Rise against fall ps, tt, ss, ff
     - Group against group ps, tt, ss, ff
     - Kick uA, tt, ss, ff
     - Longest kick tail ps
     - Power at ff uW, block and phase pins
     - Set-up at ss ps
     - MSB deadline ps
   * - f8
     - 75.5, 72.8, 84.5, 87.4
     - 285.4
     - 37.8
     - 44.9, 7.1, 28.2
     - 22.1, 1.0, 16.2
     - 1.97, 1.68, 2.24
     - 325
     - 1176.2, 724.2
     - 178.7
     - 110.9
   * - m6
     - 88.1, 86.2, 95.8, 101.0
     - 293.6
     - 44.0
     - 42.0, 6.8, 23.7
     - 22.5, 1.7, 16.2
     - 1.81, 1.63, 2.06
     - 245
     - 1048.7, 638.9
     - 150.3
     - 131.2
   * - h8
     - 113.0, not run
     - 324.2
     - 56.5
     - 47.4, 6.8, 30.3
     - 24.3, 2.5, 18.1
     - 2.07, 1.90, 2.28
     - 355
     - not run
     - not run
     - not run

h8's PHB-shifted, power and set-up runs were stopped once its spread with PHB on time was known: the
clock devices alone do not speed the stage, because each stage output is pulled through its data
device too. f8 spreads as fast's edit did (75.5 ps against 74.8 ps), but costs more than the edit
showed: 1176.2 uW at ff against 1084.7 uW and 178.7 ps of set-up against 154.0 ps; its kick of up
to 2.24 uA against 1.97 uA lies within the 0.55 uA by which two extractions of one layout differ
(Verification time). The edit kept attempt 2's local inverter, its 4 um PMOS on every data line,
and the wiring of an array 34.4 um shorter; which of the two the extra power comes from was not
measured.

f8 is drawn in release_pair, release_unit and release_array, because it is the only drawn stage
whose spread is within 80 ps with PHB on time, which the three timing rows need. It misses the
power row by 176.2 uW in the study, where today's block misses it at 1603 uW to 2335 uW (datasheet),
and leaves the MSB 110.9 ps, 15.1 ps less than the stage of attempt 2 gave; with PHB 10 ps late it
spreads by 84.5 ps. The power row, the set-up
time and the PHB skew stay open in signoff/pending with these figures. A second study of f8 with the
phases at its best lead (``study.py --candidates extracted --kinds timing --lead 285.4 --array ...
--out build/release/lead_check3_drawn``) gave errors from -37.8 ps to +37.6 ps, as the first run predicts. The array's rows on the new
layout come from the CI run of a clean clone of commit 5dadc64, which signed off the three cells in DRC, LVS and extraction and ran the kick rows on the new array: 1.92 uA, 1.61 uA and 2.17 uA with tails of 285 ps to 325 ps (datasheet).

Why the spread stays near the window
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

With one lead for every corner, the spread is what the delay changes from ff to ss plus what the
steps of one corner differ. The gate part of fast still changes by 102 ps from ff to ss, and the
output part changes the other way, by 40 ps to 65 ps, because the switches leave triode at ss only.
Fastlow shows the rest: with its switches out of triode its steps agree within 10 ps at each
corner, and only the change from corner to corner is left. Three attempts are now recorded for the
timing rows. The designs that would close the rest are these:

- a clock lead that follows the corner: the clock generator advances the phases by the delay of a
  replica release stage and switch pair in a delay-locked loop, which leaves only the mismatch
  between the replica and the array and the spread within one corner, 10 ps for fastlow;
- a faster stage that costs no power: each stage output carried 14.7 fF of wiring inside
  release_pair as attempt 2 drew it, against about 5 fF of driver gate (5 um of gate 0.13 um long,
  estimated by hand), where f8's carry 17.9 fF and 18.0 fF beside 10 um of driver gate (datasheet), and
  halving that wiring (short) takes the spread from 115.2 ps to 88.7 ps while the power falls by
  61.0 uW, where devices of twice the width (fast) take it to 74.8 ps for 131.3 uW more. Drawn,
  devices between the two sizes (m6) spread by 88.1 ps for 1048.7 uW and those of twice the width
  (f8) by 75.5 ps for 1176.2 uW, so the drawn stage's outputs, which carry its wiring in every
  trial, are where the power and the delay must come from next: a stage whose clocked inverters
  sit beside their drivers with short XP and XN, at f8's widths;
- switches kept out of triode at every corner with gate lines that still cross high: a driver whose
  pull-up is strong at a reduced high level, for example an NMOS follower from VDD beside the
  PMOS, or a regulated VSW with PMOS drivers in a well of their own, so that the agreement of low and
  fastlow comes without their slow rising line and their kick of 2.5 uA to 2.7 uA, and with the
  power of fastlow (1009.9 uW at ff, VSW included) brought under the row's 1000 uW.

Attempt 2: a stage and a driver beside every switch pair
--------------------------------------------------------

Every unit carries its own release pair next to its switch pair. The bit's data line brings DB to
the unit, and a local inverter makes D. Two clocked inverters, one for each gate line, have their
clock devices at the output: the NMOS takes PH and the PMOS takes PHB, both from the clock generator.
While the phase is high they pass the bit to their outputs XP and XN, and a weak cross-coupled pair
holds XP and XN while it is low. Each output drives a static inverter, and the inverters drive the
switch gates GP and GN through stubs of about 8 um. The PMOS of each driver is four times its NMOS,
so the gate line that rises leads the one that falls, and the two cross high. GP is high for D = 1.

The phase edge passes two gates, the clocked inverter and the driver, on its way to the switches.
The plan asked for one. The study below shows why the second gate stays: a clocked inverter that
drives a switch gate itself puts its clock devices on that gate, and every held unit then kicks the
output at every edge of its phase.

.. list-table:: Devices of one unit's release pair, widths in um, lengths 0.13 um unless given
   :header-rows: 1

   * - Device
     - NMOS
     - PMOS
   * - local inverter (DB to D)
     - 2
     - 4
   * - clocked inverter, data device
     - 1
     - 4
   * - clocked inverter, clock device
     - 2
     - 4
   * - keeper on XP and XN
     - 0.15/0.5
     - 0.15/0.5
   * - driver (XP to GP, XN to GN)
     - 1
     - 4

The release pair of attempt 2 was drawn as the library cell release_pair, 15.4 um by 11.7 um, which
passed DRC, LVS and extraction as a cell and carried 42.4 fF of extracted wiring inside it. The unit
cell release_unit joined it to the unit's source, cascode and switch pair in 21.0 um by 26.4 um,
inside the 22 um by 30 um slot of the floorplan. Attempt 3's stage of twice the width replaced it
(above); the library's netlist of that stage matches the study's release_pair_driven at s = 2 with
fingers of up to 8 um and the local inverter's NMOS kept at 2 um, and with attempt 2's sizes it
matches the study at s = 1, device for device (tests/test_release_pair.py).

Each bit has one input inverter at its pin, NMOS n um and PMOS 2n um, which drives DB over a balanced
tree to the bit's units. n is the tree's load over 10 fF: 16.6 for bit 3, 9.6 for bit 2, 6.6 for
bit 1 and 3.0 for bit 0. One gate between the pin and the tree keeps the set-up time short, and the
pin of bit 3 then presents about 60 fF to the quantizer. No finger of the study is wider than 4 um,
because the kit's models do not scale a single finger of tens of um: one PMOS finger of 66 um gave
1.74 mA at ss with 0.54 V across it, and seven fingers of the same total width gave 6.23 mA.

Ports
~~~~~

The block gains the complements of the phases. Every other port stays as in the document bitwise_dac.

.. list-table::
   :header-rows: 1

   * - Port
     - Direction
     - Description
   * - PH1, PH2, PH3
     - input
     - phase pulses, 500 ps wide, whose rising edges release the groups
   * - PH1B, PH2B, PH3B
     - input
     - complements of the phase pulses, from the clock generator through drivers equal to those of
       PH1 to PH3
   * - D3 to D0
     - input
     - bits, stable from the set-up time before their phase rises until 100 ps after it falls

The timing figures hold for the bench's own skew between each phase and its complement: PHB crosses
2.6 ps to 8.9 ps after PH at the pins (6.2 ps at tt), from the drivers' unequal rise and fall. The
review delayed every PHB by 10 ps more and the spread grew to 89.2 ps, about 2 ps for each ps of
lag, while a PHB 10 ps early narrowed it to 61.4 ps. The clock generator must therefore hold each
PHB within 3 ps of that skew at every corner, and a PHB made from PH by an inverter would fail.

Floorplan
~~~~~~~~~

The fifteen units and one dummy slot form four rows of four slots, each 22 um wide and 30 um high,
with one ring of dummy sources around them. Bit 3 takes a checkerboard, and bits 2, 1 and 0 lie
about the centre, so every group's centroid is within half a pitch of it (x marks the dummy slot).

.. code-block:: text

   3 2 3 1
   2 3 x 3
   3 0 3 2
   1 3 2 3

The pins lie above the array. Each group's PH and PHB and each bit's data line run 74 um down to the
array's centre and then over a balanced tree to their units, built by splitting the units in halves
along their wider spread and lengthening the shorter branch of each split, so every unit sees the
same wire from the pin. PH3 and PH3B serve bits 1 and 0 together. Wires are estimated at 0.2 fF/um
and 0.44 Ohm/um, Metal2 or Metal3 at 0.2 um between neighbours, from the kit's extraction tables (88
mOhm a square and about 0.065 fF/um to the substrate for a lone wire). bitwise_dac 3d replaces these
estimates with extracted values.

.. list-table:: Wiring of the chosen floorplan (benches/release/floorplan.py unit --summary)
   :header-rows: 1

   * - Net
     - Length um
     - Wire fF
   * - PH1, PH1B, data line of bit 3
     - 430
     - 86
   * - PH2, PH2B, PH3, PH3B, data line of bit 2
     - 282
     - 56
   * - data line of bit 1
     - 230
     - 46
   * - data line of bit 0
     - 100
     - 20
   * - each gate line (stub from driver to switch)
     - 8
     - 1.6
   * - OUTP, OUTN (taken as in attempt 1)
     - about 500
     - 100

The lighter phase pins carry a dummy load up to the heaviest one, so the clock generator's identical
drivers give all six the same edge. In the layout this load is made of dummy clock gates at the
start of each tree.

The array of bitwise_dac 3d, release_array, draws this map with release_unit cells of 21.29 um by
26.84 um, 32.58 um tall since the stage of attempt 3 (datasheet). Its trees are H-trees over the map, horizontal on Metal4 below each unit's
stage and vertical on Metal5 over it, pruned to the units of each net, so every unit of a net sees
the same wire from its pin. The extracted wiring differs from the estimates above as follows.

.. list-table:: Extracted wiring of release_array (``bac pex release_array`` and ``python3 benches/wiring.py`` on commit e249559)
   :header-rows: 1

   * - Net
     - Estimate fF
     - Extracted fF
   * - PH1, PH1B
     - 86
     - 118.4, 93.1
   * - PH2, PH2B
     - 56
     - 90.0, 58.3
   * - PH3, PH3B
     - 56
     - 65.9, 47.8
   * - data lines of bits 3, 2, 1 and 0
     - 86, 56, 46, 20
     - 151.3, 85.8, 68.0, 36.4
   * - GP, GN of one unit (release_unit alone)
     - 1.6
     - 5.9, 6.5
   * - OUTP, OUTN
     - 100
     - 187.4, 175.3

Each figure counts the capacitance to every other net, and a phase's data line lies beside it on
most branches (design review finding 23), which is why PH1 carries more than PH1B. The outputs lie
between VDD shields (finding 26) and carry 87 fF and 75 fF more than the study assumed (finding 22),
so the settling of the study is optimistic by that load.

Study bench
~~~~~~~~~~~

``.venv/bin/python benches/release/study.py --jobs 7`` with PDK_ROOT set runs every candidate on the
library's unit and mirror netlists, with the wiring of its floorplan written by
benches/release/floorplan.py, and prints every figure below. The runs stay in build/release/study.
The deck is benches/release/one_gate.sp with the clock generator of benches/release/clock_pairs.sp
and the cells of benches/release/stages.sp, and benches/transient.py, which also reads the sign-off
benches, turns the waveforms into figures.

The bench drivers stand for the clock generator. The sampling clock, each phase, each complement and
each bit pass through the same two-inverter driver of kit devices (final stage 32 um NMOS and 64 um
PMOS) on a supply of their own, so no bench skew is charged to the block. A first run at tt measures
the charge that each phase pin draws in its edge. The lighter pins then get a dummy load up to the
heaviest, and the sampling clock's driver carries a capacitor of that same load, so all seven drivers
see one load. Each output is loaded by 200 fF, 100 fF of wiring and 100 Ohm to 0.6 V. The phases rise
150 ps ahead of their targets, and the bits change 250 ps ahead of their phase, longer than any
candidate's set-up time.

.. list-table:: Bench runs of each candidate
   :header-rows: 1

   * - Run
     - Corners
     - Codes or stimulus
     - Figures
   * - timing
     - tt, ss, ff
     - 0 15 0 2 0 1 0
     - delay from the phase pin and error from the target (from the sampling edge) of every step, gate
       line crossing of every bit, lowest common-source voltage of one MSB pair, phase pin loads at tt
   * - settle
     - tt, ss, ff
     - 0 8 0 4 0 3 0 2 0 1 0 0, as the settle bench
     - settling of every step, and the feedthrough: the largest departure of the output from its
       level in the last frame, which holds code 0 through every phase edge
   * - power
     - ff
     - 16 pseudo-random codes, seed 1, as the power bench
     - mean current from VDD (IREF included) and the power of the power row
   * - setup
     - ss
     - bit 3 changes 400 ps to 20 ps before PH1 rises, rising and falling in turn
     - set-up time: the latest offset at which the release delay is still within 5 ps of its value
       with the bit set early, interpolated, the worse of the two directions
   * - hold
     - ff
     - bit 3 changes 100, 50, 30 and 15 ps after PH1 starts to fall
     - the largest departure of the output from the frame's level after PH1 falls

The delay of a step is taken at the first crossing of its 50% level after its own phase edge, so a
disturbance at an earlier edge does not count as the release. The spread is the range of the errors
from the sampling edge over corners, groups and directions. A later phase edge moves every error by
the same amount, so the best single lead centres them, and the worst error left is half the spread.
The plan's rule for the lead, the mean of the ss and ff delays from the phase pin, is given beside
it. The timing bench of sign-off takes the first crossing after the sampling edge instead, and its
worst error at the best lead is given too, because a disturbance that crosses a small step's 50%
level early fails the row even when the release itself is on time.

Candidates
~~~~~~~~~~

.. list-table::
   :header-rows: 1

   * - Candidate
     - Gates from PH to the switches
     - Description
   * - unit
     - 1
     - a clocked inverter on each gate line beside every switch pair, weak keeper, floorplan above
   * - keeper
     - 1
     - as unit, with a cross-coupled PMOS keeper of 2/0.13 um on the gate lines
   * - bit
     - 1
     - one pair of clocked inverters for every bit, scaled to its lines, in a digital row above a
       compact array of 22 um by 22 um slots; the gate lines run 64 um to the array's centre and then
       over balanced trees (GP3 and GN3 372 um, GP2 240 um, GP1 196 um, GP0 86 um)
   * - driven
     - 2
     - as unit, with a static driver between each clocked inverter and its switch gate (chosen)
   * - narrow
     - 2
     - as driven, with switches of 2.5 um instead of 5 um in the unit (the mirror keeps 5 um)

Phase pin loads
~~~~~~~~~~~~~~~

The loads below are the charge that each pin draws in its edge at tt over the supply, before the
dummy load is added. Every candidate of the unit floorplan has the same clock devices on the same
trees. With the dummy load all six pins measured 158.5 fF to 159.4 fF in the timing run at tt, and
the sampling clock's driver carried 158.2 fF (bit: 57.7 fF). The method was checked with the bench's
own drivers into plain capacitors of 50 fF to 200 fF, which it returned within 3%
(tests/test_release_study.py).

.. list-table:: Phase pin loads at tt in fF, before the dummy load
   :header-rows: 1

   * - Floorplan
     - PH1
     - PH1B
     - PH2
     - PH2B
     - PH3
     - PH3B
   * - unit (unit, keeper, driven, narrow)
     - 128.2
     - 158.2
     - 77.5
     - 92.4
     - 71.8
     - 82.6
   * - bit
     - 33.0
     - 57.7
     - 20.4
     - 34.6
     - 21.7
     - 34.6

Results
~~~~~~~

The figures come from the run of the study command above on the committed benches. Errors are
taken from the driven sampling clock's 50% crossing less the target phase, with the phases 150 ps
ahead, and the leads are what the figures ask for. The crossing is the voltage at which the first
unit's GP and GN cross, over every bit and direction. The feedthrough and the power are the worst
corner's, and the power is the power row's figure: the supply voltage times the mean current from
VDD, IREF included, and from both outputs.

.. list-table:: Attempt 2 candidates
   :header-rows: 1

   * - Candidate
     - Spread ps
     - Best lead ps
     - Worst error at best lead ps
     - Worst error at the plan's lead (that lead) ps
     - Sign-off timing rule at best lead ps
     - Crossing at ss V
     - Lowest common source at ss V
     - Feedthrough uA
     - VDD current at ff uA
     - Power at ff uW
     - Set-up at ss ps
   * - unit
     - 42.4
     - 159.6
     - 21.2
     - -30.3 (168.6)
     - -1408
     - 0.56 to 0.57
     - 0.413
     - 90.9 (ff)
     - 229.5
     - 699
     - 127
   * - keeper
     - 53.6
     - 176.2
     - 26.8
     - -36.8 (186.2)
     - -1422
     - 0.66
     - 0.415
     - 42.7 (ff)
     - 268.1
     - 750
     - 131
   * - bit
     - 67.6
     - 178.4
     - 33.8
     - -36.7 (181.3)
     - -1428
     - 0.56 to 0.58
     - 0.411
     - 84.8 (ff)
     - 211.4
     - 675
     - 124
   * - driven
     - 69.3
     - 208.3
     - 34.6
     - -38.9 (212.6)
     - 34.6
     - 0.70 to 0.71
     - 0.469
     - 3.2 (ff)
     - 293.6
     - 784
     - 130
   * - narrow
     - 83.9
     - 167.4
     - 42.0
     - -49.6 (175.0)
     - 42.0
     - 0.69 to 0.70
     - 0.422
     - 2.0 (ff)
     - 278.2
     - 763
     - 130

The VDD current includes the 20 uA of IREF, which the bench draws from VDD. The phase pins draw
another 546 uA at ff from the clock generator's supply (721 uW), which the power row does not
count. The dummy phase load is about a third of it, and drivers sized for each pin would save that
third.

The delay from the driven sampling clock is the error plus the target phase. With the phases 150 ps
ahead, the errors of driven run from 23.7 ps to 93.0 ps.

Every candidate misses 400 ps in the settle run on some step, because the last frame's phase edges
move the output by more than 1% of a one-unit step (0.4 uA), and driven misses every step smaller
than the MSB's for that reason. The settle runs use the study's lead of 150 ps, at which PH1 falls
350 ps after the target and kicks the falling MSB step outside its band until 405 ps at tt and
411 ps at ff. At the best lead of 208.3 ps (the lead check below) the MSB steps of driven settle in
125 ps to 353 ps, so with 500 ps pulses a lead under about 170 ps puts the MSB fall over the
limit.

.. list-table:: Delay of driven from the phase pin to the output's 50% crossing, ps
   :header-rows: 1

   * - Step
     - tt
     - ss
     - ff
   * - bit 3, rise and fall
     - 184.6, 184.1
     - 238.9, 238.8
     - 178.5, 177.8
   * - bit 2, rise and fall
     - 199.6, 198.9
     - 242.2, 241.9
     - 187.1, 186.5
   * - bits 1 and 0, rise and fall
     - 203.9, 203.3
     - 244.0, 243.7
     - 186.8, 186.3
   * - bit 1 alone, rise and fall
     - 180.6, 204.8
     - 239.8, 244.4
     - 176.9, 187.5
   * - bit 0 alone, rise and fall
     - 179.9, 206.6
     - 240.1, 245.3
     - 175.8, 189.1

The gate lines of driven cross at 0.82 V to 0.83 V at tt, 0.70 V to 0.71 V at ss and 0.86 V to
0.88 V at ff. A second run of driven with the phases at the best lead of 208.3 ps
(``study.py --candidates driven --lead 208.3 --out build/release/lead_check``) gave errors from -34.6 ps
to +34.6 ps, as the first run predicts.

The plan's lead, the mean of the ss and ff delays from the phase pin, leaves only 1.1 ps of the
40 ps window for driven. In the review, 2 fF more on each of D, XP, XN, GP and GN of every unit
lengthened the delays by 8 ps at tt, 15 ps at ss and 6 ps at ff; the spread became 78.6 ps, still
inside the window at the best lead (39.3 ps), but the plan's lead then left -43.8 ps. The next
block therefore takes its lead as the midpoint of the extreme errors measured on the extracted
block, the best lead of this study.

Clock feedthrough
~~~~~~~~~~~~~~~~~

A clocked inverter that drives a switch gate puts its clock devices on that gate. On a held unit the
gate line that is high keeps a conducting PMOS stack, whose clock device forms its channel from the
line at every falling edge of PHB and returns it at every rising edge, and the line moves by 50 mV
to 90 mV. The switch that conducts follows it, its common-source node moves, and the output current
jumps by 5 uA to 14 uA for each held unit. All units of a group share their phase, so at ff the
eight MSB units move the output by 91 uA at a PH1 edge, far more than half of a one-unit step
(20 uA). The sign-off timing bench takes the first crossing after the sampling edge, so it sees a
one-unit step of bit 0 cross its 50% level at an earlier phase edge, more than 1.4 ns early,
whatever the lead. A stronger keeper halves the kick (keeper).

Probes of one unit, which were not kept, tried three more remedies. Half-size dummy devices clocked
the other way left 6 uA to 8 uA a unit, because PH and PHB pass the devices' thresholds about 15 ps
apart. A clocked latch whose feedback comes from the other gate line, with its clock devices at the
supply side, cut the edge kick to 0.2 uA to 2.3 uA a unit, but a change of D then moved the output
by 13 uA a unit through the data devices on the line, and with its clock devices at the line the
edge kick came back (3 uA to 6 uA). A static driver after each clocked inverter keeps every clock
device off the switch gates, and the output then moves by 1.9 uA to 3.2 uA at the worst edge, all
MSB units together.

Rise and fall of bits 1 and 0
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

Three causes were found. In the first runs of this study the bits reached their stages late: the
data line of bit 1 or bit 0 carries more wire for each unit than that of bit 3, and its input
inverter was sized like bit 3's for each unit, so at ss the local D was still moving when the phase
rose. Attempt 1 takes D through an inverter on one rail only and may share this cause; it was not
rerun. Each input inverter is now sized for its tree's load, and the set-up time at ss is
130 ps against the 250 ps that the bench gives. The clock feedthrough of the held bit in the same
group added a fixed kick to both directions of a small step, and the static drivers removed it.

The third cause stays. With bit 3 and bit 2 at code 0, OUTN carries 300 uA and sits 30 mV below
OUTP, so a one- or two-unit step turns on a switch whose drain is 25 mV higher when it rises than
when it falls. At tt and ff the switch's common source lies only 30 mV to 60 mV under its drain,
near triode, and the rising step crosses 24 ps to 27 ps sooner than the falling one at tt, 11 ps to
13 ps at ff and 5 ps at ss. Steps of bits 1 and 0 together, which start from mirrored output levels,
differ by less than 1 ps. Holding bit 0 at 1 while bit 1 steps gave the same difference, so the held
bit is not the cause (the timing deck with the codes 0 15 0 2 0 1 0 1 3 1 at tt, without the dummy
phase load: 24.5 ps with bit 0 at 0 and 20.9 ps with bit 0 at 1). Switches of 2.5 um lower the common source by about 30 mV and halve the
difference (narrow: 11 ps to 12 ps at tt), but they speed up ff more than ss and widen the spread to
84 ps. The same dependence makes the eight-unit MSB step 15 ps to 20 ps faster than bits 2, 1 and 0
at tt and 8 ps at ff, against 10 ps.

Set-up and hold
~~~~~~~~~~~~~~~

At ss the release delay of driven stays within 5 ps of its value with the bit 400 ps ahead down to
130 ps ahead, and grows by 15 ps at 100 ps and by 95 ps at 20 ps. The set-up time at ss is therefore
130 ps, and the 200 ps by which the sign-off transient benches set each bit ahead of its phase
leaves 70 ps of margin. A bit that changes 15 ps to 100 ps after PH1 starts to fall at ff moves the
output by no more than the feedthrough of the other phases (2.2 uA to 4.6 uA), so the stages are
closed and a hold time of zero after the fall is met.

Decision
~~~~~~~~

Driven is chosen. Its spread is 69.3 ps, inside the 70 ps aim, and with one lead its worst error is
34.6 ps at the best lead and 38.9 ps at the plan's lead. It draws 784 uW at ff, so the 1 mW row is
in reach with 216 uW for the extracted wiring. Unit, keeper and bit spread less and draw less, but
their clock feedthrough fails the timing rows for one-unit steps and the settling row at every
corner, whatever the lead. Narrow spreads by 84 ps.

Driven does not yet meet three of the study's own aims, and these are the work of attempt 3, in the
unit cell of bitwise_dac 3d:

- rising and falling steps of bits 1 and 0 alone differ by up to 27 ps at tt, and the groups by up
  to 20 ps, against 10 ps each, because the switches work near triode at tt and ff; a switch sized
  to stay saturated at 0.4 V to 0.6 V on its drain, with the compliance row still met, is the
  candidate fix;
- the output moves by 1.9 uA to 3.2 uA at every phase edge, against 1% of a one-unit step (0.4 uA),
  so the steps of bits 2, 1 and 0 do not settle in the settle bench; the kick comes through the
  drivers' gate-drain capacitance from the clocked inverters' outputs, which move the gate lines by
  1 mV to 6 mV; a stiffer keeper on XP and XN (tried at tt: 2.4 uA down to 2.0 uA) is not enough, and
  a cancelling switch pair in the unit or a cascoded driver must take it down by a factor of 8;
- the figures rest on estimated wiring; the extracted unit and array replace them in 3d.

Attempt 1: a latch and a driver for every bit
---------------------------------------------

Each bit of bitwise_dac has its own cell ``retiming_latch_N``, where N is the number of switch pairs it
drives (8, 4, 2 or 1). The cell is a dual-rail C2MOS latch followed by a skewed driver on each rail.
Each rail has a clocked inverter whose clock devices sit next to its output node, a weak keeper fed
back from the rail's gate line, and an inverter that drives the gate line. The P rail takes D and
drives GP, the N rail takes D through an inverter and drives GN, so GP is high when D is 1. PHB is
made inside the cell from PH.

The rising PH edge turns on the clocked NMOS of both rails at once, so the node that must fall is
pulled down after one gate and the gate line that must rise follows through the strong pull-up. The
node that must rise waits for PHB, one inverter later, so the falling gate line lags the rising one
and the two cross high. Every device but the keeper scales with N, so the four cells see the same
fanout.

Ports
~~~~~

.. list-table::
   :header-rows: 1

   * - Port
     - Direction
     - Description
   * - D
     - input
     - bit, held from the set-up time before PH rises until PH has fallen
   * - PH
     - input
     - phase pulse, latch transparent while high
   * - GP, GN
     - output
     - switch gate lines of the group, GP high for D = 1
   * - VDD, VSS
     - supply
     - 1.2 V and ground

Devices
~~~~~~~

Widths are per switch pair and are multiplied by N. Every length is 0.13 um except the keeper's.
Fingers are at most 4 um wide.

=====================================  ==========  ==========
Device                                 NMOS W um   PMOS W um
=====================================  ==========  ==========
D inverter (MDN, MDP)                  1           1.5
PH inverter (MCN, MCP)                 3           4
clocked inverter, data and clock each  8           10
driver (MPON, MPOP, MNON, MNOP)        8           20
keeper, not scaled                     0.15/1.0    0.15/1.0
=====================================  ==========  ==========

Layout
~~~~~~

The cell has a substrate tap row, the NMOS row, the PMOS row mirrored so its sources face the n-well
tap row, and that tap row. Every source on a supply is bridged onto its tap strap on Metal1 and
Metal2. The ports are Metal2 pins, and the four cells have the same height, so they can be placed in
one row.

===================  ==========  ==========  ==========
Cell                 width um    height um   area um2
===================  ==========  ==========  ==========
retiming_latch_8     102.6       13.7        1406.8
retiming_latch_4     59.3        13.7        812.5
retiming_latch_2     38.4        13.7        525.8
retiming_latch_1     28.2        13.7        385.9
===================  ==========  ==========  ==========

DRC, LVS and extraction pass on all four cells with ``signoff run build/latch/latch.toml --only
drc,lvs,pex --out build/signoff/latch``, where the configuration holds the three corners of
``signoff/bitwise_dac.limits.toml`` and lists the four cells.

Schematic results
~~~~~~~~~~~~~~~~~

The figures below come from ``.venv/bin/python benches/release/run.py`` with PDK_ROOT set, which runs
``benches/release/release.sp`` and ``benches/release/setup.sp`` at tt, ss and ff on the netlists
that the library writes. PH, D and the sampling clock each pass through the same two-inverter driver
(final stage 32 um NMOS and 64 um PMOS). Every output is loaded by 300 fF (200 fF of load and an
estimate of 100 fF of wiring) and 100 Ohm to 0.6 V. GP and GN carry 69 fF and 59 fF of wiring per
switch pair, which with the switch gates gives about the extracted 630 fF and 550 fF of the MSB
group. The delay runs from the 50% crossing of the driven PH to the 50% crossing of the group's step
in the differential output current. The codes are 0, 15, 0, 2, 0, 1, 0 in successive frames, so bit 1
and bit 0 also step alone. Edges are 10% to 90% of the supply, for the gate line that rises and the
one that falls.

=========  ======  ==============  ==============  ==========  ===========  ==========
Corner     Group   delay rise ps   delay fall ps   crossing V  edges ps     lowest cs V
=========  ======  ==============  ==============  ==========  ===========  ==========
tt         bit 3   160.4           160.4           1.10        38 to 50     0.530
tt         bit 2   171.7           171.1           1.11        37 to 51
tt         bit 1   149.8           180.3           1.12        38 to 52
tt         bit 0   152.6           184.6           1.13        40 to 55
ss         bit 3   231.9           234.1           1.00        56 to 76     0.464
ss         bit 2   231.0           233.5           1.01        56 to 77
ss         bit 1   229.5           238.3           1.02        57 to 78
ss         bit 0   237.3           247.1           1.02        59 to 82
ff         bit 3   135.7           129.1           1.20        26 to 35     0.558
ff         bit 2   149.4           145.7           1.20        26 to 36
ff         bit 1   104.8           151.1           1.21        26 to 36
ff         bit 0   104.0           153.1           1.22        27 to 38
=========  ======  ==============  ==============  ==========  ===========  ==========

With a lead of 187 ps, the mean of every ss and ff delay, the worst errors are +60 ps at ss, -37 ps
at tt and -83 ps at ff. The gate lines cross above 0.97 V at ss, and the common-source node of an MSB
pair stays above its static level at every corner. The gate lines move by less than 20 mV when D
changes 45 ps before PH falls at tt and ss and 21 ps before it at ff, so a hold time of zero after PH
falls is met with margin.

Limits of the design
~~~~~~~~~~~~~~~~~~~~

The path does not meet 70 ps at tt. With ideal 10 ps gate steps and no gate delay at all, the
unit's switches and the output load alone take 69 ps from the gate step to the output's 50%
crossing, because the charge that the switch overlap capacitance injects into the outputs is
about 90 ps of the unit current, and it flows the wrong way through the 100 Ohm load. The output
part is 71 ps at tt, 92 ps at ss and 75 ps at ff. A smaller gate swing or cancelling switches in the
unit would reduce it, and both lie outside this cell.

The gate part, 90 ps at tt from PH to the crossing of GP and GN, spreads with the corners as two to
three gate delays, so the errors exceed 40 ps at ss and ff. Bit 1 and bit 0 stepping alone rise
up to 47 ps sooner than they fall at ff, and the smaller cells run 10 ps to 20 ps behind the MSB cell,
because the PH3 driver carries two cells. The edges of the falling gate line are 71 ps to 82 ps at
ss, above 40 ps.

The set-up sweep of ``setup.sp`` does not settle to a set-up time yet: at ss the delay still grows by
35 ps with 48 ps of set-up, and the steps of the sweep alternate in direction, which the figure does
not separate. PH carries 23 um of gate width per switch pair, 184 um for PH1, so the clock generator
must drive it with the edges of the bench's driver.
