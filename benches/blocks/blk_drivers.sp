Gate drivers: edges and charge per cycle
* Set A runs at VDDC = VOUT = 3.3 V, set B at 1.5 V. Each driver carries
* its real load: the PMOS switch, and a 12 mm bench NMOS in place of lsw.

VDDCA VDDCA 0 3.3
VDDCB VDDCB 0 1.5

* inputs, 50 Ohm and 2 ns edges
VINA INSA 0 pulse(0 3.3 100n 2n 2n 250n 500n)
RINA INSA INA 50
VINB INSB 0 pulse(0 1.5 100n 2n 2n 250n 500n)
RINB INSB INB 50

* low-side drivers and bench switch, drain pulled to the rail through 20 Ohm
XLSA INA GNA VDDCA 0 ls_driver
XLSWA DLA GNA 0 0 sg13_hv_nmos w=12000u l=0.6u ng=600
VRAILA RAILA 0 3.3
RLA DLA RAILA 20
XLSB INB GNB VDDCB 0 ls_driver
XLSWB DLB GNB 0 0 sg13_hv_nmos w=12000u l=0.6u ng=600
VRAILB RAILB 0 1.5
RLB DLB RAILB 20

* high-side drivers and PMOS switch, LX pulled to ground through 33 Ohm
VOA VOUTA 0 3.3
VOB VOUTB 0 1.5
XHSA INA GPA VOUTA 0 hs_driver
VPA VSWA 0 3.3
XPSWA LXA VSWA GPA psw
RPA LXA 0 33
XHSB INB GPB VOUTB 0 hs_driver
VPB VSWB 0 1.5
XPSWB LXB VSWB GPB psw
RPB LXB 0 33

.save v(GNA) v(GNB) v(GPA) v(GPB) i(VDDCA) i(VDDCB) i(VOA) i(VOB) i(VINA) i(VINB)
.control
tran 0.1n 1100n
meas tran t_gn_rise trig v(GNA) val=0.33 rise=2 targ v(GNA) val=2.97 rise=2
meas tran t_gn_fall trig v(GNA) val=2.97 fall=2 targ v(GNA) val=0.33 fall=2
meas tran t_gp_rise trig v(GPA) val=0.33 rise=2 targ v(GPA) val=2.97 rise=2
meas tran t_gp_fall trig v(GPA) val=2.97 fall=2 targ v(GPA) val=0.33 fall=2
meas tran t_gn_rise_1v5 trig v(GNB) val=0.15 rise=2 targ v(GNB) val=1.35 rise=2
meas tran t_gn_fall_1v5 trig v(GNB) val=1.35 fall=2 targ v(GNB) val=0.15 fall=2
meas tran t_gp_rise_1v5 trig v(GPB) val=0.15 rise=2 targ v(GPB) val=1.35 rise=2
meas tran t_gp_fall_1v5 trig v(GPB) val=1.35 fall=2 targ v(GPB) val=0.15 fall=2
meas tran q_ls integ i(VDDCA) from=550n to=1050n
meas tran q_hs integ i(VOA) from=550n to=1050n
meas tran q_ls_low integ i(VDDCB) from=550n to=1050n
meas tran q_hs_low integ i(VOB) from=550n to=1050n
meas tran i_ls min i(VDDCA) from=550n to=1050n
meas tran i_hs min i(VOA) from=550n to=1050n
let a = t_gn_rise * 1e9
echo "gn_rise_ns = $&a"
let a = t_gn_fall * 1e9
echo "gn_fall_ns = $&a"
let a = t_gp_rise * 1e9
echo "gp_rise_ns = $&a"
let a = t_gp_fall * 1e9
echo "gp_fall_ns = $&a"
let a = t_gn_rise_1v5 * 1e9
echo "gn_rise_1v5_ns = $&a"
let a = t_gn_fall_1v5 * 1e9
echo "gn_fall_1v5_ns = $&a"
let a = t_gp_rise_1v5 * 1e9
echo "gp_rise_1v5_ns = $&a"
let a = t_gp_fall_1v5 * 1e9
echo "gp_fall_1v5_ns = $&a"
let a = -q_ls * 1e12
echo "ls_charge_pc = $&a"
let a = -q_hs * 1e12
echo "hs_charge_pc = $&a"
let a = -q_ls_low * 1e12
echo "ls_charge_1v5_pc = $&a"
let a = -q_hs_low * 1e12
echo "hs_charge_1v5_pc = $&a"
let a = -i_ls * 1e3
echo "ls_peak_ma = $&a"
let a = -i_hs * 1e3
echo "hs_peak_ma = $&a"
.endc
.end
