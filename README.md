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
| gain_error | at most 4 % | 3.02 % at mid codes, trim not applied | ss_cold, sample 4 of 8 | schematic | met before trim |
| offset_sigma | at most 2 mV | 0.87 mV | tt, 30 samples | schematic | met |
| sense_pm | at least 55 deg | 57.0 deg | ff_hot, 400 mA | schematic | met |
| vout_10ma | at most 3 % | 0.93 % at tt | ss_cold and ff_hot runs stop | schematic | open |
| vout_100ma | at most 3 % | 3.17 % | ss_cold (tt 0.40 %, ff_hot 0.63 %) | schematic | open |
| ipk_jitter | at most 2 % | 11.2 % | ss_cold (tt 10.6 %, ff_hot run stops) | schematic | open |
| startup | at most 100 us | runs stop after 49 to 82 us | every corner | schematic | open |
| regulation_typ | at most 3 % | 0.91 % | tt, 2.0 V, 50 mA | schematic | met |
| vloop_ring | at most 0.25 | runs stop before the steps | every corner | schematic | open |
| bias_current | at most 300 uA | run stops at 2.2 us | tt | schematic | open |
| bias_startup | at most 10 us | 1.43 us | ff_hot | schematic | met |
| model_agreement | at most 1 % | model not built | | | open |
| efficiency (stretch) | at least 85 % | 84.0 % | tt, 2.0 V, 50 mA, 29 us run | schematic | missed |
| steady_drift (own) | at most 3 mV | 30 mV | ss_cold, 100 mA | schematic | open |
| startup_drift (own) | at most 3 mV | runs stop | every corner | schematic | open |
| startup_100ma (own) | settles | VOUT stalls at 1.73 V | ff_hot (tt and ss_cold runs stop) | schematic | open |

All figures come from the CI run of `make check` (`signoff run signoff/boost.toml` in a fresh clone,
47 minutes on 8 cores), except regulation_typ and efficiency, which come from `signoff sim
signoff/boost.toml steady --corner tt --at vdd=2.0 --at iload=0.05`, the same run that CI makes
for those rows. "Runs stop" means that ngspice ended the run with 'timestep too small' (see
`doc/design_notes.rst`). The R8 power-up run (`make power-up`, VIN 2.4 V, DVDD 0 V) keeps GN at or
under 0.68 V and the cell current under 0.45 mA at every corner.

![steady state at tt](doc/img/steady_tt.png)

![start-up at tt](doc/img/startup_tt.png)

The steady-state plot comes from the regulation_typ run above. The start-up plot is the CI run at
tt, 1.6 V and 10 mA, which stopped at 68 us with VOUT at 2.25 V.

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

The converter has 404 sg13_hv devices. One simulated clock cycle costs about 25 s of one core
with the 0.25 ns step limit of the steady-state testbench, and about 17 s with the 0.5 ns limit
of the start-up and load-step testbenches (runs at tt, 2.0 V, 50 mA, on this project's CI
machine). A converter testbench of 34 to 125 us therefore takes 14 to 40 minutes, which is why
every converter bench sets `minutes`. The whole `make check` took 47 minutes of wall time and 261 minutes of CPU on the 8 cores of the CI machine, over the 30 minutes aimed at.
