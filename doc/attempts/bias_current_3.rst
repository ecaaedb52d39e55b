bias_current, attempt 3: latch trim shifters with an output inverter
====================================================================

In attempts 1 and 2 the trim output was the latch node itself, which a 0.5/2 um PMOS holds high.
Here each trim shifter is the same latch, set from both sides through an inverter on DVDD with
the 54 fF MIM on its second node, and OUT comes from an inverter on the first node, so the trim
switch gates are driven through 1 um devices in both states, as from the ratioed stage. The
converter testbenches allow 1000 Newton iterations a time point, as in attempt 2. The tree is
that of 4f7658e with this cell and the converter testbenches of d283e5c:

.. code-block:: spice

   .subckt level_shift_static IN OUT DVDD VDDC AGND
   XRPD IN AGND AGND rhigh w=0.5u l=441u b=0
   XPI INB IN DVDD DVDD sg13_hv_pmos w=2u l=0.5u
   XNI INB IN AGND AGND sg13_hv_nmos w=1u l=0.6u
   XN1 A IN AGND AGND sg13_hv_nmos w=6u l=0.6u
   XN2 B INB AGND AGND sg13_hv_nmos w=6u l=0.6u
   XP1 A B VDDC VDDC sg13_hv_pmos w=0.5u l=2u
   XP2 B A VDDC VDDC sg13_hv_pmos w=0.5u l=2u
   XCB B AGND cap_cmim w=6u l=6u
   XPO OUT A VDDC VDDC sg13_hv_pmos w=1u l=0.5u
   XNO OUT A AGND AGND sg13_hv_nmos w=1u l=0.6u
   .ends level_shift_static

Block and bias figures (``signoff sim``, single runs):

* ``blk_level_shift`` with bank B's eleven trim inputs high at VDDC 3.4 V: 0.82, 0.93 and
  0.68 uA from VDDC at tt, ss_cold and ff_hot, every trim output at 3.4 V, and the trim outputs
  at most 0.47, 0.54 and 0.53 V while DVDD is missing.
* ``bias_current`` at tt: 299.738 uA at the codes 32/16 and 299.762 uA at 31/15, under the
  300 uA limit.

startup_drift at ff_hot, 1.6 V and 10 mA was compared at four step limits, so that the effect of
the netlist can be told from the spread of the figure. Each run is a run folder of the start-up
testbench (that of the CI run of 548d149 for the ratioed stage, from ``signoff sim`` for the
latches) with only the step limit changed, run with ngspice on its own, up to six side by side;
the 0.5 ns figures of the first two rows are those of the CI runs of 548d149 and d283e5c.
Figures in mV:

+------------------------------------------+---------+---------+--------+---------+-----------------------+
| Trim shifter                             | 0.4 ns  | 0.45 ns | 0.5 ns | 0.55 ns | mean, 0.45 to 0.55 ns |
+==========================================+=========+=========+========+=========+=======================+
| ratioed stage (in the circuit)           | 17.76   | 15.95   | 14.51  | 14.15   | 14.87                 |
+------------------------------------------+---------+---------+--------+---------+-----------------------+
| latch, OUT on the latch node (attempt 2) | 20.79   | 18.15   | 16.74  | 15.43   | 16.77                 |
+------------------------------------------+---------+---------+--------+---------+-----------------------+
| latch with output inverter (attempt 3)   | not run | 18.11   | 16.72  | 16.54   | 17.12                 |
+------------------------------------------+---------+---------+--------+---------+-----------------------+

Every run settled in 83.954 to 83.955 us. Compared on a 5 ns grid with the CI run of the
ratioed stage, VOUT in every other run of the table stays within 0.1 mV up to at least 33.7 us
and within 1 mV up to 101.7 us, and the inductor current parts by more than 10 mA only after
105.5 us, at the fast sink's trips in the last 10 us, which the figure reads. For the ratioed
stage the figure moves by 3.6 mV over the step limits alone (and by 0.04 mV with 1000 Newton
iterations instead of 100, attempt 2), but at each step limit both latches read more than the
ratioed stage: 9 to 17 % more for attempt 2 and 14 to 17 % more for attempt 3, whose mean is 15 %
over that of the ratioed stage. The two latches read within 1.1 mV of each other at each step
limit, so the weakly held trim gates of attempts 1 and 2 are not the cause.

The cause is the current itself. The same runs of attempt 3 with two 0.5/40 um PMOS from VDDC
to AGND, gates at AGND, added inside a copy of the converter's netlist (the load of the two
ratioed shifters that are high at the codes 32/16 of the start-up testbench, about 2.4 uA at
3.3 V) read 15.82, 14.97 and 13.46 mV at 0.45, 0.5 and 0.55 ns, a mean of 14.75 mV against
14.87 mV for the ratioed stage. VDDC runs from VOUT once the start-up is over, so the figure at
ff_hot moves with a few microamperes of the controller's load on VOUT. A cut of that size
anywhere in the controller can be expected to move it as much (not run), as long as the last
10 us of the start-up run fall among the fast sink's trips (startup_drift on the pending list).

The change worsens startup_drift at ff_hot by more than a tenth at the testbench's step limit and
on the mean over the step limits, so it is not in the circuit, and the trim shifters stay the
ratioed stage.
