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
| gain_error | at most 4 % | 2.98 % at mid codes, trim not applied | ss_cold, sample 4 of 8 | schematic | met before trim |
| offset_sigma | at most 2 mV | 0.87 mV | tt, 30 samples | schematic | met |
| sense_pm | at least 55 deg | 57.5 deg | ff_hot | schematic | met |
| vout_10ma | at most 3 % | 10.3 % | ff_hot, 2.4 V (tt 0.90 %, ss_cold 0.66 %) | schematic | open |
| vout_100ma | at most 3 % | tt run stops at 21.7 us | tt, 2.0 V (ss_cold 0.54 %, ff_hot 0.23 %) | schematic | open |
| ipk_jitter | at most 2 % | 2.33 % | ss_cold (tt 0.29 %, ff_hot 0.17 %) | schematic | open |
| startup | at most 100 us | 80.1 us at ss_cold, 69.9 us at ff_hot | the tt run stops at 68 us with VOUT at 3.08 V | schematic | open |
| regulation_typ | at most 3 % | 0.31 % | tt, 2.0 V, 50 mA | schematic | met |
| vloop_ring | at most 0.25 | 2.19 | ff_hot, 10 to 100 mA step (tt 0.76 and 1.37; the ss_cold run stops at 12.8 us) | schematic | open |
| bias_current | at most 300 uA | 228 uA | tt | schematic | met |
| bias_startup | at most 10 us | 1.43 us | ff_hot | schematic | met |
| model_agreement | at most 1 % | model not built | | | open |
| efficiency (stretch) | at least 85 % | 92.0 % | tt, 2.0 V, 50 mA | schematic | met |
| steady_drift (own) | at most 3 mV | 60 mV | ff_hot, 10 mA (tt 100 mA run stops) | schematic | open |
| startup_drift (own) | at most 3 mV | 21.9 mV | ff_hot (ss_cold 6.1 mV, the tt run stops) | schematic | open |
| startup_100ma (own, `make startup-100ma`) | settles within 150 us | not run since the start-up changes | | schematic | open |

All figures come from the CI run of `make check` (`signoff run signoff/boost.toml` in a fresh
clone, 59 minutes on 8 cores). "Runs stop" means that ngspice ended the run with 'timestep too
small' (review item D1 of the design review). The R8 power-up run (`make power-up`, VIN
2.4 V, DVDD 0 V) kept GN at or under 0.68 V and the cell current under 0.45 mA at every corner
when it was last run, before the start-up changes of review item D2; it has not been rerun since.

The start-up no longer stalls: with the VC clamp that follows VDDC, the maximum duty and the
wider sense output select, VOUT climbs steadily from the cell (review item D2). At ss_cold and
ff_hot it settles in 80.1 and 69.9 us with a peak of 3.34 and 3.38 V, an inductor peak of 0.46 and
0.53 A and a largest duty of 0.84 and 0.74. The tt run stops at a low-side turn-off edge at 68 us,
so the row is still open at tt.

![steady state at tt](doc/img/steady_tt.png)

![start-up at tt](doc/img/startup_tt.png)

The steady-state plot comes from the regulation_typ run of the CI run. The start-up plot is the CI
run at tt, 1.6 V and 10 mA, up to its stop at 68 us.

The pending list (`signoff/pending`) holds every row that is not met yet, with its reason and
best figure, and the parts that are not built yet.

## Use

On a fresh machine with the tools below:

| Command | What it does |
|---|---|
| `make` | runs the converter at typical (start-up at 1.6 V and 10 mA, steady state at 2.0 V and 50 mA), prints its figures and writes `doc/img/startup_tt.png` and `doc/img/steady_tt.png` |
| `make check` | what CI runs: the tests of the project's own measurement code (pytest), the gate-length check of review item R10, then `signoff run` on every configuration in `signoff/`, and prints `signoff/pending` |
| `make power-up` | the power-up run of review item R8 (VIN at 2.4 V with DVDD at 0 V) at the three corners |
| `make startup-100ma` | start-up at 1.6 V into 100 mA at the three corners (150 us runs, about an hour of CPU each), outside CI |
| `make blocks` | the block testbenches at the three corners, among them the readable sense current against VDDC (`blk_sense_range`) |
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

A simulated microsecond (one clock cycle) of the whole converter costs 21 to 24 s of one core,
measured as the wall time of each converter run over its simulated time in the CI run, with eight
runs sharing the eight cores (21 s at ff_hot, 23 s at tt, 24 s at ss_cold). The converter runs
use a 1 ns step limit with tight tolerances (review item D1), so a 40 to 50 us steady-state run
takes 14 to 20 minutes, a 100 us load-step run about 40 minutes and the 122 us start-up run about
50 minutes. The start-up run sets the CI time: EN rises at 2 us, and the run must cover the 100 us
limit and the 20 us for which VOUT has to stay in the 3 % band. signoff starts the steady runs of
the first rows before it, so CI takes about the longest steady run plus the start-up run. Every
converter bench sets `minutes` with room for a slow corner on a loaded machine.
The whole `make check` took 59 minutes of wall time on the 8 cores of the CI machine, over the 30
minutes aimed at.
