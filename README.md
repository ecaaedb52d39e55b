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
| gain_error | at most 4 % | 0.482 % after trim | ss_cold, sample 4 of 8 (ff_hot 0.386 %, tt 0.271 %) | schematic | met |
| offset_sigma | at most 2 mV | 1.00 mV | tt, 30 samples | schematic | met |
| sense_pm | at least 55 deg | 67.3 deg | ff_hot, 400 mA (tt 70.3, ss_cold 70.8) | schematic | met |
| vout_10ma | at most 3 % | 1.01 % | ff_hot, 2.4 V (ss_cold 0.68 %, tt 0.41 %) | schematic | met |
| vout_100ma | at most 3 % | 0.94 % | ff_hot, 2.4 V (ss_cold 0.32 %, tt 0.21 %) | schematic | met |
| ipk_jitter | at most 2 % | 0.94 % | ss_cold, 1.6 V, 100 mA (ff_hot 0.79 %, tt 0.074 %) | schematic | met |
| startup | at most 100 us | 90.9 us | ff_hot (ss_cold 87.8 us, tt 79.2 us) | schematic | met |
| regulation_typ | at most 3 % | 0.176 % | tt, 2.0 V, 50 mA | schematic | met |
| vloop_ring | at most 0.25 | 1.76 | tt, 10 to 100 mA (tt 1.53, ss_cold 1.64 and 1.61, ff_hot 0 and 0; the second figure of each pair is the 80 to 100 mA step) | schematic | open |
| bias_current | at most 300 uA | 292.2 uA | tt | schematic | met |
| bias_startup | at most 10 us | 1.43 us | ff_hot (tt 1.26 us, ss_cold 1.00 us) | schematic | met |
| model_agreement | at most 1 % | model not built | | | open |
| efficiency (stretch) | at least 85 % | 90.95 % | tt, 2.0 V, 50 mA | schematic | met |
| steady_drift (own) | at most 3 mV | 13.3 mV | ss_cold, 1.6 V, 10 mA (ff_hot 2.4 V 100 mA 5.90 mV and 10 mA 4.90 mV, tt 2.0 V 10 mA 3.13 mV; 0.35 and 0.90 mV at 100 mA at ss_cold and tt) | schematic | open |
| startup_drift (own) | at most 3 mV | 24.1 mV | ff_hot (tt 11.5 mV, ss_cold 6.39 mV) | schematic | open |
| startup_100ma (own, `make startup-100ma`) | settles within 150 us | not run since the start-up changes | | schematic | open |

All figures come from `.ci/run` in a fresh clone of 6a2f403 (`signoff run signoff/boost.toml`,
93 minutes on 8 cores), which ended SIGNOFF OPEN: every row that failed there is on the pending
list with its figure. gain_error is a figure after trim: the trim procedure sets both codes of
every sample at 27 C and 2.0 V in TEST and then measures the same die at the corner. The planted
fault (the bias start-up device left unconnected) is caught by bias_startup in the same run.

The sense core biases its mirror cascodes from a fixed 0.3 V, repeats every trim unit as an
instance of its own, and takes its offset step from a resistor-set unit current, so the step
holds 0.247 to 0.255 mV from -40 to 125 C (`blk_sense_steps`). At ss_cold the replica still
recovers from a negative valley before turn-off in only 5 of 8 samples.

The voltage loop crosses over at 26 to 31 kHz at 1.6 V and 100 mA with an rppd zero resistor
that tracks the gm (`blk_error_amp`), and 40 uA into the sense resistor puts zero current at
40 mV on both comparator inputs, so the command reaches the light-load peaks. The loop recovers
from a load step on the 44 us time constant of its zero, longer than the 20 cycles that the
load-step testbench reads, so vloop_ring reads up to 1.76. The 25 us steady runs start with the
controller's bias nodes at 0 V, and the first inductor peak overshoots, so the runs at 10 mA and
at ff_hot have not settled by their last 10 us (steady_drift).

Blanking ends 50 to 60 ns after the low-side gate rises, longer than the 40 ns of the plan,
because at ss_cold the replica rings for about 40 ns after turn-on. The slope compensation is
0.35 to 0.56 V/us, because at 1.6 V and 100 mA the losses stretch the duty to about 0.68. With
that ramp, VC at ff_hot, 1.6 V and 100 mA needs about 0.8 V, near its 0.85 V clamp, and VOUT
sags there to 3.19 V in the steady run and to 3.12 V after the load steps (pending list,
clamp_1v6). No locked row judges that point.

An overvoltage comparator in the error amplifier ends the on-time and holds the switch off once
FB is about 5 % above VREF, in every mode, and every logic pin is pulled down inside the macro.
With TEST high, EN low and VOUT not held at 2.4 V and 10 mA, VOUT peaks at 3.47 to 3.49 V
(`make test-mode`), and with DVDD at 0 V and every pin open the switch stays off and the cell
draws at most 0.41 mA (`make power-up`). Both runs were made on the tree of 7dc9373, before
the loop, sense-core, blanking and ramp changes joined it, and were not repeated since.

![steady state at tt](doc/img/steady_tt.png)

![start-up at tt](doc/img/startup_tt.png)

Both plots come from the CI run of 6a2f403 named above: the regulation_typ run (tt, 2.0 V,
50 mA) and the start-up run at tt, 1.6 V and 10 mA.

The pending list (`signoff/pending`) holds every row that is not met yet, with its reason and
best figure, and the parts that are not built yet.

## Use

On a fresh machine with the tools below. Both commands install the Python packages of
`requirements.txt` first.

| Command | What it does |
|---|---|
| `make` | runs the converter at typical, the start-up at 1.6 V and 10 mA and the steady state at 2.0 V and 50 mA side by side, prints their figures and writes `doc/img/startup_tt.png` and `doc/img/steady_tt.png` |
| `make check` | what CI runs: the tests of the project's own measurement code (pytest), the gate-length check of review item R10, then `signoff run` on every configuration in `signoff/`, and prints `signoff/pending` |
| `make power-up` | the power-up run of review item R8 (VIN at 2.4 V, DVDD at 0 V, every logic pin open) at the three corners |
| `make test-mode` | the converter at 2.4 V with TEST high at the three corners: in trim mode (EN low) and in operation (EN high) at 100 mA (review item D6), and in trim mode at 10 mA with VOUT not held, where the overvoltage comparator must keep VOUT at or under 3.6 V (review item D8) |
| `make startup-100ma` | start-up at 1.6 V into 100 mA at the three corners (up to 177 us each, about 1.5 hours of CPU), outside CI |
| `make blocks` | the block testbenches at the three corners, among them the readable sense current against VDDC (`blk_sense_range`) |
| `make crossings` | the block testbenches and the sense benches once at the crossed corners (nominal die), outside CI, recorded in the document "Crossed corners" |
| `make gate-length` | lists every sg13_hv device whose gate length is under the 3.3 V rating |

`.ci/run` installs what CI needs (make and patch from Debian, the Python packages of
`requirements.txt`) and calls `make check`.

## Tools

| Tool | Use |
|---|---|
| `signoff` | the project's sign-off. It runs every testbench at the corners and samples of `signoff/boost.limits.toml` and holds each figure to its limit. Only its last line `SIGNOFF PASS` is signed off; `SIGNOFF OPEN` means that everything that failed is on the pending list. |
| ngspice 45 with the kit's OSDI models | every simulation |
| IHP SG13G2 kit in `$PDK_ROOT` | devices, resistors, MIM capacitors |
| Python 3 with numpy, pytest, matplotlib (`requirements.txt`) | waveform measurements (`kolsense/`), their tests, plots |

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

A simulated microsecond of the whole converter costs 34 to 50 s of one core in the CI run of
6a2f403, taken as the wall time of each run over its simulated time with up to eight runs (and
at times two more runs outside CI) sharing the eight cores. Before the sense core's trim units
became instances of their own (85 more devices in every converter run) and the overvoltage
comparator and the pull-downs were added, the 25 us steady run at tt took 712 s with KLU, 28.5 s
a microsecond (design notes).

| Runs | Simulated, each | Wall time, each |
|---|---|---|
| steady state, 10 runs | 25 us | 15.6 to 20.9 min |
| load step, 3 runs | 55.5 us | 35.7 to 39.3 min |
| start-up, 3 runs | until VOUT has held the band for 25 us, at most 127 us | 64.3 min (tt, 106.8 us), 70.0 min (ss_cold, 114.8 us) and 66.3 min (ff_hot, 117.9 us) |
| bias current | 15 us | 11.9 min |

signoff runs the rows in the order of the limits file, so the three start-up runs begin only
after the steady-state runs, about 22 minutes in, and the slowest of them sets the wall time.
`make check` took 93 minutes on 8 cores, against the 45 minutes aimed at (review item
D11, pending list). Every converter bench sets `minutes` with room for a slow corner on a loaded
machine.
