Real-number model
=================

``model/akispwm_model.sv`` is a real-number SystemVerilog model of the
converter for chip-level simulation. It has the ports of the top cell, with
the analog pins as ``real`` ports, and runs in Icarus Verilog
(``iverilog -g2012``). The control logic is not modelled: the model
instantiates the synthesisable ``spwm_logic`` from ``rtl/spwm_logic.sv`` as
instance ``\logic``, so the model switches exactly as the logic decides. The
analog part is integrated with a fixed step (``STEP``, 2 ns), cycle by cycle,
with no averaging.

.. list-table::
   :header-rows: 1

   * - Port
     - Type
     - Function
   * - VBAT, VDD, VREF
     - real input
     - battery, core rail, reference (ideal at the pin)
   * - CLK, DIM_P2, DIM_P1, DIM_P0, FORCE_PWM, EN
     - logic input
     - as on the top cell
   * - ILOAD
     - real input
     - load current drawn from VPOS, in A
   * - VPOS, SW
     - real output
     - output voltage at the capacitor terminal, switch node

A bench can probe these variables inside the model: ``ve``, ``vc``, ``vc0``,
``il`` (inductor current), ``vpos``, ``ckv``, ``cmp``, ``blank``, ``zc``, and
the supply currents ``ibat`` and ``ivdd``.

Equations
---------

Each step evaluates the blocks in the order below. Logic events (CLK, CKV,
CMP, BLANK, ZC) take effect at their own times, so the comparator and ZCD
delays are exact transport delays rather than multiples of the step.

Driver and switches
   The PMOS turns on ``T_P_ON`` after ON rises, once the NMOS is off, and off
   ``T_P_OFF`` after ON falls. The NMOS turns on while LS is high and the
   PMOS has been off for ``T_DEAD``, and off ``T_N_OFF`` after LS falls.
   A closed switch sets SW to VBAT - ``RON_P`` i or -``RON_N`` i. With both
   open, SW moves on ``CSW`` and is clamped by the body diodes at
   -``VDIODE`` and VBAT + ``VDIODE``.

Inductor and output
   v_L = (SW - VPOS - DCR i_L) / (1 + DCR/RCORE), with di_L/dt = v_L / L and
   the core-loss current v_L / RCORE in parallel. The current into VPOS is
   i = i_L + v_L/RCORE, and dv_C/dt = (i - ILOAD) / COUT,
   VPOS = v_C + ESR (i - ILOAD).

Current sense and comparator
   VC = VC0 + ``VC_OFFSET`` + ``GAIN`` i (while the PMOS is on) + ``RAMP`` t,
   where t runs from the rising latch output. CMP follows VC > VE after
   ``T_CMP``. BLANK is high for ``T_BLANK`` from each rising ON.

Zero-current detector
   While the NMOS is on, ZC follows i_L <= ``I_ZCD`` after ``T_ZCD``.

VCO
   f = ``K_VCO`` (VE - VC0 - ``VT_OFFSET``)^2 above the threshold and 0
   below it, integrated as a phase. CKV is high in the second half of each
   cycle, and the phase is held at zero while VCO_EN is low.

Error amplifier, network and ladder
   The amplifier is one pole, dVE/dt = (``A0`` (VREF - FB) - VE) / tau with
   tau = ``A0`` / (2 pi ``GBW``). C2 holds VE - FB, C1 charges through R2
   from the same node, and FB obeys the current balance
   C2 d(VE - FB)/dt = -(v_C2 - v_C1)/R2 - (VPOS - FB)/R_top + FB/R_bottom.
   The ladder of ``R_LADDER`` is tapped at ``TAP``/(2.0 + 0.1 code), the code
   being the one SEL line that is high. VE is held under VC0 +
   ``CLAMP_HIGH_OFFSET`` and over ``CLAMP_LOW_SPWM`` times VC0 in SPWM, or
   ``CLAMP_LOW`` times VC0 with FORCE_PWM. While either clamp holds VE,
   HOLD is high: C1 keeps its charge and its R2 term leaves the balance,
   as the cell opens C1's path to FB. While PARK is high, VE is held
   at ``PARK_LEVEL`` times VC0 and C1 at VE - VREF, as the cell precharges it.

Supplies
   ibat is the PMOS current plus the charge of ``CSW`` at each turn-on, the
   body-diode current into VBAT, ``GATE_ENERGY``/VBAT at each set and
   ``IQ_VBAT``. ivdd is ``IQ_VDD``.

The defaults of the parameters are the plan's design values, or the cells'
where the plan gives none (network, clamps, park level). ``CSW``, the driver
and ZCD delays and the EA's gain are estimates. Set ``START_VPOS`` and
``START_VE`` to start the model settled; left negative, it starts from an
empty output with VE parked, as at power-up.

Averaged plant and loop gain
----------------------------

The loop margin is taken from an averaged DCM peak current-mode plant, after
R. B. Ridley, "A New, Continuous-Time Model for Current-Mode Control", and
J. Sun et al., "Averaged Modeling of PWM Converters Operating in
Discontinuous Conduction Mode" (``model/plant.py``). In DCM the inductor
current starts every cycle at zero, so the average output current is a static
function of VE and VPOS:

   Io = f Ipk^2 (L/2) (1/(VBAT - VPOS) + 1/VPOS)

Ipk follows from VC crossing VE with the ramp, the comparator and driver
delays and the blanking, and f is the slower of the 1 MHz clock and the VCO
(the SPWM term), or the clock alone with FORCE_PWM. With gm = dIo/dVE and
go = dIo/dVPOS at the operating point, the plant is

   VPOS/VE = gm (1 + s C ESR) / (s C - go) e^(-s/fsw)

with one switching period of delay. go/(2 pi C) is the plant's low-frequency
pole, which lies in the left half plane while the ramp is large enough. The
loop gain is T = -H G, where H = VE/VPOS is the transistor AC of the error
amplifier with its network and ladder at the code. The margin is 180 degrees
plus the phase of T at its last 0 dB crossing. A loop whose low-frequency
phase shows positive feedback fails.

Model bench
-----------

``signoff sim signoff/akispwm.toml model --corner tt --samples 0`` (or
``make model CORNER=tt``) runs ``python3 -m model.bench`` at one corner. It
simulates each block at the corner, through the corner's models and the
configured netlists (the schematic, with the sense core from its extracted
layout), and takes the model's parameters from the runs. Each block is fed
from the bias cell where it has a bias input, so the model sees the bias
currents that the converter sees. No parameter is typed in from an earlier
run.

.. list-table::
   :header-rows: 1

   * - Deck
     - Circuit
     - Parameters
   * - benches/model_current.sp
     - bias, sense core, power stage, ramp and blanking; two operating points
       at 20 and 120 mA, then the ramp, blanking and a comparator trip at
       VE = VC0 + 0.22 V
     - GAIN, VC0, VC_OFFSET, RAMP, T_BLANK, T_CMP
   * - benches/model_vco.sp
     - bias, sense core for VC0, VCO into a selector flop; VE stepped 0.15
       to 0.35 V above VC0
     - K_VCO, VT_OFFSET, fitted to the levels that run below 2 MHz
   * - benches/model_power.sp
     - driver and power stage: 100 mA through each switch, a buck cycle at
       1 MHz into the inductor, an AC point at SW with both switches off
     - RON_P, RON_N, T_P_ON, T_P_OFF, T_DEAD, T_N_OFF, GATE_ENERGY, CSW
   * - benches/model_quiescent.sp
     - the converter with VPOS held 5 % above its code, 6 us
     - IQ_VDD, IQ_VBAT
   * - benches/model_ea.sp
     - bias, EA with its network, ladder at every code, loaded by the sense
       core's comparator and the VCO; AC from VPOS with VE held at its 20 mA
       level
     - H = VE/VPOS for the loop; A0, GBW, R2, C1, C2 and R_LADDER for the
       model
   * - benches/model_vpos.sp
     - the converter at 20 mA and code 5, as the vpos bench
     - the transistors' efficiency for the agreement

The bench prints every fitted parameter and these figures:

* ``pm_deg``: the worst margin over 5 to 50 mA in 1 mA steps, every DIM_P
  code, in SPWM and with FORCE_PWM, with ``pm_crossover_khz``, the case
  (``pm_case``) and the plant pole there, and the lowest plant pole over the
  codes at 5 and 50 mA (``plant_pole_min_hz``).
* ``undershoot_pct``: the model at code 5 on a load step from 5 to 50 mA
  with a 1 us edge, the fall of VPOS below its level before the step, in
  percent of 2.5 V.
* ``eff20_delta_pts``: the absolute difference between the model's
  efficiency at 20 mA and code 5 and that of the transistor run, both
  measured by ``python3 -m measure converter`` over the last ten settled
  periods.

It writes ``loop_gain.csv`` (the worst case, frequency, dB, degrees) and
``load_step.csv`` (time, VPOS, ILOAD) into the run folder. The bench exits
non-zero when a deck fails, a fit has too few points, or a run, model or
transistor, has not settled.

Results
-------

The figures below come from ``make model CORNER=C`` (``signoff sim
signoff/akispwm.toml model --corner C --samples 0``) at each corner with C1
at 31 pF, run on an 8-core machine shared with seven other ngspice runs. The block parameters and the transistor efficiency come from the
schematic, with the sense core from its extracted layout; the margin comes
from the averaged plant on the transistor AC of the EA; the undershoot and
the model's efficiency come from the real-number model.

.. list-table::
   :header-rows: 1

   * - Figure
     - tt
     - ss_cold
     - ff_hot
   * - Worst loop margin (pm_deg)
     - 53.4 deg
     - 58.0 deg
     - 48.1 deg
   * - Case, crossover
     - code 7, 5 mA, FORCE_PWM, 4.94 kHz
     - code 7, 5 mA, FORCE_PWM, 5.05 kHz
     - code 7, 5 mA, FORCE_PWM, 4.93 kHz
   * - Worst margin in SPWM
     - 54.4 deg
     - 58.1 deg
     - 50.9 deg
   * - Lowest plant pole, codes 0 to 7 at 5 and 50 mA
     - 23.4 Hz
     - 7.0 Hz
     - 31.6 Hz
   * - Undershoot, 5 to 50 mA in 1 us, code 5 (model)
     - 1.45 %
     - 1.45 %
     - 1.46 %
   * - Efficiency at 20 mA, code 5, model / transistors
     - 93.18 / 92.89 %
     - 94.32 / 93.66 %
     - 91.39 / 90.95 %
   * - eff20_delta_pts
     - 0.29
     - 0.66
     - 0.44
   * - Switching frequency at 20 mA, model / transistors
     - 735 / 686 kHz
     - 725 / 677 kHz
     - 735 / 624 kHz
   * - Elapsed time of the converter run, one thread
     - 297 s
     - 295 s
     - 173 s

The bench's block decks run beside its converter run, so the bench takes
about as long as that run. The margin is lowest with FORCE_PWM at 5 mA and
code 7 at every corner, where the crossover lies near 5 kHz. With C1 at
25 pF the same bench read 48.7, 53.4 and 43.5 deg, so the margin missed the
specification's 45 degrees at ff_hot, where R2 and C1 both run low and the
network's zero rose to about 5 kHz. C1 is now 31 pF (design notes, Loop
margin short at ff_hot with FORCE_PWM). The model runs at a higher switching
frequency than the transistors at 20 mA (by 7 % at tt and 18 % at ff_hot),
while its efficiency agrees within 0.7 points. The cause of the frequency
difference has not been traced.

.. list-table:: Fitted parameters
   :header-rows: 1

   * - Parameter
     - tt
     - ss_cold
     - ff_hot
   * - GAIN, VC0, VC_OFFSET
     - 1.492 V/A, 0.204 V, 9.5 mV
     - 1.645 V/A, 0.147 V, 6.0 mV
     - 1.304 V/A, 0.272 V, 33.9 mV
   * - RAMP, inductor-referred
     - 0.144 A/us
     - 0.076 A/us
     - 0.276 A/us
   * - T_BLANK, T_CMP
     - 53.9 ns, 28.3 ns
     - 90.2 ns, 32.4 ns
     - 35.0 ns, 25.1 ns
   * - K_VCO, VT_OFFSET
     - 49.9 MHz/V2, 100 mV
     - 42.8 MHz/V2, 65 mV
     - 40.8 MHz/V2, 131 mV
   * - RON_P, RON_N
     - 0.469, 0.315 ohm
     - 0.434, 0.279 ohm
     - 0.464, 0.334 ohm
   * - T_P_ON, T_P_OFF, T_DEAD, T_N_OFF
     - 5.4, 4.0, 10.6, 3.2 ns
     - 6.0, 4.4, 10.5, 3.8 ns
     - 4.5, 3.6, 9.8, 2.7 ns
   * - GATE_ENERGY, CSW
     - 0.298 nJ, 7.9 pF
     - 0.237 nJ, 8.1 pF
     - 0.439 nJ, 7.6 pF
   * - IQ_VDD, IQ_VBAT
     - 161.9 uA, 0.0004 uA
     - 110.9 uA, 0.0002 uA
     - 252.9 uA, 0.019 uA
   * - A0, GBW
     - 77.1 dB, 9.5 MHz
     - 72.4 dB, 7.3 MHz
     - 70.5 dB, 12.4 MHz
   * - R2, C1, C2
     - 1.48 Mohm, 32.7 pF, 0.63 pF
     - 1.50 Mohm, 38.8 pF, 0.76 pF
     - 1.37 Mohm, 28.7 pF, 0.54 pF
   * - R_LADDER
     - 1.02 Mohm
     - 1.11 Mohm
     - 0.92 Mohm

The ramp at ss_cold (0.076 A/us) is below the 0.099 A/us that the plan
needs to keep the plant pole in the left half plane with a current-source
load, because the bias cell gives 3.65 uA there. At the corner's 3.3 V the
averaged plant, with the comparator and driver delays, still has its pole in
the left half plane at every code at 5 and 50 mA (7.0 Hz at the lowest).

The planted fault ``tests/faults/ea_network_c1.patch`` draws C1 of the
EA's network 125 by 62.5 um instead of 125 um square, so C1 is halved and the
zero moves up by two. The model bench on the patched copy at tt fitted C1 at
16.3 pF and printed pm_deg = 38.8 deg at code 7, 5 mA, FORCE_PWM, with the
crossover at 6.00 kHz (53.4 deg and 4.94 kHz without the patch), so the
fault fails loop_pm.

Notes
-----

The ZCD's offset and delay (``I_ZCD``, ``T_ZCD``) are not simulated by the
bench and keep their estimated defaults. The quiescent currents are those of
the idle converter, so the model leaves out the supply current that the
comparator, ramp and VCO add while switching. The averaged plant uses ideal
switches, and the EA fit takes FB as a virtual ground between 1 and 200 kHz.
