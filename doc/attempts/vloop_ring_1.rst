vloop_ring, attempt 1: compensation scaled by three
===================================================

In the sign-off run of the LX capacitor the load-step run at tt read ring ratios of 0.83 and 1.41.
After the 10 to 100 mA step at 1.6 V, VOUT fell for about 20 us to 155 mV under its level before
the step, and after the 80 to 100 mA step it was still falling at the end of the run. The error
amplifier (11 uS, 40 dB, ``blk_error_amp`` at tt) drives a 70 pF capacitor through 340 kOhm. An estimate
from these values puts the crossover near 14 kHz, a little above the 6.7 kHz zero, and VC can move only at the
amplifier's output current over about 72 pF.

We tried the same zero at a third of the capacitance: XRZ three times longer (1.02 MOhm), XCC
at a third of its area (23 pF) and XCP at a third (0.67 pF), so the mid-band gain and the
crossover rise about three times.

Result (``signoff sim signoff/boost.toml load_step --corner tt``, the tree of 9ab835f with this
change): ring ratios 0.137 and 0.168 against the 0.25 limit. VOUT fell 85 mV after the 10 to
100 mA step, with its low at 18 us instead of 29 us, and then recovered slowly (3.289 V at the
end of the run against 3.302 V before the step).

Not run yet: the load-step run at ss_cold and ff_hot, the start-up runs (the soft-start hold and
the anti-windup act on the smaller capacitor), the steady runs and ``blk_error_amp``.
