steady_drift, attempt 1: faster voltage loop and refitted initial conditions
============================================================================

steady_drift read 57 mV at ff_hot, 2.4 V and 10 mA (VOUT climbing, see vout_10ma) and 3.3 to
4.3 mV in the 100 mA runs. We changed the loop as in the second vloop_ring attempt, lifted zero
current to 50 mV (second vout_10ma attempt), raised the constant of the fitted VC by 80 mV
(50 mV of sense offset and 30 mV from the first runs) and preset VOUT higher by 1.5 us of the
load current, because the inductor starts at 0 A.

Results (``signoff sim signoff/boost.toml steady --corner C --at vdd=V --at iload=I``):

+---------+-------+--------+--------+----------+
| Corner  | VIN   | Load   | XCP    | drift    |
+=========+=======+========+========+==========+
| tt      | 1.6 V | 100 mA | 0.6 pF | 1.30 mV  |
+---------+-------+--------+--------+----------+
| ff_hot  | 2.4 V | 10 mA  | 0.6 pF | 3.78 mV  |
+---------+-------+--------+--------+----------+
| ss_cold | 1.6 V | 10 mA  | 0.6 pF | 1.24 mV  |
+---------+-------+--------+--------+----------+
| ss_cold | 1.6 V | 100 mA | 0.6 pF | 5.90 mV  |
+---------+-------+--------+--------+----------+
| ss_cold | 1.6 V | 100 mA | 1.5 pF | 6.79 mV  |
+---------+-------+--------+--------+----------+
| ff_hot  | 2.4 V | 100 mA | 1.5 pF | 5.46 mV  |
+---------+-------+--------+--------+----------+
| tt      | 2.0 V | 50 mA  | 1.5 pF | 0.74 mV  |
+---------+-------+--------+--------+----------+

The misses come from the start of the run. At 10 mA VC jumps as VDDC rises in the first
nanoseconds and the first on-time overshoots (design notes). At ss_cold and 100 mA the fitted VC
sits about 25 mV above where the run settles, and VOUT then crosses 3.3 V and keeps rising
through the last 10 us on the zero's 44 us time constant. At ff_hot, 2.4 V and 100 mA the fitted VC
is about 50 mV high (0.47 V against 0.42 V) and VOUT overshoots to 3.325 V before it falls to
3.278 V and recovers.
