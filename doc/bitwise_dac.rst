bitwise_dac
===========

bitwise_dac is the 4-bit NRZ current-steering feedback DAC of a continuous-time delta-sigma modulator with bitwise excess-loop-delay compensation. Fifteen NMOS units of 20 uA each are steered to OUTP or OUTN, so the current never stops. Bit 3 drives 8 units, bit 2 drives 4, bit 1 drives 2 and bit 0 drives 1, and full scale is 300 uA. The outputs sit on the virtual grounds of the first integrator, between 0.4 V and 0.8 V.

Ports
-----

.. list-table::
   :header-rows: 1

   * - Port
     - Direction
     - Description
   * - VDD, VSS
     - supply
     - 1.2 V (1.08 V to 1.32 V) and ground, which is also the substrate
   * - IREF
     - input
     - 20 uA sunk by the block from an external reference
   * - D3, D2, D1, D0
     - input
     - quantizer bits, D3 is the MSB; 1 steers the unit current to OUTP
   * - PH1, PH2, PH3
     - input
     - 400 MHz phase pulses, 500 ps wide, whose rising edges release the groups
   * - OUTP, OUTN
     - output
     - differential current outputs

Unit and mirror
---------------

Each unit is a current source, a cascode and a differential switch pair (cell unit_source). The sources are biased by a low-voltage cascoded mirror (cell mirror) from IREF. Its reference branch repeats the unit stack with an always-on switch at eight unit areas and the unit's W/L, so its own mismatch adds little to each unit's. The cascode gate voltage is generated inside the mirror from IREF and is set for the 0.4 V end of the output range. The sizes and the simulations that chose them are in Unit cell and mirror sizing.

Release timing
--------------

The frame starts at the quantizer's sampling edge and lasts Ts = 2.5 ns. Bit 3 is released at 0.25 Ts, bit 2 at 0.5 Ts and bits 1 and 0 at 0.75 Ts. Every bit has its own latch, transparent while its group's phase pulse is high, and its own switch driver sized for its own load (8, 4, 2 or 1 switch pairs with their wiring), so that all four paths have one delay. Bits 1 and 0 share the phase PH3 but never a latch or a driver, because they carry different data.

The phase pulses lead their target phases by one clock lead, the same for the three phases, at every corner and in every testbench. It is the mean of the extracted ss and ff delays from the phase pin to the output's 50% crossing, so the timing rows judge the spread of the block's own delay. The datasheet gives its value and the run that measured it.

A bit must be stable at the latch input for the set-up time that the extracted latch needs at ss plus a small margin, and held until 100 ps after its phase pulse ends. The extracted latch's set-up time is not measured; the next block's drawn stage needs 130 ps at ss on the schematic and 136.8 ps on the extracted array, and the stage that attempt 3 chose 154.0 ps there (Release path, attempt 3). The transient benches change each bit 200 ps before its phase pulse rises and hold it for one frame. The timing and settle benches step every group, and also bit 1 alone and bit 0 alone, and their LSB and settling figures are the worst of all those steps.

Release architecture of the next block
--------------------------------------

Today's block carries attempt 1 of the release path, a latch and a driver for each bit in a row
above the array, and its long gate lines miss the timing, settling and power rows. The schematic
study of Release path chose attempt 2 for the next block (bitwise_dac 3d and 3e). Every unit
cell holds its own release pair beside its switch pair: a local inverter, two clocked inverters
whose clock devices take PH and PHB, a weak keeper, and two static drivers that drive the switch
gates through stubs of about 8 um. Each bit has one input inverter that drives DB over a balanced
tree to its units, and each group's PH and PHB reach its units over balanced trees from the pins
above the array. The block then gains the ports PH1B, PH2B and PH3B, the complements of the phases
from the clock generator, and the lighter phase pins carry dummy load up to the heaviest.

The array is four rows of four slots, in which bit 3 takes a checkerboard and bits 2, 1 and 0 lie
about the centre, with one dummy slot and a ring of dummy sources, each of which holds decoupling on VDD. It is built as release_array
from one release_unit cell for each bit, 21.29 um by 32.58 um, and is signed off as a cell with the
project's unit and array rows measured on it (datasheet). The map, the wiring and the figures of
the study are in Release path. The block itself is laid out as release_dac: the array with each
bit's input inverter above it, the phase, output and data pins above those and IREF, VDD and VSS on
the array's own pins below, signed off as a cell while the benches still run on today's block
(datasheet).

Transient testbenches
---------------------

The timing, settle, glitch and power benches share one clock generator (benches/clock.sp). The sampling clock and the three phase pulses each pass through the same two-inverter driver of kit devices, on a supply of its own, and the sampling clock's driver carries 300 fF, about the switching load of PH1. The frame starts at the 50% crossing of the driven sampling clock. The phase pulses are high when the transient starts, so the operating point sees the latches transparent at code 0. The bits pass through the same drivers, and their sources are written by benches/stimulus.py from a list of codes. Each output is loaded by 200 fF to ground and 100 Ohm to a 0.6 V source, whose current is the output current.

benches/transient.py reads the waveforms that each deck writes and prints the figures. A bit is read at the falling edge of its phase, and a group's step is taken where its bits change between frames. The step's 50% level lies halfway between the ideal levels of the codes before and after it, on the staircase through the first frame's level, in which every code adds two unit currents. The step's error is its first crossing of that level after the sampling edge, less the target phase. A step that is never crossed gets the end of the waveform as its crossing, so its error is a lower bound and is marked so in the log. Because the staircase does not depend on later frames, a group released on the wrong phase still shows as late or early.

The settling time runs from the target phase to the last instant at which the differential current lies more than 1% of the step away from its final value. The final value is averaged over the 100 ps that end 20 ps before the next release of a group that steps, or before the next change of a bit, whichever comes first. The edges of phases whose groups do not step fall inside the window, so their kick on the held units counts against the step's band. A step still moving there has not settled inside its window, and its figure is the window's length, a lower bound marked so in the log. The glitch figure is the charge of the differential current less an ideal step at the target phase over the step's frame, signed so that a late step is negative in both directions. Power is the supply voltage times the mean current drawn from VDD, IREF included, and from both output sources, over every frame but the first. The power bench runs 16 frames rather than the plan's 32, to keep the CI run within 60 minutes on 2 cores.

.. list-table::
   :header-rows: 1

   * - Bench
     - Codes, one a frame
     - Figures
   * - timing
     - 0 15 0 2 0 1 0
     - msb_error_ps, bit2_error_ps and lsb_error_ps for every step, and each step's delay from its phase pin (msb_delay_ps, bit2_delay_ps, lsb_delay_ps)
   * - settle
     - 0 8 0 4 0 3 0 2 0 1 0 0
     - t1pct_ps for every step, and cs_min_v, the lowest common-source voltage of one MSB pair
   * - glitch
     - 0 8 0
     - msb_fc for the rising and the falling MSB step
   * - power
     - 16 pseudo-random codes (stimulus.py --random 16 --seed 1)
     - total_uw

Layout checks
-------------

The common source of one MSB pair carries the net label CS3 on its Metal2 strap in the block's top cell. It is no port, and LVS passes with it, but it gives that net a name in the extracted netlist, where the eight alike MSB units otherwise leave their inner nets unnamed, so the settle bench can probe it as xdac.CS3.

The unit array is enclosed by a closed p+ guard ring tied to VSS, and every n-well has a tap. signoff does not judge either, so the library's own check (bac rules) runs on the freshly built, unpatched block GDS in .ci/run and in make signoff, and a failure there fails both.
