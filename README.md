# kolsense boost converter for IHP SG13G2

A 1 MHz peak-current-mode synchronous boost converter for the PA supply rail of a radio SoC. It
holds 3.3 V from a 1.6 to 2.4 V cell at 10 to 100 mA, and senses the inductor current with a
trimmed sense-FET replica (1/1000 of the low-side switch, a PMOS-input folded-cascode amplifier
and a cascoded 1:1 mirror into a 1 kOhm rppd resistor, 1 V/A). Every circuit is hand-written
SPICE with sg13_hv devices of the IHP SG13G2 kit. The inductor (4.7 uH, Q of 30 at 1 MHz), the
4.7 uF output capacitor, the 1 MHz clock and the 1.2 V reference belong to the testbench.

```
 VIN ─┬──── L 4.7 uH (testbench) ──── LX ──┬── psw ── VOUT ─┬─ 4.7 uF, load (testbench)
      │                                    │   hs_driver    ├─ fb_divider ── FB
      └─ selector ── VDDC, VOUTH           ├── lsw          │
                                           └── sense_core ── ISNS = VSENSE (1 kOhm in pwm_comp)
 CLK EN TEST trims (DVDD) ── level_shift ── pwm_timing ◄── pwm_comp ◄── VSENSE
 VREF ── error_amp (soft-start, clamps) ── VC ── ramp (VC less slope) = VCMD ──► pwm_comp
```

## Results

Figures from the schematic (no block is drawn yet) with the kit's models, the worst value over
the corners (tt, ss_cold, ff_hot) and mismatch samples. Rows marked "own" are the project's rows
from the second plan review.

| Row | Limit | Value, worst | Where | Netlist | Status |
|---|---|---|---|---|---|
| gain_error | at most 4 % | 3.90 % after trim | ff_hot, sample 5 of 8 (ss_cold 1.21 %, tt 0.59 %) | schematic | met |
| offset_sigma | at most 2 mV | 0.87 mV | tt, 30 samples | schematic | met |
| sense_pm | at least 55 deg | 57.5 deg | ff_hot (tt 60.6, ss_cold 62.2) | schematic | met |
| vout_10ma | at most 3 % | 9.66 % | ff_hot, 2.4 V (tt 0.88 %, ss_cold 0.65 %) | schematic | open |
| vout_100ma | at most 3 % | 2.01 % | ff_hot, 1.6 V (tt 0.35 %, ss_cold 0.46 %) | schematic | met |
| ipk_jitter | at most 2 % | 0.49 % | ss_cold, 1.6 V, 100 mA (tt 0.21 %, ff_hot 0.13 %) | schematic | met |
| startup | at most 100 us | 84.0 us | ss_cold (tt 74.9 us, ff_hot 76.9 us) | schematic | met |
| regulation_typ | at most 3 % | 0.26 % | tt, 2.0 V, 50 mA | schematic | met |
| vloop_ring | at most 0.25 | 1.41 | tt (ff_hot 0.98, ss_cold 0.74) | schematic | open |
| bias_current | at most 300 uA | 229 uA | tt | schematic | met |
| bias_startup | at most 10 us | 1.43 us | ff_hot | schematic | met |
| model_agreement | at most 1 % | model not built | | | open |
| efficiency (stretch) | at least 85 % | 91.1 % | tt, 2.0 V, 50 mA | schematic | met |
| steady_drift (own) | at most 3 mV | 57.0 mV | ff_hot, 2.4 V, 10 mA (ff_hot 1.6 V 100 mA 4.25 mV, tt 1.6 V 100 mA 3.34 mV) | schematic | open |
| startup_drift (own) | at most 3 mV | 17.1 mV | tt (ss_cold 1.79 mV, ff_hot 0.54 mV) | schematic | open |
| startup_100ma (own, `make startup-100ma`) | settles within 150 us | not run since the start-up changes | | schematic | open |

All figures come from `signoff run signoff/boost.toml` on the tree of the commit that added the
LX capacitor (101 minutes on 8 cores, shared with block runs). It ended SIGNOFF FAIL only because
gain_error and startup were met while they still stood on the pending list, and the list was
then brought up to date. Every converter run finished at every corner, and all 24 trim samples
finished, for the first time. The trim procedure sets both codes of every sample at 27 C and
2.0 V in TEST and then measures the same die at the corner, so gain_error is a figure after trim.
The planted fault (the bias start-up device left unconnected) is caught by bias_startup in the
same run.

The runs used to stop with 'timestep too small' at the low-side turn-off edge, where LX rose by
4 V in a few tens of picoseconds on the switches' own capacitance. Two 60 pF MIM plates from LX
to PGND in the low-side switch block now hold the rise to about 3 V/ns at 0.4 A, and the
efficiency at tt, 2.0 V and 50 mA stayed at 91.1 % (review item D1, design notes).

At 2.4 V and 10 mA the converter still pumps VOUT up at ff_hot, because the command cannot fall
below about 0.1 A (vout_10ma, pending list). After the 10 to 100 mA step at 1.6 V, VOUT at tt
falls for about 20 us to 155 mV under its level before the step, and recovers slowly. At the end
of the tt start-up VOUT still swings by about 30 mV with a period near 8 us. The voltage loop is
too slow (vloop_ring and startup_drift, pending list).

TEST mode acts only while EN is low, where the switch follows the clock. In `make test-mode` at
2.4 V the longest trim-mode on-time was 447 to 456 ns against the 500 ns clock high time, and
with EN and TEST high the converter regulated with on-times of 395 to 500 ns. That run, and the
power-up run of review item R8, were made with a capacitor on the DVDD-good detector that was
taken out again, because it reset VC at the start of every converter run, and before the LX
capacitor. Without the detector capacitor, GN rises to 1.33 V at ss_cold in the power-up run, so
R8 is open again (pending list).

The crossed corners (VIN against process and temperature, passives against transistors) were run
once with `make crossings` on the nominal die. Every block and sense testbench finished there,
and the misses against the block budgets are recorded in the document "Crossed corners" and on
the pending list.

![steady state at tt](doc/img/steady_tt.png)

![start-up at tt](doc/img/startup_tt.png)

Both plots come from the sign-off run named above: the regulation_typ run (tt, 2.0 V, 50 mA) and
the start-up run at tt, 1.6 V and 10 mA.

The pending list (`signoff/pending`) holds every row that is not met yet, with its reason and
best figure, and the parts that are not built yet.

## Use

On a fresh machine with the tools below:

| Command | What it does |
|---|---|
| `make` | runs the converter at typical (start-up at 1.6 V and 10 mA, steady state at 2.0 V and 50 mA), prints its figures and writes `doc/img/startup_tt.png` and `doc/img/steady_tt.png` |
| `make check` | what CI runs: the tests of the project's own measurement code (pytest), the gate-length check of review item R10, then `signoff run` on every configuration in `signoff/`, and prints `signoff/pending` |
| `make power-up` | the power-up run of review item R8 (VIN at 2.4 V with DVDD at 0 V) at the three corners |
| `make test-mode` | the converter at 2.4 V with TEST high, in trim mode (EN low) and in operation (EN high), at the three corners (review item D6) |
| `make startup-100ma` | start-up at 1.6 V into 100 mA at the three corners (150 us runs, about an hour of CPU each), outside CI |
| `make blocks` | the block testbenches at the three corners, among them the readable sense current against VDDC (`blk_sense_range`) |
| `make crossings` | the block testbenches and the sense benches once at the crossed corners (nominal die), outside CI, recorded in the document "Crossed corners" |
| `make gate-length` | lists every sg13_hv device whose gate length is under the 3.3 V rating |

`.ci/run` installs what CI needs (make, patch, numpy, pytest, matplotlib) and calls `make check`.

## Tools

| Tool | Use |
|---|---|
| `signoff` | the project's sign-off. It runs every testbench at the corners and samples of `signoff/boost.limits.toml` and holds each figure to its limit. Only its last line `SIGNOFF PASS` is signed off; `SIGNOFF OPEN` means that everything that failed is on the pending list. |
| ngspice 45 with the kit's OSDI models | every simulation |
| IHP SG13G2 kit in `$PDK_ROOT` | devices, resistors, MIM capacitors |
| Python 3 with numpy, pytest, matplotlib | waveform measurements (`kolsense/`), their tests, plots |

## Layout of the repository

| Folder | Contents |
|---|---|
| `circuits/` | one subcircuit a block; `boost.sp` is the top level, included by the converter testbenches |
| `benches/` | ngspice testbenches of the specification rows; `benches/blocks/` the block testbenches; `benches/parts/` the converter testbench parts |
| `kolsense/` | measurements of the converter testbenches, the gate-length check, plots |
| `signoff/` | the locked limits, the project's configuration and the pending list |
| `tests/` | tests of the measurement code; `tests/cases/` their inputs |
| `doc/` | design review, design notes, plots |

## Simulation cost

A simulated microsecond (one clock cycle) of the whole converter costs 27 to 31 s of one core,
measured as the wall time of each steady-state run over its simulated time in the CI run of 878c160, with
eight runs sharing the eight cores (27 s at ff_hot, 29 s at tt, 31 s at ss_cold). The converter
runs use a 0.5 ns step limit with tight tolerances (review item D1), about 20 % slower than the
1 ns limit first used. A 40 to
50 us steady-state run takes 18 to 26 minutes, a 100 us load-step run about 45 minutes and the
122 us start-up run about 55 minutes. signoff runs the rows in their order, so the start-up and
load-step runs start after the steady-state runs, and CI takes about the longest steady run plus
the start-up run. Every converter bench sets `minutes` with room for a slow corner on a loaded
machine. The whole `make check` took 87 minutes of wall time on the 8 cores of the CI machine
(CI run of 878c160), over the 30 minutes aimed at. The sign-off run of the LX capacitor took
101 minutes, with block testbenches sharing the cores.
