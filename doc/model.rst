Behavioural model
=================

The package ``bac.model`` models the second-order 4-bit CIFB modulator that bitwise_dac serves,
as set up in the bitwise ELD paper, Section IV-A. The loop has two ideal unit integrators
(1/(s Ts)), a 16-level quantizer sampled at t = n Ts and NRZ feedback DACs. Signals are in DAC
full scale, so the DAC levels are (2 code - 15) / 15 and the quantizer step is 2/15. Bit m
contributes 2^m / 15 (2 d_m - 1), and each group of bits has its own DAC on every feedback path.
The input enters the first integrator with the outer coefficient k2.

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

Checks
------

The tests are tests/test_model_ntf.py, test_model_cifb.py, test_model_derive.py,
test_model_simulate.py and test_model_study.py. Runs in the tests are 128 to 16384 frames long.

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
==============================  ======================================================  ==============

Bad input is refused in tests just past each limit: delays of 0 and 1 Ts and 1e-12 beyond them,
equal or falling delays, groups that miss a bit, name one twice, name bit 4 or run out of order,
orders 0 and 5, h_inf of 1 and 2^N, frame counts that do not hold whole band-edge periods, and
garbled numbers and lists.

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
simulate(loop, frames, osr, dbfs)                    Run: codes, output(), states(frames, times), swing(),
                                                     histograms()
Run.swing()                                          one Swing (lowest, highest, largest) per integrator
sqnr(run, osr)                                       in-band SQNR in dB
simulate_stepped(loop, frames, steps)                codes and states of the Runge-Kutta reference
derive.all_paths(), derive.inner_paths()             sympy (K0, K1, K2)
bac model swing [--frames N] [--out DIR]             the results table and the two histograms
===================================================  =======================================================

Not yet modelled
----------------

The MSA search of Section IV-B, the digital differentiator and capacitive feed-in cases, the
third and fourth orders in time, and the extracted group delays from the last sign-off run are
not part of the model yet.
