Voltage loop compensation
=========================

The error amplifier closes the voltage loop with a type-II network from VE to
FB: R2 in series with C1, and C2 across both. The current loop makes the
plant a single low-frequency pole in DCM (2 / (R C), about 64 Hz at 5 mA and
640 Hz at 50 mA with 10 uF), so above a few kHz the plant and the EA's
integrator each give -90 degrees and the margin comes from the network alone.

.. list-table::
   :header-rows: 1

   * - Element
     - Value
     - Corner frequency
   * - R2
     - 1.5 Mohm (res_high_po, w 0.35 um, l 1540 um)
     -
   * - C1
     - 31 pF (MIM, 125 um by 125 um)
     - zero 1 / (2 pi R2 C1) = 3.4 kHz
   * - C2
     - 0.5 pF
     - pole 1 / (2 pi R2 C2) = 212 kHz

The crossover moves from about 8 kHz at 5 mA to about 50 kHz at 50 mA with
SPWM (review finding F1). One switching period of delay costs 360 fc / fsw
degrees. By hand the margin is atan(fc / fz) - atan(fc / fp) less that delay:

.. list-table::
   :header-rows: 1

   * - Case
     - fc
     - fsw
     - Network
     - Delay
     - Margin
   * - 5 mA
     - 8 kHz
     - 300 kHz
     - 67.0 - 2.2 degrees
     - 9.6 degrees
     - about 55 degrees
   * - 50 mA
     - 50 kHz
     - 1 MHz
     - 86.1 - 13.3 degrees
     - 18 degrees
     - about 55 degrees

With C1 at 50 pF the zero sat at 2.1 kHz, but the closed loop kept a root
near the zero with a 63 to 70 us time constant, longer than a converter run.
C1 was then cut to 25 pF (zero at 4.2 kHz, R2 C1 = 38 us). The model bench
found the worst case elsewhere than the hand estimate: with FORCE_PWM at
5 mA and code 7 the crossover is only about 5 kHz, and at ff_hot, where R2
and C1 both run low, the zero rose to about 5 kHz and the margin fell to
43.5 degrees. At 31 pF the slow root's time constant is about
R2 C1 = 47 us, and every converter run still settles within its own run.

The row loop_pm is measured by the model bench, which sweeps the loop gain
of the averaged plant with the EA and network taken from transistor AC at
each corner (see the model document, section Results):

.. list-table::
   :header-rows: 1

   * - Corner
     - Worst margin
     - Case, crossover
   * - tt
     - 53.4 degrees
     - code 7, 5 mA, FORCE_PWM, 4.94 kHz
   * - ss_cold
     - 58.0 degrees
     - code 7, 5 mA, FORCE_PWM, 5.05 kHz
   * - ff_hot
     - 48.1 degrees
     - code 7, 5 mA, FORCE_PWM, 4.93 kHz
