Release path
============

The release path carries each group's phase edge to its switch gates. One clock lead serves every
group, every direction and every corner, so the timing rows (40 ps either way) hold only if the
delay from the phase pin to the output's 50% crossing spreads by at most 80 ps over tt, ss and ff,
the three groups and both directions. The design aims at 70 ps. Attempt 1, a latch and a driver for
every bit, is the path of today's block and spreads by 143 ps on the schematic. Attempt 2 is a
schematic study of candidates for the next block, and its chosen architecture is built in bitwise_dac
3d and 3e.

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

The release pair is drawn as the library cell release_pair, 15.4 um by 11.7 um, which passes DRC,
LVS and extraction as a cell and carries 42.4 fF of extracted wiring inside it (datasheet). Its
netlist matches the study's release_pair_driven device for device (tests/test_release_pair.py).
The unit cell release_unit joins it to the unit's source, cascode and switch pair in 21.0 um by
26.4 um, inside the 22 um by 30 um slot of the floorplan.

Each bit has one input inverter at its pin, NMOS n um and PMOS 2n um, which drives DB over a balanced
tree to the bit's units. n is the tree's load over 10 fF: 16.6 for bit 3, 9.6 for bit 2, 6.6 for
bit 1 and 3.0 for bit 0. One gate between the pin and the tree keeps the set-up time short, and the
pin of bit 3 then presents about 60 fF to the quantizer. No finger is wider than 4 um, because the
kit's models do not scale a single wide finger: one PMOS finger of 66 um gave 1.74 mA at ss with
0.54 V across it, and seven fingers of the same total width gave 6.23 mA.

Ports
~~~~~

The block gains the complements of the phases. Every other port stays as in bitwise_dac.rst.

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
26.84 um (datasheet). Its trees are H-trees over the map, horizontal on Metal4 below each unit's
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
