Crossed corners
===============

The specification's corners pair slow transistors with cold, low VIN and worst-case passives,
and fast transistors with hot, high VIN and best-case passives. Before the corners are closed,
every block testbench and the three sense benches (sense_trim, sense_offset, sense_loop) are run
once at the crossings that the specification's ranges allow, as the specification's verification
paragraph asks. These runs stay outside CI. They are defined in ``benches/crossings.toml`` and run
by ``make crossings``.

Corners
-------

DVDD follows VIN as in the specification's corners (1.08 V at 1.6 V, 1.32 V at 2.4 V), and hbt
follows the passives.

===========  =======  =====  ===========  ========  ======  ===============================
Corner       Process  VIN    Temperature  Passives  DVDD    Crosses
===========  =======  =====  ===========  ========  ======  ===============================
ss_cold_2v4  ss       2.4 V  -40 C        wcs       1.32 V  ss_cold at high VIN
ff_hot_1v6   ff       1.6 V  125 C        bcs       1.08 V  ff_hot at low VIN
ss_hot_1v6   ss       1.6 V  125 C        wcs       1.08 V  slow transistors, hot
ss_pbcs      ss       1.6 V  -40 C        bcs       1.08 V  ss_cold with fast passives
ff_pwcs      ff       2.4 V  125 C        wcs       1.32 V  ff_hot with slow passives
===========  =======  =====  ===========  ========  ======  ===============================

The two passive crossings keep the temperature and VIN of the specification's corner of that
process, and only the passives are swapped. That is also where the passives do the most harm.
The rppd resistors have a positive temperature coefficient, so at -40 C and bcs the rppd and MIM
delays of pwm_timing (set pulse, blanking, maximum duty) are at their shortest, and at 1.6 V the
converter needs its largest duty. At 125 C and wcs the same delays and the rppd bias drops of the
sense amplifier are at their largest, where the amplifier's gain is already lowest, and at 2.4 V
the minimum on-time matters most. The rhigh resistors (ramp, compensation zero, clamp ladder) go
the other way with temperature, but most of them set ratios.

Running
-------

``make crossings`` runs one ``signoff sim`` per corner with every bench, one ngspice process at a
time (``-j 1``), into ``build/crossings/CORNER``, with the printed figures in
``build/crossings/CORNER.log``. The target fails when any run fails. signoff takes ``--samples``
only as 0 or 2 and more, so the runs use ``--samples 0``, which is the nominal die without a
mismatch draw. sense_offset therefore reads the systematic offset only, and sense_trim trims and
measures the nominal die.

Every figure below comes from one such run (bench, corner, nominal die). The whole target took
52 minutes on a machine whose other seven cores were busy with converter runs. Every run
finished, and no bench stopped with 'timestep too small', so no testbench was changed. In
particular, blk_timing ran through at ss_hot_1v6 with its own settings. For comparison, the same
configuration was run at tt, ss_cold and ff_hot (nominal die), and the sense resistor of
pwm_comp was read at each corner by a DC operating point (1112 Ohm at ss_hot_1v6 and ff_pwcs,
895 Ohm at ss_pbcs, 916 Ohm at ff_hot_1v6, 1086 Ohm at ss_cold_2v4, 998 Ohm at tt).

Failures and misses
-------------------

No limit of the specification is missed on the nominal die at these corners. sense_pm stays at
57.5 degrees or more (ff_hot_1v6, as at ff_hot) and the gain error after trim at 2.44 % or less
(ff_hot_1v6, 200 mA, again as at ff_hot, because VIN enters sense_trim only in its valley case).
The misses are against the block budgets of the architecture and against open review items. No
circuit was changed. The mends are proposals.

.. list-table::
   :header-rows: 1
   :widths: 12 10 26 26 26

   * - Bench
     - Corner
     - What happened
     - Likely cause
     - Mend proposed
   * - blk_psw
     - ss_hot_1v6
     - The PMOS switch reads 0.351 Ohm at VGS 3.3 V against its 0.3 Ohm budget (0.263 Ohm at
       ss_cold, 0.236 Ohm at ff_hot).
     - The 26 mm switch was sized at the specification's corners, and hole mobility at 125 C on
       slow transistors is not covered there.
     - Widen it to 31 mm (1550 fingers of 20 um) for about 0.295 Ohm. The gate charge rises from
       211 to about 250 pC at 3.3 V, so the last hs_driver stage needs widening too, and
       blk_drivers must show the PMOS edges under 5 ns again (4.07 ns now).
   * - blk_sense_range, blk_error_amp
     - ss_hot_1v6
     - The sense path reads only 0.327 A at VDDC 1.6 V (0.456 A at ss_cold). The high clamp at
       VDDC 1.6 V is 0.388 V of VC, which with the ramp's 22 mV offset commands 0.365 V, so
       0.328 A through the 1112 Ohm sense resistor (0.365 A at the nominal 1 V/A). The low clamp
       commands 0.302 A. At VDDC 1.5 V a forced 300 mA reads 11.3 % low (blk_sense_char).
     - With GN at 1.5 V the slow switch is weak at 125 C. LX reaches 0.57 V at 300 mA (0.19 V at
       ss_cold), so the PMOS input pair and the cascode gate (VG at 1.38 V of 1.5 V) run out of
       headroom, and the sense drain sits 155 mV below LX.
     - Lower the VDDC-following clamp by about 70 mV (VCLTRK = 0.53 VDDC - 0.48 V), so the
       command at VDDC 1.6 V stays near 0.28 A with the wcs resistor, and let it cut the low
       clamp below VDDC 1.6 V as well. This slows the start-up at 1.6 V, so the startup row must
       be rerun at the three corners. More headroom in the sense amplifier at low VDDC would
       avoid that cost.
   * - blk_timing
     - ss_pbcs
     - Blanking ends 31.5 ns after GN rises, the set pulse is 40.3 ns wide and the maximum duty
       is 0.695 (0.724 in the VDDC 1.6 V copy). At ss_cold they are 43.0 ns, 56.1 ns and 0.789,
       at tt 39.3 ns, 50.6 ns and 0.749, and at ff_hot 37.0 ns, 46.5 ns and 0.710. The architecture
       asks for about 40 ns, 50 ns and near 0.8.
     - All three delays are rppd times cap_cmim. bcs takes about 10 % off each part, and -40 C
       another 1 % off the rppd, so only the passives move between ss_cold and ss_pbcs.
     - Derive the maximum duty from the clock period (a ramp reset each cycle and compared with a
       fixed fraction of its own peak), which removes the RC spread. Lengthen the blanking RC so
       that the fast-RC corners still give about 40 ns, and rerun vout_10ma at ff_hot, because the
       minimum on-time grows with it. The 0.695 still exceeds the duty of about 0.6 that 1.6 V
       and 100 mA need (an estimate from the 0.98 Ohm inductor loss). No converter run at this
       corner shows whether that margin is enough.
   * - blk_error_amp
     - ss_pbcs
     - The soft-start runs 374 mV ahead of FB on the low clamp at VDDC 1.6 V, 511 mV at 48 us
       and 553 mV on the high clamp at VDDC 1.6 V (ss_cold 275, 392 and 440 mV, tt 162, 107
       and 88 mV).
     - As at ss_cold, the level shifters have no headroom at VDDC 1.6 V with slow cold
       transistors, so VC never loads the clamp and the hold never acts. The bcs passives make
       it worse, because the smaller MIM capacitor and the larger bias current (10.1 uA against
       7.5 uA at ss_cold, blk_bias) give 16.8 mV/us of soft-start against 13.8 mV/us.
     - Hold the soft-start at FB plus about 50 mV directly (a follower from FB that sinks the
       soft-start node), so the hold no longer depends on VC reaching the clamp.
   * - sense_loop, blk_sense_amp
     - ff_pwcs
     - The amplifier gain is 61.3 dB and the loop gain 52.8 dB (ff_hot 70.6 and 62.2 dB, tt
       85.5 and 76.7 dB), about 0.23 % of gain error against the 0.1 % budget line of the architecture (error budget).
       Phase margin is 62.4 degrees.
     - With wcs rppd, XRB1 lifts NCB from 1.20 to 1.31 V and the folding node F2 from 0.355 to
       0.436 V, while VG stays at 0.795 V. The cascode XM6 is left with 0.36 V across it and its
       output conductance doubles (0.88 to 1.70 uS).
     - Bias NCB from a device that follows the replica cascode's VGS instead of an I times R drop,
       or build the regulated cascode of review item D3. Note that these benches bias the core
       from an ideal 10 uA, while the bias block gives 10.6 uA at ff_pwcs and 14.2 uA at ff_hot,
       so sense_loop should take its bias from the bias block as sense_trim does.
   * - sense_trim (valley case)
     - ff_hot_1v6, ss_hot_1v6, ss_pbcs
     - The replica does not come back within 5 % before turn-off (recovered 0, last miss 288 ns
       after the zero crossing). It recovers at 2.4 V (306.5 ns at ss_cold_2v4, 97.2 ns at
       ff_pwcs) and at tt (278.5 ns), and fails at ss_cold as well.
     - At 1.6 V the forced current climbs only 0.34 A/us from -50 mA, so it is still under
       0.1 A at turn-off, where the replica is still cut off or settling. This is review item R6
       at every 1.6 V corner, not only at ss_cold.
     - The fix of R6 (an off-time bias that keeps the replica conducting through a negative
       valley). The valley case should be judged at 1.6 V at every corner.
   * - blk_sense_steps
     - ss_hot_1v6, ss_pbcs
     - The offset trim step is 0.313 mV at ss_hot_1v6 and 0.167 mV at ss_pbcs and ss_cold_2v4,
       against 0.25 mV within 10 % (0.168 to 0.301 mV at the specification's corners).
     - The step is a bias-derived current into the folding node, so it follows the pair's gm over
       temperature (review item D3).
     - The offset step of D3 (a voltage step across rppd in the input path).

The following were seen but miss no budget or limit:

- The lsw on-resistance reaches 414.8 mOhm at ss_hot_1v6 (blk_sense_char), near the top of its
  0.2 to 0.45 Ohm range.
- At VOUT 1.5 V the hs_driver edges reach 6.67 ns at ss_hot_1v6, but they are already 5.3 to
  5.9 ns at the specification's corners. At 3.3 V every gate edge stays under 4.1 ns.
- The ramp slope at VC 0.3 V is 0.284 V/us at ss_hot_1v6 and 0.447 V/us at VC 0.8 V at ss_pbcs,
  just outside the 0.29 to 0.43 V/us of the specification's corners.
- The soft-start slope is 11.8 mV/us at ss_hot_1v6 (13.8 to 16.0 mV/us at the specification's
  corners), which would stretch the soft-start phase of a start-up at 1.6 V by about a fifth.
  No start-up was run at this corner.
- The gain in use differs from the gain in TEST by 2.22 % at ff_hot_1v6 and ff_hot (sense_trim,
  trim_to_use_pct), the largest share of the 2.44 % after trim there.
- In blk_error_amp at ss_cold_2v4 the operating points of the transient and of the DC sweeps
  fell back to a transient operating point after gmin and source stepping failed, as they also
  do at tt and ss_cold. gm (11.80 uS) and DC gain (38.74 dB) agree with ss_pbcs, where the
  operating point converged. Ramping the bench's supplies from 0 V, as blk_timing does, would
  avoid the fallback.
- The selector at ss_cold_2v4, the crossing that review item R1 names, switches up at 2.588 V and
  down at 2.463 V of VOUT and holds VDDC within 25 mV of the selected supply.

Figures
-------

Every figure is the one its testbench prints, at the nominal die. Where a bench prints a name
twice (sense_loop at 200 and 400 mA), both values are given in that order. In sense_trim the
figures up to trim_gain_error_pct are taken in TEST at 27 C and 2.0 V, so they depend only on
process and passives.

sense_trim
~~~~~~~~~~

====================  ===========  ==========  ==========  ========  =======
Figure                ss_cold_2v4  ff_hot_1v6  ss_hot_1v6  ss_pbcs   ff_pwcs
====================  ===========  ==========  ==========  ========  =======
offset_mv             0.6058       0.5525      0.6058      0.782     0.4093
offset_step_mv        0.2297       0.2381      0.2297      0.258     0.213
gain_step_pct         0.4654       0.4664      0.4654      0.4674    0.464
gain_mid_pct          -0.6984      -0.784      -0.6984     -0.7037   -0.7595
offset_code           35           34          35          35        34
gain_code             18           18          18          18        18
trim_gain_error_pct   0.1126       0.2231      0.1126      0.1849    0.09706
gain_error_200ma_pct  0.134        2.441       0.419       0.007775  0.9525
gain_error_300ma_pct  0.06387      0.7677      0.3191      0.01052   0.4059
gain_error_400ma_pct  0.003603     0.4687      0.2937      0.0339    0.3081
gain_error_pct        0.134        2.441       0.419       0.0339    0.9525
trim_to_use_pct       -0.1659      2.218       0.3871      -0.1861   0.8811
recover_ns            306.5        288         288         287.6     97.17
recovered             1            0           0           0         1
====================  ===========  ==========  ==========  ========  =======

sense_offset
~~~~~~~~~~~~

=========  ===========  ==========  ==========  =======  =======
Figure     ss_cold_2v4  ff_hot_1v6  ss_hot_1v6  ss_pbcs  ff_pwcs
=========  ===========  ==========  ==========  =======  =======
offset_mv  0.01893      0.07704     0.03655     0.02129  0.06995
=========  ===========  ==========  ==========  =======  =======

sense_loop
~~~~~~~~~~

=================  ============  ===========  ============  ============  ===========
Figure             ss_cold_2v4   ff_hot_1v6   ss_hot_1v6    ss_pbcs       ff_pwcs
=================  ============  ===========  ============  ============  ===========
closed_loop_ratio  0.9977        1.004        1.003         0.9994        1.001
ugf_mhz            17.05, 21.2   15.4, 19.29  14.02, 17.34  19.56, 24.32  13.2, 16.95
amp_gain_db        89.84         70.63        79.24         90.03         61.27
loop_gain_db       80.56         62.16        71.24         80.78         52.78
pm_deg             67.75, 62.23  64.2, 57.53  66.56, 60.87  64.36, 58.02  68.79, 62.4
=================  ============  ===========  ============  ============  ===========

blk_bias
~~~~~~~~

===========  ===========  ==========  ==========  =========  ========
Figure       ss_cold_2v4  ff_hot_1v6  ss_hot_1v6  ss_pbcs    ff_pwcs
===========  ===========  ==========  ==========  =========  ========
ib_lo_ua     7.52         14.22       10.96       10.14      10.65
ib_nom_ua    7.859        14.29       11.01       10.22      10.92
ib_hi_ua     8.112        14.93       11.52       10.95      11.16
ib_span_pct  7.527        4.973       5.045       7.892      4.719
ib_cmp_ua    7.52         14.22       10.96       10.14      10.65
ib_ea_ua     7.52         14.22       10.96       10.14      10.65
ib_ramp_ua   7.52         14.22       10.96       10.14      10.65
own_lo_ua    7.66         14.38       11.09       10.29      10.79
own_hi_ua    9.498        15.92       12.38       12.33      12.15
off_ua       0.0001069    0.004249    0.001276    0.0001069  0.004249
out_off_ua   2.67e-05     0.00073     0.0002447   2.67e-05   0.00073
vdiode_lo    0.9518       0.9073      0.9587      0.9947     0.845
===========  ===========  ==========  ==========  =========  ========

blk_drivers
~~~~~~~~~~~

================  ===========  ==========  ==========  =======  =======
Figure            ss_cold_2v4  ff_hot_1v6  ss_hot_1v6  ss_pbcs  ff_pwcs
================  ===========  ==========  ==========  =======  =======
gn_rise_ns        1.197        1.342       1.805       1.195    1.345
gn_fall_ns        1.167        1.982       2.261       1.163    1.987
gp_rise_ns        3.1          3.157       4.072       3.09     3.167
gp_fall_ns        1.588        2.467       2.757       1.581    2.476
gn_rise_1v5_ns    2.779        3.188       3.76        2.771    3.197
gn_fall_1v5_ns    3.049        4.109       4.504       3.038    4.12
gp_rise_1v5_ns    5.343        5.889       6.667       5.297    5.924
gp_fall_1v5_ns    4.102        5.452       6.446       4.078    5.478
ls_charge_pc      121.4        133.5       122.1       121      133.8
hs_charge_pc      207.5        229.3       210.9       206.1    230.7
ls_charge_1v5_pc  44.65        51.59       46.07       44.47    51.77
hs_charge_1v5_pc  77.99        91.84       82.63       77.35    92.47
ls_peak_ma        56           54.35       47.24       55.89    54.43
hs_peak_ma        79.66        76.44       60.75       79.6     76.61
================  ===========  ==========  ==========  =======  =======

blk_error_amp
~~~~~~~~~~~~~

=================  ===========  ==========  ==========  =======  =======
Figure             ss_cold_2v4  ff_hot_1v6  ss_hot_1v6  ss_pbcs  ff_pwcs
=================  ===========  ==========  ==========  =======  =======
ss_slope_mv_us     14.18        14.58       11.75       16.81    13.07
preset_us          2.444        1.96        2.399       2.002    2.394
vc_clamp_lo_1v6    0.3613       0.3835      0.358       0.3568   0.3715
vc_clamp_lo        0.4834       0.3731      0.374       0.3822   0.4554
ccn_clamp_lo       0.232        0.3327      0.2434      0.2922   0.2838
vc_clamp_hi_1v6    0.3801       0.383       0.3877      0.393    0.3897
vc_clamp_hi_2v0    0.6292       0.5877      0.5908      0.671    0.5867
vc_clamp_hi_2v4    0.8008       0.7691      0.7601      0.8396   0.7616
vc_clamp_hi        0.8233       0.814       0.8069      0.8377   0.8072
ccn_clamp_hi       0.5118       0.7057      0.5718      0.678    0.5817
vcltrk_1v6         0.4344       0.4345      0.4344      0.4345   0.4344
vcltrk_2v4         0.8582       0.8582      0.8582      0.8583   0.8582
ss_hold_lo_1v6_mv  274.7        149.7       172.5       374.4    137.2
ss_hold_lo_mv      114.7        92.54       151.5       510.6    125.6
ss_hold_hi_1v6_mv  160          84.93       133.5       552.7    96.92
ss_hold_hi_mv      117.3        139.9       158.3       126.3    148
fast_sink_mv       11.13        14.76       16.69       10.86    15.24
fast_sink_pct      0.9272       1.23        1.391       0.9047   1.27
supply_ua          23.23        23.85       23.23       23.4     23.3
gm_us              11.8         9.593       9.083       11.8     9.593
dc_gain_db         38.75        40.51       39.92       38.74    40.52
dc_gain_low_db     13.97        7.012       6.54        13.96    7.019
=================  ===========  ==========  ==========  =======  =======

blk_fb_divider
~~~~~~~~~~~~~~

=============  ===========  ==========  ==========  ==========  ==========
Figure         ss_cold_2v4  ff_hot_1v6  ss_hot_1v6  ss_pbcs     ff_pwcs
=============  ===========  ==========  ==========  ==========  ==========
fb_v           1.2          1.2         1.2         1.2         1.2
ratio_err_pct  -0.0004351   -0.000583   -0.0004833  -0.0005029  -0.0004833
idiv_ua        3.429        8.342       5.019       5.698       5.019
f3db_khz       7264         1.92e+04    1.07e+04    1.35e+04    1.04e+04
=============  ===========  ==========  ==========  ==========  ==========

blk_level_shift
~~~~~~~~~~~~~~~

=================  ===========  ==========  ==========  =======  =======
Figure             ss_cold_2v4  ff_hot_1v6  ss_hot_1v6  ss_pbcs  ff_pwcs
=================  ===========  ==========  ==========  =======  =======
clkh_rise_1v5_ns   2.826        2.101       3.182       2.868    2.26
clkh_fall_1v5_ns   10.86        11.83       15.58       12       11.31
clkh_rise_3v4_ns   1.472        1.413       1.987       1.845    1.386
clkh_fall_3v4_ns   3.627        4.895       6.116       5.148    4.192
clkh_duty_1v5_pct  50.8         50.97       51.24       50.91    50.9
clkh_duty_3v4_pct  50.22        50.35       50.41       50.33    50.28
static_1v5_ua      0.0848       0.09189     0.06785     0.0848   0.09189
static_3v4_ua      0.9313       0.6752      0.583       0.9313   0.6752
enh_1v5_v          1.5          1.5         1.5         1.5      1.5
enh_3v4_v          3.4          3.4         3.4         3.4      3.4
powerup_out_max_v  0.6326       0.5054      0.5954      0.6326   0.5058
dvdd_good_v        0.7668       0.5322      0.6184      0.7668   0.5322
enh_on_dvdd_v      0.8916       0.6387      0.7528      0.8916   0.6387
=================  ===========  ==========  ==========  =======  =======

blk_psw
~~~~~~~

=======  ===========  ==========  ==========  =======  =======
Figure   ss_cold_2v4  ff_hot_1v6  ss_hot_1v6  ss_pbcs  ff_pwcs
=======  ===========  ==========  ==========  =======  =======
ron_ohm  0.263        0.2365      0.351       0.263    0.2365
=======  ===========  ==========  ==========  =======  =======

blk_pwm_comp
~~~~~~~~~~~~

===============  ===========  ==========  ==========  =======  =======
Figure           ss_cold_2v4  ff_hot_1v6  ss_hot_1v6  ss_pbcs  ff_pwcs
===============  ===========  ==========  ==========  =======  =======
delay20_ns_lo    11.41        14.26       13.35       13.13    12.5
delay100_ns_lo   6.559        6.982       7.646       6.603    6.907
latch_ok_lo      1            1           1           1        1
delay20_ns_vin   12.97        14.65       13.54       13.12    15.48
delay100_ns_vin  6.614        6.967       7.518       6.411    7.49
latch_ok_vin     1            1           1           1        1
delay20_ns_hi    15           21.09       18.9        17.45    18.15
delay100_ns_hi   7.645        8.768       8.91        7.697    8.634
latch_ok_hi      1            1           1           1        1
supply_ua        25.68        25.74       25.61       25.68    25.74
od20_mv          21.97        17.74       22.52       17.12    22.52
od100_mv         102.3        97.39       102.9       96.68    102.9
===============  ===========  ==========  ==========  =======  =======

blk_ramp
~~~~~~~~

==========  ===========  ==========  ==========  =======  ========
Figure      ss_cold_2v4  ff_hot_1v6  ss_hot_1v6  ss_pbcs  ff_pwcs
==========  ===========  ==========  ==========  =======  ========
slope_03    0.3273       0.2898      0.2838      0.3586   0.2937
slope_08    0.3845       0.4259      0.3602      0.447    0.3731
slope_vin   0.3525       0.3685      0.3203      0.3731   0.3419
off_mv_03   -14.01       2.85        -6.672      3.363    -8.57
off_mv_08   -29.7        -7.731      -19.34      -8.483   -21.16
off_mv_vin  -20.2        -3.405      -22.36      -47.37   -14.3
off_mv_low  48.08        76.56       75.4        55.27    72.26
supply_ua   20.78        22.64       21.12       21.85    21.25
ivc_na      0.002911     0.003414    0.001418    0.00232  0.001617
==========  ===========  ==========  ==========  =======  ========

blk_selector
~~~~~~~~~~~~

================  ===========  ==========  ==========  =======  =======
Figure            ss_cold_2v4  ff_hot_1v6  ss_hot_1v6  ss_pbcs  ff_pwcs
================  ===========  ==========  ==========  =======  =======
vddc_drop_v       0.02512      0.03184     0.03861     0.04273  0.0243
vddc_below_vin_v  0.02512      0.03184     0.03861     0.04273  0.0235
switch_up_v       2.588        1.729       1.739       1.735    2.582
switch_down_v     2.463        1.64        1.629       1.635    2.468
iq_vin_side_ua    1.755        2.639       1.521       1.555    2.837
iq_vout_side_ua   4.042        9.158       5.529       6.204    6.031
================  ===========  ==========  ==========  =======  =======

blk_sense_amp
~~~~~~~~~~~~~

=============  ===========  ==========  ==========  =======  =======
Figure         ss_cold_2v4  ff_hot_1v6  ss_hot_1v6  ss_pbcs  ff_pwcs
=============  ===========  ==========  ==========  =======  =======
replica_ratio  0.9977       1.004       1.003       0.9994   1.001
os_mv          0.01893      0.07704     0.03655     0.02129  0.06995
=============  ===========  ==========  ==========  =======  =======

blk_sense_char
~~~~~~~~~~~~~~

===============  ===========  ==========  ==========  =======  =======
Figure           ss_cold_2v4  ff_hot_1v6  ss_hot_1v6  ss_pbcs  ff_pwcs
===============  ===========  ==========  ==========  =======  =======
ron_mohm         224.8        356.9       414.8       224.8    356.9
core_on_ua       82.9         86.11       84.73       82.24    86.93
core_off_ua      82.51        87.1        85.67       82.37    87.31
ratio_1v5_300ma  0.9875       0.9825      0.8866      0.9883   0.9813
ratio_1v5_500ma  0.716        0.7457      0.5424      0.7518   0.726
lx_1v5_500ma     0.6189       2.002       2.775       0.6189   2.002
cgate_on_pf      22.71        23.84       22.64       22.31    24.24
cgate_off_pf     10           10.52       10.68       9.6      10.92
===============  ===========  ==========  ==========  =======  =======

blk_sense_range
~~~~~~~~~~~~~~~

==============  ===========  ==========  ==========  =======  =======
Figure          ss_cold_2v4  ff_hot_1v6  ss_hot_1v6  ss_pbcs  ff_pwcs
==============  ===========  ==========  ==========  =======  =======
readable_1v6_a  0.4558       0.4524      0.3269      0.4811   0.4398
readable_1v8_a  0.6012       0.6164      0.4706      0.6837   0.5936
readable_2v0_a  0.7349       0.7894      0.6156      0.8653   0.7548
readable_2v2_a  0.8713       0.9711      0.7675      1.029    0.9191
readable_2v4_a  1.01         1.16        0.9249      1.194    1.057
readable_2v8_a  1.292        1.548       1.225       1.532    1.326
readable_3v3_a  1.653        1.975       1.563       1.963    1.67
==============  ===========  ==========  ==========  =======  =======

blk_sense_steps
~~~~~~~~~~~~~~~

==================  ===========  ==========  ==========  =======  =======
Figure              ss_cold_2v4  ff_hot_1v6  ss_hot_1v6  ss_pbcs  ff_pwcs
==================  ===========  ==========  ==========  =======  =======
os_step_up_mv       -0.1678      -0.3009     -0.3125     -0.1673  -0.3027
os_step_down_mv     0.1676       0.2996      0.3115      0.1671   0.3024
gain_step_up_pct    0.4209       0.3981      0.3948      0.4149   0.4077
gain_step_down_pct  -0.4119      -0.3828     -0.3773     -0.4018  -0.3965
==================  ===========  ==========  ==========  =======  =======

blk_timing
~~~~~~~~~~

=================  ===========  ==========  ==========  =========  =========
Figure             ss_cold_2v4  ff_hot_1v6  ss_hot_1v6  ss_pbcs    ff_pwcs
=================  ===========  ==========  ==========  =========  =========
setp_width_ns      56.05        46.46       63.54       40.29      63.96
dead_on_ns         4.304        6.687       7.557       4.264      6.732
dead_off_ns        4.326        6.009       6.831       4.294      6.047
blank_after_gn_ns  42.96        37.02       50.14       31.55      49.61
clk_to_setp_ns     1.229        1.464       1.736       1.222      1.473
timing_supply_ua   13.24        13.66       12.86       11.87      15.05
duty_max           0.7892       0.7099      0.8177      0.6949     0.813
on_end_max         0.854        0.7681      0.8952      0.7438     0.8888
dead_off_max_ns    4.328        6.008       6.831       4.295      6.044
duty_max_1v6       0.8274       0.7279      0.8415      0.7238     0.8366
on_end_max_1v6     0.9154       0.7955      0.9354      0.7927     0.9224
test_on_max_ns     457.7        458.3       451.4       464.3      450.6
test_clk_to_gn_ns  59.14        50.18       68.1        43.34      67.73
test_pson_max_v    0.0007149    0.0007661   0.0007652   0.0006416  0.0007001
test_tmode_min_v   3.219        3.209       3.221       3.209      3.218
test_biasen_min_v  3.299        3.299       3.299       3.3        3.299
run_tmode_max_v    0.002239     0.002318    0.002288    0.002749   0.001917
test_en_duty_max   0.7948       0.7179      0.827       0.7005     0.8211
=================  ===========  ==========  ==========  =========  =========
