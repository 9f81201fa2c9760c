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
     - 400 MHz phase pulses, 500 ps wide, whose rising edges release the groups. A group is released the clock lead after the midpoint of its PH's rise and its PHB's fall at the pins. The lead and the timing figures hold with each phase pin driven as in the testbenches, by a two-inverter driver of NMOS 8 um then 32 um and PMOS 16 um then 64 um (L 0.13 um) that carries 268 fF with its pin, whose edges at the pins take 37 ps to 97 ps from 10% to 90% over tt, ss and ff, with PHB falling 0 ps to 11 ps after PH rises (datasheet, Clock lead and data deadlines). Slower edges release the groups later, more at ss than at ff, and with one sg13g2_buf_16 on each pin phase_msb fails at ss.
   * - PH1B, PH2B, PH3B
     - input
     - complements of the phase pulses, from the clock generator, driven as PH1 to PH3
   * - OUTP, OUTN
     - output
     - differential current outputs

Unit and mirror
---------------

Each unit (cell release_unit) is a current source, a cascode and a differential switch pair, with its own release stage (cell release_pair) beside the switch pair. The sources are biased by a low-voltage cascoded mirror (cell mirror) from IREF. Its reference branch repeats the unit stack with an always-on switch at eight unit areas and the unit's W/L, so its own mismatch adds little to each unit's. The cascode gate voltage is generated inside the mirror from IREF and is set for the 0.4 V end of the output range. The sizes and the simulations that chose them are in Unit cell and mirror sizing.

Release timing
--------------

The frame starts at the quantizer's sampling edge and lasts Ts = 2.5 ns. Bit 3 is released at 0.25 Ts, bit 2 at 0.5 Ts and bits 1 and 0 at 0.75 Ts. Every unit holds its own release stage: a local inverter, two clocked inverters whose clock devices take the group's PH and PHB, a weak keeper, and two static drivers that drive the switch gates inside the cell. The stage is transparent while its phase pulse is high and holds the bit for the rest of the period, so the rising phase edge reaches the switch gates through one clocked gate and one driver. Each bit has one input inverter above the array (bit_input_3 to bit_input_0), sized for the load of its data line DB, which reaches the bit's units over a balanced tree, and each group's PH and PHB reach its units over balanced trees from the pins above the array. The stage, its sizes and the studies that chose it are in Release path.

The phase pulses lead their target phases by one clock lead, the same for the three phases, at every corner and in every testbench. It was chosen to centre the errors of the block's extracted timing run over tt, ss and ff, the groups and both directions (``benches/lead.py --ran-at``), on a deck that stepped no bits in opposite directions, so that the timing rows judge the spread of the block's own delay; with those steps the errors spread by more than one lead can centre. The datasheet gives its value and the runs behind it.

A bit must be stable at the release stage for the set-up time that the extracted block needs at ss plus a margin of 50 ps, and held until 100 ps after its phase pulse ends. The setup bench measures that set-up time on the extracted block at ss, and the own row setup_time holds it within the 320 ps by which the transient benches change each bit ahead of its phase pulse (tsetup of benches/clock.sp) less the margin. The timing and settle benches step every group, and also bit 1 alone and bit 0 alone, and the timing bench also steps bits 1 and 0 in opposite directions (codes 1 to 2 and 2 to 1) and the MSB alone from 8 to 0. Their LSB and settling figures are the worst of all those steps.

Layout
------

The block is release_array with the four input inverters above it. The array is four rows of four slots, in which bit 3 takes a checkerboard and bits 2, 1 and 0 lie about the centre, with one dummy slot and a ring of dummy sources, each of which holds decoupling on VDD, inside a p+ guard ring tied to VSS, and the mirror below the ring. It is built from one release_unit cell for each bit, so that a bit's unit can be sized alone. The trees leave the array's top edge as Metal5 lanes. The phase and output lanes run on up to the block's pins. Each data lane turns on Metal4 at a height of its own to its inverter, bits 3 and 1 to the left of the lanes and bits 2 and 0 to the right. IREF, VDD and VSS are the array's own pins below it. The map, the wiring and the figures are in the datasheet and in Release path. The first layout of the block, centroid_array with a row of retiming latches above it, is no longer built. Its unit_source, switch_pair, centroid_array and ringed cells are still built by ``bac gds`` and are no longer signed off.

Transient testbenches
---------------------

The timing, settle, glitch, power and setup benches share one clock generator (benches/clock.sp). The sampling clock, the three phase pulses and their three complements each pass through the same two-inverter driver of kit devices, on a supply of its own, and the sampling clock's driver carries cclock, the effective load of the heaviest phase pin of the extracted block (design review finding 20, datasheet). Every phase driver also carries a dummy load ahead of its pin's 0 V source, which brings it to cclock with its pin, so every driver carries one load and the drivers' own spread over corners is not charged to the block. The dummy loads are not counted in the pins' power or loads. The frame starts at the 50% crossing of the driven sampling clock. The phase pulses are high when the transient starts, so the operating point sees the release stages transparent at code 0. The bits pass through the same drivers, and their sources are written by benches/stimulus.py from a list of codes. Each output is loaded by 200 fF to ground and 100 Ohm to a 0.6 V source, whose current is the output current.

benches/transient.py reads the waveforms that each deck writes and prints the figures. A bit is read at the falling edge of its phase, and a group's step is taken where its bits change between frames. The step's 50% level lies halfway between the ideal levels of the codes before and after it, on the staircase through the first frame's level, in which every code adds two unit currents. The step's crossing is its first crossing of that level after the sampling edge. Its error, which the timing rows judge, is that crossing less the lead after the midpoint of its group's PH rise and PHB fall at the pins, where the lead runs from, so it does not depend on where the sampling clock crosses; the error from the sampling clock's target phase is printed beside it. A step that is never crossed gets the end of the waveform as its crossing, so its error is a lower bound and is marked so in the log. Because the staircase does not depend on later frames, a group released on the wrong phase still shows as late or early.

The settling time runs from the target phase to the last instant at which the differential current lies more than 1% of the step away from its final value. The final value is averaged over the 100 ps that end 20 ps before the next release of a group that steps, or before the next change of a bit, whichever comes first. The edges of phases whose groups do not step fall inside the window, so their kick on the held units counts against the step's band. A step still moving there has not settled inside its window, and its figure is the window's length, a lower bound marked so in the log. The glitch figure is the charge of the differential current less an ideal step at the target phase over the step's frame, signed so that a late step is negative in both directions. Power is the supply voltage times the mean current drawn from VDD, IREF included, and from both output sources, over every frame but the first. The power bench runs 16 frames rather than the plan's 32, to keep the CI run within 60 minutes on 2 cores. It also prints the power that the six phase pins draw from the clock generator's supply (phase_pins_uw), which the row does not count, and each pin's effective load, the charge that it takes while its driver holds it high over the supply (PIN_load_ff and heaviest_pin_ff). The timing_range bench runs the timing bench's measurement with both output sources at one end of the output range, 0.43 V or 0.8 V, so that the outputs settle between 0.40 V and 0.43 V or between 0.77 V and 0.80 V. Both benches print each phase's largest skew of PHB's fall against PH's rise, and the shortest and longest 10% to 90% time of every pin's release edge. The setup bench toggles bit 3 in every frame at a shorter offset ahead of PH1 (400 ps down to 100 ps at the sources), and the set-up time is the offset at which the MSB's delay from its phase pin has moved 5 ps from its value at the earliest offset, in either direction. Each offset is measured at the pins, from D3's 50% crossing to PH1's, because PH1's driver carries the load of every phase driver and D3's only the block's input.

.. list-table::
   :header-rows: 1

   * - Bench
     - Codes, one a frame
     - Figures
   * - timing
     - 0 15 0 2 0 1 2 1 0 8 0
     - msb_error_ps, bit2_error_ps and lsb_error_ps for every step, reckoned from the pins, each step's delay from the midpoint of its pins (msb_delay_ps and the like), the errors from the sampling clock (msb_clock_error_ps and the like), ph1_skew_ps to ph3_skew_ps, and each pin's edge times
   * - timing_range
     - 0 15 0 8 7 4 3 1 0 1 2 1 3 8 0, with the output sources at 0.43 V and at 0.8 V
     - as the timing bench, and outputs_low_v and outputs_high_v, the least and greatest settled output voltage
   * - settle
     - 0 8 0 4 0 3 0 2 0 1 0 0
     - t1pct_ps for every step, and cs_min_v, the lowest common-source voltage of one MSB pair
   * - glitch
     - 0 8 0
     - msb_fc for the rising and the falling MSB step
   * - power
     - 16 pseudo-random codes (stimulus.py --random 16 --seed 1)
     - total_uw, phase_pins_uw, the six pins' loads and heaviest_pin_ff
   * - setup
     - bit 3 toggles in every frame (stimulus.py --setup), at ss only
     - setup_ps

Layout checks
-------------

The common source of one MSB unit carries the net label CS3 on its Metal2 strap in the block's top cell. It is no port, and LVS passes with it, but it gives that net a name in the extracted netlist, where the eight alike MSB units otherwise leave their inner nets unnamed, so the settle bench can probe it as xdac.CS3.

The unit array is enclosed by a closed p+ guard ring tied to VSS, and every n-well has a tap. signoff does not judge either, so the library's own check (bac rules) runs on the freshly built, unpatched block GDS in .ci/run and in make signoff, and a failure there fails both.
