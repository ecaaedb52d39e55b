Design review
=============

The table keeps every fault found in the plan (R1 to R10, and the cases C1 to C3 of its second
reading), in the first cut of the circuit (D1 to D7), in the corners work (D8 to D12), before
the core is drawn (D15) and at the crossed corners (X1), with the fix that the design now
carries and the run or test that covers it. Status gives the latest figure and the run that
made it. "CI run" means ``.ci/run`` in a fresh clone of ea56f55.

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
     - Built. The selector block run holds VDDC within 37 mV of the selected supply and switches up 0.14 to 0.18 V above VIN. In the CI start-up runs VDDC stayed at 1.546 V or above at 1.6 V input (vddc_min_v at ff_hot; 1.554 V at ss_cold, 1.551 V at tt).
   * - R2
     - Error-amplifier wind-up at the end of start-up: about 9 % overshoot and 115 us settling
     - blocks
     - soft-start preset to FB at EN, anti-windup of the compensation capacitor, fast sink when FB
       is 1 % high
     - startup row with vout_peak_v printed (under 3.5 V)
     - Built. The error-amplifier block run gives a soft-start of 12.5 to 16.0 mV/us and a fast-sink threshold of 0.90 to 1.23 %. A soft-start hold now takes half the clamp current from the soft-start node, but the soft-start still runs 50 to 340 mV ahead of FB while VC sits on a clamp (design notes). vout_peak_v is 3.330 V at ss_cold, 3.336 V at tt and 3.347 V at ff_hot (CI run, under 3.5 V).
   * - R3
     - Sense path out of range while VDDC equals VIN, so the clamp stops limiting
     - margin
     - low clamp while VOUT_HIGH is low
     - startup row at ss_cold with il_peak_a printed
     - Built. While VOUT_HIGH is low the clamp is the lower of the low ladder tap and the VDDC-following level, 0.36 to 0.39 V of VC at VDDC 1.6 V (error-amplifier block run) before the taps moved 50 mV up for review item D12, and 0.417 V at ss_cold after it (design notes). The start-up run at tt of the CI run of 88362cb kept the inductor peak at or under 0.27 A until VOUT_HIGH rose at 28 us (read from its waveform up to its stop).
   * - R4
     - Trim taken at another operating point than use
     - can block gain_error
     - tester holds VOUT at 3.3 V and ATEST at 0.3 V in trim mode, cascoded mirror output
     - gain_error row (trim in TEST, measurement switching)
     - Built. The trim procedure trims in TEST at 27 C and 2.0 V and prints the TEST reading against the switching reading 150 ns after turn-on at 27 C (test_to_switching_pct): -0.032 to 0.173 % at tt, -0.037 to 0.278 % at ss and -0.024 to 0.078 % at ff over 8 samples each (CI run), within the 0.3 % wanted.
   * - R5
     - Offset share of the gain budget assumed the largest Ron
     - margin
     - switch sized for Ron of at least 0.2 Ohm at every corner, residual offset 0.3 mV
     - gain_error row at ss_cold and ff_hot with mismatch samples
     - Built. Switch Ron 0.225 to 0.357 Ohm over corners (sense block run). sense_trim gives at most 0.683 % gain error after trim over 24 samples (CI run).
   * - R6
     - Keep-alive sink cannot flow and the loop saturates in each off-time
     - margin
     - off-time input bias near 0.15 V, sink off in the on-time, DC gain of 85 dB or more
     - gain_error row at 150 ns; recover_ns of the sense_trim bench (10 mA case)
     - Partly met. In the 10 mA valley case of sense_trim the replica recovers within 5 % before turn-off in 22 of 24 samples, 62 to 266 ns after the current crosses zero, since the floor XMVF holds the compensation node while the current is negative (X1), but not in ss_cold samples 2 and 5 (CI run, pending list). That floor still conducts at the node's working level (a few nA by estimate, not measured), so the amplifier's gain at 10 Hz and 200 mA is 68.5, 70.9 and 70.3 dB at tt, ss_cold and ff_hot (``sense_loop``, CI run), under the 85 dB of the fix (pending list); 114.7 dB at tt without the floor (``sense_loop`` on the tree of 702f6a9). gain_error holds.
   * - R7
     - Slope current missing from the bias budget; clock-reset ramp drops cycles at light load
     - can block bias_current
     - slope subtracted from the command through a resistor, ramp reset at turn-off, bias
       measured clocked at D = 0.42
     - bias_current row; vout_10ma row at every corner
     - Built. Ramp slope 0.35 to 0.56 V/us after the steeper ramps of D7 and of the corners work (design notes), reset at turn-off (``blk_ramp`` at the three corners, tree of 5fe5fe6). bias_current reads 310.1 uA against 300 uA at the trim codes 31/15 and 302.0 uA at 32/16, with the off-time keep-alive counted as bias (review item D15, single run on the tree of 4d98dd0, pending list), of which the 40 uA zero-current offset of review item D12 is a part.
   * - R8
     - Power-up can leave TEST asserted and short the cell through the inductor
     - can destroy the part
     - level shifters that power up low, DVDD-good detector forcing EN and TEST low
     - ``make power-up``: DVDD at 0 V, VIN at 2.4 V, switch off and cell current under 1 mA
     - Met. With DVDD at 0 V, VIN at 2.4 V and every logic pin open (internal pull-downs alone), ``make power-up`` holds GN at or under 0.076, 0.070 and 0.46 V, and the cell current at or under 0.30, 0.51 and 0.45 mA, ending at 0.004, 0.002 and 0.41 mA, at tt, ss_cold and ff_hot (tree of 5f28d1f). A 54 fF MIM on one latch node makes each shifter power up low. At ff_hot GN reaches 0.46 V for about 3 ns while VDDC passes 0.5 V, before the low-side driver has a supply.
   * - R9
     - CI time had no slack
     - risks the time-out
     - bench lengths set in simulated microseconds, seconds per cycle measured, ``minutes`` set
       on converter benches
     - CI run time and seconds per cycle in the README
     - Measured: 26 to 33 s of wall time per simulated microsecond of the converter, each run on a core of its own, and the CI run took 52 minutes on 8 cores, under the 75 minutes aimed at, on a day when a time point took about half as long as on earlier days (README, review item D11).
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
     - Built: steady_drift and startup_drift rows. The steady runs are 25 us long at both loads, from initial conditions computed in the deck, as review item D11 asks. steady_drift is met: 0.34 to 2.59 mV at the six points (CI run). startup_drift is open: 14.5 mV at ff_hot, 9.46 mV at ss_cold and 3.83 mV at tt, where the last 10 us fall inside the loop's hand-back after the fast sink (CI run).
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
     - Met. Every converter testbench uses trap at reltol 3e-4 with a 0.5 ns step limit, the low-side driver pulls GN down at half its former strength, and two 60 pF MIM plates from LX to PGND in lsw hold the LX rise to about 3 V/ns at 0.4 A. In the sign-off run of the LX capacitor every steady, start-up, load-step and bias-current run finished at every corner, and all 24 trim samples finished. In the CI run every converter run finished at every corner, at 26 to 33 s of wall time per simulated microsecond (README).
   * - D2
     - Start-up stalls at the set-pulse duty, because the sense path cannot read the high-clamp
       current while VDDC is low
     - blocks
     - maximum duty near 0.8 in pwm_timing; a VC clamp that follows VDDC (about 0.37 A at 1.6 V up
       to the full clamp above 2.4 V); a wider output select and mirror in the sense core
     - startup row at every corner with il_peak_a and duty_max printed; readable current against
       VDDC at ss_cold and tt (``blk_sense_range``)
     - Built. The sense path reads 0.46 A at ss_cold and 0.47 A at tt with VDDC at 1.6 V (``blk_sense_range``), the clamp at VDDC 1.6 V is 0.36 to 0.39 V of VC (``blk_error_amp``), and the maximum duty is 0.71 to 0.79 (``blk_timing``, tree of 5fe5fe6). The VDDC-following clamp hands over to the high tap near VDDC 2.75 V, since that tap moved to 1.1 V (design notes). In the CI run the start-up settles in 87.0 us at ss_cold, 76.0 us at tt and 84.0 us at ff_hot, with duty_max 0.84, 0.78 and 0.74 and il_peak_a 0.47, 0.51 and 0.44 A. The crossed corners show a maximum duty of 0.695 with fast passives at ss, -40 C (document "Crossed corners").
   * - D3
     - The offset trim step follows temperature and the amplifier's gain falls hot
     - margin
     - an offset step that holds over temperature and a regulated cascode
     - gain_error after trim at ss_cold and ff_hot; the step printed at -40, 27 and 125 C
     - Met. The step is a code current through a 2 kOhm rppd in the input path, from a unit that a like resistor sets: 0.2515, 0.2473 and 0.2554 mV at 27 C (tt, ss, ff), moving at most 0.71 % from -40 to 125 C (``blk_sense_steps``, tree of 5d1181a). The amplifier's DC gain is 105.8 dB at ff_hot (``sense_loop``, tree of 21c9e51).
   * - D4
     - The gain testbench measures three dies with an ideal bias, untrimmed
     - evidence
     - one die stepped through 200, 300 and 400 mA with the trim procedure in one session
     - gain_error row
     - Met. sense_trim is the trim procedure on one die (sense_core, lsw, psw and the bias block): both codes from 200 and 400 mA in TEST at 27 C and 2.0 V, then 200, 300 and 400 mA switching at the corner, in one ngspice session. The worst gain error after trim is 0.683 % (ss_cold, sample 4 of 8), 0.444 % at ff_hot and 0.398 % at tt, with every sample finished (CI run).
   * - D5
     - Sense-loop phase margin of 57 degrees at ff_hot leaves nothing for the wiring of the
       drawn core (54.8 degrees with 50 fF on five nodes)
     - blocks sense_pm on the extracted core
     - at least 65 degrees on the schematic at every corner
     - sense_pm row
     - Met on the schematic. sense_loop gives 78.0 and 70.4 degrees at tt, 80.1 and 70.9 at ss_cold and 74.8 and 67.5 at ff_hot at 200 and 400 mA (CI run).
   * - D6
     - TEST mode has no current limit: with TEST and EN high at 2.4 V the switch stays on and
       about 1.9 A flows through the bench inductor
     - can destroy the part
     - TEST acts only while EN is low, and the switch follows CLK in TEST
     - a run with TEST and EN high at 2.4 V next to the power-up run
     - Built. Trim mode is TEST with EN low: the switch follows CLK from the end of the set pulse and the bias runs; with EN high TEST does nothing. ``make test-mode`` at 2.4 V gives a longest trim-mode on-time of 453, 449 and 457 ns at tt, ss_cold and ff_hot against the 500 ns clock high time, and 330 to 461 ns with EN and TEST high, where the converter regulates (tree of 5f28d1f).
   * - D7
     - ipk_jitter of 10.6 to 11.2 % points at erratic tripping; the replica recovers after the
       peak at 2.4 V and 10 mA; the efficiency window includes VOUT drift
     - margin
     - find the cause in the cycle-by-cycle duty and comparator output; efficiency over a window
       without drift
     - ipk_jitter and vout_10ma at every corner; efficiency over a window with no drift
     - Partly met. ipk_jitter at 1.6 V and 100 mA reads 0.680 % at ss_cold, 0.267 % at tt and 0.637 % at ff_hot (CI run). Two faults of the circuit set it at ss_cold (design notes): the replica rings for about 40 ns after turn-on, past the blanking, so blanking now ends 50 to 60 ns after GN rises (``blk_timing``), longer than the 40 ns of the plan; and the losses stretch the duty to about 0.68, so the ramp is 0.35 to 0.56 V/us (``blk_ramp``). That ramp needs VC near 0.87 V at ff_hot, 1.6 V and 100 mA, so the high clamp tap of VC moved to 1.1 V (1.05 to 1.07 V of VC, ``blk_error_amp``); VOUT there is still low in the steady and load-step runs (pending list, clamp_1v6). The efficiency counts the energy stored in the output capacitor over its window, so VOUT drift no longer enters it (90.9 % at tt, 2.0 V, 50 mA). After a negative valley the replica reads again before turn-off in 22 of the 24 trim samples (X1, pending list).
   * - D8
     - Nothing limits VOUT when the loop is not in charge: with EN low and TEST high at 2.4 V
       and VOUT not held, trim mode pumps VOUT toward 14 V; EN and TEST have no pull-down
     - can destroy the part
     - pull-downs inside the macro (1.2 MOhm rhigh) on EN, TEST, CLK and the trim pins; an
       overvoltage comparator in the error amplifier (FB about 5 % above VREF, about 1 %
       hysteresis) that ends the on-time and holds the switch off in every mode
     - ``make test-mode``: 2.4 V, 10 mA, TEST high, EN low, VOUT free, vout_peak_v at most
       3.6 V; ``make power-up`` with the pins open; ``blk_ovp``
     - Met. ``blk_ovp`` trips at 4.97, 4.82 and 5.40 % above VREF and releases at 3.88, 3.56 and 4.56 % (tt, ss_cold, ff_hot). With VOUT free in trim mode VOUT peaks at 3.472, 3.472 and 3.494 V and the comparator trips 10.8 to 12.8 us into the run and holds the switch off for the 5.2 to 6.8 us that the run goes on (``make test-mode``, tree of 5f28d1f), and the pull-downs draw 0.52 to 1.55 uA a pin (``blk_level_shift``, tree of 7dc9373).
   * - D9
     - Gain error after trim of 3.90 % at ff_hot against 4 %, with the mirror output device
       taking its Vds from the signal and the trim units copied with m=, so they share one
       mismatch draw
     - blocks gain_error on the extracted core
     - mirror cascodes on a fixed bias (0.3 V across the mirror devices), trim units repeated as
       instances, a 0.4 % gain step, at most 3 % after trim on the schematic
     - gain_error after trim at every corner with 8 samples; single-code steps and the TEST
       reading against the switching reading printed by sense_trim
     - Met on the schematic. In the CI run gain_error after trim is at most 0.683 % (ss_cold, sample 4 of 8), 0.444 % at ff_hot and 0.398 % at tt, and the single-code steps on each die are 0.247 to 0.266 mV and 0.334 to 0.436 %, with offset codes 26 to 39 and gain codes 12 to 18. Over codes 0 to 31 the gain step is 0.376 to 0.427 % (``blk_sense_steps``), and the mirror legs sit at 0.284 to 0.350 V with 1.8 to 2.5 mV between them (``blk_sense_amp``, tree of 5d1181a).
   * - D10
     - The voltage loop crosses over at 19 to 20 kHz, and its rhigh zero resistor against a
       bias-set gm spreads crossover from 14 to 28 kHz over the corners
     - causes vloop_ring, startup_drift and steady_drift
     - zero resistor of rppd (727 kOhm), like the bias core that sets gm and the sense
       resistor in the plant, with 60 pF and 1.5 pF
     - vloop_ring, steady_drift and startup_drift at every corner; gm, zero and crossover
       printed by ``blk_error_amp``
     - Partly met. With 0.6 pF on VC ``blk_error_amp`` gives gm of 11.0, 11.8 and 9.6 uS, a zero at 3.6, 3.0 and 4.4 kHz and a crossover of 30.5, 32.7 and 26.6 kHz with 62.6, 60.4 and 65.0 degrees of margin at tt, ss_cold and ff_hot (tree of 5f28d1f), and ipk_jitter stays at or under 0.686 % (CI run). In the CI run vloop_ring reads 0 to 1.94, steady_drift up to 2.59 mV (ff_hot, 2.4 V, 10 mA) and startup_drift 3.83 mV at tt, 9.46 mV at ss_cold and 14.5 mV at ff_hot. After the 10 to 100 mA step the error amplifier slews VC at 33 to 37 mV/us (its 2 uA tail into the compensation capacitor), and VOUT falls for 12 to 18 us before it turns (design notes). Four attempts are recorded for vloop_ring and two each for steady_drift and startup_drift.
   * - D11
     - CI took 87 to 101 of the 120 minutes that a landing allows
     - blocks every landing once the core is drawn
     - steady runs of 25 us, load steps of 55.5 us, a start-up run that stops once VOUT has held
       the band for 25 us, KLU in the converter testbenches
     - the CI wall time that ``.ci/run`` prints; the CPU time of each converter run in the README
     - Partly met. Steady runs are 25 us, load steps 55.5 us, the start-up run stops on a band timer 25 us after VOUT enters the band, KLU gave the same figures as the default solver 11 % faster, each trim bit is one device of its unit fingers, and the converter testbenches run at reltol 3e-4, about a fifth fewer Newton iterations than 1e-4 (design notes). The CI run took 52 minutes on 8 cores with nothing else running; a time point took about half as long as on earlier days, on which the same run would take about 87 to 115 minutes (estimate). The drawn core is not in the converter runs yet (README, pending list).
   * - D12
     - The command cannot fall below about 0.1 A, because the ramp's NMOS sinks hold VCMD at
       0.1 V or more, while 10 mA at 2.4 V needs a peak near 80 mA
     - blocks vout_10ma at ff_hot
     - 40 uA from the comparator bias into the 1 kOhm sense resistor puts zero current at
       40 mV on VSENSE, and the clamp taps of VC sit one ladder unit higher
     - vout_10ma and steady_drift at every corner; the startup row holds the band to the end
     - Met. In the CI run vout_10ma reads 0.308 % at ff_hot, 2.4 V, 0.131 % at ss_cold and 0.239 % at tt, against 9.66 % at ff_hot before, and the comparator keeps its 6 to 20 ns of delay (``blk_pwm_comp``). steady_drift at 10 mA is 0.34 mV at ss_cold, 1.52 mV at tt and 2.59 mV at ff_hot (CI run). Two attempts are recorded for vout_10ma.
   * - D15
     - Bias figure dropped the keep-alive, counted the selector twice
     - hides a miss
     - corrected testbench
     - bias_current at codes 32/16, 31/15
     - Open: 302.0, 310.1 uA; latch shifters met it but worsened startup_drift (three attempts)
   * - X1
     - ss, -40 C, 2.4 V, 10 mA: the replica stays blind 150 ns after a negative valley, so VOUT
       stays at +3 %
     - margin
     - floor on the sense compensation node (XMVF)
     - vout_10ma_edge
     - Met: VOUT comes back 76.4 mV from 3.399 V, to 3.305 V (CI run)
