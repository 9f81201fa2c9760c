Unit cell and mirror sizing
===========================

Each unit cell of bitwise_dac is an NMOS current source under an NMOS cascode and a
differential switch pair. Every unit is biased from IREF by one low-voltage cascode mirror,
whose reference branch repeats the unit stack and whose cascode bias VCAS is made inside the
mirror from IREF. Every simulation here runs on the netlist views that the library writes for
the cells ``unit_source`` and ``mirror``, the same netlists that LVS compares with the layouts.

Devices
-------

All devices are sg13_lv_nmos unless marked PMOS, with the bulk at VSS (VDD for PMOS). W is the
total width of one instance and ng its number of fingers.

================================  =====  ======  ====  ===
Device                            W um   L um    ng    m
================================  =====  ======  ====  ===
unit source MS                    18     4.5     2     1
unit cascode MC                   20     1       2     1
unit switches MP, MN              5      0.13    1     1
reference source, 6 chains of 3   9      4.5     1     1
reference cascode, 6 chains of 3  10     1       1     1
reference switch, 3 chains of 3   5      0.13    1     1
bias leg MB1                      2.25   4.5     1     1
bias mirror MP1, MP2 (PMOS)       2      2       1     1
VCAS diode MB2                    1      8       1     1
================================  =====  ======  ====  ===

The reference branch runs from IREF through the always-on switch (gate at VDD) to VBN, and from
VBN through the cascode (gate at VCAS) and the source (gate at VBN) to VSS. Each of these three
devices is three unit devices in parallel, each of them three in series, so the branch has the
unit's W/L at nine unit areas. In the layout every finger of the reference is a chain of three
gates on one diffusion, with contacts only at the chain's ends, so the series nodes carry no
wiring resistance that the unit source does not see. The netlist lists each chain as three
devices of one finger's width in series. MB1 is one eighth of the unit source and sinks about 2.1 uA, MP1
and MP2 copy it into MB2, and MB2 sets VCAS.

Operation
---------

The source is sized for mismatch first. Its area of 81 um2 and its Vdsat of 0.22 V at ss give a
sigma of the unit current of 0.54 % to 0.62 % at ff, where the cold device has its highest
gm/Id. A lower Vdsat is not used, because in the low-voltage mirror the reference cascode has only
VBN less the source's Vds across it, and with these long lv devices VBN falls almost as fast as
the Vdsat. At ss the source gate sits at 0.38 V, so the reference cascode already runs at 0.13 V.

The cascode has a W/L of 20 at L = 1 um. Its Vdsat is 0.10 V to 0.15 V, because it runs in
moderate inversion. L = 1 um was chosen over 0.5 um for the output resistance, which sets the
compliance span at ff.

The switch drops 15 mV in triode at OUTP = 0.4 V at ss, so the common-source node is at 0.385 V.

The gate tap VBN is taken between the reference switch and the reference cascode, not at IREF.
IREF and VBN are separate ports of the cell, and joining them inside the cell would need an ideal
short. The switch between them drops 3 mV to 14 mV, and because it is above the tap its drop
is not taken from the reference cascode's headroom. The layout must place the reference switch
between the IREF and VBN pins.

VCAS is set for the 0.4 V end of the output range. It must be highest at ss, where the source
needs the largest Vds, and lowest at ff, where VBN is lowest. The diode MB2, run at about one
tenth of the unit current, gives 0.57 V at ss and 0.47 V at ff.
The mirror draws IREF plus 4.1 uA to 4.4 uA of bias current.

Reference arrangement
---------------------

No series and parallel arrangement of unit devices has exactly eight unit areas at the unit's
W/L, so the nearest one, three by three, is used. Scaling W and L of every reference device by
the square root of eight instead gives a source 12.73 um long, beyond the model's range of 10 um,
and a unit current 16 % to 19 % low. The cause is the L dependence of the threshold, which is
12 mV to 24 mV lower for the long device, so the scaled branch holds VBN too low. Scaling by two,
with every length inside the model's range, is still 13 % to 14 % low. The series devices keep
the unit's L, so their threshold matches.

=======  ==============  ==============  ==============  ========  ========  ========
Corner   error 3 by 3    error k = 2.83  error k = 2     Vth unit  Vth 2.83  Vth 2
=======  ==============  ==============  ==============  ========  ========  ========
tt       +0.28 %         -17.8 %         -13.5 %         0.182 V   0.164 V   0.169 V
ss       +0.36 %         -19.4 %         -14.4 %         0.172 V   0.148 V   0.154 V
ff       -0.04 %         -16.5 %         -12.9 %         0.193 V   0.181 V   0.183 V
=======  ==============  ==============  ==============  ========  ========  ========

Results
-------

The figures below come from ``make sizing`` (``benches/sizing/run.py`` in the project's virtual
environment), run in the repository root with
PDK_ROOT set. The operating point is at OUTP = OUTN = 0.6 V with GP at VDD, at each corner's
supply and temperature. The mismatch rows use 40 samples (seeds 1 to 40) at 1.08 V and each
corner's temperature.

=============================================  =========  =========  =========
Figure                                         tt         ss         ff
=============================================  =========  =========  =========
unit current                                   20.06 uA   20.07 uA   19.99 uA
systematic error                               +0.28 %    +0.36 %    -0.04 %
compliance span, 0.4 V to 0.8 V                0.36 %     0.26 %     0.45 %
sigma/mean of the unit current                 0.49 %     0.40 %     0.62 %
mean of the 40 samples                         20.04 uA   20.08 uA   19.97 uA
VBN                                            0.355 V    0.379 V    0.334 V
VCAS                                           0.521 V    0.572 V    0.471 V
source Vds, Vdsat                              0.222 V,   0.254 V,   0.185 V,
                                               0.186 V    0.222 V    0.150 V
cascode Vds, Vdsat                             0.352 V,   0.250 V,   0.406 V,
                                               0.130 V    0.154 V    0.104 V
cascode Vds, Vdsat at OUTP = 0.4 V             0.178 V,   0.137 V,   0.217 V,
                                               0.132 V    0.157 V    0.106 V
common-source node at OUTP = 0.4 V             0.393 V    0.385 V    0.396 V
reference source Vds                           0.213 V    0.246 V    0.175 V
reference cascode Vds                          0.142 V    0.133 V    0.159 V
reference switch Vds, IREF less VBN            5.7 mV     14.4 mV    3.3 mV
bias current (MB1 and MB2 legs)                4.21 uA    4.08 uA    4.36 uA
mirror total, IREF included                    24.21 uA   24.08 uA   24.36 uA
time of one mismatch sample                    0.55 s     0.55 s     0.59 s
=============================================  =========  =========  =========

Vdsat is the model's saturation voltage (``vdss``). A second set of samples, from
``.venv/bin/python benches/sizing/run.py --first-seed 41``, gives 0.43 %, 0.35 % and 0.54 %. A sigma from
40 samples is itself uncertain by about 11 %.

Mismatch samples
----------------

The kit's sections mos_tt_mismatch, mos_ss_mismatch and mos_ff_mismatch wrap every
sg13_lv_nmos and sg13_lv_pmos instance in agauss() draws of its threshold shift (3.9 mV um over
the square root of W L m for NMOS), its mobility factor (0.5 % um) and absolute shifts of W (4 nm)
and L (2 nm), as set in the kit's ``sg13g2_moslv_mismatch.lib`` and
``sg13g2_moslv_mod_mismatch.lib``. Every instance gets its own draw, and an instance with m > 1
gets one draw scaled for its whole area, so the reference's chains of one finger each draw
alone. ``.option seed=N`` in the deck fixes the draws, so a seed gives the same
sample in every run. Without a seed ngspice takes one from the process, and two runs differ.

Testbenches
-----------

``benches/unit_compliance.sp`` and ``benches/unit_mismatch.sp`` are the sign-off benches of the
two cells. They load no models and read the supply from ``{vdd}``. They print ``span_pct`` and
``unit_ua``. Both set a first guess for VBN and VCAS with ``.nodeset``, because without it a few
mismatch samples find their operating point only by source stepping. The runner in
``benches/sizing/`` puts the corner's model section, temperature, supply, seed and the
library's netlists after each deck's title line and runs each deck and each sample in a folder of its
own under ``build/sizing/``, beside a copy of the kit's ``.spiceinit``, at most four ngspice runs
at once.

Limits of the design
--------------------

At ss the reference cascode and, at OUTP = 0.4 V, the unit cascode run about 20 mV below their
Vdsat. The compliance span stays at 0.26 % there, but the extracted netlist must be checked at ss
before the margin is counted on. Voltage drops on the VSS wiring of the array take from this
headroom and from the match of the units to the reference.

The systematic error of +0.3 % at tt and ss comes from the cascode's drain-induced shift. The
unit cascode has 0.25 V to 0.41 V across it and the reference cascode 0.13 V to 0.16 V, so the
reference source runs 8 mV to 10 mV lower in Vds than the unit source and needs a slightly higher
VBN. A wider reference cascode moves the error of every corner by about the same amount, so the
reference keeps the unit's W/L.

The span is largest at ff (0.45 %). At 1.32 V the switch stays in triode over most of the output
range, so the cascode sees nearly the whole output swing.
