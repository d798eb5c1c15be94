Crossings of the ranges
=======================

The sign-off corners move process, supply, battery and temperature
together. The crossings pull them apart, so that a block that only works
because two of its dependencies track is found. ``make crossings`` runs the
shortest bench of every leaf block at the five corners below, one
``signoff sim`` run each, and writes build/crossings/summary.txt. The corners
are defined in benches/crossings.toml. The run is not part of CI. The sense
core is its extracted layout, every other block the schematic.

.. list-table::
   :header-rows: 1

   * - Corner
     - Transistors
     - Passives
     - VDD
     - Temperature
     - VBAT
   * - ss_cold_4v2
     - ss
     - high
     - 1.62 V
     - -40 C
     - 4.2 V
   * - ff_hot_3v3
     - ff
     - low
     - 1.62 V
     - 85 C
     - 3.3 V
   * - ss_hot_3v3
     - ss
     - high
     - 1.62 V
     - 85 C
     - 3.3 V
   * - ss_fast_passives
     - ss
     - low
     - 1.8 V
     - 25 C
     - 3.6 V
   * - ff_slow_passives
     - ff
     - high
     - 1.8 V
     - 25 C
     - 3.6 V

Results
-------

The figures below are from the run of ``make crossings`` made with the
current circuit (schematic, extracted sense core). Every row of the
specification that the twelve block benches print was met at every crossing
except those in the table. The bias started at once (0 us), the EA kept 90
to 101 degrees of margin and 5.7 to 8.2 MHz of GBW, the sense loop kept 51
to 80 degrees (51 degrees at ss_hot_3v3), the comparator delay stayed at 31
to 35 ns, the dead times at 6.1 to 13.5 ns, the ZCD trip at 1.8 to 5.4 mA,
the ladder taps within 0.1 % and every logic_set window at its rate.

.. list-table::
   :header-rows: 1

   * - Row
     - Limit
     - Missed at
     - Reason
   * - pmos_ron
     - at most 0.45 ohm
     - ss_hot_3v3 0.618, ff_hot_3v3 0.557, ss_fast_passives 0.493 ohm
     - the switches are sized at ss_cold, and their resistance peaks hot at
       the lowest battery voltage (review finding F4)
   * - nmos_ron
     - at most 0.35 ohm
     - ss_hot_3v3 0.499, ff_hot_3v3 0.457, ss_fast_passives 0.389,
       ff_slow_passives 0.361 ohm
     - as for pmos_ron
   * - gate_charge
     - at most 0.5 nJ
     - ss_cold_4v2 0.522 nJ
     - the cold switches take more gate charge at the highest battery
       voltage
   * - vco_light_load
     - 200 to 500 kHz
     - ss_fast_passives 559 kHz, ff_slow_passives 176 kHz (ss_hot_3v3 200.2
       kHz, just inside)
     - the ring's MIM timing capacitors and the threshold resistor XRT
       do not track the transistors that set the starving current, so the
       light-load frequency follows the passives

The misses stand in the pending list as crossing_power_ron,
crossing_gate_charge and crossing_vco_light_load. The converter itself has
not been run at the crossings, so the effect of the VCO spread on fsw_5ma
and of the on-resistance on R4's conduction-time bound at ss_hot_3v3 is not
known yet.
