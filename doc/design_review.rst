Design review
=============

The plan was reviewed before design by reading it against the specification.
Each finding below has its failing case, its severity, the fix taken into the
design, and the test or run that covers it with its latest result. Results are
from schematic simulations at the typical corner (tt: 1.8 V, 25 C, VBAT 3.6 V)
unless a corner is named. The runs named as make targets are recorded here
from their printed figures. The review runs use the same integration settings
as the converter benches (Gear, trtol = 1, 1 ns step limit), except the two
150 us FORCE_PWM runs, which were made with a 5 ns limit and before the VC0
filters went into the VCO and the EA, and have not been repeated.

First review (R1 to R11)
------------------------

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 27 30

   * - Id
     - Failing case
     - Severity
     - Fix
     - Test or run, latest result
   * - R1
     - A linear VCO with its threshold at VC0 gives 300 kHz at 5 mA but only
       about 650 kHz at 50 mA, so the VCO and not CLK sets the 50 mA frequency.
     - serious
     - Square-law V-I with threshold VT = VC0 + 0.09 V.
     - Rows vco_stop, vco_light_load, vco_heavy_load (bench vco_law).
       tt: 0 kHz, 319 kHz, 1698 kHz, met. ss_cold: the law folds back above
       VE - VC0 = 0.2 V and f300 is not reached (listed as pending).
       load50 at tt runs at 1000 kHz (fsw_50ma met).
   * - R2
     - Periods counted on SW read DCM ringing as extra periods, about 600 kHz
       for 300 kHz.
     - serious
     - Periods are marked by the latch output rising through VDD/2.
     - pytest test_ringing_read_on_latch_output (300 kHz within 1 %) and
       test_ringing_counted_on_sw_would_be_wrong: both pass.
   * - R3
     - Loop crossover spreads about six times with load and code in SPWM, and a
       fixed-frequency plant hides the worst case.
     - serious
     - Zero at a quarter of the lowest crossover, pole at four times the
       highest, R2 1.5 Mohm and C1 50 pF in the EA network.
     - make review (review_step at load_ma = 5, 20 and 35).
       Undershoot 5.3, 4.2 and 2.3 mV. The ring-down ratio (peak-to-peak of
       the period means in the last third against the first third after the
       step) is 0.21, 0.73 and 0.22: the 5 and 35 mA steps ring down, and the
       20 mA step decays only slowly (1.7 to 1.2 mV) in 40 us. Open for the
       20 mA step. The model sweep of the loop margin is not built yet (row
       loop_pm pending).
   * - R4
     - At codes 6 and 7 from 3.3 V and 50 mA the conduction time passes the
       1 us period, so the converter would enter CCM and double its period.
     - serious
     - A set waits for the zero crossing (or two CLK edges), so the converter
       never enters CCM.
     - make review (review_ccm, codes 6 and 7, VBAT 3.3 V, 50 mA). Code 6:
       inductor current at each set 0.01 mA, peak spread 0.5 %, ripple
       2.0 mV, 1000 kHz. Code 7: 0.76 mA, 0.7 %, 2.7 mV, and the guard lowers
       the frequency to 971 kHz. Met.
   * - R5
     - A ramp sized for a resistive load leaves the plant pole in the right
       half plane with a current-source load at VBAT 3.8 V and code 7.
     - serious
     - Ramp of 0.14 A/us nominal, at least 0.105 A/us at every corner.
     - Rows ramp_slope_min and ramp_slope_max (bench ramp_slope).
       tt 0.141 A/us, met. The plant pole is printed by the model, not built
       yet.
   * - R6
     - With FORCE_PWM and no load every CLK edge gives a pulse as long as the
       blanking time, which pumps VPOS up.
     - serious
     - The set is gated by the unblanked comparator, so no pulse issues while
       VE is below VC0.
     - Row logic_skip (bench logic_set, all corners): 0 pulses, met.
       make review (review_skip, FORCE_PWM at 0 and 0.5 mA, 150 us): largest
       VPOS error 1.9 % and 1.7 %, within 3 %, but every CLK edge gave a
       pulse (150 of 150). VE falls by only 0.15 mV/us and is still 57 mV
       above VC0 at the end, so no pulse was skipped and VPOS is still rising.
       It would pass 3 % at roughly 250 to 300 us (a 300 us run was not
       finished). Open.
   * - R7
     - At power-up the latch and flops can come up set and the shifters
       undefined; with EN low the EA winds to a rail.
     - serious
     - EN AND bias_ok holds the latch reset, the flops cleared, the VCO stopped
       and both gates off; VE is parked at the VCO threshold; the shifters
       default to off without VDD.
     - make review (review_powerup with the latch preset, FORCE_PWM 0 and
       1; review_enable, EN low for 50 us then released at 5 mA). Peak
       inductor current 147 mA (clamp about 300 mA). VPOS overshoot 2.31 %
       with FORCE_PWM low and 2.93 % with it high, within 3 % by 0.07 %,
       because VE runs from the park level to 0.55 V within 1 us of bias_ok.
       After EN is released the largest VPOS error is 1.1 %. Met, with the
       FORCE_PWM margin open.
   * - R8
     - At ss_cold a standard PMOS pair stops near 0.39 V of common mode and an
       NMOS pair starts near 0.85 V, so a VE range between them fails.
     - serious
     - Sense gain 1.5 V/A, VC0 = 0.20 V, upper VE clamp at VC0 + 0.45 V, lvt
       PMOS comparator inputs.
     - Row comparator_delay (bench comparator, VE 0.25 to 0.65 V):
       tt 23.6 ns, ss_cold 22.8 ns, met.
   * - R9
     - An NMOS pair at 1.2 V with a standard PMOS mirror leaves the inputs near
       triode at ss_cold, and the gain collapses.
     - not rated serious
     - pfet_01v8_lvt mirror load.
     - Row ea_dc_gain (bench ea_loop): tt 77.2 dB, ss_cold 72.5 dB, met.
   * - R10
     - The self-clearing set pulse lasts 0.2 to 0.7 ns, too short to time the
       ramp or the blanking from it.
     - serious
     - Ramp and blanking start from the latch output; the set pulse only sets
       the latch. The selector clear is held through the blanking time.
     - Rows logic_vco_slower, logic_clock_slower, logic_force_pwm, logic_skip,
       logic_dcm_guard and logic_set_misses (bench logic_set): met at tt,
       ss_cold and ff_hot.
   * - R11
     - About 50 to 75 converter transients at 4 to 8 CPU minutes each exceed
       CI's time.
     - serious
     - Only measured nodes are saved, the output and the EA are precharged,
       and each bench has its minutes.
     - The cost table in the simulation cost document. A converter
       transient takes 6 to 11 CPU minutes and the whole CI 65 minutes on 8
       cores, so both miss their aims (2 minutes and 30 minutes). Open.

Second review (C1 to C3)
------------------------

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 27 30

   * - Id
     - Failing case
     - Severity
     - Fix
     - Test or run, latest result
   * - C1
     - A signed frequency error passes any converter that runs slow, since
       (f - 1 MHz) / 1 MHz is negative, and a signed model error passes any
       model that reads low.
     - serious
     - fsw_error_pct and vpos_error_pct are absolute. The model's
       eff20_delta_pts must be absolute too.
     - pytest test_frequency_error_both_signs (800 kHz and 1.2 MHz both give
       20 %) and test_vpos_error_both_signs: pass. The model is not built.
   * - C2
     - At code 0, VBAT 4.2 V and 50 mA the turn-off delay lowers VE - VC0 to
       about 0.24 V, where the VCO runs below 1 MHz and sets the frequency.
     - serious
     - The VCO law is sized so that at tt it passes 1 MHz by VE - VC0
       = 0.26 V; the turn-off delay is part of the run, not of a budget.
     - make review (review_code0, code 0, VBAT 4.2 V, 50 mA). VE settles at
       0.483 V (VE - VC0 about 0.28 V) and the converter runs at 1000 kHz,
       so the case does not occur at tt. ss_cold, where the VCO folds back,
       is open.
   * - C3
     - A 60 us run that starts at the target can pass on the precharged
       capacitor while the output collapses, and a slow loop tail can hide a
       real error.
     - serious
     - vpos_error_pct is taken from the mean of the last ten periods, and the
       run fails unless VPOS drifts less than 0.5 mV across them (least-squares
       line). VE is precharged near its working point.
     - pytest test_drifting_output_fails: pass. Converter runs that have not
       settled give no figure, so their rows fail (see the pending list).
