vloop_ring, attempt 3: a faster loop with the zero held
=======================================================

The averaged model of the second attempt reaches a ring ratio of 0.25 only near a 50 kHz
crossover. We tried the closest network that keeps a zero near 5 kHz: XRZ 1.6 times longer
(2286 um, about 1.16 MOhm at tt), XCC 134 x 134 um (27 pF) and XCP 20 x 20 um (0.6 pF). gm is
unchanged, so the crossover moves up by 1.6 times, to about 48 kHz at tt. The phase margin of
the hand estimate (integrating plant, zero at 5 kHz, XCP pole at 230 kHz, the right-half-plane
zero at 1.6 V and 100 mA and half a cycle of delay) is about 52 degrees, under the 60 degrees of
review item D10. The run used the blanking of 5fe5fe6 with the earlier ramp (18 um series
resistor).

Result (``signoff sim signoff/boost.toml load_step --corner tt --at vdd=1.6``): ring ratios of
0.584 and 0.744 for the 10 to 100 mA and the 80 to 100 mA step, against 1.97 and 1.19 with the
present network and 0.25 allowed.

The ratio falls by a factor of two to three but stays over its limit, and the network already
costs the phase margin that review item D10 asks for. A crossover high enough for 0.25 leaves
30 to 45 degrees of margin in the model, so the row is out of reach of the type II loop within
the crossover band and margin of review item D10. The network is not in the circuit, and the
runs at ss_cold and ff_hot were not made.
