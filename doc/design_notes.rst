Design notes
============

Each entry records a failure met while designing akispwm, its cause and the fix.
Figures are from schematic simulations in ngspice at the corner named.

Error amplifier group
---------------------

Bias core did not fit in 1.62 V
   At ss_cold the standard PMOS threshold of about 1 V left the beta-multiplier
   stack needing about 2 V. The core and its mirrors use pfet_01v8_lvt.

Start-up device rejected by the models
   A 0.42/40 um pull-up was outside the pfet_01v8 length bins (at most 20 um).
   Two 0.42/20 um devices in series replace it.

bias_ok rose before VDD reached 90 % at ff_hot
   The 1 pF delay capacitor charged too fast from the larger ff_hot current.
   It is now 2 pF.

Clamp level generator latched
   The mirror diode sat on the wrong side of the pair, giving positive feedback.
   The pair drains were swapped.

VE clamps 30 to 40 mV off target
   Unequal finger widths and channel-length modulation in L = 1 um lvt NMOS
   spoiled the mirror ratios. Equal fingers at L = 2 um and 2.5 uA clamp tails
   fixed it.

Clamp leakage offset VE by about 20 mV near the VCO threshold
   The lvt PMOS clamp pairs turn off slowly. Offset sinks (MLO, MUO) keep them
   off until VE is close to the clamp level.

EA DC gain of 44 dB at ff_hot
   Leakage through an lvt park switch biased the park pair, whose feedback cut
   the gain. A standard-threshold switch and grounded park diodes restored 69 dB.

PARK release kicked VE by 50 mV
   The series tail switch let the tail node float and its step coupled into FB.
   The park now steers the pair drains and leaves the tail running, so the step
   is under 3 mV.

Ladder mux switch of 100 kohm at ss_cold
   The NMOS is off at a 1.2 V tap. The PMOS was widened to 8 um (about 25 kohm).

Sense path
----------

Sense offset and low gain
   The drain of the sense-FET sat 5 to 7 mV below SW and the gain was 1.38 V/A,
   because the common-gate stage had too little gain. A longer, wider pair
   (16/4 um), 8 um long sinks and a wider cascode give -2.4 mV and 1.46 V/A.

Cascoded sense pair out of headroom at ss_cold
   With VBAT at 3.3 V the cascode turned the pass device off. The cascode was
   removed.

Sense amplifier slow to recover at turn-on
   With the pair bodies tied to their sources, and with a bootstrap capacitor
   from SW, settling grew to 100 ns. Both were reverted.

Ramp slope spread of -39 % / +41 % over corners
   The ramp mirror mixed 0.9 and 4 um widths and the output device ran with a
   large gate drive at ss_cold. Matched 1 um fingers at L = 2 um and a wide
   output device bring it to -17 % / +19 %.

VC0 rang for 100 ns after a current step
   The follower loop that holds VC0 had too little phase margin, and any added
   capacitance made it worse. A 10 uA bias, a smaller sink and a 51 fF Miller
   capacitor fixed it, so nothing else may load VC0 beyond about 1 pF.

Sense resistor scaled the wrong way for K = 680
   When the power PMOS came down from 2000 to 1360 fingers, Rs was first scaled
   by 1000/K, which doubled the sense gain to 3.2 V/A in sense_loop. Rs must be
   K x 1.5 V/A, so it is 1.0 kohm, and the ramp resistor follows it at 2.4 kohm.

Power path
----------

Power stage over the gate-charge budget
   At 2000 PMOS fingers the gate energy was 0.76 nJ at ff_hot. Both switches
   were sized down to the ss_cold on-resistance limits with about 5 % margin
   (PMOS 1360 fingers, NMOS 540). The gate energy is still 0.55 nJ at ff_hot.

Dead time of 3 ns
   The adaptive non-overlap only waited for the gate delays. Long-channel
   inverter pairs in each gate sense now set 7 to 9 ns.

High side on without VDD
   A single pull-down on the shifter's request node does not break a latch left
   in the on state. A pull-up on the off-side node was added, so GP stays at
   VBAT while VDD ramps.

ZCD tripped 11 mA late
   The second stage shared the reference clamp source, so its current lifted
   the reference by 5 mV. Its source now goes to VSS.

VCO law too flat
   With PMOS-only starving the next stage switched near an NMOS threshold that
   falls with the current. Starving both sides and a wider input device fixed
   the shape. Trimming k by the diode width bent the law, so k is trimmed by the
   ring capacitors.

VCO folds back at ss_cold
   Above VE - VC0 of about 0.2 V the level shifters and the replica move apart
   at -40 C and the input device enters triode, so the frequency drops. This is
   open.

Logic
-----

PARK shorted to its own buffer
   SPICE is case-insensitive, so the internal net park and the port PARK were
   one node. The internal net is named disable.

Instance read as the wrong subcircuit
   A top-level net named blank made ngspice take the xlogic line for an
   instance of the blank cell. The net is named blanking.

Selector flops set without a clock edge
   In the converter the VCO flop sometimes set near a falling CKV edge after a
   clear while CKV was high, and at ff_hot the logic bench lost or gained
   pulses. Neither a tighter reltol nor the kit's plain cell netlists removed
   it, and arming each flop only after its clock had been low did not either,
   so that change was taken out. The extra sets made the 20 mA frequency jump
   between the VCO and CLK rates and VPOS wander by about 2 mV. With a 1 ns
   step limit the same converter run is regular (every set on a CKV edge,
   1.44 us periods at 20 mA), so the cause is the integration of the
   extracted flops, not the logic. The converter benches use Gear
   integration, trtol = 1 and a 1 ns step limit; the logic bench, whose
   clocks come from the bench, is exact at every corner with a 5 ns limit.
   The selector clear is held through the blanking time, so that a clear can
   never be shorter than the response of the flop that caused the set.

VC0 steps moved the VCO threshold
   VC0 steps by tens of mV for about 40 ns at each switch edge, and the VCO and
   the EA clamps read it directly, so VT moved with every edge. Each of them
   now reads VC0 through a 1 us low-pass (about 200 kohm of res_high_po and a 5 pF MIM
   capacitor), which draws no DC current from VC0.

Latch preset would not hold at power-up
   An initial condition on the latch output at VDD level, with VDD at 0, fell
   to about 0.4 V and floated, so the preset depended on leakage. The
   power-up bench presets the latch through a switch from the VDD pin that
   opens 3 us into the ramp.

VE jumps at the start of a run
   When VE is precharged at or below the park level, the first nanoseconds
   of the run drive it up to between 0.6 and 1.5 V before it parks near
   0.29 V within about 1 us. Precharges of 0.36 to 0.52 V do not jump. This
   is open.

Start-up sag in the converter benches
   The first set waits for the first VCO edge, up to 3 us after enable, and the
   load drains the output meanwhile, so VPOS started 3 to 7 mV low and the
   loop's slow tail was still visible 40 us later. VPOS is now precharged
   above its code by the charge the load takes before the first set.

Phase margin wrapped in ea_loop
   The bench folded the margin into 0 to 360 degrees, so an amplifier with
   -31 degrees of margin printed 329 degrees and passed. The planted Miller
   capacitor fault showed it. The phase is now referred to its low-frequency
   value and the margin is not folded.

Comparator bench left behind by the new Rs
   The comparator bench injected 0.37 mA/us into Rs, sized for 1.5 kohm, so
   with 1.0 kohm VC never reached VE = 0.65 V and the measure failed. The
   injected ramp is now 0.56 mA/us, still 0.56 V/us at VC.
