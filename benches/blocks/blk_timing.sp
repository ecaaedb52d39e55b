Timing block: set pulse, dead times, blanking, maximum duty, trim mode
* VDDC = VOUT = 3.3 V with VOUTH high, real drivers and switches on LX,
* and 0.2 A forced into LX in place of the inductor. Q is a bench pulse
* that sets inside SETP and resets 400 ns into the cycle for three cycles,
* then stays high, so only the maximum duty ends the on-time. A third copy
* checks the trim mode (TEST high, EN low) and then TEST high with EN high.
* Two more copies take an OV pulse 230 ns into an on-time that lasts over
* the next clock edge, one with EN high and one in trim mode.

* supplies ramp from 0 so that the operating point is trivial
VDDC VDDC 0 pwl(0 0 50n 3.3)
VTIM VDDT 0 pwl(0 0 50n 3.3)
VOUT VOUT 0 pwl(0 0 50n 3.3)
VPOUT VSW 0 pwl(0 0 50n 3.3)

* logic inputs, 50 Ohm and 2 ns edges
VCLK CLKS 0 pulse(0 3.3 100n 2n 2n 498n 1u)
RCLK CLKS CLK 50
VQ QS 0 pwl(0 0 120n 0 122n 3.3 500n 3.3 502n 0 1120n 0 1122n 3.3 1500n 3.3 1502n 0
+ 2120n 0 2122n 3.3 2500n 3.3 2502n 0 3120n 0 3122n 3.3)
RQ QS Q 50
REN EN VDDC 50
RTEST TEST 0 50
ROV OV 0 50
RVH VOUTH VDDC 50

XDUT CLK EN TEST Q OV VOUTH GN GP SETP BLANK LSON PSON TMODE BIASEN VDDT 0 pwm_timing
XLS LSON GN VDDC 0 ls_driver
XHS PSON GP VOUT 0 hs_driver
XPSW LX VSW GP psw
XLSW LX GN 0 0 sg13_hv_nmos w=12000u l=0.6u ng=600
ILX 0 LX 0.2

* next-stage loads of SETP and BLANK
CSETP SETP 0 30f
CBLANK BLANK 0 30f

* second copy at VDDC 1.6 V with VOUTH low, as at the start from the cell
VDDS VDDS 0 pwl(0 0 50n 1.6)
VCLKS CLKSS 0 pulse(0 1.6 100n 2n 2n 498n 1u)
RCLKS CLKSS CLKL 50
RQS QL VDDS 50
RENS ENL VDDS 50
RTESTS TESTL 0 50
ROVS OVL 0 50
RVHS VOUTHL 0 50
RGPS GPL VDDS 50
XDUTL CLKL ENL TESTL QL OVL VOUTHL GNL GPL SETPL BLANKL LSONL PSONL TMODEL BIASENL VDDS 0 pwm_timing
XLSL LSONL GNL VDDS 0 ls_driver
XLSWL 0 GNL 0 0 sg13_hv_nmos w=12000u l=0.6u ng=600
CSETPL SETPL 0 30f
CBLANKL BLANKL 0 30f
CPSONL PSONL 0 50f

* third copy at 3.3 V with TEST high and the latch held set: trim mode
* while EN is low, then EN rises at 2.85 us and the maximum duty must take over
VENT ENTS 0 pwl(0 0 2.85u 0 2.852u 3.3)
RENT ENTS ENT 50
RTESTT TESTT VDDC 50
RQT QT VDDC 50
ROVT OVT 0 50
RVHT VOUTHT VDDC 50
RGPT GPT VDDC 50
XDUTT CLK ENT TESTT QT OVT VOUTHT GNT GPT SETPT BLANKT LSONT PSONT TMODET BIASENT VDDC 0 pwm_timing
XLST LSONT GNT VDDC 0 ls_driver
XLSWT 0 GNT 0 0 sg13_hv_nmos w=12000u l=0.6u ng=600
CSETPT SETPT 0 30f
CBLANKT BLANKT 0 30f
CPSONT PSONT 0 50f

* fourth and fifth copies, overvoltage stop with EN high and in trim mode
VOVP OVPS 0 pwl(0 0 4.4u 0 4.402u 3.3 5.6u 3.3 5.602u 0)
RQO QO VDDC 50
RENO ENO VDDC 50
RTESTO TESTO 0 50
ROVO OVPS OVO 50
RVHO VOUTHO VDDC 50
RGPO GPO VDDC 50
XDUTO CLK ENO TESTO QO OVO VOUTHO GNO GPO SETPO BLANKO LSONO PSONO TMODEO BIASENO VDDC 0 pwm_timing
XLSO LSONO GNO VDDC 0 ls_driver
XLSWO 0 GNO 0 0 sg13_hv_nmos w=12000u l=0.6u ng=600
CSETPO SETPO 0 30f
CBLANKO BLANKO 0 30f
CPSONO PSONO 0 50f
RQR QR VDDC 50
RENR ENR 0 50
RTESTR TESTR VDDC 50
ROVR OVPS OVR 50
RVHR VOUTHR VDDC 50
RGPR GPR VDDC 50
XDUTR CLK ENR TESTR QR OVR VOUTHR GNR GPR SETPR BLANKR LSONR PSONR TMODER BIASENR VDDC 0 pwm_timing
XLSR LSONR GNR VDDC 0 ls_driver
XLSWR 0 GNR 0 0 sg13_hv_nmos w=12000u l=0.6u ng=600
CSETPR SETPR 0 30f
CBLANKR BLANKR 0 30f
CPSONR PSONR 0 50f

.save v(CLK) v(SETP) v(BLANK) v(GN) v(GP) v(LX) v(LSON) v(PSON) i(VTIM) v(CLKL) v(GNL) v(PSONL)
+ v(GNT) v(PSONT) v(TMODET) v(BIASENT) v(OVO) v(GNO) v(GNR)
.control
tran 0.1n 6.2u
meas tran w_setp trig v(SETP) val=1.65 rise=2 targ v(SETP) val=1.65 fall=2
meas tran t_dead_on trig v(GP) val=2.6 rise=2 targ v(GN) val=0.7 rise=2
meas tran t_dead_off trig v(GN) val=0.7 fall=2 targ v(GP) val=2.6 fall=2
meas tran t_blank trig v(GN) val=0.7 rise=2 targ v(BLANK) val=1.65 fall=2
meas tran t_clk_setp trig v(CLK) val=1.65 rise=2 targ v(SETP) val=1.65 rise=2
meas tran q_tim integ i(VTIM) from=1.1u to=3.1u
meas tran t_on_max trig v(GN) val=1.65 td=4.05u rise=1 targ v(GN) val=1.65 td=4.05u fall=1
meas tran t_on_end trig v(CLK) val=1.65 td=4.05u rise=1 targ v(GN) val=1.65 td=4.05u fall=1
meas tran t_dead_off_max trig v(GN) val=0.7 td=4.05u fall=1 targ v(GP) val=2.6 td=4.05u fall=1
meas tran t_on_max_1v6 trig v(GNL) val=0.8 td=4.05u rise=1 targ v(GNL) val=0.8 td=4.05u fall=1
meas tran t_on_end_1v6 trig v(CLKL) val=0.8 td=4.05u rise=1 targ v(GNL) val=0.8 td=4.05u fall=1
let a = w_setp * 1e9
echo "setp_width_ns = $&a"
let a = t_dead_on * 1e9
echo "dead_on_ns = $&a"
let a = t_dead_off * 1e9
echo "dead_off_ns = $&a"
let a = t_blank * 1e9
echo "blank_after_gn_ns = $&a"
let a = t_clk_setp * 1e9
echo "clk_to_setp_ns = $&a"
let a = -q_tim / 2e-6 * 1e6
echo "timing_supply_ua = $&a"
meas tran t_test1 trig v(GNT) val=1.65 rise=1 targ v(GNT) val=1.65 fall=1
meas tran t_test2 trig v(GNT) val=1.65 rise=2 targ v(GNT) val=1.65 fall=2
meas tran t_test3 trig v(GNT) val=1.65 rise=3 targ v(GNT) val=1.65 fall=3
meas tran t_test_start trig v(CLK) val=1.65 rise=2 targ v(GNT) val=1.65 rise=2
meas tran v_test_pson max v(PSONT) from=0.2u to=2.85u
meas tran v_test_mode min v(TMODET) from=0.2u to=2.8u
meas tran v_test_bias min v(BIASENT) from=0.2u to=6.2u
meas tran v_run_mode max v(TMODET) from=3u to=6.2u
meas tran t_test_en trig v(GNT) val=1.65 td=4.05u rise=1 targ v(GNT) val=1.65 td=4.05u fall=1
let a = t_on_max / 1e-6
echo "duty_max = $&a"
let a = t_on_end / 1e-6
echo "on_end_max = $&a"
let a = t_dead_off_max * 1e9
echo "dead_off_max_ns = $&a"
let a = t_on_max_1v6 / 1e-6
echo "duty_max_1v6 = $&a"
let a = t_on_end_1v6 / 1e-6
echo "on_end_max_1v6 = $&a"
let a = max(max(t_test1, t_test2), t_test3) * 1e9
echo "test_on_max_ns = $&a"
let a = t_test_start * 1e9
echo "test_clk_to_gn_ns = $&a"
echo "test_pson_max_v = $&v_test_pson"
echo "test_tmode_min_v = $&v_test_mode"
echo "test_biasen_min_v = $&v_test_bias"
echo "run_tmode_max_v = $&v_run_mode"
let a = t_test_en / 1e-6
echo "test_en_duty_max = $&a"

meas tran t_ov_off trig v(OVO) val=1.65 rise=1 targ v(GNO) val=1.65 fall=1 td=4.3u
meas tran t_ov_off_trim trig v(OVO) val=1.65 rise=1 targ v(GNR) val=1.65 fall=1 td=4.3u
meas tran v_ov_before min v(GNO) from=4.3u to=4.39u
meas tran v_ov_before_trim min v(GNR) from=4.3u to=4.39u
meas tran v_ov_gn max v(GNO) from=4.5u to=5.6u
meas tran v_ov_gn_trim max v(GNR) from=4.5u to=5.6u
meas tran v_ov_release min v(GNO) from=5.7u to=5.85u
let a = t_ov_off * 1e9
echo "ov_gn_off_ns = $&a"
let a = t_ov_off_trim * 1e9
echo "ov_gn_off_trim_ns = $&a"
echo "ov_gn_before_min_v = $&v_ov_before"
echo "ov_gn_before_trim_min_v = $&v_ov_before_trim"
echo "ov_gn_max_v = $&v_ov_gn"
echo "ov_gn_max_trim_v = $&v_ov_gn_trim"
echo "ov_release_gn_min_v = $&v_ov_release"
.endc
.end
