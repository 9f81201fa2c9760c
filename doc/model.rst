Behavioural model
=================

The package ``bac.model`` models the second-order 4-bit CIFB modulator that bitwise_dac serves,
as set up in the bitwise ELD paper, Section IV-A. The loop has two ideal unit integrators
(1/(s Ts)), a 16-level quantizer sampled at t = n Ts and NRZ feedback DACs. Signals are in DAC
full scale, so the DAC levels are (2 code - 15) / 15 and the quantizer step is 2/15. Bit m
contributes 2^m / 15 (2 d_m - 1), and each group of bits has its own DAC on every feedback path.
The input enters the first integrator with the outer coefficient k2. The MSA study also runs
the third and fourth orders with the same NTF settings.

Noise transfer function
-----------------------

``synthesize_ntf(order, osr, h_inf)`` places every zero at z = 1 and the poles so that
``|NTF|^2`` is proportional to s^N / (s^N + c) with s = 1 - cos(w), which is maximally flat
at z = -1. The constant c is solved so that ``|NTF(-1)|`` = h_inf, and both polynomials are monic, so
NTF(inf) = 1. Orders 1 to 4 are supported, and h_inf must lie inside (1, 2^N). With the zeros at
DC the OSR only sets the band over which the NTF is judged.

For the paper's case (order 2, OSR 16, ``|H_inf|`` = 3.5) the hand calculation runs as follows. With
D(z) = z^2 + a1 z + a2, flatness at z = -1 removes the term in s from ``|D|^2``, so
a1 = -4 a2 / (1 + a2). NTF(-1) = 4 / (1 - a1 + a2) = 3.5 then gives b^2 + (20/7) b - 4 = 0 with
b = 1 + a2, so b = (2 sqrt(74) - 10) / 7. The synthesis agrees with it to 1e-13.

=====================  ===========================
Quantity               Value
=====================  ===========================
a1                     -0.113621
a2                     0.029236
poles                  0.056811 +- j 0.161271
``|NTF|`` on circle    largest at z = -1, 3.5
k1                     1.428571 (10/7)
k2                     0.915614
=====================  ===========================

Loop coefficients
-----------------

``cifb_coefficients(ntf)`` returns (k0, k1, k2) with k0 = 0. They follow from the
impulse-invariant transform: the sampled response of k2/(s Ts)^2 + k1/(s Ts) to one NRZ pulse
must equal the impulse response of 1/NTF - 1. For order 2 this gives k2 = D(1) and
k1 = (3 + a1 - a2) / 2.

Every compensated loop is solved group by group. The coefficients of a group's paths are chosen
so that its sampled pulse response, with each path at its own delay, equals the ELD-free one at
every sampling instant. The cases are the following.

====================  ==========================================================  ============================
Case                  Delays                                                      Paper
====================  ==========================================================  ============================
ELD-free              none, no direct path                                        
direct path           all bits at one delay on every path                         Section II
bitwise III-A         each group at its own delay on every path                   Section III-A, Eqs. (1), (2)
bitwise III-B         each group at its own delay on the inner paths, the outer   Section III-B, Eqs. (3), (4)
                      path at the LSB group's delay for every group
====================  ==========================================================  ============================

Groups are lists of bits, MSB first, such as ``[[3], [2], [1, 0]]``. Each bit must appear exactly
once, and the bits of a group must all be more significant than those of the groups after it.
The delays, one per group in Ts, must lie inside (0, 1) and increase from the MSB group to the LSB
group. Anything else raises a ValueError that names the fault. The coefficients of the paper's
delays and of the DAC's phases (bits 1 and 0 grouped) are listed below, one value per group, MSB
group first.

==========================  ===================================  ==========================  ====
Case                        k0                                   k1                          k2
==========================  ===================================  ==========================  ====
direct path 0.8 Ts          1.4359                               2.1611                      0.9156
III-A 0.2/0.4/0.6/0.8 Ts    0.3040, 0.6447, 1.0220, 1.4359       1.6117, 1.7948, 1.9779,     0.9156
                                                                 2.1611
III-B 0.2/0.4/0.6/0.8 Ts    0.1392, 0.5714, 1.0036, 1.4359       2.1611                      0.9156
direct path 0.75 Ts         1.3289                               2.1153                      0.9156
III-A 0.25/0.5/0.75 Ts      0.3858, 0.8287, 1.3289               1.6575, 1.8864, 2.1153      0.9156
III-B 0.25/0.5/0.75 Ts      0.2713, 0.8001, 1.3289               2.1153                      0.9156
==========================  ===================================  ==========================  ====

``bac.model.derive`` derives the coefficients of both bitwise configurations again with sympy.
It takes the inverse Laplace transform of each path's delayed NRZ pulse, samples it at t = Ts
and at t = n Ts (n of 2 or more), and solves for the coefficients that match the ELD-free samples.
The results equal Eqs. (1) to (4) symbolically, and the numeric solution of ``bitwise`` equals
the closed forms to 1e-12 for the paper's delays and for the DAC's phases.

Time-domain simulation
----------------------

``simulate(loop, frames)`` runs the loop with a sine at the band edge fs / (2 OSR) of -2 dBFS.
Between two feedback edges every DAC is constant, so the integrator states are polynomials in
time, and the sine's share of each state is taken in closed form. Each frame is therefore one
exact linear map from the state at its start, and no time step limits the accuracy. The direct
path adds to the quantizer input only, and before the first decision the DACs are at zero.

The swing of an integrator is its highest and lowest output on the 10 fs grid (Ts / 250000,
with Ts = 2.5 ns), as the paper samples its Fig. 4. Every frame is first evaluated on a grid of
Ts / 250, a subset of the 10 fs grid. Between two grid points the output cannot exceed the
larger of them by more than a bound on its slope times half the step, so only frames that could
beat the best value so far are taken again at Ts / 2500, and only the steps of those that still
could are taken at 10 fs. The result is the extreme of the full 10 fs grid without evaluating
it. The histograms use the Ts / 250 grid over the whole run.

The SQNR is taken from the output codes with a Hann window. The signal is the tone's bin and its
two neighbours, and the noise is bins 2 up to the bin below the signal's.

Results
-------

The table was printed by ``bac model swing`` (65536 frames, one core, ``taskset -c 4``). The
swing is the largest magnitude of each integrator's output in DAC full scale. The paper's
figures are those of Section IV-A, shown for comparison only. Nothing is judged against them.

======================================  ======  ===========  =========  ======  ===========  =========  =======  ====
Case                                    Int. 1  vs ELD-free  vs direct  Int. 2  vs ELD-free  vs direct  SQNR dB  Time
======================================  ======  ===========  =========  ======  ===========  =========  =======  ====
ELD-free                                1.230                           0.954                           69.41    1.00
direct path 0.8 Ts                      1.790   +45 %                   2.164   +127 %                  69.41    0.85
bitwise III-A 0.2/0.4/0.6/0.8 Ts        1.396   +13 %        -22 %      1.309   +37 %        -40 %      69.41    0.79
bitwise III-B 0.2/0.4/0.6/0.8 Ts        1.790   +45 %        +0 %       1.204   +26 %        -44 %      69.41    0.78
direct path 0.75 Ts                     1.756   +43 %                   2.075   +117 %                  69.41    0.68
bitwise III-A 0.25/0.5/0.75 Ts          1.450   +18 %        -17 %      1.439   +51 %        -31 %      69.41    0.74
bitwise III-B 0.25/0.5/0.75 Ts          1.756   +43 %        +0 %       1.370   +44 %        -34 %      69.41    0.94
======================================  ======  ===========  =========  ======  ===========  =========  =======  ====

"vs direct" compares with the direct path at the same largest delay. The paper states about
+40 % on integrator 1 for every compensated loop but III-A, about 20 % less than that for III-A,
2.2 times the ELD-free swing on integrator 2 with the direct path, and 40 % less than the direct
path on integrator 2 with either bitwise loop. Every loop gives the same output codes, so the
SQNR is the same. The linear prediction from the NTF and the step of 2/15 is 69.85 dB.

Time is the run time of each case (simulation, swing and SQNR) over that of the ELD-free case in
the same run, which took 11.6 s. Most of it is the swing search, whose work depends on how many
frames come close to the extreme, so the ratios vary from run to run. An earlier run of the same
command gave 0.79 to 1.20. The whole command took 72 s.

The histograms are written to ``build/model/integrator1_swing.png`` and
``build/model/integrator2_swing.png`` by the same command. In each, the upper panel holds the
paper's delays and the lower one the DAC's phases, each with the ELD-free loop. The direct path
and III-B give the same integrator 1 output, because their outer paths are the same, so their
curves coincide there.

Maximum stable amplitude
------------------------

The MSA is found as in the bitwise ELD paper, Section IV-B. Every integrator output is scaled so
that its largest magnitude in the ELD-free loop at the ELD-free MSA is the quantizer's full scale
over two, and every integrator clips at that level in every case. In DAC full scale, with the
quantizer input scaled alike, this is the same as clipping each integrator at its own ELD-free
peak, which is how the model applies it. The ELD-free MSA for the scaling is taken without
clipping, and the peaks come from the exact simulation on the 10 fs grid.

The input is swept from -30 to 0 dBFS in 0.05 dB steps, and the MSA is the level of the highest
centred 5-point moving average of the SQNR. Of equal peaks the lowest level is taken. A sweep with
a missing level or SQNR, and a peak at either end of the sweep, raise a ValueError. Each run lasts
8192 frames.

The sine is placed in the highest prime bin at or below the band edge (bin 251 of 8192, against
256 at the band edge). A tone exactly at the band edge repeats every 32 frames, and a loop that
clips can then lock into a square wave whose harmonics all fall out of band, which read as an
SQNR above 200 dB in a first attempt. The SQNR takes the signal in the tone's bin and its two
neighbours, and the noise in the other bins from 2 up to the band edge, both with a Hann window.

``sweep`` runs every level of the sweep at once as one array. Each frame is split at its feedback
edges and each part into equal sub-steps of at most Ts / 20. The DACs and the sine are integrated
exactly over each sub-step, and the outputs are clipped at its end. Without clipping the codes are
those of ``simulate``. At 8192 frames the MSA of the second-order direct path, III-A and III-B loops
with the paper's delays came out the same with Ts / 20 and Ts / 50.

The table was printed by ``bac model msa`` (8192 frames, ``taskset -c 4``). One cell took 15.8 to
26.7 s on one core and the whole command 7 min 53 s. The paper's figures are those of its Table I
(bitwise ELD paper, Section IV-B, Table I), shown for comparison only.

========================  ==============  =========  ==============  =========  ==============  =========
Case                      Order 2         Paper      Order 3         Paper      Order 4         Paper
========================  ==============  =========  ==============  =========  ==============  =========
ELD-free                  -0.50           -1.55      -0.95           -1.95      -1.65           -2.15
direct path 0.8 Ts        -8.45           -9.45      -10.30          -11.95     -13.10          -13
III-A 0.2/0.4/0.6/0.8 Ts  -4.30           -5.05      -5.00           -5.75      -5.85           -6.45
III-B 0.2/0.4/0.6/0.8 Ts  -4.15           -5         -4.95           -5.7       -5.80           -6.5
III-A 0.25/0.5/0.75 Ts    -4.55                      -5.25                      -6.00
III-B 0.25/0.5/0.75 Ts    -4.15                      -5.10                      -6.00
direct path 0.75 Ts       -8.30                      -10.00                     -11.45
digital differentiator    not modelled    -6.1       not modelled    -9.7       not modelled    -10.95
capacitive feed-in        not modelled    -5         not modelled    -7.45      not modelled    -8.45
========================  ==============  =========  ==============  =========  ==============  =========

All values are in dBFS. The ELD-free MSA without clipping was -0.45, -0.85 and -1.35 dBFS for
orders 2, 3 and 4, and the clip levels (integrator 1 first, DAC full scale) were the following.

=====  ==============================
Order  Clip levels
=====  ==============================
2      1.460, 1.121
3      1.216, 1.530, 1.141
4      0.727, 1.356, 1.542, 1.109
=====  ==============================

The SQNR of one 8192-frame run varies by about 2 dB from one level to the next, so an MSA can move
by a few tenths of a dB with the run length. The 20 and 50 sub-step runs above agree, and a
1024-frame run of the second-order direct path gave -9.5 dBFS against -8.45 dBFS here.

The digital differentiator and the capacitive feed-in are left out. The paper's text names them
and cites their sources, but gives neither their DAC pulses, their delays nor their coefficients,
so they cannot be modelled from it without invention. Their rows of Table I are printed for
comparison only.

``tests/fixtures/paper_table_one.csv`` holds Table I. It was written by
``python -m bac.model.paper_table REFERENCE``, which takes the path of the paper's text and reads
the table from it. ``bac model msa`` reads the fixture.

Extracted group delays
----------------------

``bac model delays`` reads the timing rows of spec/values.csv of the last full sign-off run
(build/signoff/bitwise_dac/spec/values.csv, or ``--values`` with ``--gds``). The rows phase_msb, phase_bit2 and phase_lsb at tt,
ss and ff give the error in ps of each group's 50 % crossing from its target phase of 0.25, 0.5 or
0.75 Ts, with Ts = 2.5 ns. Each group's delay is its target plus the error.

A corner holds several values of a row, one for each step of the group in the timing bench. The model takes their mean, and also the worst value, which is the one
farthest from the target (the later one of two equally far). The file is refused when it is
missing or older than build/gds/bitwise_dac.gds, with a message that names ``make signoff``, and
when its header is not row,where,value,unit,netlist, a line lacks a field, a timing value is no
finite number in ps of the layout netlist, or a timing row is missing at a corner.

The second-order loops with the DAC's grouping are designed for the target phases and run with the
extracted delays, in both bitwise configurations. The SQNR and the largest output of each
integrator are taken at -2 dBFS over 16384 frames (sine in bin 509), and the MSA as above, with
the second-order clip levels. A set of delays that leaves (0, Ts) or breaks the MSB-to-LSB order
is printed as a fault with the reason and is not run, and the command then returns 1. Nothing is
clipped to fit.

The tables below were printed by ``bac model delays --values VALUES --gds GDS`` with the
values.csv and the GDS of the sign-off run in the CI run of commit 8f347db on 2 cores, then the run of
the datasheet's transient figures, in a clean clone of that commit; the timing rows now judge
errors reckoned from the phase pins, and the tables have not been printed again. The command took 266 s on one
core.

==========  =========  ======  =======  ========  ========  =========
Group       Target Ts  Corner  Mean ps  Worst ps  Mean Ts   Worst Ts
==========  =========  ======  =======  ========  ========  =========
phase_msb   0.25       tt      -48.0    -53.3     0.2308    0.2287
phase_bit2  0.5        tt      -70.5    -76.2     0.4718    0.4695
phase_lsb   0.75       tt      -74.2    -128.2    0.7203    0.6987
phase_msb   0.25       ss      73.6     79.8      0.2794    0.2819
phase_bit2  0.5        ss      28.5     30.4      0.5114    0.5122
phase_lsb   0.75       ss      54.3     77.3      0.7717    0.7809
phase_msb   0.25       ff      -121.8   -126.0    0.2013    0.1996
phase_bit2  0.5        ff      -36.2    -44.5     0.4855    0.4822
phase_lsb   0.75       ff      -78.6    -189.3    0.7186    0.6743
==========  =========  ======  =======  ========  ========  =========

phase_msb and phase_bit2 hold two values at each corner and phase_lsb six. Every corner keeps its
delays inside (0, Ts) and in order, so every case was run. The MSA runs clip the integrators at
1.460 and 1.121 of full scale.

=======  ========  =====  =====================  =======  ======  ======  ========
Delays   Combined  Paths  Delays Ts              SQNR dB  Int. 1  Int. 2  MSA dBFS
=======  ========  =====  =====================  =======  ======  ======  ========
target             III-A  0.2500/0.5000/0.7500   69.25    1.494   1.486   -4.55
target             III-B  0.2500/0.5000/0.7500   69.25    1.777   1.432   -4.15
tt       mean      III-A  0.2308/0.4718/0.7203   68.91    1.516   1.520   -4.65
tt       mean      III-B  0.2308/0.4718/0.7203   68.98    1.780   1.450   -4.25
tt       worst     III-A  0.2287/0.4695/0.6987   69.03    1.510   1.507   -4.65
tt       worst     III-B  0.2287/0.4695/0.6987   69.32    1.782   1.482   -4.55
ss       mean      III-A  0.2794/0.5114/0.7717   68.79    1.480   1.474   -4.75
ss       mean      III-B  0.2794/0.5114/0.7717   68.98    1.786   1.417   -4.45
ss       worst     III-A  0.2819/0.5122/0.7809   69.40    1.489   1.480   -4.55
ss       worst     III-B  0.2819/0.5122/0.7809   69.76    1.792   1.431   -4.65
ff       mean      III-A  0.2013/0.4855/0.7186   68.04    1.492   1.478   -4.50
ff       mean      III-B  0.2013/0.4855/0.7186   68.81    1.771   1.419   -4.15
ff       worst     III-A  0.1996/0.4822/0.6743   68.31    1.537   1.557   -5.45
ff       worst     III-B  0.1996/0.4822/0.6743   70.07    1.785   1.498   -4.35
=======  ========  =====  =====================  =======  ======  ======  ========

The swings are the largest magnitude of each integrator's output in DAC full scale, unclipped. With
the extracted delays the SQNR stays within 1.3 dB of the targets' and the MSA within 0.9 dB, which is
about the scatter of the MSA itself. The largest change of swing is that of integrator 2 with the
ff worst delays in III-A, 5 % above the targets'. In the model, today's timing errors therefore
cost at most 1.2 dB of SQNR and 0.9 dB of MSA, although the specification still rejects them at
40 ps.

Checks
------

The tests are tests/test_model_ntf.py, test_model_cifb.py, test_model_derive.py,
test_model_simulate.py, test_model_study.py, test_model_msa.py, test_model_delays.py and
test_model_paper_table.py. Runs in the tests are 128 to 16384 frames long. The 195 tests took
34 s and 40 s in two runs on one core.

==============================  ======================================================  ==============
Check                           Compared with                                           Tolerance
==============================  ======================================================  ==============
NTF of the paper's case         the hand calculation above                              1e-13
NTF of orders 1, 3 and 4        ``|NTF(-1)|`` = h_inf, poles inside the circle          1e-12 relative
k1 and k2                       k2 = D(1), k1 = (3 + a1 - a2) / 2, and 1 and 1.5 for    1e-13
                                (1 - 1/z)^2
sampled pulse responses         every group of every compensated case, orders 1 to 3,   1e-11 relative
                                against the ELD-free response, by matrix exponential,
                                40 samples
output codes                    every compensated case against the ELD-free case,       identical
                                4096 frames
bitwise coefficients            Eqs. (1) to (4), symbolically and at both delay sets    1e-12 relative
ELD-free SQNR                   the linear prediction, 16384 frames                     1 dB
swing                           classical Runge-Kutta at a fixed step of Ts / 100,      1e-3
                                128 frames, four cases
sweep codes, unclipped          ``simulate`` at two levels, four cases, 512 frames      identical
sweep clipping                  clip 0.1 % above each peak against no clip, and one     identical,
                                integrator at 90 % of its peak                          different
MSA search                      synthetic SQNR curves: a parabola, a one-point spike,   exact
                                two equal and two unequal peaks in both orders
ELD-free MSA                    first level of quantizer overload (input beyond         1 dB
                                +-16/15) by bisection with ``simulate``, 1024 frames
reduced MSA cells               order 2, 1024 frames, -14 to 0 dBFS: ELD-free within    0.5 dB, 4 dB
                                0.5 dB of its unclipped MSA, direct path 4 dB below
Table I script                  an excerpt of the paper in tests/fixtures against the      identical
                                committed fixture
values.csv reader               the fixture against its hand-read means and worsts      exact
==============================  ======================================================  ==============

Bad input is refused in tests just past each limit: delays of 0 and 1 Ts and 1e-12 beyond them,
equal or falling delays, groups that miss a bit, name one twice, name bit 4 or run out of order,
orders 0 and 5, h_inf of 1 and 2^N, frame counts that do not hold whole band-edge periods, and
garbled numbers and lists. The MSA search refuses a missing level, a missing SQNR and a peak at
either end of the sweep (and finds one just inside it), and a sweep of six levels. The values.csv
reader refuses a missing file or GDS, a file 10 ms older than the GDS (and takes one of the same
age), a line with too many or too few fields, a value that is no number, a unit other than ps, a
netlist other than layout, a wrong header, a file without the timing rows and one missing row at
one corner. Delays of 0 and 1 Ts, equal delays and falling delays are reported as faults, and a
values.csv with the ff LSB group 800 ps late gives a fault in the report and a status of 1.

Interface
---------

===================================================  =======================================================
Call                                                 Result
===================================================  =======================================================
synthesize_ntf(order, osr, h_inf)                    Ntf with zeros, poles, numerator, denominator, call
                                                     NTF(z), loop_filter(samples), in_band_gain()
predicted_sqnr(ntf, amplitude, step)                 SQNR in dB with white noise of step^2 / 12
cifb_coefficients(ntf)                               (k0, k1, k2), k0 = 0
eld_free(k), direct_path(k, delay)                   Loop
bitwise(k, groups, delays, paths)                    Loop, paths 'all' (III-A) or 'inner' (III-B)
pulse_response(loop, group, samples)                 sampled loop-filter response to one group's pulse
simulate(loop, frames, osr, dbfs, tone)              Run: codes, output(), states(frames, times), swing(),
                                                     histograms()
Run.swing()                                          one Swing (lowest, highest, largest) per integrator
sqnr(run, osr)                                       in-band SQNR in dB
simulate_stepped(loop, frames, steps)                codes and states of the Runge-Kutta reference
derive.all_paths(), derive.inner_paths()             sympy (K0, K1, K2)
bac model swing [--frames N] [--out DIR]             the results table and the two histograms
msa.sweep(loop, dbfs, frames, clip, tone=)           codes [level, frame] of a whole sweep, clipped or not
msa.sweep_sqnr(codes, tone), msa.find_msa(dbfs, q)   SQNR of each run, and (MSA, averaged SQNR)
msa.order_study(order, grid, frames)                 unclipped ELD-free MSA, clip levels and one Cell per case
delays.read_timing(values, gds)                      {corner: Timing of the MSB, bit 2 and LSB groups}
delays.delay_study(timings)                          clip levels and one Result per corner, combination, paths
bac model msa [--orders] [--frames] [--lowest]       the MSA table beside Table I
bac model delays [options]                           group delays, SQNR, swings and MSA at tt, ss and ff,
                                                     status 1 when a corner cannot be run
python -m bac.model.paper_table REFERENCE [OUT]      Table I from the paper's text into the fixture
===================================================  =======================================================

Not yet modelled
----------------

The digital differentiator and capacitive feed-in cases are not modelled, for the reason given
under Maximum stable amplitude. The swing study covers the second order only, and the extracted
delays are applied to the second-order loop.
