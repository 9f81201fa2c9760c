Design review
=============

Each finding below is a failing case worked through the plan of the bitwise DAC before design, the fix taken into the design, and the test or run that covers it. A cover marked *open* does not exist yet and stands in signoff/pending.

.. list-table::
   :header-rows: 1
   :widths: 4 34 8 30 24

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 1
     - A standard flip-flop in the release path takes 300 to 340 ps from clock to the output crossing at tt and spreads by over 100 ps between ss and ff, far outside the 40 ps timing window. A lead chosen at tt is not centred, and a one-pair group runs faster than the eight-pair MSB group.
     - high
     - Each bit waits in a latch that is transparent during its 500 ps phase pulse, so the edge passes one clocked gate and one driver. Each group's driver is sized for its load. The clock lead is the mean of the extracted ss and ff delays, and the sampling clock passes through the same bench driver as the phases. The release path must take 70 ps or less at tt.
     - rows phase_msb, phase_bit2 and phase_lsb on the extracted block with the lead of the datasheet, missed (*open*, finding 13); schematic run of the release path at tt, ss and ff (Release path, attempt 1)
   * - 2
     - A 10 um2 current source mismatches by about 1.2% at ff, and a reference branch of one unit area adds its own error to every unit of a sample, so the bit 0 current scatters by 1.4% to 1.7%.
     - high
     - The source is 45 um2 to 80 um2, and the reference branch has eight unit areas at the unit's W/L.
     - own rows unit_mismatch on the extracted unit and mirror and array_unit_sigma on the extracted array, 40 samples at 1.08 V at tt, ss and ff; row unit_sigma on the block (*open*, bitwise_dac 3)
   * - 3
     - At ss with OUTP at 0.4 V, a source at gm/Id of 8 and a short cascode need 0.51 V of headroom, and the unit current spans over 1% across the output range.
     - high
     - Source Vdsat of 0.15 V to 0.18 V at ss, cascode W/L near 20, a wide switch, and a cascode bias set for the 0.4 V end.
     - own row unit_span on the extracted unit and mirror at tt, ss and ff, and the schematic sweep of Unit cell and mirror sizing; row compliance on the block (*open*, bitwise_dac 3)
   * - 4
     - Rail-to-rail gate signals cross at mid-rail, where a switch whose source sits at 0.37 V is nearly off at ss. The common-source node collapses, the cascode leaves saturation, and 1% settling comes 830 ps or more after the target phase.
     - high
     - Each group's driver crosses above 0.97 V at ss (or has a reduced low level) with edges of 40 ps or less, and the common-source nodes are kept small.
     - row settling on the extracted block, missed (*open*); the settle bench prints the lowest common-source voltage of one MSB pair, labelled CS3 in the layout
   * - 5
     - A transient linearity deck of 17 frames takes 27 s on 2 cores, so 120 mismatch samples alone fill most of the 60 minute CI budget.
     - high
     - DC benches hold the phase pulses high. Linearity is one run of 16 operating points for each sample, set by alterparam, which keeps the sample's mismatch. Transients are limited to 32 frames with a minutes budget.
     - the array's linearity bench (own rows array_inl, array_dnl, array_unit_sigma), one run of 16 operating points a sample; the whole CI run with the transient benches timed on 2 cores (Verification time)
   * - 6
     - A partial sign-off run from the Python session empties the folder of the last full run, so the model loses the extracted delays.
     - medium
     - Partial runs write to their own folder. The model refuses a values file that is missing or older than the block's GDS.
     - test_session.py, which runs lvs, pex and a bench from the library and finds the full run's folder unchanged; pytest cases for a missing and a stale values file (*open*, model 7)
   * - 7
     - Bits 1 and 0 share one latch and driver in the plan, and both transient benches toggle them together. A bit 0 released at PH2 in both views passes LVS, and the group's 50% level is still crossed on bit 1's edge, so lsb_error_ps and settling pass with bit 0 625 ps early.
     - high
     - Each bit gets its own latch and driver, sized for its own load. The timing and settle benches also toggle bit 1 alone and bit 0 alone, and the LSB and settling figures report the worst of all their steps.
     - one latch cell for each bit in the block's netlist (test_block.py), single-bit steps in the schematic release bench (Release path), and bit 1 alone and bit 0 alone in the timing and settle benches on the extracted block
   * - 8
     - The guard-ring check runs only on test rings and on the faulted copy. A gap in the block's own ring passes DRC, LVS and every simulated row, and the planted fault still counts as caught.
     - medium
     - bac rules runs on the freshly built, unpatched block GDS in .ci/run and in make signoff, and a non-zero exit fails both.
     - make rules on the unit array and on the block in .ci/run and make signoff
   * - 9
     - With a lead of about 78 ps, PH1 rises at 547 ps, and a set-up time of Ts/8 asks for D3 at 235 ps after the sampling edge, about 3.4 FO4 delays at ss. No SAR comparator deciding a small input can meet that.
     - medium
     - The set-up time is what the extracted latch needs at ss plus a small margin. The timing and settle benches apply each bit at that latest instant and clear it at the next sampling edge.
     - own row setup_time, the setup bench on the extracted block at ss (datasheet); the transient benches set each bit 320 ps ahead of its phase, the set-up time with the 50 ps margin
   * - 10
     - The mirror's reference branch is three unit devices in series. Drawn as three devices joined by metal, its two series nodes and its VSS and VBN wires carried the reference current through single vias and long narrow straps, and the extracted unit current came out 3.3 % to 4.1 % above the schematic's.
     - high
     - Each finger of the reference is a chain of three gates on one diffusion, so the series nodes carry no metal. VBN is a Kelvin connection, with the gates tapped off the current path at one point, and every wire that carries a unit's or the reference's current has vias along its whole length.
     - own row unit_current on the extracted unit and mirror (19.4 uA to 20.6 uA) at tt, ss and ff
   * - 11
     - On the extracted array every operating point started with gmin stepping, because the mirror's bias loop has no current at the zero start, and alterparam with reset reads the circuit again for every code. One linearity sample took 59 s, so 120 samples would not fit the CI budget on 2 cores.
     - high
     - The linearity bench gives the mirror's inner nodes a first guess, sets the codes with alter on the gate sources within one run, and uses the KLU solver. One sample takes about 8 s.
     - the array's linearity bench in every sign-off run; the block's linearity bench (*open*, bitwise_dac 3f)
   * - 12
     - The schematic release path (PH through the bench driver, the latch, the driver and 8, 4, 2 or 1 unit pairs into 100 Ohm and 300 fF) takes 150 ps to 185 ps at tt, not 70 ps. With ideal 10 ps gate steps the switches and the output load alone take 69 ps, because the charge that the switch overlap capacitance injects into the outputs runs the wrong way through the 100 Ohm load. The gate part spreads like two or three gate delays, so with one 187 ps lead the error reaches +60 ps at ss and -83 ps at ff.
     - high
     - The spread, not the delay, is the designed figure. Attempt 2 puts a clocked inverter and a static driver beside every switch pair, with PH and PHB from the clock generator, and spreads by 69.3 ps on the schematic (findings 14 to 16).
     - Release path (attempts 1 to 3); rows phase_msb, phase_bit2 and phase_lsb on the extracted block on release_array (datasheet)
   * - 13
     - The extracted block takes 377 ps to 656 ps from the phase pin to the output's 50% crossing over tt, ss and ff, three to four times the schematic path of Release path (attempt 1), which carried the wiring capacitance but no wiring resistance. A probe of the extracted netlist at tt showed the MSB gate line rising within about 100 ps at its driver and over about 500 ps at the switch gates. With one lead the errors spread from -189 ps to +80 ps, and the falling steps settle with long tails. The block draws 1.6 mW to 2.3 mW in all, against 1 mW, most of it in the latches and drivers that charge these lines.
     - high
     - None in this layout. Attempt 2 puts the release stages beside the switch pairs, so every gate line is a stub of about 8 um, and the long lines become phase and data trees driven from outside the block's supply or only when a bit changes (bitwise_dac 3c to 3e).
     - rows phase_msb, phase_bit2, phase_lsb, settling and power on the extracted block on release_array, which replaced this layout; settling and power missed (*open*, bitwise_dac 3i)

   * - 14
     - A clocked inverter that drives a switch gate puts its clock devices on that gate, and on every held unit the high line moves by 50 mV to 90 mV at each edge of its phase. At ff the eight held MSB units move the output by 91 uA at a PH1 edge, so a one-unit step of bit 0 crosses its 50% level more than 1.4 ns early in the sign-off timing bench whatever the lead, and no step settles within 1% (schematic release study, candidates unit, keeper and bit).
     - high
     - A static driver between each clocked inverter and its switch gate, so no clock device touches a switch gate. The output then moves by 1.9 uA to 3.2 uA at an edge, which still misses 1% of a one-unit step (0.4 uA).
     - feedthrough, settling and sign-off timing figures of every candidate in the release study (Release path); row phase_lsb on the block; row settling on the block, missed (*open*, bitwise_dac 3i)
   * - 15
     - With bits 3 and 2 at code 0, OUTN sits 30 mV below OUTP, and the switches work only 30 mV to 60 mV above triode at tt and ff. A step of bit 1 or bit 0 alone rises 24 ps to 27 ps sooner than it falls at tt, and the eight-unit MSB step runs 15 ps to 20 ps ahead of bits 2, 1 and 0, against 10 ps for each.
     - medium
     - None yet. Switches of 2.5 um halve the difference but widen the spread to 84 ps; a switch that stays saturated with the compliance row met is the work of the unit cell (bitwise_dac 3d).
     - per-step delays of the release study (*open*)
   * - 16
     - The data path from a bit pin to its stages took over 200 ps at ss: each bit's input inverter was sized like bit 3's for each unit although bits 1 and 0 carry more tree wire a unit, two inverters sat at the pin, and wide single fingers, which the kit's models do not scale (a 66 um PMOS finger gave 1.74 mA at ss, seven fingers of the same width 6.23 mA), weakened the drivers. Bits reached their stages after the phase edge, which also lengthened the falling steps of bits 1 and 0.
     - medium
     - One input inverter at each pin, sized for its tree's load, and no finger wider than 4 um. The set-up time at ss is 130 ps.
     - set-up sweep at ss in the release study; own row setup_time on the extracted block at ss
   * - 17
     - The timing figures of attempt 2 rest on the bench's own skew between PH and PHB: PHB crosses 2.6 ps to 8.9 ps after PH at the pins, and nothing bounds that skew. In the reviewer's runs with every PHB 10 ps later at tt, ss and ff, the spread grew from 69.3 ps to 89.2 ps, a worst error of 44.6 ps at the best lead, about 2 ps of spread for each ps of lag.
     - high
     - The next block's ports require PHB within 3 ps of the bench's skew at every corner, and a PHB made from PH by an inverter is ruled out (Release path, attempt 2).
     - study runs with PHB shifted by -10 and +10 ps at tt, ss and ff (Release path, attempt 3); sign-off timing with every PHB from a driver of its own in the clock generator, on time only (*open*, bitwise_dac 3i)
   * - 18
     - The plan's lead, the mean of the ss and ff delays, leaves driven 1.1 ps of the 40 ps window. With 2 fF more on each of D, XP, XN, GP and GN of every unit, the reviewer's runs lengthened the delays by 6 ps to 15 ps, and at the plan's lead of 223.2 ps bit 0 rising at ff erred by -43.8 ps, while the best lead kept 39.3 ps.
     - high
     - The next block takes its lead as the midpoint of the extreme errors on the extracted block, and the rise and fall fix of finding 15 is needed for margin.
     - the lead of benches/clock.sp, which centres the errors of the block's extracted timing runs (benches/lead.py --ran-at, datasheet); the local-capacitance case kept as a study run (*open*)
   * - 19
     - The six phase pins draw 546 uA at ff from the clock generator's supply in the power run (721 uW), which the power row does not count, and the dummy phase load is a third of it. Attempt 1 made PHB inside the block, where it was counted; counted the same way, the three PHB pins would bring driven to 1145 uW.
     - medium
     - Release path gives the clock generator's share beside the power row. Drivers sized for each pin, not dummy load, are the clock generator's task.
     - the power bench prints the six phase pins' power (phase_pins_uw) and loads beside total_uw on the block (datasheet), with a check against C V^2 f on a stand-in with 100 fF a pin (tests/test_block_benches.py)
   * - 20
     - The sign-off benches load the sampling clock's driver with 300 fF, while the next block's phase pins carry about 159 fF. The heavier load delays the reference edge by 13.4 ps at ss, 8.8 ps at tt and 6.0 ps at ff, so it narrows the spread by 7.4 ps and hides 3.7 ps of worst error.
     - medium
     - benches/clock.sp loads the sampling clock with 268 fF, the heaviest phase pin of the extracted block (PH1B, power bench at tt), and brings every phase driver to that load with a dummy load ahead of its pin, so every driver carries one load.
     - the power bench's pin loads (PIN_load_ff, heaviest_pin_ff) in every sign-off run (datasheet); tests/test_block_benches.py
   * - 21
     - The study's settle runs use a lead of 150 ps, at which PH1 falls 350 ps after the target, and its kick holds the falling MSB step outside its band until 405 ps at tt and 411 ps at ff.
     - low
     - Release path gives settling at the best lead of 208.3 ps (125 ps to 353 ps for the MSB steps) and states that leads under about 170 ps with 500 ps pulses fail.
     - the settle runs of the lead check (Release path); row settling on the block at its lead, missed (*open*, bitwise_dac 3i)
   * - 22
     - The first release_array took OUTP and OUTN along every unit row to spines over both dummy columns and joined them on buses above the field. The extraction gave each output 242 fF of wiring against the 100 fF that the release study assumed, which slows every step and its settling.
     - medium
     - Each output row ends at one Metal5 spine in the middle of the field, which leaves the array as the pin. With the VDD shields of finding 26, OUTP carries 187.4 fF and OUTN 175.3 fF. The 12.1 fF between them is not yet balanced.
     - extraction of release_array with benches/wiring.py (datasheet); row settling on the block, missed (*open*, bitwise_dac 3i)
   * - 23
     - With the trees' Metal4 wires stacked 0.44 um apart in the order PH1, PH1B, PH2, and so on, each phase ran beside its complement over every branch. PH1 and PH1B shared 77 fF, which the opposite edges of a phase and its complement double.
     - medium
     - The data lines, which are quiet at the phase edges, lie between the phases, and no phase lies beside its complement. The Metal5 lanes were 0.8 um apart, and the phase trees carried 48 fF to 118 fF where they had carried 97 fF to 181 fF. Finding 28 later moved the lanes over the stages, 0.44 um apart, with no data line beside a phase of its own group.
     - extraction of release_array with benches/wiring.py (datasheet)
   * - 24
     - Every operating point of the extracted release_array needed gmin stepping and took about 3 s. The array's own linearity rows, 40 samples of 16 codes at three corners, would have taken about 2 hours of one core, which the CI's 60 minutes on two cores cannot hold.
     - medium
     - benches/array_dc.py reads the extracted netlist without its capacitors, which carry no current in DC, and sets codes 0, 1, 2, 4 and 8, from which it builds the other codes. Code 15 is set as well and must equal the sum of its bits within 0.01 LSB. A sample takes about 10 s to 13 s, and the sums matched code 15 within 7.3e-5 LSB in all 120 samples of the CI run of commit 1d4f0dd.
     - own rows array_inl, array_dnl and array_unit_sigma; tests/test_array_dc.py
   * - 25
     - The extraction that signoff runs puts all of a net's wiring capacitance on a few nodes of its resistor network in equal parts (PH1: 118.4 fF as four parts of 29.61 fF). The simulated skew of a tree follows where those parts sit, about 3 ps on trees whose wire lengths and resistances to every gate are equal.
     - low
     - None in the design. The skew row stands open as a tool item, and the equal lengths and extracted resistances stand in.
     - row phase_tree_skew (*open*, tool); tests/test_release_array.py; the resistance spread printed by benches/tree_skew.py
   * - 26
     - With the trees' lanes from 1.5 um into each unit, PH1's lane ran 0.42 um beside the OUTN spine in the middle of the field, and the extraction gave 4.83 fF from PH1 to OUTN against 0.49 fF to OUTP. Each PH1 edge then puts about 5.8 fC into one output alone, a differential kick at every MSB release.
     - medium
     - The output spines lie between two VDD spines and the output tracks between two VDD tracks, and the lanes started 2.5 um into a unit (finding 28 moved them to 6.3 um). PH1 coupled 0.46 fF to OUTN and 0.47 fF to OUTP. The independent review also found VBN and VCAS coupled unevenly to each phase and its complement (PH3B 2.85 fF and 4.79 fF, PH3 0.44 fF and under 0.8 fF), which left a slow tail after each phase edge. VDD tracks now lie between the bias tracks and the pads and tree wires, and PH3B couples 0.71 fF to VBN and 0.20 fF to VCAS.
     - ``python3 benches/wiring.py --between`` on the extraction of release_array; stretch row glitch_msb on the block (datasheet); row settling on the block, missed (*open*, bitwise_dac 3i)
   * - 27
     - With code 10 held and the other groups' phases low, each PH3 edge moves the differential output of the extracted array by 8.6 uA to 13.2 uA over the corners and each PH1 edge by 3.0 uA to 5.4 uA, and after a PH1 edge the output takes 435 ps to 687 ps to return within 0.4 uA (1% of a one-unit step). PH2's edges move it by 0.6 uA to 2.7 uA. The schematic array kicks by 3.5 uA to 5.0 uA and returns in 126 ps to 173 ps.
     - high
     - Traced and redrawn under finding 28.
     - own rows array_kick_peak and array_kick_tail (benches/array_kick.py), see finding 28
   * - 28
     - The settle window of a group runs to the next step, so every other phase edge falls inside it and must leave the output within the smallest step's band, 0.4 uA. A trace of finding 27 on copies of the extracted array at tt, one change at a time, found four causes. PH1 coupled 0.57 fF into the common-source nets of its units and 0.58 fF into their source-to-cascode nets, against 0.06 fF and 0.20 fF from PH1B, and the charge left through the cascode from the slow source-to-cascode node, which made the 685 ps tail. Above the field the VDD shields ended, and the PH3B trunk ran beside the OUTP spine (1.01 fF against 0.14 fF into OUTN). PH2's lane lay over the OUTP risers. VDD drooped by about 15 mV at every unit at each edge, because the field drew its supply from the pin on the mirror, through 47.6 ohm to the median piece of VDD (``benches/wiring.py --resistance VDD`` on the extraction of commit eb01412), and the switch gates follow VDD through the static drivers.
     - high
     - Redrawn in five steps. Steps 1 to 3 were measured at tt with code 10 held, by the code-10 deck of benches/array_kick.py at commit 0823507 with a 10 ps step, on signoff's extraction of each step's layout, and steps 4 and 5 over the six codes of the settle bench. (1) The trees' Metal5 lanes lie over the release stages, 0.44 um apart from 6.3 um into a unit, a VSS Metal3 plate lies under the trees' Metal4 wires over every source row, and the output spines lie between VDD spines up to their pins: 11.4 uA to 3.2 uA, with the tail 687 ps to 485 ps. (2) NMOS decoupling of 63 um by 2 um fills the band of the dummies of the unit rows: 2.0 uA. (3) A VDD line runs between the output risers and the lanes: 1.9 uA and 205 ps. (4) No data line lies beside a phase of its own group (PH1 to DB3 9.3 fF where it was 101.8 fF): 1.6 uA and 175 ps, and over the six codes 2.1 uA, 1.8 uA and 3.6 uA at tt, ss and ff in the CI run of commit 8c3fcd4, with tails past the window at every corner. (5) Every dummy holds the decoupling, VDD lines at the left edge of the columns keep the H-tree's half-pitch verticals from the next unit's cascode, and VDD enters on a pin in the middle of a 3 um bus with 3 um spines, 15.4 ohm from the median piece of VDD: 1.49 uA, 1.55 uA and 1.67 uA at tt, ss and ff over the six codes, with tails of 175 ps to 215 ps, in the sign-off run of a clean clone of commit 645dd71. (6) Six Metal3 risers, where there were two, join each unit's n-well tap strap to its row's VDD track, which puts the median piece of VDD 9.2 ohm from the pin. With the bench of finding 29 the sign-off run of a clean clone of commit be79dd4 gave 1.54 uA, 1.61 uA and 1.81 uA at tt, ss and ff, with tails of 175 ps to 225 ps and net charges of 0.12 fC at most. That is no better than step 5 within the 0.55 uA by which two extractions of one layout differ at ff (Verification time). PH1 and PH1B couple 0.18 fF and 0.15 fF into OUTP and 0.25 fF and 0.17 fF into OUTN, and PH3B 0.10 fF into each (``wiring.py --between`` on the extraction of 645dd71). Two parts remain, and both stay above the band. The largest kick, on the PH1 edges with code 8 held, is the release stage's own feedthrough: with every VDD and VSS piece of the extraction of 645dd71 tied to its pin it stays at 1.58 uA, 1.80 uA and 1.44 uA at tt, ss and ff, about 0.2 uA for each of the eight MSB units, and the schematic array, without any wiring, kicks 5.7 uA at the PH1 rise with code 10. There the held XP of an MSB unit rises 30 mV and its XN dips 94 mV as each shares charge with the node between its clock and data devices, and the drivers pass 4 mV to 9 mV onto the switch gates. Clock devices of equal width do not cancel it (8.0 uA with a 4 um NMOS, 5.2 uA with a 2 um PMOS). On the PH2 and PH3 edges, and on every edge with code 0, the supply networks carry most of the kick: tying them took the PH3 rise from 0.85 uA, 0.89 uA and 1.49 uA to 0.34 uA, 0.39 uA and 0.53 uA at tt, ss and ff, and at ff VDD alone took it to 0.45 uA and VSS alone to 0.90 uA. Attempt 3 of Release path judged the stage's candidates on this bench: with the clock devices at the rails (swapped) the largest kick went from 1.56 uA to 1.13 uA at tt and from 1.64 uA to 1.45 uA at ss, and rose from 1.63 uA to 1.83 uA at ff, while a PH3 rise with code 0 held at ss stayed outside the band for 445 ps; that is no better within the spread of two extractions, and the stage of twice the width (fast) kicked 1.58 uA, 1.41 uA and 1.97 uA. The supply of the block is drawn in bitwise_dac 3e; VSS reaches the field only over the tap stripes and the guard ring, 8.2 ohm from its pin at the median piece and up to 21 ohm in the units (``wiring.py --resistance VSS`` on the extraction of 645dd71).
     - own rows array_kick_peak and array_kick_tail (benches/array_kick.py) at tt, ss and ff on the six codes of the settle bench, array_kick_tail met at every corner and array_kick_peak missed (*open*); row settling on the block, missed (*open*, bitwise_dac 3i)
   * - 29
     - benches/array_kick.py took each code's held level 1.5 ns after every phase fell, while the output was still settling from the fall. Run with no release edges on the extraction of 645dd71 at tt and ss, the output at ss with code 8 moved on by 0.09 uA after the held window, so every 1 ns window gained about -0.09 fC that no edge had put there, two rising edges read a charge of the wrong sign, and the ss charges of the datasheet were set by it.
     - medium
     - The held level is taken 3 ns after the fall, where the output of the same run moves on by 0.004 uA at most, and the gaps between a group's fall and the next rise are 0.7 ns, so the run grows from 39 ns to 42.6 ns. The bench prints each code's drift, the level at the end of the code less its held level.
     - tests/test_array_kick.py (a level that ramps over a code, the largest drift in either order); own row array_kick_peak
   * - 30
     - On release_array as signoff extracted it, the stage of attempt 2 takes 258 ps to 372 ps from the phase pin to the output's 50% crossing over tt, ss and ff, where the schematic study took 176 ps to 245 ps, and spreads by 115.2 ps, so one lead leaves errors of 57.6 ps either way. The gate part, from the pin to the crossing of the gate lines, spreads by 143 ps from ff to ss, because each stage output carries 14.7 fF of wiring and is pulled through two stacked devices. The output part changes the other way, by up to 70 ps, because the on switch works in triode at tt and ff and not at ss; there bits 1 and 0 alone rise up to 41 ps sooner than they fall. With that lead and 137 ps of set-up at ss, the quantizer has 126 ps (0.05 Ts) to decide the MSB, where the paper feeds it back at 0.25 Ts.
     - high
     - Attempt 3 of Release path judged six candidates on the extracted array. The stage and drivers of twice the width (fast) cut the gate part to 83 ps to 185 ps and the spread to 74.8 ps, and half the wiring on the stage outputs (short) takes the spread to 88.7 ps with 61.0 uW less. Fast is now drawn in release_pair with each device in one finger, which keeps the unit's width: on its own extraction it spreads by 75.5 ps, 37.8 ps either way at a lead of 285.4 ps, and draws 1176.2 uW at ff against the power row's 1000 uW, with 178.7 ps of set-up at ss; drawn stages of 1.5 times the width and with only the clock devices and drivers doubled spread by 88.1 ps and 113.0 ps. The lead is the midpoint of the extreme delays over tt, ss and ff (benches/lead.py), and each group's data deadline is printed beside it.
     - study.py's timing, power and set-up runs on the extracted array with PHB -10, 0 and +10 ps and the kick bench on every edit and on each drawn stage's own extraction (Release path, attempt 3); tests/test_release_study.py, tests/test_release_edits.py, tests/test_lead.py, tests/test_release_variant.py and tests/test_release_pair.py; DRC, LVS and extraction of the drawn stage in the CI run; power row (*open*)
   * - 31
     - With the on switch in triode, the step from code 1 to 2 (bit 1 rises, bit 0 falls) crosses 82 ps to 92 ps early at tt and ff.
     - high
     - Open after attempts 4 to 6 of Release path: attempt 6, drawn with output cascodes held on by bleeds and no drivers, ran every step 4 ps to 121 ps late and lost compliance and phase_bit2; the earlier circuit stands.
     - row phase_lsb (*open*)
   * - 32
     - The same switch makes the release delay follow the output: up to 102 ps late at ss near 0.4 V, 86 ps early at ff near 0.8 V.
     - high
     - Open after attempts 4 to 6 of Release path (finding 31).
     - own rows range_msb, range_bit2, range_lsb (*open*)
   * - 33
     - At ss with the outputs at 0.6 V the MSB's step from 8 to 0, which the timing bench did not step, crosses 39.7 ps to 41.2 ps late from the pins on four extractions.
     - high
     - Open after attempts 4 to 6 of Release path (finding 31); the fault clocks_swapped waits on the row.
     - row phase_msb (*open*)

Findings 7 to 9 come from a second reading of the plan and the specification. Each was checked by reasoning through the plan, and none has been simulated on the extracted block yet, because the block and its transient benches are not built. Findings 10 to 12 were found while the unit, the mirror, the array and the latches were built, and finding 13 when the transient benches first ran on the extracted block. Findings 14 to 16 come from the schematic release study of attempt 2.

Findings 17 to 21 come from an independent review of attempt 2. One reviewer who had no part in it was given the requirements, the specification and the changed documents, reran the study and worked cases at the worst corners with copies of its benches. It reproduced the study's figures, and it checked and passed: every error within 34.6 ps at one lead, with four steps recomputed independently within 0.3 ps; a common-source dip of 28 mV at the 0.70 V crossing at ss, with MSB steps settled in 125 ps to 197 ps there; power with all of VDD counted; the set-up time at ss and a hold of 15 ps to 100 ps at ff; and phase trees whose leaves agree within 0.1 ps, with the three phases' pin edges within 0.7 ps. It did not work the set-up and hold of bits 2, 1 and 0, hold at tt and ss, codes other than 0, extracted netlists, which do not exist yet, or the rows outside timing, settling and power.

Findings 22 to 25 were found while the next block's unit array was built, extracted and measured, finding 28 while its kick was traced and the array redrawn, and finding 30 when the release study was run on the extracted array (Release path, attempt 3). An independent review of attempt 3, by one reviewer who had no part in it and was given the requirements and the changed documents, recomputed the study's figures from its runs without running ngspice. It reproduced every spread, lead, error, agreement, power, set-up time and deadline of the candidates' table, the delay table, the kick peaks and tails, the gate and output parts and the lead check, and it counted the devices that each edit changes on the extracted netlist. It found nine faults, each shown with a failing case and each mended: the phase pins' power counted the bench's dummy loads; the datasheet called the study's best lead the midpoint of the delays, from which benches/lead.py differs by 2.9 ps; four figures of the text did not match the runs (a spread of 73.2 ps for 74.8 ps, 8 ps for 1.4 ps, 4 ps for 4.2 ps, and the set-up rule's reference); benches/lead.py accepted a delay of nan; no test covered the best lead, the PHB spreads or the deadlines of study.py's figures; and the kick row compared attempt 3's kicks with those of another extraction. It did not check the lead of today's block from a sign-off run, the trial unit's width, the operating point behind VSW or the triode claims. A second independent review, of the drawn stage of attempt 3, by one reviewer who had no part in it and was given the requirements, the changed documents and the runs, reprinted the three drawn stages' figures from their runs, regenerated the table of rows and the kick table from the CI run of a clean clone of 5dadc64, compared every layout and netlist of the head with that run's, recomputed the deadlines and wiring figures and ran benches/release/finger_width.sp. It found four faults, each shown with a failing case and each mended: the picture's alt text named the layout of be79dd4; a finger or width below the 1 nm grid or not finite crashed the generator and variant.py instead of being refused; Release path gave attempt 2's wiring of the stage outputs as the drawn stage's; and it cited the power row at 2334 uW where the datasheet gives 2335 uW. It noted that variant.py would write a trial into the project's own build folder, which it now refuses. It reran no study, kick or sign-off, and did not check the run times or the spacing of DB0 and PH3B. A third independent review, of the power bench's phase-pin figure and of release_dac, by one reviewer who had no part in them and was given the requirements and the changed documents, reproduced the datasheet's phase-pin and power figures from their runs and the stand-in's 179.6 uW, ran the ff timing deck with the old and the new clock generator on one extraction (at most 0.42 ps apart), recomputed the inverters' sizes from the extracted data lines, and ran DRC and LVS on release_dac and on variants with other loads and maps. It found three faults, each shown with a failing case and each mended: a pin current read through a reversed 0 V source gave a negative power instead of failing; inverters wide enough to reach past the array's guard ring were drawn, and LVS found them tied to VSS only through the substrate; and the document bitwise_dac placed all of the block's ports above the array. It did not run the extraction of release_dac or any bench on it. Finding 29, and the split of what remains in finding 28 between the stage and the supplies, come from an independent review of that redraw, in which one reviewer who had no part in it was given the requirements and the changed documents and reran the kick bench on copies of the extracted array of 645dd71. It reproduced the kick table, the wiring figures, the VDD resistance, the tree skew and the decoupling's devices, and found that the datasheet's statement that no phase lies beside its complement and no data line beside a phase of its own group holds for the order of the Metal5 lanes and not everywhere: a unit's PH and PHB risers lie 0.21 um apart over about 2 um, and where pruning empties the lanes between them DB0 and PH3B lie 0.68 um apart over 57 um (4.4 fF). It did not run DRC, the tests, the faults or the block's benches. Findings 26 and 27 were also reported, with their failing cases, by an independent review of that array, in which one reviewer who had no part in it was given the requirements, the specification and the changed documents and worked cases on the extracted array. It reproduced the array's rows, the superposition of benches/array_dc.py against all 16 codes set at ff on the worst sample (within 2.3e-5 LSB), the wiring figures and the tree skew, and did not check DRC, the guard-ring rule, the faults or the tests.

The block on release_array (bitwise_dac 3e) had an independent review by one reviewer who had no part in it, given the requirements, the plan's Timing and Testbenches and the change up to commit df2f18d. It reran the timing bench at tt, ss and ff (errors from -36.45 ps to +36.37 ps, centred by the lead of 285.6 ps), the setup bench at ss (250.66 ps), the full-scale bench with KLU, and the four faults (full scale 210.39 uA with msb_width_halved, the MSB step +1194 ps late with clocks_swapped, "guard ring" from bac rules), and read the pin loads against cclock. It found five faults, each shown with a failing case: the tests of the stand-in benches failed once the phase drivers carried dummy loads, because their hand values assume unloaded drivers; the pending row of the setup bench's stand-in case gave an earlier figure; the datasheet still described the first layout's block and lead; the document bitwise_dac gave the setup sweep's last offset as 20 ps; and a grouping of two got the trees' refusal instead of the group count's, while the README said only the count was refused. Each was mended, and the set-up offsets are now measured at the pins. It also found that a sample rate of nan or inf was accepted, which is now refused. It did not run DRC, LVS, switch_output_short, the settle, glitch and power benches at ss and ff, or the array's benches.

Findings 31 to 33 were found on runs of codes and output voltages that the benches did not step or hold then; the timing bench now steps bits 1 and 0 in opposite directions and the MSB alone from 8 to 0, and the timing_range bench holds the outputs near the ends of their range.
