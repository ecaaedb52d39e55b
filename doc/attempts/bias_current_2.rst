bias_current, attempt 2: the latches of attempt 1 with 1000 Newton iterations a time point
==========================================================================================

The trim shifters of attempt 1, with the converter testbenches allowed up to 1000 Newton
iterations a time point (itl4) instead of 100 (tree of d283e5c). With 100 iterations the steady
run at ss_cold, 1.6 V and 10 mA stopped at 13.5855 us; with 1000 it finished its 25 us.

In the CI run of d283e5c every converter run finished, and:

* bias_current read 299.74 uA at 32/16 and 299.77 uA at 31/15, under the 300 uA limit.
* Every other figure agreed with that of the CI run of ea56f55 within one unit of its last
  given digit, except ipk_jitter at ss_cold (0.685 against 0.680 %) and startup_drift: 16.74 mV
  at ff_hot against 14.5, 9.45 mV at ss_cold against 9.46, 3.86 mV at tt against 3.83.

Two single start-up runs at ff_hot, 1.6 V and 10 mA (``signoff sim``, side by side) separate the
two changes:

+---------------------------------------+-----------+--------------+
| Circuit and setting                   | settle_us | drift        |
+=======================================+===========+==============+
| ratioed shifters, 1000 iterations     | 83.955    | 14.55 mV     |
+---------------------------------------+-----------+--------------+
| latch shifters, 100 iterations        | 83.955    | 16.80 mV     |
+---------------------------------------+-----------+--------------+

So the latches, not the iteration limit, move startup_drift at ff_hot from 14.5 to 16.8 mV, by
more than a tenth, while the settling time and the VOUT peak (3.3467 and 3.3466 V) stay the same.
A change that worsens startup_drift by more than a tenth is left out, so the latches were taken
out again, and with them the iteration limit, which showed no other use: the load step at tt
with abstol 1 nA (tree of 384fa04) stopped at the same time point with 1000 iterations as with
100.
