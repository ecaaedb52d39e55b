vloop_ring, attempt 2: rppd zero resistor, crossover near 30 kHz
=================================================================

The network of the first attempt used an rhigh zero resistor against a gm that the rppd bias
core sets, so its crossover spread with rhigh over the corners. We made XRZ an rppd resistor.
The sense resistor in the plant is rppd too, so the crossover now follows gm alone. The network
is XRZ rppd 0.5/1429 um (727 kOhm), XCC 200 x 200 um (60 pF) and XCP 31.6 x 31.6 um (1.5 pF).

``blk_error_amp`` measures the network from the admittance at VC and computes the crossover at
1.6 V and 100 mA. VC moves the mean inductor current by about 0.7 A/V there (steady run at tt,
1.6 V, 100 mA), which the computation includes.

+---------+---------+-------+-----------+----------+-----------+--------------+
| Corner  | gm (uS) | gm Rz | Rz (kOhm) | fz (kHz) | crossover | phase margin |
+=========+=========+=======+===========+==========+===========+==============+
| tt      | 11.0    | 8.0   | 727       | 3.65     | 29.5 kHz  | 57 deg       |
+---------+---------+-------+-----------+----------+-----------+--------------+
| ss_cold | 11.8    | 9.3   | 792       | 3.05     | 31.2 kHz  | 53 deg       |
+---------+---------+-------+-----------+----------+-----------+--------------+
| ff_hot  | 9.6     | 6.4   | 669       | 4.40     | 26.1 kHz  | 61 deg       |
+---------+---------+-------+-----------+----------+-----------+--------------+

With XCP at 0.6 pF the margin was 60 to 64 degrees, but ipk_jitter at ss_cold, 1.6 V and 100 mA
read 3.23 % (design notes), so the crossover holds its band and the margin falls short of
60 degrees at tt and ss_cold.

Result (``signoff sim signoff/boost.toml load_step --corner tt --at vdd=1.6``, XCP at 0.6 pF):
the post step refuses the run, because the 54 us testbench leaves 19 whole cycles between the
steps and the measurement wants 20. Over those 19 cycles the same measurement code gives ring
ratios of 1.58 and 1.23. VOUT fell from 3.312 V to 3.208 V, reached its low 13 cycles after the
10 to 100 mA step and was still 0.1 V low at 24 us. A first rppd network at gm Rz 5.7 (crossover
near 20 kHz) gave 0.0 and 0.91, with a 125 mV low 16 cycles after the step.

Why it still misses: with an integrating plant, VOUT recovers from a load step with the time
constant of the zero (about 44 us here), at a depth close to the undershoot itself. The ratio
takes its final value from the last 10 of 20 cycles, so it only reads small once the dip and
most of the recovery fit in the first 10 cycles. An averaged model of the loop (the network,
an integrating plant with the right-half-plane zero, the amplifier's 2 uA limit) follows both
runs within about 10 mV once shifted by one cycle, with 0.6 to 0.7 A/V from VC to the inductor
current. At a 30 kHz crossover it gives ratios of 0.7 to 1.6 for every zero from 3 to 16 kHz,
and it reaches 0.25 only near a 50 kHz crossover, where the phase margin is 30 to 45 degrees.
The first attempt's network reads 0.47 in the same model on the 20-cycle windows.

Not run: the load-step runs at ss_cold and ff_hot.
