SPWM logic
==========

spwm_logic decides when the high-side switch turns on and off. A set needs a
rising edge of both the 1 MHz clock (CLK) and the VCO clock (CKV) since the
last set, so the switching frequency is the lower of the two. It also needs
the previous cycle to have ended (the zero-current detector has fired, or two
CLK edges have passed) and the current comparator to be low (VE above VC0).
Reset comes from the comparator once the blanking time is over. The same
function exists in two views: the transistor netlist cells/spwm_logic.sp,
which the converter benches simulate, and the SystemVerilog
rtl/spwm_logic.sv, which the real-number model instantiates and the OpenROAD
flow implements.

Ports
-----

.. list-table::
   :header-rows: 1

   * - Port
     - Direction
     - Function
   * - CLK
     - input
     - 1 MHz set clock
   * - CKV
     - input
     - VCO set clock, slower than CLK at light load
   * - FORCE_PWM
     - input
     - 1 holds the VCO side of the selector set, so CLK alone sets
   * - EN
     - input
     - 0 parks the converter
   * - BIAS_OK
     - input
     - 0 parks the converter until the bias has settled
   * - CMP
     - input
     - current comparator, 1 when VC is above VE
   * - BLANK
     - input
     - leading-edge blanking after each set
   * - ZC
     - input
     - zero-current detector, rising edge at the end of the off time
   * - DIM_P2, DIM_P1, DIM_P0
     - input
     - output voltage code, VPOS = 2.0 V + 0.1 V x code
   * - ON
     - output
     - high-side switch request
   * - LS
     - output
     - low-side switch request
   * - PARK
     - output
     - 1 while parked (EN or BIAS_OK low)
   * - VCO_EN
     - output
     - runs the VCO, the inverse of PARK
   * - SEL0 to SEL7
     - output
     - one-hot feedback tap select, SELn high for code n

Function
--------

Two flip-flops with D tied high form the selector, one clocked by CLK
(q_clk) and one by CKV (q_vco). FORCE_PWM is ORed onto the output of the
CKV flip-flop. The set is the AND of both flip-flops, the DCM guard and the
inverted comparator. The DCM guard (zc_done) is the OR of a flip-flop clocked
by ZC and a two-stage shift register on CLK, so a missing zero crossing delays
the next set by two clock periods at most.

Set and reset drive a latch of two NOR gates in which reset wins on q. ON is
taken from the latch's inverted output, so it is high while set is high. The
rising edge of q makes a short clear pulse (q AND NOT q delayed by four
buffers) that clears the selector, the shift register and the ZC flip-flop.
BLANK then holds the clear until blanking ends, so that edges during blanking
do not count. LS is high after the high side has turned off and until the
guard reports the end of the cycle.

While parked, the latch is held reset, the selector and shift register are
held clear, and the ZC flip-flop is preset so that the first cycle after
enable can start at once. ON and LS are low, PARK is high and VCO_EN is low.

DIM_P and FORCE_PWM are used as they arrive. They are static pins, and the
transistor view has no synchroniser on them either.

Synthesis
---------

Two structures of the transistor view would not survive synthesis as plain
RTL. The clear pulse is q AND NOT (q through four buffers), which synthesis
folds to zero, and the latch is a combinational loop. Under ``SYNTHESIS`` the
RTL therefore instantiates the kit cells directly: four
sky130_fd_sc_hd__buf_1 for the delay and two sky130_fd_sc_hd__nor2_1 for the
latch. Both Yosys front ends of the flow define ``SYNTHESIS``. The SDC marks
the four buffers dont_touch, because the flow's buffer removal would
otherwise take them out, and breaks the latch loop at the q to q_n arc, so
that set and reset both time through to ON and to the clear. Without
``SYNTHESIS`` the delay is a 1 ns assignment delay and the latch is two
continuous assignments, which Icarus runs directly.

The nets that clear or preset a flip-flop are written as ``always_comb``.
It runs once at time zero, so a model that holds EN low from time zero
starts with its flip-flops cleared instead of unknown.

Synthesis merges the CLK selector flip-flop and the first stage of the shift
register, which are the same register (D high, CLK, same clear). The ZC
flip-flop becomes a dfbbp_1 and the others dfrtp_1.

Verification
------------

.. list-table::
   :header-rows: 1

   * - Check
     - Result
     - Command
   * - logic_set stimulus on the RTL and on a gate netlist of cells/spwm_logic.sp
     - every output edge within 5 ns; sets per window 4, 11, 11, 0, 6 (400, 1000, 1000, 0, 500 kHz), the same as the transistor run at tt
     - ``python3 -m pytest -q tests/test_logic_agree.py``
   * - Bench around the model, 12 cases
     - failures = 0
     - ``signoff sim signoff/akispwm.toml logic_bench --corner tt --samples 0``
   * - Reset test, RTL and synthesised netlist
     - unknown_outputs = 0
     - ``signoff sim signoff/akispwm.toml logic_reset --corner tt --samples 0``
   * - Flow, routed
     - route_violations = 0
     - ``signoff sim signoff/akispwm.toml flow --corner tt --samples 0``
   * - Setup and hold slack, slow corner, 5 % derate
     - 325.75 ns, 0.651 ns
     - same run
   * - Setup and hold slack, fast corner, 5 % derate
     - 328.48 ns, 0.158 ns
     - same run
   * - Cell area, routed (without tap and fill cells)
     - 544.3 um2
     - same run

The agreement test generates the gate netlist with tb/spice_to_verilog.py
into build/logic. It takes the kit's cell models from the PDK, drops the MIM
capacitors and gives every cell 0.1 ns of delay. It replays the windows of
the logic_set bench (slow, fast, force, skip, guard) with the same plant
stand-in, and also runs the RTL as synthesis reads it, with the kit's models
for the delay and latch cells.

The bench (tb/logic_bench.sv) runs the model with its default parameters at
VBAT 3.6 V, each case with VPOS started at its code's target. It counts a
failure for a set without an edge of both clocks since the last set (SPWM at
5 and 50 mA), a set count that differs by more than one from the slower
clock's edges, a set more than 10 ns after a CLK edge (FORCE_PWM, and
SPWM at 50 mA once settled), a 50 mA rate outside 2 % of 1 MHz, a set with
VE at or below VC0, a set before the inductor current has returned to zero
(a set that EN cut off before the current rose above 1 uA leaves nothing to
return), a
set at no load with FORCE_PWM while VPOS is above its target, ON, LS, PARK or
VCO_EN wrong while EN is low (also for 20 us in the middle of the code 5
run), SEL not one-hot at the code, and VPOS more than 3 % from the code
over the last 100 us. In the last run of the bench (``signoff sim
signoff/akispwm.toml logic_bench``, model defaults with C1 at 31 pF), SPWM at
5 mA set 25 times in 100 us (249.3 kHz, 25 CKV edges), SPWM at 50 mA
followed CLK at 1000.0 kHz, and the worst VPOS error over codes 0 to 7 at
20 mA was 0.153 % (code 5, the case with EN low for 20 us).

The reset test (tb/logic_reset.sv) starts with every input, register and
latch unknown, drives the inputs, holds EN low for 100 ns and then runs six
clock cycles. unknown_outputs counts the outputs that were unknown at any of
the three checks, summed over the RTL and the netlist that the flow
synthesises (1_2_yosys.v, simulated with the kit's cell models).

The flow
--------

``make flow`` (tclsh flow/run.tcl) runs the stock OpenROAD flow on
sky130hd in build/flow, with flow/config.mk and flow/constraint.sdc, on
NUM_CORES cores (nproc when unset). It then reads the router's violation
count and times the routed design with its extracted parasitics, once with
the slow Liberty view (ss, -40 C, 1.60 V) and once with the fast one (ff,
-40 C, 1.95 V), each with a 5 % derate. The script exits non-zero when a
stage fails or a figure cannot be read. With NUM_CORES=2 the last run took 80 s
(80 s of user and 14 s of system CPU).

CLK is constrained at 1000 ns and CKV at 330 ns (3 MHz), and ZC is a clock
of its own. The three are asynchronous to each other. The other inputs come
from analog blocks or are static, so they are not timed against a clock. The
worst setup path is the CKV flip-flop's recovery from its own clear, and the
worst hold path is the CLK shift register.

Of the 544.3 um2, the logic itself takes 269.0 um2 (Yosys reports 261.5 um2
before the flow gives each tied input its own tie cell). The rest is 20 port
buffers (clkdlybuf4s15_1, 200.2 um2) and three clock tree roots (clkbuf_16,
75.1 um2) that the stock flow inserts.

Why the views differ
--------------------

The transistor view is written for ngspice, not for layout. Its flip-flops
are six static NAND3 gates instead of the kit's dfrtp and dfbbp, whose nodes
of 1 to 3 fF a long simulator time step could flip without the truncation
error control noticing. For the same reason it places 0.06 to 0.3 pF MIM
capacitors on every flip-flop node and on both latch nodes. These set its
timing (clock to output up to about 18 ns at ss_cold) but not its function.
The synthesised view needs none of them, because a digital simulator and
static timing do not have that problem, so it uses the kit's flip-flops with
no added capacitance, merges the two equal registers, and gains port and clock
buffers. Its timing is therefore much faster than the transistor view's, and
the flow's slack does not describe the transistor view.
