vloop_ring, attempt 4: a fast source on the compensation capacitor
==================================================================

In the CI run of 5f28d1f VOUT falls for 12 to 18 us after the 10 to 100 mA step (to 3.178 V at tt
and 3.145 V at ff_hot), because VC has to rise by about 0.4 to 0.6 V and the error amplifier
gives at most its 2 uA tail into the 54 to 60 pF of the compensation capacitor, 33 to 37 mV a
microsecond. We tried the counterpart of the fast sink: a comparator node on the same mirrors
(the reference side against 1.2 times the feedback side) that rises once FB is about 1 % below
VREF, and then switches 5 uA from the amplifier's PMOS bias into the compensation node, about
83 mV a microsecond more.

Result (``signoff sim`` of the load-step testbench at 1.6 V on the circuits of 5f28d1f with the
six devices added, single runs):

+---------+--------------------+----------------------+
| Corner  | CI run of 5f28d1f  | with the fast source |
+=========+====================+======================+
| tt      | 1.93 and 0.94      | 0.93 and 1.29        |
+---------+--------------------+----------------------+
| ff_hot  | 0 and 0.72         | 0.51 and 1.18        |
+---------+--------------------+----------------------+

(the 10 to 100 mA and the 80 to 100 mA step; at most 0.25 allowed)

The undershoot after the large step is shallower (3.195 V at tt, 3.179 V at ff_hot) and VOUT is
back at 3.3 V about 20 us after the step instead of staying near 3.2 V, but the compensation
node then stands too high, VOUT overshoots to 3.33 to 3.36 V, and after the small step VOUT
swings between about 3.28 and 3.35 V with a period near 12 us as the fast source and the fast
sink take turns. The source is not in the circuit, and its start-up run was not finished. A
slew aid that stops well before the error closes, or a larger amplifier tail with the zero
resistor scaled to keep the crossover, is what is left to try.
