Design review
=============

The plan was read against the specification by reviewers who had no part in it, each working
concrete cases through it by hand. The table keeps every fault that they could show, with the fix
that the plan now carries and the run or test that covers it. A second reading of the plan added
the cases C1 to C3 at the end. Status gives the latest figure and the run that made it.

.. list-table::
   :header-rows: 1
   :widths: 4 24 8 24 20 20

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by
     - Status
   * - R1
     - Selector dead zone: at EN with 1.6 V input both cross-coupled PMOS are off and VDDC comes
       only through a well diode (0.9 to 1.2 V)
     - blocks
     - hysteretic comparator drives the selector gates rail to rail, VIN side on at power-up,
       break-before-make changeover
     - startup row at every corner (vddc_min_v printed); crossing run at ss, -40 C, 2.4 V
     - Built. The selector block run holds VDDC within 37 mV of the selected supply and switches up 0.14 to 0.18 V above VIN. In the CI start-up runs VDDC stayed at 1.545 V or above at 1.6 V input. The start-up row is open (pending list).
   * - R2
     - Error-amplifier wind-up at the end of start-up: about 9 % overshoot and 115 us settling
     - blocks
     - soft-start preset to FB at EN, anti-windup of the compensation capacitor, fast sink when FB
       is 1 % high
     - startup row with vout_peak_v printed (under 3.5 V)
     - Built. The error-amplifier block run gives a soft-start of 13.8 to 16.2 mV/us at FB and a fast-sink threshold of 0.90 to 1.23 %. The start-up row is open: the soft-start runs ahead of FB while the low clamp holds (design notes).
   * - R3
     - Sense path out of range while VDDC equals VIN, so the clamp stops limiting
     - margin
     - low clamp while VOUT_HIGH is low
     - startup row at ss_cold with il_peak_a printed
     - Built. The low clamp holds VC at 0.42 to 0.54 V over corners (error-amplifier block run). The start-up run at tt kept the inductor peak at 0.27 A until VOUT_HIGH rose.
   * - R4
     - Trim taken at another operating point than use
     - can block gain_error
     - tester holds VOUT at 3.3 V and ATEST at 0.3 V in trim mode, cascoded mirror output
     - gain_error row (trim in TEST, measurement switching)
     - Partly built. TEST routes the replica to ATEST and holds the switch on; the trim procedure and the TEST-mode comparison run are not built (pending list).
   * - R5
     - Offset share of the gain budget assumed the largest Ron
     - margin
     - switch sized for Ron of at least 0.2 Ohm at every corner, residual offset 0.3 mV
     - gain_error row at ss_cold and ff_hot with mismatch samples
     - Built. Switch Ron 0.225 to 0.357 Ohm over corners (sense block run). sense_trim at mid codes gives at most 3.02 % gain error over 24 samples (CI run).
   * - R6
     - Keep-alive sink cannot flow and the loop saturates in each off-time
     - margin
     - off-time input bias near 0.15 V, sink off in the on-time, DC gain of 85 dB or more
     - gain_error row at 150 ns; recover_ns of the sense_trim bench (10 mA case)
     - Built. recover_ns of sense_trim is 137 to 349 ns over samples and corners (CI run), which is later than the peak at 10 mA and 2.4 V; the amplifier DC gain is 78.6 dB at ff_hot against the 85 dB target (design notes).
   * - R7
     - Slope current missing from the bias budget; clock-reset ramp drops cycles at light load
     - can block bias_current
     - slope subtracted from the command through a resistor, ramp reset at turn-off, bias
       measured clocked at D = 0.42
     - bias_current row; vout_10ma row at every corner
     - Built. Ramp slope 0.205 to 0.292 V/us, reset at turn-off (ramp block run). The bias_current row is open (pending list).
   * - R8
     - Power-up can leave TEST asserted and short the cell through the inductor
     - can destroy the part
     - level shifters that power up low, DVDD-good detector forcing EN and TEST low
     - ``make power-up``: DVDD at 0 V, VIN at 2.4 V, switch off and cell current under 1 mA
     - Built. ``make power-up`` at 2.4 V keeps GN at or under 0.68 V and the cell current under 0.45 mA at the three corners.
   * - R9
     - CI time had no slack
     - risks the time-out
     - bench lengths set in simulated microseconds, seconds per cycle measured, ``minutes`` set
       on converter benches
     - CI run time and seconds per cycle in the README
     - Measured: 17 to 25 s of CPU per simulated cycle of the converter; the CI run took 47 minutes on 8 cores, over the 30 minutes aimed at (README).
   * - R10
     - Switch at the 0.45 um minimum length, outside the 3.3 V gate rating
     - margin
     - L of at least 0.6 um (NMOS) and 0.5 um (PMOS) wherever 3.3 V reaches the gate
     - ``make gate-length`` (part of ``make check``)
     - Met. ``make gate-length`` finds no device under the rated length.
   * - C1
     - Start-up into 100 mA stalls below the VOUT_HIGH threshold, because the low clamp leaves too
       little peak current once the slope is taken off
     - blocks
     - low clamp set as true peak current with the slope added back, at least 0.35 A at the worst
       corner
     - startup_100ma row (1.6 V, 100 mA, every corner)
     - The case holds: at ff_hot and 100 mA VOUT stalls at 1.73 V for the whole start-up run (CI run), with the low clamp at 0.42 to 0.54 V. Still open, startup_100ma row (pending list).
   * - C2
     - The 10 mA regulation row passes with a converter that has stopped, because the output
       capacitor alone holds VOUT within 3 % for 40 us
     - hides a failure
     - steady and start-up runs must show a cycle-averaged drift under 3 mV over their last 10 us;
       the 10 mA steady run is 60 us long
     - steady_drift and startup_drift rows
     - Built: steady_drift and startup_drift rows; the 10 mA steady run is 50 us long. Both rows are open: drift up to 30 mV (CI run).
   * - C3
     - The fast VC sink clips the overshoot after a 10 to 100 mA step, so a poorly damped loop can
       still pass vloop_ring
     - hides a failure
     - load_step also runs an 80 to 100 mA step, whose overshoot stays under the sink threshold,
       and prints both ratios against the same limit
     - vloop_ring row (two ring_ratio values a run)
     - Built: load_step prints both ratios. The vloop_ring row is open (pending list).
