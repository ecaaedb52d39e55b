Design review
=============

The table keeps every fault found in the plan (R1 to R10, and the cases C1 to C3 of its second
reading) and in the first cut of the circuit (D1 to D7), with the fix that the design now carries
and the run or test that covers it. Status gives the latest figure and the run that made it.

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
     - Built. The selector block run holds VDDC within 37 mV of the selected supply and switches up 0.14 to 0.18 V above VIN. In the CI start-up runs VDDC stayed at 1.544 V or above at 1.6 V input (vddc_min_v at ff_hot; 1.552 V at ss_cold, 1.548 V at tt up to its stop).
   * - R2
     - Error-amplifier wind-up at the end of start-up: about 9 % overshoot and 115 us settling
     - blocks
     - soft-start preset to FB at EN, anti-windup of the compensation capacitor, fast sink when FB
       is 1 % high
     - startup row with vout_peak_v printed (under 3.5 V)
     - Built. The error-amplifier block run gives a soft-start of 12.5 to 16.0 mV/us and a fast-sink threshold of 0.90 to 1.23 %. A soft-start hold now takes half the clamp current from the soft-start node, but the soft-start still runs 50 to 340 mV ahead of FB while VC sits on a clamp (design notes). vout_peak_v is 3.34 V at ss_cold, 3.35 V at tt and 3.36 V at ff_hot (sign-off run of the LX capacitor, under 3.5 V).
   * - R3
     - Sense path out of range while VDDC equals VIN, so the clamp stops limiting
     - margin
     - low clamp while VOUT_HIGH is low
     - startup row at ss_cold with il_peak_a printed
     - Built. While VOUT_HIGH is low the clamp is the lower of the low ladder tap and the VDDC-following level, 0.36 to 0.39 V of VC at VDDC 1.6 V (error-amplifier block run). The start-up run at tt kept the inductor peak at or under 0.27 A until VOUT_HIGH rose at 28 us (CI run, read from its waveform up to the stop).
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
     - Built. Switch Ron 0.225 to 0.357 Ohm over corners (sense block run). sense_trim at mid codes gives at most 2.98 % gain error over 24 samples (CI run).
   * - R6
     - Keep-alive sink cannot flow and the loop saturates in each off-time
     - margin
     - off-time input bias near 0.15 V, sink off in the on-time, DC gain of 85 dB or more
     - gain_error row at 150 ns; recover_ns of the sense_trim bench (10 mA case)
     - Built. recover_ns of sense_trim is 137 to 349 ns over samples and corners (CI run of the first cut), which is later than the peak at 10 mA and 2.4 V; the 10 mA run at ff_hot misses vout_10ma, which points at this recovery, not confirmed yet (pending list); the amplifier DC gain is 70.6 dB at ff_hot against the 85 dB target (design notes).
   * - R7
     - Slope current missing from the bias budget; clock-reset ramp drops cycles at light load
     - can block bias_current
     - slope subtracted from the command through a resistor, ramp reset at turn-off, bias
       measured clocked at D = 0.42
     - bias_current row; vout_10ma row at every corner
     - Built. Ramp slope 0.29 to 0.43 V/us after the steeper ramp of D7, reset at turn-off (``blk_ramp`` at the three corners). bias_current reads 228 uA against 300 uA (CI run).
   * - R8
     - Power-up can leave TEST asserted and short the cell through the inductor
     - can destroy the part
     - level shifters that power up low, DVDD-good detector forcing EN and TEST low
     - ``make power-up``: DVDD at 0 V, VIN at 2.4 V, switch off and cell current under 1 mA
     - Open. Since the bias is enabled by EN or TEST, ``make power-up`` at 2.4 V shows GN at 1.33 V at ss_cold, because ENH and TESTH glitch before the DVDD-good detector acts. A capacitor on the detector kept GN at 0.42 V but reset VC at the start of every converter testbench, so it was taken out (pending list).
   * - R9
     - CI time had no slack
     - risks the time-out
     - bench lengths set in simulated microseconds, seconds per cycle measured, ``minutes`` set
       on converter benches
     - CI run time and seconds per cycle in the README
     - Measured: 21 to 24 s of one core per simulated cycle of the converter (CI run); the CI run took 59 minutes on 8 cores, over the 30 minutes aimed at (README).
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
     - Not rerun since the start-up changes of D2. The clamp at VDDC 1.6 V is now 0.36 to 0.39 V of VC, about 0.33 to 0.37 A, at the edge of the 0.35 A that the case asks for. ``make startup-100ma`` runs the case at the three corners outside CI, and the project's startup_100ma row moved there with it.
   * - C2
     - The 10 mA regulation row passes with a converter that has stopped, because the output
       capacitor alone holds VOUT within 3 % for 40 us
     - hides a failure
     - steady and start-up runs must show a cycle-averaged drift under 3 mV over their last 10 us;
       the 10 mA steady run is 60 us long
     - steady_drift and startup_drift rows
     - Built: steady_drift and startup_drift rows; the 10 mA steady run is 50 us long. steady_drift is open: 57.0 mV in the 10 mA run at ff_hot while VOUT climbs, 3.3 to 4.3 mV in three 100 mA runs, 0.15 to 1.6 mV elsewhere. startup_drift is open: 17.1 mV at tt, where VOUT still swings after settling, 1.79 mV at ss_cold and 0.54 mV at ff_hot (sign-off run of the LX capacitor).
   * - C3
     - The fast VC sink clips the overshoot after a 10 to 100 mA step, so a poorly damped loop can
       still pass vloop_ring
     - hides a failure
     - load_step also runs an 80 to 100 mA step, whose overshoot stays under the sink threshold,
       and prints both ratios against the same limit
     - vloop_ring row (two ring_ratio values a run)
     - Built: load_step prints both ratios. The vloop_ring row is open: 0.83 and 1.41 at tt, 0.98 and 0.42 at ff_hot, 0.55 and 0.74 at ss_cold, from a voltage loop too slow to settle within the run (sign-off run of the LX capacitor).
   * - D1
     - Converter runs stop with 'timestep too small' at ordinary switching edges and in the
       testbench precharge, so most converter rows print no figure
     - blocks
     - ``.options method=trap maxord=2 reltol=1e-4 abstol=1e-12 vntol=1e-6 chgtol=1e-15 trtol=7
       gmin=1e-12`` with a 1 ns step limit in every converter testbench; VOUT preset by ``.ic`` on
       the output capacitor with the PMOS switch and its driver preset off; DVDD, EN and the
       reference up from the start, clock from 0.2 us
     - every converter row printing its figure at every corner; seconds per microsecond and CI
       time in the README
     - Met. Every converter testbench uses a 0.5 ns step limit, the low-side driver pulls GN down at half its former strength, and two 60 pF MIM plates from LX to PGND in lsw hold the LX rise to about 3 V/ns at 0.4 A. In the sign-off run of the LX capacitor every steady, start-up, load-step and bias-current run finished at every corner, and all 24 trim samples finished. Cost 27 to 31 s of one core per simulated microsecond (README).
   * - D2
     - Start-up stalls at the set-pulse duty, because the sense path cannot read the high-clamp
       current while VDDC is low
     - blocks
     - maximum duty near 0.8 in pwm_timing; a VC clamp that follows VDDC (about 0.37 A at 1.6 V up
       to the full clamp above 2.4 V); a wider output select and mirror in the sense core
     - startup row at every corner with il_peak_a and duty_max printed; readable current against
       VDDC at ss_cold and tt (``blk_sense_range``)
     - Built. The sense path reads 0.46 A at ss_cold and 0.47 A at tt with VDDC at 1.6 V (``blk_sense_range``), the clamp at VDDC 1.6 V is 0.36 to 0.39 V of VC (``blk_error_amp``), and the maximum duty is 0.71 to 0.79 (``blk_timing``). In the sign-off run of the LX capacitor the start-up settles in 84.0 us at ss_cold, 74.9 us at tt and 76.9 us at ff_hot, with duty_max 0.84, 0.78 and 0.74 and il_peak_a 0.44, 0.49 and 0.44 A. The crossed corners show a maximum duty of 0.695 with fast passives at ss, -40 C (document "Crossed corners").
   * - D3
     - The offset trim step follows temperature and the amplifier's gain falls hot
     - margin
     - an offset step that holds over temperature and a regulated cascode
     - gain_error after trim at ss_cold and ff_hot; the step printed at -40, 27 and 125 C
     - Open. The step is 0.17, 0.22 and 0.30 mV at ss_cold, tt and ff_hot (``blk_sense_steps``), and the amplifier's DC gain at ff_hot is 70.6 dB after the D2 change to the sense core.
   * - D4
     - The gain testbench measures three dies with an ideal bias, untrimmed
     - evidence
     - one die stepped through 200, 300 and 400 mA with the trim procedure in one session
     - gain_error row
     - Met. sense_trim is now the trim procedure on one die (sense_core, lsw, psw and the bias block): both codes from 200 and 400 mA in TEST at 27 C and 2.0 V, then 200, 300 and 400 mA switching at the corner, in one ngspice session. The worst gain error after trim is 3.90 % (ff_hot, sample 5 of 8), 1.21 % at ss_cold and 0.59 % at tt, with every sample finished (sign-off run of the LX capacitor).
   * - D5
     - Sense-loop phase margin of 57 degrees at ff_hot leaves nothing for the wiring of the
       drawn core (54.8 degrees with 50 fF on five nodes)
     - blocks sense_pm on the extracted core
     - at least 65 degrees on the schematic at every corner
     - sense_pm row
     - Open. sense_loop gives 57.5 degrees at ff_hot after the D2 change (60.6 at tt, 62.2 at ss_cold).
   * - D6
     - TEST mode has no current limit: with TEST and EN high at 2.4 V the switch stays on and
       about 1.9 A flows through the bench inductor
     - can destroy the part
     - TEST acts only while EN is low, and the switch follows CLK in TEST
     - a run with TEST and EN high at 2.4 V next to the power-up run
     - Built. Trim mode is TEST with EN low: the switch follows CLK from the end of the set pulse and the bias runs; with EN high TEST does nothing. ``make test-mode`` at 2.4 V gave a longest trim-mode on-time of 447 to 456 ns against the 500 ns clock high time, and 395 to 500 ns with EN and TEST high, where the converter regulates. That run was made before the DVDD-good capacitor was taken out again (power-up row of the pending list).
   * - D7
     - ipk_jitter of 10.6 to 11.2 % points at erratic tripping; the replica recovers after the
       peak at 2.4 V and 10 mA; the efficiency window includes VOUT drift
     - margin
     - find the cause in the cycle-by-cycle duty and comparator output; efficiency over a window
       without drift
     - ipk_jitter and vout_10ma at every corner; efficiency over a window with no drift
     - Partly met. The ramp resistor is 1.5 times longer (0.29 to 0.43 V/us), and ipk_jitter at 1.6 V and 100 mA reads 0.49 % at ss_cold, 0.21 % at tt and 0.13 % at ff_hot (sign-off run of the LX capacitor). The efficiency counts the energy stored in the output capacitor over its window, so VOUT drift no longer enters it (91.1 % at tt, 2.0 V, 50 mA). The replica still stays cut off until about 55 to 70 mA after a negative valley at ss_cold (sense_trim prints recovered = 0 there), and vout_10ma is open at ff_hot for another reason: the command cannot fall below about 0.1 A.
