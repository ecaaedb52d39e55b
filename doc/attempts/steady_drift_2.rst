steady_drift, attempt 2: bias settled before the first edge, and VC refitted
============================================================================

The first attempt left 13.3 mV at ss_cold, 10 mA, 5.90 mV at ff_hot, 2.4 V, 100 mA, 4.90 mV at
ff_hot, 2.4 V, 10 mA and 3.13 mV at tt, 2.0 V, 10 mA. A 3 us run at tt, 2.0 V and 10 mA with the
bias nodes saved showed where the start goes wrong: VDDC comes up in 20 ns, the controller's bias
(PG, the error amplifier's PB) settles in about 0.8 us, and meanwhile VC is kicked from 0.29 V to
0.49 V and VCMD starts near 1.7 V. With the first clock edge at 0.2 us the first two inductor
peaks were 0.18 and 0.21 A against about 0.13 A, VOUT rose 20 mV in 3 us, and at 10 mA the fast
sink then fired.

We changed the steady testbench, not the circuit:

- the clock's first rising edge comes at 1 us, after the bias has settled (a tanh gate holds the
  clock low until then);
- the inductor starts at the current that decays to the estimated valley by that edge, through
  the inductor's 0.98 Ohm and about 0.2 Ohm of PMOS switch (time constant L/R), and VOUT starts
  below 3.3 V by the charge that the inductor then gives less the load's;
- VC is refitted to where the 25 us runs with those presets settled at the six points that the
  row judges: 2.09 V/A of estimated peak current, 0.575 V per unit of duty, less 0.264 V. The
  worst of the five points used in the fit is 31 mV off, because the same VC serves every corner,
  while the ramp's slope and the comparator's offset move it by about 0.1 V between ss_cold and
  ff_hot.

Results, in single runs (``signoff sim`` of the steady testbench at each point, with 0.6 pF on VC
and the high clamp tap at 1.1 V):

+---------+-------+--------+---------------+---------------+
| Corner  | VIN   | Load   | attempt 1, CI | this attempt  |
+=========+=======+========+===============+===============+
| tt      | 2.0 V | 10 mA  | 3.13 mV       | 1.13 mV       |
+---------+-------+--------+---------------+---------------+
| tt      | 2.0 V | 100 mA | 0.90 mV       | 2.44 mV       |
+---------+-------+--------+---------------+---------------+
| ss_cold | 1.6 V | 10 mA  | 13.3 mV       | 0.29 mV       |
+---------+-------+--------+---------------+---------------+
| ss_cold | 1.6 V | 100 mA | 0.35 mV       | 1.58 mV       |
+---------+-------+--------+---------------+---------------+
| ff_hot  | 2.4 V | 10 mA  | 4.90 mV       | 6.83 mV       |
+---------+-------+--------+---------------+---------------+
| ff_hot  | 2.4 V | 100 mA | 5.90 mV       | 2.07 mV       |
+---------+-------+--------+---------------+---------------+

Five of the six points now hold 3 mV. At ff_hot, 2.4 V and 10 mA the preset VC (0.163 V) is about
40 mV above where the run is heading, and near the light-load floor 40 mV of VC is only about
14 mA of peak current, so VC falls about 1.5 mV a microsecond and VOUT rises 0.7 mV a
microsecond through the whole run. The CI run of 5f28d1f read the same six figures.
