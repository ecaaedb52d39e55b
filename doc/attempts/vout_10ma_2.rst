vout_10ma, attempt 2: zero current at 50 mV on both comparator inputs
=====================================================================

At ff_hot, 2.4 V and 10 mA VOUT climbed to 3.59 V (9.66 %), because the ramp's NMOS sinks on VF
and VCMD hold the command at 0.1 V or more, about 0.1 A, while that load needs a peak near
80 mA. This time we moved zero current off ground instead of shifting the command alone.

XMOFF in pwm_comp (PMOS 80/1 um, ten times the comparator's 5 uA bias unit) drives 50 uA into the
1 kOhm rppd sense resistor. VSENSE then reads 50.8 mV at tt, 53.6 mV at ss_cold and 47.6 mV at
ff_hot with no current (``blk_pwm_comp``). The bias core is rppd as well, so the shift follows
the sense resistor. On the command side the low and high clamp taps of error_amp moved one
ladder unit (50 mV) up and VCLTRK became 0.53 VDDC - 0.36 V, so the clamps keep their currents
and the sense path's readable range at low VDDC. The ramp itself is unchanged. VC now settles
50 mV higher for the same current, and the command's sinks stay in saturation down to a peak of
about 50 mA. The comparator's delays stayed at 6 to 20 ns and its latch checks passed at all
three corners.

Results (``signoff sim signoff/boost.toml steady --corner ff_hot --at vdd=2.4 --at iload=0.01``):

+--------------------------+-----------+---------+---------------+
| Network                  | vout_10ma | drift   | VC at the end |
+==========================+===========+=========+===============+
| gm Rz 5.7, zero 4.6 kHz  | 0.17 %    | 2.27 mV | 0.159 V       |
+--------------------------+-----------+---------+---------------+
| gm Rz 8.0, zero 3.7 kHz  | 0.44 %    | 3.78 mV | 0.157 V       |
+--------------------------+-----------+---------+---------------+

The same testbench at ss_cold, 1.6 V and 10 mA reads 0.59 % and 1.24 mV with the second network.

vout_10ma is met. steady_drift at ff_hot and 10 mA is not, because of the start of the run: VC
jumps as VDDC rises in the first nanoseconds, the first on-time then runs to about 0.2 A, and
VOUT rises 20 mV above its preset before the loop pulls it back at the zero's slow rate.
