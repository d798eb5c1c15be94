# akispwm

akispwm is a synchronous peak current-mode buck converter for the positive panel rail (VPOS) of a wearable AMOLED display driver, on SKY130 (sky130A). It runs from a single Li-ion cell (VBAT, 3.3 to 4.2 V) through an external 4.7 uH inductor into 10 uF, and regulates VPOS from 2.0 to 2.7 V in 0.1 V steps set by DIM_P[2:0]. From 5 to 50 mA the inductor current returns to zero every cycle (DCM). The set clock is the slower of a fixed 1 MHz clock and a current-starved ring VCO driven by the error voltage, so the switching frequency falls with the load (set-time variable PWM, SPWM); FORCE_PWM selects the fixed clock alone. Reset is by peak current. The power stage, its drivers and the sense amplifier use g5v0d10v5 devices on VBAT, and the controller runs from the 1.8 V core rail VDD. Every block is a transistor-level SPICE subcircuit simulated in ngspice; the logic is built from the transistor netlists of sky130_fd_sc_hd cells.

## Block diagram

```
 VBAT ──┬──────────────────────────────────┬──────────────────┐
        │           isense_core            │   power_stage    │
        │ sense-FET ─ sense amp ─ Rs ─ VC ─┼─ PMOS ── SW ─────┼── L ──┬── VPOS ── C, load
        │     ramp ──────────────────┘     │  NMOS ── PGND    │       │
        │                  comparator ◄─ VE│     ▲      ▲     │   fb_ladder (taps, mux)
 VREF ──┼──► ea ──────────── VE ──────────►│     │ GP   │ GN  │       │
        │    ▲ FB ◄────────────────────────┼─────┼──────┼─────┼───────┘
        │    │                  CMP        │   driver (level shifters,
        │   vco ── CKV ─┐        │         │   non-overlap) ◄── ON, LS
 CLK ───┼───────────────┴─► spwm_logic ◄───┴── blank, zcd (ZC from SW)
 DIM_P, FORCE_PWM, EN ────► (selector, DCM guard, latch, enable, decoder)
        bias ──► bias currents to every block, bias_ok to spwm_logic
```

| Port | Direction | Function |
|---|---|---|
| VBAT, PGND | supply | battery side: power stage, drivers, sense amplifier |
| VDD, VSS | supply | 1.8 V core rail; VSS and PGND meet outside the cell |
| SW | inout | switch node to the inductor |
| VPOS | input | output sense for the feedback ladder |
| VREF | input | 1.2 V reference, no DC load |
| CLK | input | 1 MHz set clock |
| DIM_P2, DIM_P1, DIM_P0 | input | VPOS = 2.0 V + 0.1 V x code |
| FORCE_PWM | input | 1 selects the fixed clock alone |
| EN | input | 0 holds both switches off, the latch reset, the VCO stopped and VE parked |

## Results

Every figure below is from a schematic simulation (transistor level, estimated wire loads, no extracted layout) in ngspice, from the run named. Runs named `signoff sim` are the sign-off tool's own benches at the corner given; `make` names a project target.

RESULTS_TABLE

The rows of the specification that are not met or not built yet are listed, with their reasons, in `signoff/pending`, which every CI run prints.

## Use

On a fresh machine with the tools below, from the project's root:

```
make            # runs the converter at the typical corner and prints its main figures
make test       # measurement tests, then signoff run on every configuration in signoff/
```

`make test` is the test command that CI runs (`.ci/run` installs the Python packages first). The project needs these tools on PATH: ngspice 45, Magic (the sign-off extracts the standard cells' layout with it), Python 3 with NumPy and pytest, and `signoff`, the project's sign-off tool. The process kit must be under `$PDK_ROOT/sky130A`. Only a last line of `SIGNOFF PASS` from `signoff run` means signed off; `SIGNOFF OPEN` means that everything that failed is on the pending list.

Other targets run benches that the sign-off does not: `make review` runs the converter-level review benches (load steps, codes 6 and 7 at 3.3 V, FORCE_PWM at no load, power-up and enable) at the typical corner, and `make sweep` runs the efficiency sweep over load and DIM_P codes.

## Layout of the repository

| Folder | Contents |
|---|---|
| cells/ | one subcircuit a file, akispwm.sp at the top, spwm_logic.sp above its standard cells |
| benches/ | ngspice testbenches, one a file; board.inc holds the board and bench sources |
| measure/ | Python measurement of the converter benches; its tests are in tests/ |
| signoff/ | the sign-off configuration, the copy of the locked limits, the pending list |
| doc/ | design review table, design notes, simulation cost |
