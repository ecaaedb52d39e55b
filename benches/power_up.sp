Power-up with DVDD absent
* VIN from the corner (run at 2.4 V), DVDD at 0 V, EN TEST and CLK held only by 1 MOhm to ground,
* VOUT on 4.7 uF from 0.2 V below VIN. Q is tied high through 10 kOhm as the worst
* case for the latch. The cell current is taken once the output capacitor has charged.

VVIN VIN 0 pwl(0 0 0.5u {vdd})
VDVDD DVDD 0 0
REN EN 0 1meg
RTEST TEST 0 1meg
RCLK CLK 0 1meg
RQ Q VDDC 10k

XSHIFT DVDD VDDC 0 EN CLK TEST 0 0 0 0 0 0 0 0 0 0 0 ENH CLKH TESTH TOS0 TOS1 TOS2 TOS3 TOS4 TOS5 TGN0 TGN1 TGN2 TGN3 TGN4 level_shift
XSEL VIN VOUT VDDC VOUTH 0 selector
XTIM CLKH ENH TESTH Q VOUTH GN GP SETP BLANK LSON PSON TMODE BIASEN VDDC 0 pwm_timing
XLSD LSON GN VDDC 0 ls_driver
XHSD PSON GP VOUT 0 hs_driver
XPSW LX VOUT GP psw
XLSW LX GN 0 lsw

* inductor with its loss, output capacitor with ESR
LIND VIN LXI 4.7u
RIND LXI LX 0.98
COUT VOUTC 0 4.7u ic=2.2
RESR VOUT VOUTC 10m

.save v(GN) v(VDDC) v(VOUT) v(ENH) v(TESTH) i(VVIN) i(LIND) v(CLKH) v(LSON) v(TMODE) v(XTIM.PSWOK) v(XTIM.ON) v(XTIM.RUNB) v(XTIM.TRIMB) v(XSHIFT.RST)
.control
tran 5n 40u uic
set wr_singlescale
set wr_vecnames
wrdata power_up.dat v(GN) v(VDDC) v(ENH) v(TESTH) v(CLKH) v(LSON) v(TMODE) v(XTIM.PSWOK) v(XTIM.ON) v(XTIM.RUNB) v(XTIM.TRIMB) v(XSHIFT.RST) i(VVIN)
meas tran v_gn max v(GN) from=0 to=40u
meas tran i_in min i(VVIN) from=1u to=40u
meas tran i_end avg i(VVIN) from=35u to=40u
meas tran v_en max v(ENH) from=0 to=40u
meas tran v_test max v(TESTH) from=0 to=40u
meas tran v_dc avg v(VDDC) from=35u to=40u
echo "gn_max_v = $&v_gn"
let a = -i_in * 1e3
echo "iin_max_ma = $&a"
let a = -i_end * 1e3
echo "iin_end_ma = $&a"
echo "enh_max_v = $&v_en"
echo "testh_max_v = $&v_test"
echo "vddc_end_v = $&v_dc"
.endc
.end
