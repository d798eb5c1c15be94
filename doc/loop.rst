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
     - 25 pF (MIM, 112 um by 112 um)
     - zero 1 / (2 pi R2 C1) = 4.2 kHz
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
     - 62.1 - 2.2 degrees
     - 9.6 degrees
     - about 50 degrees
   * - 50 mA
     - 50 kHz
     - 1 MHz
     - 85.2 - 13.3 degrees
     - 18 degrees
     - about 54 degrees

With C1 at 50 pF the zero sat at 2.1 kHz and the margin was about 13 degrees
higher, but the closed loop kept a root near the zero with a 63 to 70 us time
constant, longer than a converter run. At 25 pF that root's time constant is
about R2 C1 = 38 us. The margin above is a hand estimate. The row loop_pm,
which sweeps the loop gain from transistor-level blocks in the real-number
model, is not built yet.
