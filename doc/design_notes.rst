Design notes
============

Each entry is a failure met while designing, with its cause and the fix. Block entries come from
the block testbenches in ``benches/blocks``; converter entries from the converter testbenches.

Sense path
----------

- The first operating point railed. The PMOS cascodes were starved and the sinks ignored the trim
  current. Wider cascodes and resized sinks fixed it.
- The 0.15 V off-time bias came out at 0.07 V because its resistor sat under a mirror source. It
  was moved under the PMOS-fed 5 uA chain.
- Loop phase margin was 53 degrees. Smaller mirror and folding-cascode devices brought it over 55.
- DC gain was 78 dB with the mirror top PMOS in triode. A larger drop on the cascode-bias resistor
  fixed it at tt. At ff_hot the gain is still 78.6 dB (target 85 dB), because the hv NMOS sinks
  have about 2 uS of output conductance when hot. The loop gain stays at 68 dB, about 0.04 % of
  gain error. A regulated cascode is the planned fix.
- ff_hot gain fell to 62 dB because the rhigh bias resistors (-2300 ppm/K) let the folding node
  drop to 0.23 V. They are rppd now.
- A gate clamp meant to speed recovery cut the ff_hot gain to 70 dB and did not move the recovery
  time, so it was removed.
- The offset trim step was 0.64 mV with a 1.47 mV carry at bit 5, and the gain trim was
  asymmetric. Both DACs were rebuilt from unit devices.
- sense_trim stopped with 'timestep too small' 1 ns into the switch turn-on at one corner or
  another. Removing or resizing the switch fingers inside the sense core moved the failure, so it
  is numerical. Loosening abstol to 1 nA and chgtol to 1 fC removes it (see the simulator
  settings below).
- In start-up, with GN and VDDC at the cell's 1.6 V, the replica followed the switch current only
  to 0.29 A at ss_cold and 0.33 A at tt, under the high clamp. The limit was the 10 um output
  select NMOS, whose gate drive is only VDDC less ISNS, and not the cascode gate: widening the
  replica cascode alone left 0.29 A. XMQ1 is 60 um now and the mirror 1.5 times wider, which gives
  0.46 A at ss_cold and 0.47 A at tt (blk_sense_range).
- A PMOS beside XMQ1 did nothing below VDDC 2 V, because it is off while OUT is under its
  threshold, so it was left out.
- A 160 um replica cascode lowered VG at 3.3 V and cost 10.6 dB of amplifier gain at ff_hot for
  about 10 mA more range. It is 120 um. At L = 1 um the replica recovered in 305 to 317 ns
  instead of about 250 ns, so L stays at 0.6 um.
- A 400 Ohm XRM instead of 600 Ohm gave 40 mA more range, but XMM1 then left saturation at 200 mA
  and the untrimmed gain error at ff_hot rose to 1.47 %. The mirror was widened instead.
- A lower folding-cascode bias (shorter XRB1) cut the gain and the loop margin (53.6 degrees at
  ff_hot), so it was not taken. The amplifier's DC gain at ff_hot is now 70.6 dB (78.6 dB before),
  which the planned regulated cascode has to win back.
- The readable-range sweep read 0 A at ff_hot and 3.3 V when it started at 50 mA, because the
  offset alone is 5.5 % of 50 mA. It starts at 200 mA, the bottom of the gain range.
- The one-die trim testbench's operating point failed (gmin and source stepping) with EN low at
  t = 0, and ngspice fell back to a transient operating point. With EN held high from the start
  it converges at once. The trim procedure treats any such fallback as a failure, because it
  could leave the bias off.
- With the converter settings (trap), the trim testbench stopped with 'timestep too small' about
  1 ns into the first turn-on, as LX fell from 4.1 V, in two of eight ss_cold samples, with step
  limits of 1 and 0.5 ns. Gear (maxord 2) with the same tolerances and a 1 ns limit ran all 24
  samples, and where both methods ran they agreed to six digits.
- In the 10 mA valley case at ss_cold the replica stays cut off until the switch current reaches
  55 to 70 mA, with the bias block or with an ideal 10 uA bias. On one die it does not settle
  within 5 % before turn-off in any ss_cold sample, so review item R6 is still open there.
- The trim testbench first stood an ideal switch in for the PMOS switch. It now uses the psw
  block with its gate driven by a source. In the CI run of 878c160 tt sample 6 then stopped with
  'timestep too small' at node lxf in its valley run, the only one of 24 samples. The stop
  repeated in a run of that corner alone (1.454 us, the turn-off of the valley on-time) and went
  away with the LX capacitor of the power stage (simulator notes).
- The offset step was a bias current into the folding node, so its input-referred size followed
  the pair's gm, 0.17, 0.22 and 0.30 mV at ss_cold, tt and ff_hot (``blk_sense_steps``). The
  step is now a code current through a 2 kOhm rppd between LX and the input select, with a
  fixed 32 units through a like resistor in front of INN for the zero at code 32. The unit is
  VDDC less a PMOS VSG across a like rppd, with the diode at 4 uA a square, where the VSG has no
  temperature slope. The step is 0.252, 0.247 and 0.255 mV at 27 C (tt, ss and ff) and moves at
  most 0.71 % from -40 to 125 C (``blk_sense_steps``).
- The fixed 32 units in front of INN flow into the sense drain and leave the replica, about 2 %
  at 200 mA, which the offset trim would cancel only at the trim temperature. The same 32 units
  are added back at the mirror output.
- sense_offset read a mean of -7.7 mV after that change, because it measured from INP, which now
  carries the code-32 shift. It measures from LX now, so it includes the trim network.
- A plain NMOS booster on the folding cascodes held F at an NMOS VGS, 0.61 V at tt and 0.71 V
  at ss_cold, which left XM6 0.22 V at the low VG of the replica cascode, and its 20 um gate
  on F cost 5 degrees (52.5 degrees at ff_hot, ``sense_loop``). The booster now sees F through
  a PMOS follower.
- With a 0.5/4 booster behind the follower F rose to 0.63 V at ff_hot, the pair left
  saturation and the amplifier gain fell to 45 dB (``sense_loop``, ff_hot). The booster W/L
  was quartered.
- With a 0.5/2 booster F was only 0.22 V at -40 C, so the sinks sat at the edge of saturation
  (7.8 uS instead of 0.8 uS), and the boosters' mismatch times that conductance moved the offset
  with temperature. After trim sense_trim read 2.30 % at ss_cold sample 3 and 1.70 % at sample
  5, and over 12 ss mismatch samples the offset moved 0.19 mV rms from 27 to -40 C against
  0.08 mV before. A 1/4 booster puts F at 0.31 V at -40 C and brings the move back to 0.09 mV.
- With the trim current switched onto N, which follows LX to 4 V, the source drains charged to
  VDDC in the off-time and kicked INP by about 0.6 V at turn-on, and sense_trim stopped with
  'timestep too small' at a turn-on edge in tt samples 1 and 2. The code current now goes to
  ground through an ONB switch in the off-time.
- In the 10 mA valley case at ff_hot the replica no longer recovered before turn-off in any of
  8 samples (sense_trim), against 200 to 296 ns before. While the replica is cut off VG falls
  onto F and the booster drives its cascode gate to the rail. Diode clamps from each cascode
  gate to TAIL (1/4) bring it back to 262 to 323 ns. A 0.5/4 clamp to F leaked 0.15 uA and cut
  the gain to 68 dB, and a 0.5/20 clamp to TAIL clamped too high to help.
- Loop phase margin was 57.5 degrees at ff_hot. Cascodes XM5 and XM6 at L = 1 um (the boosters
  give the gain), the PMOS mirror at 4/1 instead of 8/2 and a 2 kOhm zero resistor in series
  with the compensation capacitor give 72.8 degrees at ff_hot, 75.9 at tt and 78.1 at ss_cold
  (``sense_loop``), and the amplifier gain is 97 to 119 dB.
- The 10 mA valley case at tt now misses the 5 % band at turn-off in samples 5 and 6 of 8
  (sense_trim), by about 0.5 mA: the replica trails the ramp by 7.2 mA at 133 mA, against
  5.7 mA before. Not mended yet.
- The instance name XMTN stood for both the fixed 32 units in front of INN and the NMOS of the
  TEST inverter in ``sense_core_body``. The 32-unit sources are XMZN (INN side) and XMZO (mirror
  output) now.
- The trim units were kit devices copied with m=, which share one mismatch draw. The kit's 3 nm
  width and length draws do not shrink with m either, so a 32-unit bit moved like one 0.5 um
  device. Every offset and gain unit became an instance of its own (63 and 31 of them), and the
  32-unit sources XMRP, XMZN and XMZO single devices of 32 unit fingers.
- Those 94 unit instances were 83 devices more than bits, 13 % of the 651 compiled-model devices
  in a converter run, where device evaluation takes about four fifths of the time. Each bit is
  now one device of its unit fingers, like XMRP. The kit scales delvto and factuo with the
  device's whole area, so these keep the statistics of the n units; the kit's 3 nm width and
  length draws act once on the whole bit, which for the 32-unit bit is 0.02 % of its current
  against about 0.1 % for 32 separate units. sense_offset at tt, nominal, read 0.0066 mV against
  0.0065 mV before, and sense_trim's valley case at ss_cold 99.6 ns both ways (single runs). The
  CI run of the circuits of eb41edc at reltol 1e-4 took 126 minutes against 182 for the first CI
  run with the floor XMVF (each trim unit then a device of its own; below, the first XMVF CI
  run), part of it from the machine, whose time a point was about 12 % shorter than in that CI
  run (24.5 against 27.7 ms, single steady runs at tt, 2.0 V, 10 mA, the same circuit without the
  merge). Fewer draws also move the random stream, so its trim samples are other dies: in ss_cold
  samples 2 and 5 the replica has not come within 5 % of the current by the end of the valley
  case, 288 ns after the zero crossing, where all 24 samples of the first XMVF CI run recovered
  within 258 ns. Not mended yet (pending list).
- The mirror's cascodes took their bias from the signal current through XRM, so the mirror
  devices took their Vds from the signal (0.156 V at tt and 200 mA, 0.255 V at 400 mA) and the
  legs differed by 6.8 to 7.3 mV, at 0.1 % of gain a mV. The
  cascode gates now sit at a fixed bias CB, 0.3 V on a 120 kOhm rppd above a diode at the
  cascodes' current density, and the cascodes are 1 um long. The replica drain is the mirror
  gate PG. At 300 mA and VDDC 3.3 V the mirror devices sit at 0.315, 0.350 and 0.284 V and the
  legs differ by 2.0, 1.8 and 2.5 mV at tt, ss_cold and ff_hot (``blk_sense_amp``). After trim
  sense_trim reads at most 0.27 % at tt, 0.51 % at ss_cold and 0.78 % at ff_hot, against 1.14 %
  at ff_hot with the old mirror and the same seeds. Without the XRM drop the replica drain has
  more headroom, and the readable current at VDDC 1.6 V is 0.471 A at ss_cold and 0.548 A at tt
  (``blk_sense_range``). The bias branch adds 2.5 uA, so the core draws 108.8 uA at tt and
  111.3 uA at ff_hot (``blk_sense_amp``).
- With 1.44 um gain units beside 9.4 um mirror fingers the gain step was 0.38 to 0.39 % a code
  (sense_trim, ff_hot). Every mirror finger and gain unit is 1.47 um wide now. Because the units
  sit in the input leg, a code still moves the gain by one unit over the whole input width, so
  the single-code step runs from 0.377 % at code 0 to 0.426 % at code 30 (``blk_sense_steps``,
  tt).
- The first one-code walk of the trim procedure left the codes of its last probe in the deck, so
  the switching readings were taken one gain code off, and TEST and switching differed by about
  0.4 %. The kept codes are applied again before the switching runs.
- With the codes moved inside one transient, samples stopped with 'timestep too small' inside
  the code edge: two of eight at ss_cold with a 2 ns edge, one at tt with 20 ns and two at ff_hot
  with 200 ns. The unit drains of an off bit float up to VDDC and empty into D when the bit turns
  on. Each pair of codes now gets a TEST transient of its own, which starts from an operating
  point at those codes.
- The code sweep in ``blk_sense_steps`` lost its vectors at every operating point, because
  ngspice puts a vector made after an op into that op's plot, which the next op replaces. The
  loop vectors are made before the first op. With eight copies of the core in one deck the sweep
  took minutes a corner, so the testbench has one core now and sets the bits with alter.
- In the 10 mA valley case every tt sample now recovers before turn-off (276 to 296 ns), but at
  ff_hot one of eight samples misses the band (sense_trim). With the node voltages saved (ff_hot, sample 8) SD trails LX by about 4 mV from
  150 to 400 ns after turn-on. VG sits at 0.4 to 0.65 V at these low replica currents, under
  the level that the folding node F2 needs for XM6 to stay saturated, so the booster drives B2
  to its clamp and the amplifier gain collapses until VG passes about 0.6 V. A smaller
  compensation capacitor (0.43 pF) takes off only 0.8 mA, and a capacitor on CB nothing. At
  ss_cold the case misses in every sample, as before. Not mended yet.
- The ff_hot miss of the valley case came from F itself. The follower runs in weak inversion, so F
  rises with temperature (0.31 V at ss_cold and 0.46 V at ff_hot at 50 mA with a 10 uA bias, and
  about 0.53 V in the trim testbench at ff_hot), while VG at a low replica current falls with it.
  The follower is 8 um wide now instead of 20 um, which lowers F to 0.26 V at ss_cold and 0.41 V at
  ff_hot. Every ff_hot sample then recovers before turn-off (240 to 287 ns, sense_trim), and the
  amplifier gain at ff_hot rises from 97.3 to 105.8 dB (``sense_loop``). A 4 um follower put F at
  0.22 V at ss_cold, where the sinks leave saturation, and a narrower or longer booster raised F at
  ff_hot more than at ss_cold, because the booster runs near strong inversion. F cannot fall with
  temperature in this booster, so its size is a compromise.
- The ss_cold miss has two parts. While the switch current is negative SD cannot follow LX below
  ground, so the amplifier winds VG down to about 0.48 V, some 0.2 V under the level where the
  replica cascode conducts, and the replica stays off until about 55 mA. After that the loop trails
  the ramp by 1.1 to 1.4 mV at SD near 93 mA (about 6 %). A valley of -2 mA instead of -50 mA gave
  the same 6.2 mA of lag at 93 mA, so the lag and not the wind-down decides the case (one-die rerun
  of the valley case, ss_cold sample 1 with its trim codes). The lag is the amplifier's gm over the
  capacitance at VG, so we took compensation capacitance off and lengthened the zero resistor to win
  the margin back, 0.38 pF and 5.2 kOhm instead of 0.54 pF and 2 kOhm. Five of eight ss_cold samples
  then recover (237 to 284 ns, sense_trim). At the end of the on-time (98 mA) the replica reads 4.2
  to 5.6 mA low, so the other three miss the 5 mA band by 0.02 to 0.56 mA, and three of the five
  that pass are within 0.2 mA of it. Not mended yet.
- Compensation tried for the ss_cold lag, with the phase margin at ff_hot and 400 mA
  (``sense_loop``) and the ss_cold samples that recover (one-die reruns of the valley case with the
  trim codes of each sample, which the compensation does not move). All rows but the first have the
  8 um follower.

  .. list-table::
     :header-rows: 1

     * - Capacitor
       - Zero resistor
       - Margin at ff_hot
       - ss_cold recovered
     * - 0.54 pF
       - 2.0 kOhm
       - 71.7 degrees
       - 0 of 8
     * - 0.43 pF
       - 4.0 kOhm
       - 69.6 degrees
       - 2 of 8
     * - 0.38 pF
       - 2.5 kOhm
       - 62.8 degrees
       - 6 of 8
     * - 0.38 pF
       - 4.0 kOhm
       - 65.5 degrees
       - 5 of 8
     * - 0.38 pF
       - 5.2 kOhm
       - 67.3 degrees
       - 5 of 8 (kept)
     * - 0.38 pF
       - 8.1 kOhm
       - 70.6 degrees
       - 4 of 8
     * - 0.34 pF
       - 5.2 kOhm
       - 62.6 degrees
       - 7 of 8
     * - 0.34 pF
       - 6.5 kOhm
       - 64.1 degrees
       - not run
     * - 0.34 pF
       - 8.1 kOhm
       - 65.5 degrees
       - 7 of 8
     * - 0.34 pF
       - 10.4 kOhm
       - 66.4 degrees
       - 7 of 8
     * - 0.34 pF
       - 13 kOhm
       - 65.4 degrees
       - 6 of 8
     * - 0.29 pF
       - 10.4 kOhm
       - 61.0 degrees
       - not run
     * - 0.25 pF
       - 13 kOhm
       - 55.4 degrees
       - not run

  The margin at ff_hot does not bound the other corners. With 0.34 pF and 10.4 kOhm it fell to
  50.2 degrees at ss_cold and 63.2 at tt (``sense_loop``, 400 mA), against 70.8 and 70.3 degrees
  with the kept 0.38 pF and 5.2 kOhm. With 0.34 pF and 5.2 kOhm it was 64.4 degrees at ss_cold.
  The ss_cold margin falls as the resistor grows, so we did not take a 0.34 pF row, although the
  rows with 8.1 and 13 kOhm were not run at ss_cold and tt.

  A 25 % larger tail current raises the gm but leaves the sinks' current alone, so the folding
  cascodes carry less and their pole moves in, and the margin at ff_hot fell to 45.8 degrees
  with 0.38 pF and 4 kOhm. An NMOS gate capacitor beside a smaller MIM capacitor (0.25 pF MIM
  and a 48 um2 gate) was meant to give less capacitance at the low VG of a low replica current,
  but it gave 53.0 degrees at ff_hot and 51.2 at ss_cold. Neither was kept.

- At 2.4 V and 10 mA with slow transistors at -40 C, VOUT settled at about 3.40 V, the upper
  edge of the band, with VC at its 11 mV floor (steady testbench started at 3.399 V). The
  inductor valley there is -55 to -95 mA. While the current is negative the amplifier pulls VG
  down onto F, to about 0.28 V, and once the current turned positive VG climbed at about
  3.5 mV/ns to the cascode's threshold near 0.72 V. The replica read nothing for about 150 ns
  after the zero crossing, until the inductor was at 75 to 80 mA, so every on-time ended at 84 to
  98 mA whatever the command, against the 83 mA that the load needs. The command was not the
  limit: VCMD stood at 53 mV at turn-off, about 10 mV above what VSENSE reads at zero current (an
  8 us run with the command nodes saved, and a 3.4 us run with the sense core's nodes saved). XMVF now holds the compensation node, and VG with it, where XMC
  carries about 6 uA at SD = 0 V, from a replica of XMC and XMVF at 1.25 uA. The same 20 us run
  then brings VOUT back to 3.305 V with VC at 0.176 V. On the nominal die the valley case of
  sense_trim recovers in 100, 84 and 218 ns at ss_cold, tt and ff_hot, against 273, 248 and
  252 ns before, and the trimmed gain error moves by at most 0.04 % (single sense_trim runs
  with and without the floor). The floor on VG itself behaved the same in the converter, but it
  left the operating point of the trim testbench's valley case singular at tt and ff_hot.
- The floor costs DC gain. At 200 mA the compensation node sits only about 0.2 V above the floor
  (0.796 V against VS at 1.384 V at tt, printed from the operating point of the CI run's
  ``sense_loop`` deck), so XMVF's gate-source voltage is about 0.2 V under that of its 1.25 uA
  replica and it still conducts there (a few nA by that estimate, not measured), and the
  amplifier's gain at 10 Hz fell from 114.7 dB (tree of 702f6a9) to 68.5 dB at tt, and 70.9 and
  70.3 dB at ss_cold and ff_hot (CI run of ea56f55), under the 85 dB of review item R6. The phase
  margin and the trimmed gain error hold. Not mended yet (pending list).

Power stage, timing and selector
--------------------------------

- The PMOS switch at 8 mm gave 0.87 Ohm. It is 26 mm now (0.23 to 0.26 Ohm).
- ls_driver had five inversions, so GN came out inverted. It has four.
- The dead time at turn-off was 14.9 ns because the GN detector's weak PMOS was slow. A stronger
  detector with a buffer gave 2.7 ns at turn-on, so long-L delay inverters were added (4.4 to
  6.8 ns now).
- SETP varied from 34 to 76 ns over corners with an rhigh delay resistor. It is rppd now.
- ENH switched on only above DVDD 0.97 V at ss_cold. The input NMOS was widened to 6 um and the
  latch PMOS lengthened to 2 um, giving 0.89 V.
- VOUT_HIGH had the wrong polarity (an even number of inverters). It has three.
- The selector comparator was about 0.5 us late. A smaller mirror and more bias fixed it.
- The level-shifter bank was 160 of the 481 devices of the converter and set a third of its
  simulation time. The eleven trim inputs never change in operation, so they now use a ratioed
  static shifter of four devices against a 0.5/40 um PMOS load, which draws about 0.5 uA while
  its bit is high.
- With TEST and EN high, the latch was bypassed and the replica went to ATEST, so the comparator
  saw no current and the switch stayed on (about 1.9 A through the bench inductor at 2.4 V).
  pwm_timing now decodes trim mode as TEST with EN low (TMODE). In trim mode the switch follows
  the clock from the end of the set pulse and the replica goes to ATEST. With EN high, TEST has
  no effect.
- The bias block was enabled by EN alone, so the sense core had no bias current in trim mode. It
  is enabled by EN or TEST now (BIASEN).
- After that change GN rose to 1.33 V at ss_cold in the power-up run. The preset VOUT lifts VDDC
  to 1.5 V in about 10 ns, before the DVDD-good detector raises RST, so ENH and TESTH glitch to
  0.8 V, and the new two-input NAND passed the glitch where the three-high stack before did not.
  A 0.49 pF MIM from DET to VDDC made DET follow a fast ramp, and GN stayed at 0.42 V. The same
  capacitor raised RST for a few nanoseconds at the start of every converter testbench, where
  VDDC follows the preset VOUT within nanoseconds, and the EN-low reset of the error amplifier
  emptied the preset VC (0.57 V to 0.02 V in 20 ns at ss_cold). The 1.6 V, 100 mA steady run at
  ss_cold then read 6.7 % of peak jitter and 35 mV of drift. The capacitor was taken out, so the
  power-up glitch is open again.
- The power-up glitch came from the shifter latch, and the detector's speed only exposed it.
  With DVDD absent both latch NMOS are off, and as VDDC rises the heavier gate load on A lets B
  rise first, so the latch sets with OUT high. The detector is no help there, because the channel
  charge of XPG pulls DET about 0.6 V below ground on a fast VDDC rise, and it reports DVDD good
  for tens of nanoseconds. A 54 fF MIM from B to AGND now sets every latch cell with OUT low as
  VDDC comes up. In ``power_up`` at ss_cold and 2.4 V, GN stays at 0.07 V, against 1.29 V in
  the same run without the capacitor. It does not slow an EN that is high from the start. A 0.4 us converter start at ss_cold,
  1.6 V and 100 mA, with and without it, kept VC at 0.595 V at 0.2 us and the error amplifier's
  ENB under 0.21 V.
- ENH and TESTH still follow VDDC to 0.7 to 0.8 V for about 2 ns in ``power_up``, through the
  PMOS drain junctions on OUT, before any NMOS can conduct. 96 fF from ENH and TESTH to AGND held
  them at 0.20 and 0.12 V, but ENH then trailed VDDC at the converter start with EN high. In the
  start run above, ENB pulsed to 2.08 V and VC fell to 0.486 V at 0.2 us, so those capacitors were
  taken out.
- The ratioed trim shifters draw about 1.2 uA each from VDDC while their input is high, more
  than the 0.5 uA estimated: 14.3 uA at tt and 16.3 uA at ss_cold with all eleven trim inputs
  high at VDDC 3.4 V, against 0.82 and 0.93 uA for the DVDD-good detector alone (a block run with
  bank B's trim inputs high, not in ``blk_level_shift``). So the controller's bias grows with the
  number of trim bits set: 302.0 uA at the codes 32/16 and 310.1 uA at 31/15 (single
  ``bias_current`` runs at tt on the tree of 4d98dd0). First attempt: each trim shifter a latch
  set from both sides through an inverter on DVDD, with a 54 fF MIM on its output, as in the
  latch cell. With all trim inputs high the bank drew 0.82, 0.93 and 0.67 uA at tt, ss_cold and
  ff_hot, the trim outputs stayed at or under 0.27 V while DVDD was missing (the ratioed stage
  reaches 1.63 V at tt), ``make power-up`` gave the figures of the README, and bias_current read
  299.74 and 299.76 uA at 32/16 and 31/15 (single runs on the tree of 83ec3b8). Without the MIM
  the latch came up at 3.4 V while DVDD was missing, and the thirteen-device latch cell of the
  other pins, used for all fourteen, made a 3 us converter run 20 % slower. The attempt is not in
  the circuit: four CI runs with it each stopped one converter run (converter testbench notes),
  and with 1000 Newton iterations a time point, where every converter run finished (CI run of
  d283e5c, 299.74 and 299.77 uA), it moved startup_drift at ff_hot from 14.5 to 16.7 mV, and
  from 14.5 to 16.8 mV with 100 iterations (single start-up runs; attempt records).
  Third attempt: the same latch with OUT from an inverter on the latch node, so that the trim
  gates are driven through 1 um devices in both states. It read 299.738 and 299.762 uA, and the
  bank 0.82, 0.93 and 0.68 uA, but startup_drift at ff_hot read 18.11, 16.72 and 16.54 mV at the
  step limits 0.45, 0.5 and 0.55 ns, against 15.95, 14.51 and 14.15 mV for the ratioed stage
  (single start-up runs, and the CI run of 548d149 at 0.5 ns), so it is not in the circuit
  either. The cause is the current: with two 0.5/40 um PMOS loads on VDDC added to a copy of its
  netlist, as drawn by the two ratioed shifters that are high at the codes 32/16, the same runs
  read 15.82, 14.97 and 13.46 mV. At ff_hot the figure moves with about 2.4 uA of the
  controller's load on VOUT (attempt records).

Control loop
------------

- At 2.4 V and 10 mA at ff_hot VOUT climbed to 3.6 V, because VCMD could not fall below about
  0.1 V (the ramp's NMOS sinks), so every cycle still commanded about 0.1 A. A level shift between
  VC and VCMD did not track over the corners and held the comparator latch in reset at ss_cold
  (the first vout_10ma attempt). We now lift zero current off ground on both comparator inputs
  together. XMOFF in pwm_comp drives 50 uA from the comparator bias into the 1 kOhm sense resistor,
  so VSENSE sits at 48 to 54 mV with no current (``blk_pwm_comp``), and both clamp taps and VCLTRK
  in error_amp sit 50 mV higher. The command then reaches about a 50 mA peak with its sinks in
  saturation, and the same steady run reads 0.17 % with VC settling near 0.16 V.

- The bias current spread from 3.4 to 24 uA over corners with rhigh, which has a strong
  temperature coefficient. rppd with wide devices at L = 4 um in moderate inversion gives 7.6 to
  14.6 uA.
- The bias output moved 12 to 15 % over VDDC with L = 2 um. At L = 4 um it moves 5 to 8 %.
- gm was 7.3 uS with the input pair at W/L of 0.5. It is 1 now (9.6 to 11.8 uS).
- The soft-start slope was 8 mV/us. A shorter current-source PMOS gives 13.8 to 16.2 mV/us.
- The fast-sink threshold fell to 0.5 % after the output NMOS was widened. The replica ratio went
  from 1.125 to 1.2.
- The first ramp buffer had no headroom at VDDC 1.6 V, and a second one with a PMOS output could
  not turn off. A one-stage follower with the ramp current fed forward into its output works.
- The degenerated ramp device went into triode at low VCMD (0.03 V/us at VC 0.3 V). It has its
  own branch, mirrored into an NMOS sink on VCMD.
- The ramp capacitor did not reset at VDDC 1.6 V and ss_cold, because an NMOS alone cannot pass
  0.9 V there. It is a transmission gate now.
- In start-up the high clamp commanded about 0.65 A while the sense path read only 0.29 to
  0.33 A at VDDC 1.6 V, so the comparator never tripped and the on-time ran to the set pulse
  (duty 0.94). The clamp now also follows VDDC (VCLTRK, about 0.37 A at 1.6 V rising to the
  ladder's high tap above 2.4 V), and pwm_timing ends the on-time at the latest near 0.8 of the
  period.
- The first maximum-duty RC time was longer than the half period, so the node never settled and
  the on-time ended at 0.66. XMRST empties the node while CLK is high.
- Hanging the maximum-duty gate on the set pulse's delayed clock slowed the set pulse from 49 to
  54 ns. The maximum-duty path has its own receiver (XI22).
- A 1/9 soft-start hold mirror cancelled less than the charging current, so the soft-start kept
  rising at 3 mV/us under the clamp. The clamp tail is 1 uA with a 1:2 sink and the hold takes
  half the pair current. VC then sits 30 to 50 mV below its reference, so VCLTRK is set 35 mV
  high.
- After the 10 to 100 mA step at tt and 1.6 V, VOUT fell for about 20 us and recovered slowly.
  The crossover was 19 to 20 kHz there, and the rhigh zero resistor against a gm that the rppd
  bias core sets spread it from 14 to 28 kHz over the corners. XRZ is rppd now. With the rppd sense
  resistor in the plant, the crossover then follows gm alone (9.6 to 11.8 uS).
- The first rppd network aimed at 31 kHz, assuming that VC moves the inductor current by 1 A/V,
  and the load step at tt still fell 125 mV over 16 us. The steady run at tt, 1.6 V and 100 mA
  shows only about 0.7 A/V, because the ramp grows with VC (0.33 V/us at VC 0.3 V, 0.41 V/us at
  0.8 V in ``blk_ramp``), so that crossover was near 20 kHz. gm Rz is 8 now instead of 5.7, and
  ``blk_error_amp`` computes the crossover with the 0.7 factor.
- With gm Rz at 8 and 0.6 pF on VC, ipk_jitter at ss_cold, 1.6 V and 100 mA read 3.23 %, with
  the inductor peaks alternating and the alternation dying out only slowly after the start of
  the run. The larger gain passes more of VOUT's ripple at half the clock frequency to VC. With
  XCP at 1.5 pF the same run reads 1.84 %, and the phase margin falls to 53 to 61 degrees.
- The DC sweeps of ``blk_error_amp`` stopped converging at ss_cold after the network changed
  (singular matrix in the clamp reference switch), and gm read -40 uS. ``.options rshunt=1e12``
  in the testbench fixed it.
- The steady runs start with the inductor at 0 A, and at 100 mA VOUT lost about 40 mV while the
  current built up over the first cycles. VOUT is now preset higher by 1.5 us of the load current
  on the output capacitor (32 mV at 100 mA).
- Every converter run that starts from its preset sees VC jump by about 0.45 V within the first
  5 ns, because VDDC rises from 0 V to VOUT and the gate of the 40 um ramp buffer input couples
  to its tail node. A second rise follows after about 0.3 us, as the amplifier's bias settles.
  The first on-time then runs to about 0.2 A, and at ff_hot, 2.4 V and 10 mA VOUT rises 20 mV
  above its preset before the loop pulls it back with the slow zero (steady_drift).
- With both clamp taps and VCLTRK 50 mV higher, the clamp at VDDC 1.6 V rose only 33 mV at
  ss_cold (0.417 V), while VSENSE moved 54 mV, because the clamp pair's tail runs short of
  headroom there. Together with the ramp over the long on-times, the inductor then peaked at only
  0.16 to 0.21 A while VOUT was under VIN, and the start-up at ss_cold took about 35 us from 1.15 V
  to VIN + 0.15 V against 20 us in the budget. This is still open.
- At VDDC 1.6 V and ss_cold the amplifier's level shifters run out of headroom and cannot push VC
  to the clamp, so the hold never acts and the soft-start still runs 230 to 340 mV ahead of FB.
  Elsewhere it runs 50 to 160 mV ahead, because the hold acts only after the compensation
  capacitor has charged through RZ (about 24 us). This is still open.
- The overvoltage comparator's first block run read 25 mV of hysteresis at FB, where the
  switched resistor drops only 10 mV. The testbench took FB at the instant OV switched, and the
  switching kicks FB through the follower's gate and the divider's 76 kOhm. It now reads FB
  0.5 us earlier, which gives 13 mV at tt (``blk_ovp``).
- With an rhigh drop alone the overvoltage trip moved from 4.2 % above VREF at ff_hot to 5.5 % at
  ss_cold (``blk_ovp``), because rhigh falls when hot while IBEA rises. Half rppd and half rhigh
  gives 4.8 to 5.4 %.
- With the loop, sense-core and overvoltage changes together, bias_current read 302.6 uA at tt
  against the 300 uA limit (298.6 uA before the overvoltage comparator was added). The
  zero-current offset is 40 uA now instead of 50 uA, which gives 291.5 uA (``bias_current`` at
  tt on the tree of ad40a21). Zero current sits at 40 mV on VSENSE, 10 mV under the clamp taps'
  ladder unit, so the clamps stand about 10 mA higher than the current they were set for.

Converter testbenches
---------------------

- The operating point of the whole converter does not converge: gmin and source stepping both
  fail and ngspice falls back to a transient operating point, which drops every ``.ic``. The
  steady-state run then started with VOUT at 0.7 V and VC at 0 V. Removing the selector from the
  netlist made the operating point converge. The converter testbenches now skip the operating
  point (``uic``) and start from all sources at 0 V, with initial conditions only on nodes that
  sit on capacitors in unpowered blocks (VC, the compensation node, the soft-start node), and the
  output capacitor is precharged by a testbench switch that opens before the measurement.
- A first precharge ramped the bench source to 3.3 V in 0.5 us and pulled 8 A through the
  output capacitor. The ramp is 2 us long through 0.1 Ohm, released at 4 us.
- After EN the soft-start presets to FB. With EN rising while VOUT was still precharging, the
  soft-start sat at the low FB and the error amplifier pulled VC to 0 V. DVDD and EN now rise in
  0.1 us, before VDDC, so the EN-low reset never acts, and the soft-start node starts above VREF.
- An ``.ic`` on VC and on the compensation node did not hold, because a cap_cmim has 55 mOhm in
  series with its plate. With ``uic`` the inner plate node starts at 0 V and empties the node.
  The testbenches set the inner node (``xcc.1``) too.
- Even from a consistent start, runs stopped with 'timestep too small' at ordinary edges (the PWM
  latch, the set pulse, the body-diode edge of LX), each time at another node and another time
  when anything changed by a few percent. Every sg13_hv device carries five inner PSP nodes tied
  through near-zero resistances, so a voltage tolerance of 1 uV on them can hardly be met.
  vntol = 1 mV with reltol = 1e-3, abstol = 10 nA, chgtol = 1 fC, first-order gear and a 0.5 ns
  step limit carried a 2.0 V, 50 mA run to 12 us; a 0.25 ns step limit carried it through 34 us.
  The block testbenches keep reltol = 1e-4 with vntol = 3 uV, which let all 24 sense_trim
  samples finish. Runs at other corners and loads still stopped part way.
- With vntol = 3 uV added to the block settings, the 2.0 V, 50 mA steady run at tt stopped at
  29.6 us instead of finishing its 34 us. Cutting the run to 29 us only worked round the stop, so
  the settings below replaced both.
- The start-up run at tt (1.6 V, 10 mA) climbed at 20 mV/us under the low clamp, but the
  soft-start kept rising at its own rate, so once VOUT_HIGH rose VC went straight to the high
  clamp. The inductor then sat near 0.8 A, close to the 0.82 A where the cell delivers its most
  power through the 0.98 Ohm loss, and VOUT rose at only 10 mV/us. The clamp now follows VDDC and
  a soft-start hold acts while VC sits on a clamp (control loop notes).
- Every stop showed 12 to 14 failed retries of 101 Newton iterations. The kit's compiled PSP and
  r3_cmc models have no voltage limiting, and after a failed step ngspice retries from the failed
  iterate, so a step that spans a whole switching edge never recovers. Tight tolerances keep the
  step small as an edge starts: every converter testbench now has ``.options method=trap
  maxord=2 reltol=1e-4 abstol=1e-12 vntol=1e-6 chgtol=1e-15 trtol=7 gmin=1e-12`` on its own line
  with a 1 ns step limit.
- The switched precharge carried 5.6 to 7.8 A when it opened, and most stops fell in or just after
  it. The output capacitor is now preset by ``.ic``, and the clock then started at 1.1 us.
- The first preset put both plates of the output capacitor at 3.3 V, so the capacitor started
  empty and VOUT fell to 0 V through the ESR at the first step. A 10 mA steady run at ss_cold then
  ran 50 us with VOUT near 0.9 V. Only the top plate is preset now.
- With VOUT preset and the PMOS gate at 0 V, the PMOS switch shorts LX to VOUT at the first step,
  and the run stops there. The gate is preset at VOUT.
- With the gate preset but the inner nodes of hs_driver at 0 V, the driver's output NMOS turns
  on for the first picoseconds and pulls the gate down. Whether a run survived its first step
  then depended on the first step size: the tt steady run passed with a 0.1 ns print step and
  stopped with 0.2 ns or 0.01 ns, always in the first femtoseconds. Presetting the driver's inner
  nodes at VOUT let every first step from 0.01 to 0.15 ns through, and the converter testbenches
  use 0.05 ns. With that, the first 0.3 us of every converter testbench ran at every corner. A
  preset of VDDC at VOUT as well made every start fail, because the controller's inner nodes then
  start far from their state.
- In the bias-current testbench the selector's VOUT input met the preset VOUT while its VDDC
  started at 0 V, and the run stopped at its first step. That input now comes from the controller
  source, which is what it sees in steady state.
- With the preset output capacitor, VDDC rose from VOUT within nanoseconds, while DVDD and EN
  still ramped over 0.1 us. The error amplifier's EN-low reset then emptied the preset VC in
  20 ns, and before the clock started at 1.1 us the PMOS switch, on in the off-state, drove the
  inductor to -0.36 A from VOUT into the cell. The 100 mA steady run at ss_cold lost 0.26 V of
  VOUT and was still recovering after 36 us. DVDD, EN and the reference are now up from the start,
  VIN rises in 20 ns and the clock starts at 0.2 us, and VC holds its preset.
- With these settings most converter runs finish, but not all. In the CI run the steady run at
  tt, 2.0 V and 100 mA stopped at 21.7 us, the load-step run at ss_cold at 12.8 us, and the
  start-up run at tt at 68 us, at a low-side turn-off edge with 0.49 A in the inductor as GN
  falls and LX flies up. Earlier start-up runs with the first VDDC clamp stopped after 83 and
  92 us, the one at 83 us at the same kind of edge. The ss_cold 100 mA steady run with a 0.5 ns
  step limit gave the same figures as with 1 ns (0.747 % against 0.748 %) in about the same time. Whether a smaller step limit avoids
  the stops was not tried to the end of a run. This is still open.
- ipk_jitter at ss_cold, 1.6 V and 100 mA reads 2.33 % because the inductor peaks alternate
  between two cycles (0.345 and 0.352 A, with the peak 744 and 622 ns after the clock edge). This
  is the period-2 subharmonic of peak-current mode above a duty of 0.5: the ramp gives 0.205 V/us
  at ss_cold, about half the 0.43 V/us downslope of the sensed current (2.0 V across 4.7 uH with
  1 V/A), which leaves no margin. The ramp resistor is 1.5 times longer now (0.29 to 0.43 V/us in
  ``blk_ramp``), and the same run reads 0.51 % with VOUT within 0.43 %. The duty term of the
  initial VC grew from 0.54 to 0.665 V with it.
- The stops at the low-side turn-off edge came from LX jumping to VOUT within one step, because
  the 400 um pull-down dropped GN from 3.3 V in about 0.2 ns. With half that width GN falls
  through the Miller plateau and LX rises over a nanosecond or so. The tt start-up and the tt
  2.0 V, 100 mA steady run then finished (settling in 69.9 us, VOUT within 0.42 %), and the
  ss_cold load-step run ran to 95.9 us instead of 12.8 us. A 0.5 ns step limit alone did not
  help there (a stop at 12.84 us), and neither did 10 pF on the reference node that ngspice
  named (a stop at 9.8 us).
- With the slower GN fall and the steeper ramp, the ss_cold start-up still stopped at 110 us with a
  1 ns step limit. With 0.5 ns it settled in 84.0 us with 1.47 mV of end drift. The ss_cold
  load-step run finished with both limits and gave the same ring ratios (0.55 and 0.74), in 41
  and 48 minutes. Every converter testbench now uses 0.5 ns. Gear with the same tolerances ran
  the ss_cold start-up and load-step runs slower than trap, and both were stopped after 50
  minutes unfinished.
- With all of that, the CI run's start-up at tt still stopped at 77.9 us, again as GN fell at
  the end of an on-time (0.39 A in the inductor, VOUT at 3.22 V). The stops are rarer but not
  gone, and the turn-off edge of LX is still where they fall.
- The remaining stops came from the LX rise itself. With both switches off, 0.4 A lifts LX by 3 V
  in about 30 ps on the switches' own capacitance (an ngspice run of lsw and psw alone at tt), so
  a step of a few tenths of a nanosecond can still span the whole edge. Two 60 pF MIM plates from
  LX to PGND in lsw, placed above the switch arrays, slow the rise to 3.1 V/ns at 0.4 A. The tt
  sample 6 of the trim testbench then finished, and in the sign-off run of that change every
  converter run finished at every corner (start-up at tt in 74.9 us, load step at tt to its end)
  and all 24 trim samples finished. The capacitor is discharged by the low-side switch at each
  turn-on, and the efficiency at tt, 2.0 V and 50 mA stayed at 91.1 % in the same run.
- CI simulated about 1,100 converter microseconds and took 87 to 101 minutes on 8 cores. The
  steady runs are 25 us long now, the load-step run 54 us, and the start-up run ends once VOUT
  has held the 3 % band for 25 us. The 25 us steady run at tt, 2.0 V and 50 mA gave the same
  figures with KLU as with the default sparse solver (VOUT within 0.2378 % of 3.3 V, drift
  0.534 mV and efficiency 91.03 % in both, ipk_jitter 0.2877 and 0.2882 %) in 712 s instead of
  802 s of one core, so every converter testbench uses KLU.
- The start-up run first went on in 5 us chunks (``stop when`` and ``resume``). The tt run at
  1.6 V and 10 mA stopped with 'timestep too small' at the PMOS gate as it resumed at 55.0 us,
  and again with the chunks moved to 50 ns before the clock edge, as it resumed at 55.15 us,
  after five good resumes each time, and a start-up at ss_cold stopped the same way as it resumed
  at 80.0 us. A 9 us steady run at tt with a resume every microsecond ran through, so a short
  check does not show the stop. After the failed resume the control loop started the analysis
  again from 0 s. The start-up testbench now has a band timer outside the converter, a
  capacitor that charges to 1 V in 25 us while VOUT is within 3 % of 3.3 V and empties at once
  outside, and the run stops once, when the timer reaches 1 V.
- With the block settings the power-up testbench stopped at 99 ns at ss_cold ('timestep too
  small' at EN). It uses the converter settings now.
- In the power-up testbench the PMOS switch driver started at 0 V, so the switch turned on at
  the first step, LX jumped towards VOUT and lifted GN to 0.51 V at tt through the switch's
  Miller capacitance, before the low-side driver had a supply. The driver runs from the
  charged VOUT, so it is preset there, as in the converter testbenches, and GN then stays at
  0.08 V at tt. At ff_hot GN still reaches 0.46 V about 3 ns into the run, while VDDC passes
  0.5 V. There every ls_driver node starts at 0 V and the output PMOS pulls GN up until its
  own input has risen, with LSON low throughout.
- In ``test_mode`` the EN-high case stopped at 2.2 us at tt, and the trim-mode case with VOUT
  free at 7.2 us at ff_hot, both on a clock edge with 'timestep too small' at the ATEST source,
  once TEST was driven through 1 kOhm. With TEST driven hard, as before, the EN-high case runs.
  The free case keeps the 1 kOhm drive with 1 pF of pad capacitance on TEST, and then ran
  through 9 us at ff_hot.
- In the CI run of ad40a21 two converter runs stopped with 'timestep too small'. The steady run
  at tt, 2.0 V and 50 mA stopped at 6.2 us (first bad unknown vvin#branch), on a clock edge with
  the inductor at -5.7 mA while VC was still falling from its preset. The same run on the tree of
  5711cc3 had finished. The start-up run at ff_hot stopped at 74.7 us with VOUT at 3.05 V, first
  bad unknown inside the rppd resistor of the overvoltage comparator's threshold. Both stops
  came at a corner of the bench clock's pulse (6.202 us is the end of a rising edge, 74.7 us the
  start of a falling one): the simulator stepped to 0.07 ps short of the breakpoint and the step
  then shrank to 6e-22 s. The same steady run repeated the stop at 6.202 us with the pulse clock,
  and ran to its end (0.245 %, 90.97 % efficiency) with a clock of tanh edges that sets no
  breakpoint, 1.7 ns from 10 to 90 %. The start-up run at ff_hot then settled in 79.1 us. All
  converter testbenches use that clock now, and the load steps have tanh edges too.
- In the same run ipk_jitter at ss_cold, 1.6 V and 100 mA read 5.04 % (0.49 % before the loop
  change). The 25 us run had not settled: VOUT fell to 3.227 V in the first cycles and still
  climbed about 3 mV a cycle through the last ten, while the inductor peak fell from 0.44 to
  0.37 A. The fitted initial VC is off at ss_cold, and the loop recovers on the 44 us time
  constant of its zero.
- The steady and load-step testbenches preset VOUT 32 mV above 3.3 V at 100 mA, to cover the
  charge that the load takes while the inductor current builds up from 0 A. Through the zero
  resistor that pulled VC from 0.64 to about 0.3 V in the first 2 us at ss_cold (a 3 us run with
  the loop nodes saved), and VOUT then fell to 3.227 V. Both testbenches now start with VOUT at
  3.3 V, the inductor at its estimated current and the PMOS switch on (benches/parts/steady_state.inc).
  At tt, 1.6 V and 100 mA the 25 us run then read 0.086 mV of drift and 0.063 % of ipk_jitter.
  With LX preset and the switch off, the run stopped at its first step.
- With those presets the run at ss_cold, 1.6 V and 100 mA read 36.4 % of ipk_jitter: some cycles
  end at the first comparison after blanking (46 ns on-time) and the next run to the maximum
  duty. A 12 us run with VSENSE saved shows why: after turn-on the replica rings for about
  40 ns, up to 0.58 V from a 0.20 A valley and 0.65 V from a 0.31 A valley, and blanking ends
  about 30 ns after GN rises, when the ring from the larger valley is still above the command.
  The blanking capacitor is now 1.5 times larger, and blanking ends 54 ns after GN rises at tt,
  60 ns at ss_cold and 50 ns at ff_hot (``blk_timing``). The same steady run (``signoff sim``
  on the tree of cc319ed with that capacitor) then read 2.27 % of ipk_jitter and 2.69 mV of
  drift.
- Those 2.27 % came from a period-2 pattern in the inductor peaks (0.3605 and 0.3525 A in the
  last ten cycles) that decayed by only about 0.93 a cycle. At ss_cold, 1.6 V and 100 mA the
  inductor's 0.98 Ohm and the switches stretch the duty to about 0.68, where the downslope is
  about twice the upslope and the ramp of 0.26 to 0.42 V/us compensates too little. A series
  resistor of 24 um instead of 18 um in the ramp gives 0.35 to 0.56 V/us (``blk_ramp``), and the
  run (same tree with both changes) then read 0.518 % of ipk_jitter and 1.58 mV of drift. At ff_hot, 2.4 V and 10 mA it read
  0.109 % and 3.00 mV.
- In the steady runs the tracking clamp of VC starts at 0 V and takes about 1 us to charge
  through its rhigh dividers, so it clamped VC in the first cycle at ff_hot (a 2 us run with the
  loop nodes saved). Its divider and output are preset now. The error amplifier's output sink
  and the ramp's VC buffer still start without bias and take about 0.3 us to come up. A preset
  on their nodes did not hold, because nothing biases them yet, so VCMD starts near 1.8 V and
  the first inductor peak reaches 0.18 to 0.32 A. That first peak lifts VOUT by up to 25 mV at
  10 mA, from where the loop recovers on the time constant of its zero.
- In a whole CI run of the circuits of 5fe5fe6 ipk_jitter reads 0.94 % at ss_cold, 0.79 % at
  ff_hot and 0.074 % at tt. The steeper ramp has a cost at ff_hot, 1.6 V and 100 mA, a point that
  only ipk_jitter and the load step run: there VC needs about 0.87 V, and the high clamp sat at
  0.85 V (``blk_error_amp``). The steady run there ended at 3.19 V and still falling, and after
  the load steps VOUT fell to 3.12 V and stayed there, which is why vloop_ring read 0 at ff_hot.
  Single steady runs there (``signoff sim`` on the circuits of 5f28d1f with the tap moved, and
  the earlier start of the steady testbench) ended at 3.225 V with the tap two ladder units higher
  and at 3.235 V with three, VC still rising at 8 mV a microsecond. The high tap is
  now four units higher, at 1.1 V (VC clamped at 1.05 to 1.07 V with VDDC at 3.3 V,
  ``blk_error_amp``); the steady run with the new start (next entries) then bottoms at 3.2415 V
  and turns up, with VC at 0.858 V and rising, 0.2 V under the clamp. What is left there is the
  fitted VC, about 0.13 V under what that point needs.
- With the steeper ramp, 0.6 pF on VC no longer makes the inductor peaks alternate: the steady
  run at ss_cold, 1.6 V and 100 mA read 0.825 % of ipk_jitter, and ``blk_error_amp`` gives 30.5,
  32.7 and 26.6 kHz with 62.6, 60.4 and 65.0 degrees of loop margin at tt, ss_cold and ff_hot.
  The alternation that 0.6 pF seemed to cause came from the ramp. XCP is 0.6 pF now.
- A 3 us steady run at tt, 2.0 V and 10 mA with the bias nodes saved shows the start: VDDC comes
  up in 20 ns, the bias (PG, the error amplifier's PB) settles in about 0.8 us, VC is kicked from
  0.29 to 0.49 V meanwhile and VCMD starts at 1.7 V. With the first clock edge at 0.2 us the first
  two inductor peaks were 0.18 and 0.21 A against 0.13 A, and VOUT rose 20 mV in 3 us. The steady
  testbench now holds the clock low until 1 us, starts the inductor at the current that decays
  to the valley by then (through the inductor's 0.98 Ohm and about 0.2 Ohm of switch), and VOUT
  below 3.3 V by the charge that it takes meanwhile. At tt, 2.0 V and 10 mA the drift fell from
  3.13 to 0.63 mV, and at ss_cold, 1.6 V and 10 mA the fast sink no longer fired.
- With that start, the fitted VC was 60 to 100 mV high at 10 mA at every corner, and 70 mV low at
  ff_hot, 2.4 V and 100 mA: the ramp's slope and the comparator's offset move the VC that a peak
  current needs by about 0.1 V between ss_cold and ff_hot, and no deck parameter tells the
  corner. VC is refitted over the five points that settled (2.09 V/A, 0.575 V per unit of duty,
  less 0.264 V; worst point 31 mV off). Single runs then read 0.29 to 2.44 mV of drift at five of
  the six points of the row, and 6.83 mV at ff_hot, 2.4 V and 10 mA, where 40 mV of VC is only
  about 14 mA of peak current and VC falls about 1.5 mV a microsecond (second steady_drift
  attempt). The CI run of 5f28d1f read the same six figures. With the floor in the sense core
  (Sense path) the first XMVF CI run read 0.34 to 2.59 mV at the six points.
- The load step at ff_hot, 1.6 V, 10 to 100 mA is slew-limited: VC must rise from about 0.3 to
  0.87 V, and the error amplifier gives at most its 2 uA tail into the 54 to 60 pF of XCC, 33 to
  37 mV a microsecond, so VOUT falls for about 18 us, to 3.164 V, before it turns (single load-step
  runs with the tap at 1.05 and 1.1 V, the same to 0.1 mV until then). In the CI run of 5f28d1f
  VOUT fell to 3.145 V at ff_hot, 3.178 V at tt and 3.193 V at ss_cold after that step. A larger tail raises the
  gm and the crossover with it. A 5 uA source that charges CCN while FB is about 1 % below
  VREF, the counterpart of the fast sink, made the undershoot shallower but left VOUT swinging
  between the source and the sink (fourth vloop_ring attempt); it is not in the circuit.
- At the end of the start-up the fast sink holds VOUT near its threshold (1.24 % high at ff_hot,
  3.336 V in a start-up run) while CCN falls, until the loop hands back and VOUT falls to 3.3 V on
  the zero's time constant. startup_drift depends on whether the last 10 us of the run fall
  before or inside that hand-back (second startup_drift attempt).
- The first XMVF CI run did not finish within 120 minutes. In that CI run each converter run took
  89 to 107 s of wall time a simulated microsecond on a core of its own, two to three times what
  earlier runs took on a machine of the same kind: the 114 us start-up at ss_cold took 174
  minutes and the whole run 182, and a 3 us steady run at tt, 2.0 V and 100 mA (the first
  microsecond without switching) took 286 s alone and 9,351 time points. Looser settings were
  tried on that 3 us run and on the 25 us run at ss_cold, 1.6 V and 100 mA, one ngspice a run,
  seven side by side. With the deck's tolerances a 1 or 2 ns step limit saved 17 and 23 % over 5
  us at tt, and 2 ns stopped with 'timestep too small' at 5.06 us at ss_cold; 5 ns stopped at 3.0
  us at tt. With the 0.5 ns limit, gear at reltol 1e-3, trap at 3e-4, chgtol 1e-14 or 1e-13, or
  trtol 14 saved 14 to 35 % over 3 us at tt, but trap at 3e-4 with chgtol 1e-14 stopped at 2.06
  us there, and at ss_cold trap at 1e-3 with chgtol 1e-14 stopped at 3.07 us, trap at 3e-4 with
  chgtol 1e-13 at 7.07 us and gear at 1e-3 with a 1 ns limit at 3.66 us. The deck settings stayed
  then. The start-up run at ss_cold alone takes over 120 minutes at that cost; what is left is
  fewer converter microseconds: a faster first start-up phase (28 us at tt at the lowered clamp
  against the plan's 20 us) and steady runs from presets close enough to end before 25 us.
- Between the switching windows the step sits at the 0.5 ns limit, about 2000 of the 3400 to 3560
  time points of a microsecond. Single runs of the CI decks with a 1 ns limit (steady runs at
  ss_cold, 1.6 V, 100 mA, ff_hot, 2.4 V, 10 mA and tt, 1.6 V, 100 mA to 8 us, start-ups at
  ss_cold and ff_hot to 10 us, the load step at tt to 9 us) took 25 to 33 % fewer points, with
  cycle means and peaks equal to 10 uV and 0.1 mA. In a CI run with 1 ns the steady run at
  ss_cold, 1.6 V and 10 mA stopped with 'timestep too small' at 19.58 us, and single runs of it
  at 17.58 us with rshunt = 1e12 and at 12.58 us with a 7 ns wobble of the step pacer below, too
  slow to shorten the step. Each stop fell in the first step into the current comparator's trip,
  584 ns after the clock edge at about 0.11 A, where the 0.5 ns run cuts its step to 3 to 65 ps
  (the first XMVF CI run). A 0.75 ns limit, and a 4 ns wobble of 0.1 V on a bench capacitor that
  held the step near 0.55 ns while the comparator's inputs were within about 30 mV of each other,
  both carried that run to 20.5 us, but each cost 89 % of the CPU time of 0.5 ns (seven runs side
  by side), because a time point took longer (22.6 and 24.9 ms against 21.1 ms). The decks keep
  0.5 ns.
- The steady runs of the first XMVF CI run, cut short afterwards and read by the same post code,
  show that the presets need the 25 us: at 22 us steady_drift reads 3.19 mV at ff_hot, 2.4 V, 10
  mA and 5.36 mV at ff_hot, 1.6 V, 100 mA. The start-up runs of that CI run, cut 10, 12 or 15 us
  after VOUT entered the band, read startup_drift of 38.7 to 150 mV, because VOUT is still coming
  in then, so the start-up band hold stays at 25 us.
- The converter testbenches run at reltol 3e-4 now, with trtol 7 and the 0.5 ns step limit as
  before. Over the first 4 us of the steady run at ss_cold, 1.6 V and 10 mA (single runs, six
  side by side) reltol 1e-4 took 45,821 Newton iterations, reltol 3e-4 35,105, trtol 14 38,962, a
  1 ns limit 37,727, reltol 3e-4 with trtol 14 29,975 and all three 21,823, with cycle peaks
  within 0.03 mA and cycle means within 10 uV of one another. In a CI run with all three the
  load-step runs at tt and ss_cold stopped with 'timestep too small' at 1.60 and 5.83 us. Back at
  0.5 ns (reltol 3e-4, trtol 14) the load steps ran 8 us at both corners in single runs, and a
  whole CI run gave the steady and load-step figures of the CI run of the circuits of eb41edc at
  reltol 1e-4 to three digits, but its start-up at ss_cold stopped at 75.9 us as GN fell with
  0.42 A in the inductor, and startup_drift at ff_hot read 10.4 mV against 17.4. Whole start-up
  runs at ss_cold (single runs, seven side by side) then finished with reltol 3e-4 alone,
  settling in 87.04 us with 9.46 mV of startup_drift (87.0 us and 9.43 mV in that CI run at
  1e-4), and with reltol 3e-4, trtol 14 and xmu 0.4 (backward Euler mixed into the trapezoidal
  rule), 87.05 us and 10.07 mV; with xmu 0.3 the run stopped at 110 us. The decks take reltol
  3e-4 alone, the loosening nearest to the former figures. A stop at a turn-off edge stays a
  matter of chance, and single runs show only that these runs finished. The CI run of ea56f55 at
  reltol 3e-4 finished every converter run in 52 minutes and gave the figures of the CI run of
  the circuits of eb41edc at reltol 1e-4 to three digits, except startup_drift (14.5, 9.46 and
  3.83 mV at ff_hot, ss_cold and tt against 17.4, 9.43 and 3.89) and ipk_jitter at ss_cold (0.680
  against 0.686 %). The machine made most of the difference in time: a time point of the 4 us run
  at reltol 1e-4 above took 12.6 ms, against 21 to 28 ms in single runs on earlier days.
- The bias-current testbench took twice the whole-period mean of ISNS out as sensed current, so
  the off-time keep-alive sink (11.1 uA, about 12.8 uA of bias over the off-time at tt, 2.0 V and
  50 mA) left the figure as if it were sensed current. It also fed the selector's VOUT pin from
  the controller's source and then added the selector's current again, and it read only at the
  mid trim codes. The replica is now taken out only while GN is high, the selector's VOUT pin has
  a source of its own and is counted once, and the run is made at the codes 32/16 and 31/15.
  On the same circuits the figure went from 293.7 uA (CI run of ea56f55) to 302.0 and 310.1 uA
  (single run on the circuits of 812770d).
- With the latch trim shifters of the first bias_current attempt in the netlist, four CI runs in a
  row each stopped one converter run with 'timestep too small', each in the first step into the
  current comparator's trip with the step cut to 6e-22 s, and each at a point that had run through
  before. With pure trap (CI run of 83ec3b8) the steady run at ss_cold, 1.6 V and 10 mA stopped at
  13.59 us, 584 ns after the clock edge at 0.109 A (where it stopped before with a 1 ns step limit);
  with xmu 0.4 (7f74a2b) the load step at tt at 38.87 us, 667 ns after a clock edge; with pure trap
  and cshunt = 10 aF from each voltage node to ground (716b4e0) the steady run at tt and 100 mA at
  15.53 us, 525 ns after a clock edge at 0.276 A; with abstol 1 nA instead of 1 pA (384fa04) the
  load step at tt at 8.85 us, 645 ns after a clock edge. Each of these CI runs was stopped once its
  stop was found. In a single run of the first stopped run with every node saved, 331 inner nodes of
  the compiled models (``#si``, ``#gp``, ``#di``) rang with a sign that alternated each step, the
  trapezoidal rule's undamped mode; xmu 0.4 removed that ringing but not the stops, and cshunt left
  it. Single runs of each stopped run, with the setting it stopped with plus one change: the first
  stopped again with itl4 30 (same point, same iteration count) and with 10 pF on VREF, the node
  that ngspice named (at 11.59 us), and finished with xmu 0.4, a 0.45 ns step limit, gear, cshunt,
  abstol 1 nA (130,594 iterations, against 135,476 with cshunt) and vntol 10 uV instead of 1 uV
  (131,022); the second finished 40 us with cshunt, with and without xmu (375,024 and 369,932
  iterations, against 730,408 up to the stop); the third finished with abstol 1 nA (147,670), vntol
  10 uV (147,018) and without cshunt (150,983), while it stopped again unchanged. Cycle peaks agreed
  within 0.01 mA and VOUT's cycle means within 40 uV. Each stop falls on one time point of one run,
  and nearly any change moves it, so a change to any circuit in the converter is a new draw on every
  converter run. The testbenches keep the settings and the netlist of the CI run of ea56f55, which
  finished every run, and the trim pins of the converter parts moved to a file of their own so that
  the bias-current testbench can set its codes without changing the other netlists.
- Cause of those stops, from three of them rerun with ``set ngdebug`` (the steady run at ss_cold
  with pure trap, the steady run at tt and 100 mA with cshunt, the load step at tt with abstol 1
  nA; single runs on the trees of 83ec3b8, 716b4e0 and 384fa04): at the failing time point the Newton iteration diverged and VREF's solution, the first
  unknown that no source fixes, became NaN; in the load step KLU first found the matrix singular
  at an inner node of an rhigh resistor of the reference ladder. ngspice rejects the point and
  retries each smaller step from the failed iterate, so every retry starts from NaN and the step
  falls to 6e-22 s. Up to 1000 Newton iterations a time point (itl4) instead of 100 let the steady
  run at ss_cold finish its 25 us (its time points part from those of the run with 100 iterations
  at 11.586 us, where a point had needed more than 100), but the load step at tt with abstol 1 nA
  stopped at the same 8.84597 us, and the load step at tt with xmu 0.4 (tree of 7f74a2b) at
  23.87 us instead of 38.87 us, so the limit does not remove the stops, and the testbenches keep 100.
- A ``stop when`` pause and ``resume`` stopped the steady run at ss_cold at once, at the pause
  (13.2 and 13.584 us, 'timestep too small'; single runs on the tree of 83ec3b8), so a converter run can end early only by stopping
  for good. The load step at tt with the latch trim shifters finished its 55.5 us at every
  setting tried (single runs on the tree of 83ec3b8, six side by side): pure trap in 1588 s, the SPARSE solver in 1772 s,
  a 0.3 ns step limit in 1996 s, gear in 1928 s, reltol 1e-4 in 2044 s and trtol 1 in 2377 s.
