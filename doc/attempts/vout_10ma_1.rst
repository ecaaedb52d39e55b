vout_10ma, attempt 1: level shift between VC and VCMD
======================================================

At ff_hot, 2.4 V and 10 mA, VOUT climbs to 3.61 V in the steady run of the CI run of 88362cb
(10.3 % against the 3 % limit). A 14 us steady run at ff_hot with the node voltages saved
(slower GN fall and the steeper ramp in place) showed the cause. With VC at 0.02 V, VCMD stayed
at 0.10 to 0.12 V, so the command never fell below about 0.1 A. Every cycle still turned on and
ran up to 0.12 to 0.16 A, while 10 mA at 2.4 V needs a peak of about 60 mA. The replica followed
the switch current within a few milliamperes, so the sense path was not the cause.

The floor is the ramp's NMOS sinks on VF and VCMD, which need about 0.1 V. We tried a 0.1 V level
shift in the ramp (VF at VC + 0.1 V through a rhigh resistor and 2 uA) with the same 0.1 V taken
off in pwm_comp by a degeneration resistor on the VSENSE side of its input pair.

Result (``blk_ramp`` with a VC = 0.03 V case, ``blk_pwm_comp``, at tt, ss_cold and ff_hot):

* VCMD less VC at VC = 0.03 V was 151, 170 and 142 mV against 116, 154 and 78 mV at VC = 0.3 V,
  so the command still compressed near the bottom by 35 to 65 mV.
* The two shifts did not track over the corners (ramp 0.08 to 0.15 V, comparator about 0.1 V).
* At ss_cold the comparator copies at VDDC 1.6 and 3.3 V held the latch in reset from the start
  (latch_ok 0). The cause was not looked into.

The change was taken out. A command that reaches zero current needs either sinks that work at
VCMD near 0 V or a shift of the whole VC range, together with the error amplifier's clamps.
