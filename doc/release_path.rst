Release path
============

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
-----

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
-------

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
------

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
-----------------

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
--------------------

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
