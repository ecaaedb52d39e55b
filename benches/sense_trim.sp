sense gain at 200, 300 and 400 mA, and recovery from a negative valley
* mid codes (offset 32, gain 16): the trim search is not applied yet

.param vpsw=3.3
VDDC vddc 0 3.3
VIN vin 0 {vdd}
VOUT vout 0 {vpsw}
VH hi 0 3.3
VT test 0 0
VAT atest 0 0.3

* switch timing, 1 MHz, D = 0.45, ON leads GN by 5 ns
VONS ons 0 PULSE(0 3.3 0.545u 2n 2n 0.45u 1u)
VGNS gns 0 PULSE(0 3.3 0.55u 3n 3n 0.447u 1u)
VPS ps 0 PULSE(3.3 0 0.54u 1n 1n 0.47u 1u)
.model swpsw sw vt=1.65 vh=0.1 ron=0.2 roff=1e9
.model dbody d is=1e-12 n=1 rs=0.1 cjo=5p

* forced current copies
.subckt trimcell vdd vddc vout ons gns ps hi test atest isns lx gn ilx=0.2
RON ons on 50
RGN gns gn 20
IB vddc ibsns 10u
* forced inductor current
IL vdd lx {ilx}
DP lx vout dbody
* PMOS switch output capacitance
CP lx 0 10p
CON on 0 0.5p
XSW lx gn 0 lsw
XDUT lx gn 0 0 vddc on test 0 0 0 0 0 hi 0 0 0 0 hi ibsns isns atest sense_core
.ends trimcell

XA vin vddc vout ons gns ps hi test atest isa lxa gna trimcell ilx=0.2
VMA isa vsa 0
XRA vsa 0 0 rppd w=2u l=7.7u b=0
XB vin vddc vout ons gns ps hi test atest isb lxb gnb trimcell ilx=0.3
VMB isb vsb 0
XRB vsb 0 0 rppd w=2u l=7.7u b=0
XC vin vddc vout ons gns ps hi test atest isc lxc gnc trimcell ilx=0.4
VMC isc vsc 0
XRC vsc 0 0 rppd w=2u l=7.7u b=0

* negative valley, 4.7 uH from VIN starting at -50 mA
* The 50 mA source sets the inductor current at the operating point and is
* ramped off 2 ns into the run. The off-time path goes back to VIN so that
* the current stays put until the switch closes.
VINR vinr 0 {vdd}
LR vin lxr 4.7u
IR0 vin lxr PWL(0 50m 2n 50m 3n 0)
SPR lxr vinr ps 0 swpsw
DPR lxr vout dbody
DNR 0 lxr dbody
CPR lxr 0 10p
CONR onr 0 0.5p
RONR ons onr 50
RGNR gns gnr 20
IBR vddc ibr 10u
XSWR lxr gnr 0 lsw
XDUTR lxr gnr 0 0 vddc onr test 0 0 0 0 0 hi 0 0 0 0 hi ibr isr atest sense_core
VMR isr vsr 0
XRR vsr 0 0 rppd w=2u l=7.7u b=0

.control
save i(vma) i(vmb) i(vmc) i(vmr) i(lr)
tran 0.5n 0.99u 0 1n

* gain 150 ns after turn-on, the core coming from its off-time state
meas tran ia find i(vma) at=0.7015u
meas tran ib find i(vmb) at=0.7015u
meas tran ic find i(vmc) at=0.7015u
let ea = abs(ia*1000/0.2 - 1)*100
let eb = abs(ib*1000/0.3 - 1)*100
let ec = abs(ic*1000/0.4 - 1)*100
let emax = max(ea, max(eb, ec))
echo "gain_error_200ma_pct = $&ea"
echo "gain_error_300ma_pct = $&eb"
echo "gain_error_400ma_pct = $&ec"
echo "gain_error_pct = $&emax"

* recovery within 5 % or 5 mA of the inductor current, first on-time
meas tran tzero when i(lr)=0 rise=1
let iref = i(lr)
let band = 0.05*abs(iref)
let band = band*(band gt 5m) + 5m*(band le 5m)
let miss = abs(i(vmr)*1000 - iref) gt band
let late = time*miss*(time gt tzero)*(time lt 0.985u)
let tlast = vecmax(late)
let rec = (tlast - tzero)*1e9
let rec = rec*(rec gt 0)
echo "recover_ns = $&rec"
.endc
.end
