Timing block: set pulse, dead times, blanking
* VDDC = VOUT = 3.3 V with VOUTH high, real drivers and switches on LX,
* and 0.2 A forced into LX in place of the inductor. Q is a bench pulse
* that sets inside SETP and resets 400 ns into the cycle.

* supplies ramp from 0 so that the operating point is trivial
VDDC VDDC 0 pwl(0 0 50n 3.3)
VTIM VDDT 0 pwl(0 0 50n 3.3)
VOUT VOUT 0 pwl(0 0 50n 3.3)
VPOUT VSW 0 pwl(0 0 50n 3.3)

* logic inputs, 50 Ohm and 2 ns edges
VCLK CLKS 0 pulse(0 3.3 100n 2n 2n 498n 1u)
RCLK CLKS CLK 50
VQ QS 0 pulse(0 3.3 120n 2n 2n 378n 1u)
RQ QS Q 50
REN EN VDDC 50
RTEST TEST 0 50
RVH VOUTH VDDC 50

XDUT CLK EN TEST Q VOUTH GN GP SETP BLANK LSON PSON VDDT 0 pwm_timing
XLS LSON GN VDDC 0 ls_driver
XHS PSON GP VOUT 0 hs_driver
XPSW LX VSW GP psw
XLSW LX GN 0 0 sg13_hv_nmos w=12000u l=0.6u ng=600
ILX 0 LX 0.2

* next-stage loads of SETP and BLANK
CSETP SETP 0 30f
CBLANK BLANK 0 30f

.save v(CLK) v(SETP) v(BLANK) v(GN) v(GP) v(LX) v(LSON) v(PSON) i(VTIM)
.control
tran 0.1n 3.2u
meas tran w_setp trig v(SETP) val=1.65 rise=2 targ v(SETP) val=1.65 fall=2
meas tran t_dead_on trig v(GP) val=2.6 rise=2 targ v(GN) val=0.7 rise=2
meas tran t_dead_off trig v(GN) val=0.7 fall=2 targ v(GP) val=2.6 fall=2
meas tran t_blank trig v(GN) val=0.7 rise=2 targ v(BLANK) val=1.65 fall=2
meas tran t_clk_setp trig v(CLK) val=1.65 rise=2 targ v(SETP) val=1.65 rise=2
meas tran q_tim integ i(VTIM) from=1.1u to=3.1u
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
.endc
.end
