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

Every figure below is from a schematic simulation (transistor level, estimated wire loads, no extracted layout) in ngspice at tt (1.8 V, 25 C, VBAT 3.6 V). The figures were taken from the whole `signoff run` made at the end of the last change; the command in the last column reruns the same bench alone. Misses and open rows are shown as such.

| Figure | Specification | Result at tt | Status | Run |
|---|---|---|---|---|
| VPOS error, code 5, 20 mA | at most 3 % | 0.055 % (2.4986 V) | met | `signoff sim signoff/akispwm.toml vpos --corner tt --at dim=5` |
| VPOS error, codes 0 to 7, 20 mA | at most 3 % | 0.03 to 0.16 % | met at tt; not settled at ss_cold and ff_hot | `signoff sim signoff/akispwm.toml vpos --corner tt --at dim=0,1,2,3,4,5,6,7` |
| Frequency at 20 mA, codes 0 to 7 | none (SPWM point) | 626 to 702 kHz | for information | same runs |
| Efficiency at 20 mA, codes 0 to 7 | none | 90.8 to 93.6 % | for information | same runs |
| Efficiency, 50 mA, 2.5 V | at least 75 % | 93.8 % (ff_hot 92.2 %) | met at tt and ff_hot; not settled at ss_cold | `signoff sim signoff/akispwm.toml load50 --corner tt` |
| Switching frequency error, 50 mA | at most 2 % | 0.0001 % (1000 kHz) | met at tt and ff_hot; 736 kHz at ss_cold | same run |
| Output ripple, 50 mA | below 5 mV | 2.34 mV (ff_hot 3.20 mV) | met at tt and ff_hot | same run |
| Efficiency, 5 mA, SPWM | at least 65 % (stretch 70 %) | 90.1 % read | miss: not settled (VPOS drifts 1.4 mV over the last ten periods), so no figure | `signoff sim signoff/akispwm.toml load5 --corner tt` |
| Switching frequency, 5 mA | 200 to 500 kHz | 265 kHz read | miss: not settled, as above | same run |
| Efficiency, 5 mA, FORCE_PWM | reported | 86.7 % read, 1000 kHz | not settled (1.0 mV drift); SPWM reads 3.4 points higher | `signoff sim signoff/akispwm.toml load5_forced --corner tt` |
| Quiescent current, VDD and VBAT | at most 500 uA | 150 uA | met | `signoff sim signoff/akispwm.toml quiescent --corner tt` |
| EA loop phase margin (codes 0 and 7) | at least 45 deg | 93.2 deg (89.8 at ff_hot) | met at every corner | `signoff sim signoff/akispwm.toml ea_loop --corner tt` |
| Sense loop phase margin at 130 mA | at least 45 deg | 70.8 deg | met at every corner | `signoff sim signoff/akispwm.toml sense_loop --corner tt` |
| Bias settling after VDD at 90 % | at most 20 us | 0 us (bias_ok at 3.1 us) | met at every corner | `signoff sim signoff/akispwm.toml startup --corner tt` |
| Converter loop phase margin (model) | at least 45 deg | not built | open | the model is not built |
| Efficiency, model against transistors | within 3 points | not built | open | the model is not built |

Each converter figure above comes from the whole converter, every analog block at transistor level.

The rows of the specification that are not met or not built yet are listed, with their reasons, in `signoff/pending`, which every CI run prints.

## Use

On a fresh machine with the tools below, from the project's root:

```
make            # runs the converter at the typical corner and prints its main figures
make test       # measurement tests, then signoff run on every configuration in signoff/
```

`make test` is the test command that CI runs (`.ci/run` installs the Python packages first). A converter transient takes about 6 to 11 CPU minutes, so the whole sign-off takes about 65 minutes on 8 cores. The project needs these tools on PATH: ngspice 45, Magic (the sign-off extracts the standard cells' layout with it), Python 3 with NumPy and pytest, and `signoff`, the project's sign-off tool. The process kit must be under `$PDK_ROOT/sky130A`. Only a last line of `SIGNOFF PASS` from `signoff run` means signed off; `SIGNOFF OPEN` means that everything that failed is on the pending list.

Other targets run benches that the sign-off does not: `make review` runs the converter-level review benches (load steps, codes 6 and 7 at 3.3 V, FORCE_PWM at no load, power-up and enable) at the typical corner, and `make sweep` runs the efficiency sweep over load and DIM_P codes.

## Layout of the repository

| Folder | Contents |
|---|---|
| cells/ | one subcircuit a file, akispwm.sp at the top, spwm_logic.sp above its standard cells |
| benches/ | ngspice testbenches, one a file; board.inc holds the board and bench sources |
| measure/ | Python measurement of the converter benches; its tests are in tests/ |
| signoff/ | the sign-off configuration, the copy of the locked limits, the pending list |
| doc/ | design review table, design notes, simulation cost |
