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
| gain_error | at most 4 % | 0.683 % after trim | ss_cold, sample 4 of 8 (ff_hot 0.444 %, tt 0.398 %) | schematic | met |
| offset_sigma | at most 2 mV | 1.01 mV | tt, 30 samples | schematic | met |
| sense_pm | at least 55 deg | 67.5 deg | ff_hot, 400 mA (tt 70.4, ss_cold 70.9) | schematic | met |
| vout_10ma | at most 3 % | 0.308 % | ff_hot, 2.4 V (ss_cold 0.131 %, tt 0.239 %) | schematic | met |
| vout_100ma | at most 3 % | 0.609 % | ss_cold, 1.6 V (ff_hot 0.609 %, tt 0.433 %) | schematic | met |
| ipk_jitter | at most 2 % | 0.680 % | ss_cold, 1.6 V, 100 mA (ff_hot 0.637 %, tt 0.267 %) | schematic | met |
| startup | at most 100 us | 87.0 us | ss_cold (ff_hot 84.0 us, tt 76.0 us) | schematic | met |
| regulation_typ | at most 3 % | 0.157 % | tt, 2.0 V, 50 mA | schematic | met |
| vloop_ring | at most 0.25 | 1.94 | tt, 10 to 100 mA (tt 0.95, ss_cold 1.36 and 1.13, ff_hot 0 and 0.72; the second figure of each pair is the 80 to 100 mA step) | schematic | open |
| bias_current | at most 300 uA | 310.1 uA | tt, trim codes 31/15 (32/16: 302.0 uA) | schematic | open |
| bias_current_32_16 (own) | at most 300 uA | 302.0 uA | tt | schematic | open |
| bias_current_31_15 (own) | at most 300 uA | 310.1 uA | tt | schematic | open |
| bias_startup | at most 10 us | 1.43 us | ff_hot (tt 1.26 us, ss_cold 1.00 us) | schematic | met |
| model_agreement | at most 1 % | model not built | | | open |
| efficiency (stretch) | at least 85 % | 90.89 % | tt, 2.0 V, 50 mA | schematic | met |
| steady_drift (own) | at most 3 mV | 2.59 mV | ff_hot, 2.4 V, 10 mA (ff_hot 100 mA 2.07 mV, tt 10 mA 1.52 mV and 100 mA 2.44 mV, ss_cold 10 mA 0.34 mV and 100 mA 1.58 mV) | schematic | met |
| startup_drift (own) | at most 3 mV | 14.5 mV | ff_hot (ss_cold 9.46 mV, tt 3.83 mV) | schematic | open |
| vout_10ma_edge (own) | at least 0 mV | 76.4 mV | ss_cold, 2.4 V, 10 mA, from 3.399 V (VOUT ends at 3.305 V) | schematic | met |
| startup_100ma (own, `make startup-100ma`) | settles within 150 us | not run since the start-up changes of review item D2 | | schematic | open |

The start-up time is taken from EN with VOUT already precharged through the PMOS switch to about
one diode below the cell, as it is once the cell has been applied for some tens of microseconds.
With EN raised as the cell is applied, the start-up at slow transistors and -40 C fails the
100 us limit.

All figures but the bias_current rows come from `.ci/run` in a fresh clone of ea56f55 (`signoff run signoff/boost.toml`,
52 minutes on 8 cores with nothing else running, see Simulation cost), which ended SIGNOFF
OPEN: every row that failed there is on the pending list with its figure. gain_error is a figure
after trim: the trim procedure sets both codes of every sample at 27 C and 2.0 V in TEST and then
measures the same die at the corner. The planted fault (the bias start-up device left
unconnected) is caught by bias_startup in the same run. vout_10ma_edge starts the converter at
2.4 V and 10 mA with slow transistors at -40 C in the state that holds VOUT at 3.399 V, the
upper edge of the band, and reads how far VOUT's cycle mean comes back over 20 us (its first five
cycles less its last five), so that a loop that has lost control there shows.

bias_current is the controller's current at tt, 2.0 V and 50 mA, switching at 1 MHz, with VDDC
and the low-side driver each on a 3.3 V source of its own, so that gate charge stays out: the
controller's source, the divider and the selector's VIN and VOUT pins, less twice the ISNS
current while the low-side switch is on (the replica flows through both sides of the mirror),
over the last 5 of 15 cycles. The keep-alive sink that ISNS carries in the off-time counts as
bias; DVDD and the pin pull-downs are left out. The run is made at the trim codes 32/16 and
31/15 (rows bias_current_32_16 and bias_current_31_15) and bias_current takes the larger. Each
static trim level shifter draws about 1.2 uA from VDDC while its input is high, so the figure
grows with the number of trim bits set. The bias figures come from a single bias_current run at
tt on the tree of 4d98dd0, whose netlist CI runs (pending list; design notes).

The sense core biases its mirror cascodes from a fixed 0.3 V, draws each trim bit as one device
of its unit fingers, and takes its offset step from a resistor-set unit current, so the step
holds 0.247 to 0.255 mV from -40 to 125 C (`blk_sense_steps`). A floor on the amplifier's
compensation node (XMVF) keeps the replica's gate near its working point while the inductor
current is negative. In sense_trim's valley case the replica reads the current again within
266 ns of its zero crossing in 22 of the 24 samples, but in ss_cold samples 2 and 5 it has not
by the end of the case, 288 ns after the crossing (CI run of ea56f55, pending list). The
loop can command the light-load peaks at 2.4 V, slow transistors and -40 C (vout_10ma_edge). The
floor still conducts at the node's working level (a few nA by estimate, not measured), so the
amplifier's gain at 10 Hz is 68.5 to 70.9 dB (`sense_loop`, same run), under the 85 dB of review
item R6 (pending list).

The voltage loop crosses over at 30.5, 32.7 and 26.6 kHz at 1.6 V and 100 mA with 62.6, 60.4
and 65.0 degrees of margin at tt, ss_cold and ff_hot (`blk_error_amp` on the tree of 5f28d1f),
with an rppd zero resistor that tracks the gm, and 40 uA into the sense resistor puts zero
current at 40 mV on both comparator inputs, so the command reaches the light-load peaks. The
loop recovers from a load step on the 44 us time constant of its zero, longer than the 20
cycles that the load-step testbench reads, so vloop_ring stays open. At ff_hot the 10 to 100 mA
step is also slew-limited: VC has to rise about 0.57 V, and the error amplifier's 2 uA tail
charges its 54 pF at about 37 mV/us, so VOUT falls for about 18 us, to 3.137 V (lowest sample
in the CI run of ea56f55; design notes).

The steady runs hold the clock low for the first microsecond, while the controller's bias
settles, and start the inductor and VOUT where that wait leaves them at the estimated valley and
at 3.3 V. Their VC preset is one fit over the three corners, 31 mV off at its worst point (single
steady runs on the tree of 5f28d1f, design notes), and every steady run in the CI run of ea56f55
ends with at most 2.59 mV of drift over its last 10 us (steady_drift, ff_hot, 2.4 V, 10 mA).

Blanking ends 50 to 60 ns after the low-side gate rises, longer than the 40 ns of the plan,
because at ss_cold the replica rings for about 40 ns after turn-on. The slope compensation is
0.35 to 0.56 V/us, because at 1.6 V and 100 mA the losses stretch the duty to about 0.68. With
that ramp VC needs about 0.87 V at ff_hot, 1.6 V and 100 mA, so the high clamp of VC sits at 1.05
to 1.07 V (`blk_error_amp` on the tree of 5f28d1f), one ladder tap of 1.1 V.

An overvoltage comparator in the error amplifier ends the on-time and holds the switch off once
FB is about 5 % above VREF, in every mode, and every logic pin is pulled down inside the macro.
With TEST high, EN low and VOUT not held at 2.4 V and 10 mA, VOUT peaks at 3.472, 3.472 and
3.494 V at tt, ss_cold and ff_hot (`make test-mode`), where the longest trim-mode on-time is 449
to 457 ns against the 500 ns clock high time. With DVDD at 0 V and every pin open, the switch
gate stays at or under 0.076 V at tt and ss_cold and reaches 0.46 V for a few nanoseconds at
ff_hot, and the cell draws at most 0.51 mA (`make power-up`). Both runs were made on the tree of
5f28d1f.

![steady state at tt](doc/img/steady_tt.png)

![start-up at tt](doc/img/startup_tt.png)

Both plots come from the CI run of ea56f55 named above: the regulation_typ run (tt, 2.0 V,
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

The converter testbenches run trap at reltol 3e-4 with a 0.5 ns step limit (design notes). In
the CI run of ea56f55 (8 cores, nothing else running, eight runs at a time) a simulated
microsecond of the whole converter took 26 to 33 s of wall time a run, each run on a core of
its own. reltol 3e-4 takes about a fifth fewer Newton iterations than the 1e-4 of earlier runs
(45,821 against 35,105 over 4 us at ss_cold, 1.6 V, 10 mA, single runs); the rest of the gap
to the 62 to 83 s of the CI run of the circuits of eb41edc at reltol 1e-4 is the machine: a
time point took 12.6 ms in a single run at reltol 1e-4 on the day of this run, against 21 to
28 ms in single runs on earlier days (design notes). On those days the same CI run would take
about 87 to 115 minutes (estimate from that ratio). A 1 ns step limit, or trtol 14 on top of
reltol 3e-4, stopped converter runs with 'timestep too small' (design notes).

| Runs | Simulated, each | Wall time, each (CI run of ea56f55) |
|---|---|---|
| steady state, 10 runs | 25 us, the first microsecond without switching | 10.7 to 13.4 min |
| steady state from the band edge, 1 run | 20 us | 9.6 min |
| load step, 3 runs | 55.5 us | 25.3 to 27.3 min |
| start-up, 3 runs | until VOUT has held the band for 25 us, at most 127 us | 45.6 min (tt, 103.0 us), 52.4 min (ss_cold, 114.1 us) and 49.4 min (ff_hot, 111.0 us) |
| bias current | 2 runs of 15 us, one after the other | 15.2 min (single run on the tree of 4d98dd0, beside other runs) |

signoff starts the runs in the order of the limits file, the start-up runs first, and the start-up
at ss_cold sets the wall time. `.ci/run` took 52 minutes, against the 75 minutes aimed at
(review item D11) before the sense core is drawn into every converter run (pending list). The
start-up run cannot end sooner as the converter stands: VOUT enters the band 89 us after the
run starts at ss_cold, and the 25 us that the band timer holds it are what startup_drift reads
(design notes). The steady runs at ss_cold, 1.6 V and 100 mA for vout_100ma and for ipk_jitter
are the same point, and signoff runs it twice. Every converter bench sets `minutes` with room
for a slow corner on a loaded machine.

A converter run can stop with 'timestep too small' in the first step into the current
comparator's trip. There the Newton iteration diverges and the solution turns NaN, and ngspice
retries each smaller step from that iterate, so no retry converges (three stopped runs rerun
with `set ngdebug`, design notes). Which run stops moves with any change to the netlist or the
settings. With the latch trim shifters of the bias_current attempts in the circuit, four CI runs
at four settings each stopped one converter run (design notes), so the converter testbenches
keep the netlist and settings of the CI run of ea56f55, which finished every run. A `stop when`
pause followed by `resume` stopped the converter at the pause, so a run ends early only by
stopping for good.
