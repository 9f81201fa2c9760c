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

Each unit is a current source, a cascode and a differential switch pair (cell unit_source). The sources are biased by a low-voltage cascoded mirror (cell mirror) from IREF. Its reference branch repeats the unit stack with an always-on switch at eight unit areas and the unit's W/L, so its own mismatch adds little to each unit's. The cascode gate voltage is generated inside the mirror from IREF and is set for the 0.4 V end of the output range. The sizes and the simulations that chose them are in unit_sizing.rst.

Release timing
--------------

The frame starts at the quantizer's sampling edge and lasts Ts = 2.5 ns. Bit 3 is released at 0.25 Ts, bit 2 at 0.5 Ts and bits 1 and 0 at 0.75 Ts. Every bit has its own latch, transparent while its group's phase pulse is high, and its own switch driver sized for its own load (8, 4, 2 or 1 switch pairs with their wiring), so that all four paths have one delay. Bits 1 and 0 share the phase PH3 but never a latch or a driver, because they carry different data.

A bit must be stable at the latch input for the set-up time that the extracted latch needs at ss plus a small margin, and held until 100 ps after its phase pulse ends. The transient benches apply each bit at that latest instant and clear it at the next sampling edge. The timing and settle benches step every group, and also bit 1 alone and bit 0 alone, and their LSB and settling figures are the worst of all those steps.

Layout checks
-------------

The unit array is enclosed by a closed p+ guard ring tied to VSS, and every n-well has a tap. signoff does not judge either, so the library's own check (bac rules) runs on the freshly built, unpatched block GDS in .ci/run and in make signoff, and a failure there fails both.
