Power-up with DVDD absent
* VIN from the corner (run at 2.4 V), DVDD at 0 V, EN, TEST, CLK and the trim pins open, so only
* the pull-downs inside the macro hold them. VOUT on 4.7 uF from 0.2 V below VIN. Q is tied high
* and OV low through 10 kOhm as the worst case for the latch and the overvoltage stop. The cell
* current is taken once the output capacitor has charged.

* Settings of the converter runs at reltol 1e-4, with which this testbench has run; the
* sign-off testbenches use reltol 3e-4.
.options method=trap maxord=2 reltol=1e-4 abstol=1e-12 vntol=1e-6 chgtol=1e-15 trtol=7 gmin=1e-12

VVIN VIN 0 pwl(0 0 0.5u {vdd})
VDVDD DVDD 0 0
RQ Q VDDC 10k
ROV OV 0 10k

XSHIFT DVDD VDDC 0 EN CLK TEST OS0 OS1 OS2 OS3 OS4 OS5 GN0 GN1 GN2 GN3 GN4
+ ENH CLKH TESTH TOS0 TOS1 TOS2 TOS3 TOS4 TOS5 TGN0 TGN1 TGN2 TGN3 TGN4 level_shift
XSEL VIN VOUT VDDC VOUTH 0 selector
XTIM CLKH ENH TESTH Q OV VOUTH GN GP SETP BLANK LSON PSON TMODE BIASEN VDDC 0 pwm_timing
XLSD LSON GN VDDC 0 ls_driver
XHSD PSON GP VOUT 0 hs_driver
XPSW LX VOUT GP psw
XLSW LX GN 0 lsw

* inductor with its loss, output capacitor with ESR
LIND VIN LXI 4.7u
RIND LXI LX 0.98
COUT VOUTC 0 4.7u ic=2.2
RESR VOUT VOUTC 10m

* The PMOS switch driver runs from VOUT, so it holds the switch off from the start. Left at 0 V,
* its gate turns the switch on at the first step and LX lifts GN through the switch's Miller
* capacitance before the low-side driver has a supply.
.ic v(GP)=2.2 v(XHSD.N1)=2.2 v(XHSD.N3)=2.2

.save v(GN) v(VDDC) v(VOUT) v(ENH) v(TESTH) v(CLKH) v(TOS5) v(TGN4) v(EN) v(TEST) v(CLK) v(OS5) v(GN4)
+ i(VVIN) i(LIND) v(LSON) v(TMODE) v(BIASEN) v(XSHIFT.RST)
.control
tran 5n 40u 0 1n uic
set wr_singlescale
set wr_vecnames
wrdata power_up.dat v(GN) v(VDDC) v(ENH) v(TESTH) v(CLKH) v(LSON) v(TMODE) v(BIASEN) v(XSHIFT.RST) i(VVIN)

* switch held off from the first nanosecond
meas tran v_gn max v(GN) from=0 to=40u
meas tran v_en max v(ENH) from=0 to=40u
meas tran v_test max v(TESTH) from=0 to=40u
meas tran v_clk max v(CLKH) from=0 to=40u
meas tran v_bias max v(BIASEN) from=0 to=40u
meas tran v_trim1 max v(TOS5) from=0 to=40u
meas tran v_trim2 max v(TGN4) from=0 to=40u
meas tran p_en max v(EN) from=0 to=40u
meas tran p_test max v(TEST) from=0 to=40u
meas tran p_clk max v(CLK) from=0 to=40u
meas tran p_os max v(OS5) from=0 to=40u
meas tran p_gn max v(GN4) from=0 to=40u
echo "gn_max_v = $&v_gn"
echo "enh_max_v = $&v_en"
echo "testh_max_v = $&v_test"
echo "clkh_max_v = $&v_clk"
echo "biasen_max_v = $&v_bias"
let a = max(v_trim1, v_trim2)
echo "trim_out_max_v = $&a"
let a = max(max(max(p_en, p_test), max(p_clk, p_os)), p_gn) * 1e3
echo "pin_max_mv = $&a"

* cell current after the output capacitor has charged
meas tran i_in min i(VVIN) from=1u to=40u
meas tran i_end avg i(VVIN) from=35u to=40u
meas tran v_dc avg v(VDDC) from=35u to=40u
meas tran v_out avg v(VOUT) from=35u to=40u
let a = -i_in * 1e3
echo "iin_max_ma = $&a"
let a = -i_end * 1e3
echo "iin_end_ma = $&a"
echo "vddc_end_v = $&v_dc"
echo "vout_end_v = $&v_out"
.endc
.end
