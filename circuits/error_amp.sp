* error_amp: transconductance amplifier with soft-start and clamps
.subckt error_amp FB VREF VC EN VOUTH IBEA OV VDDC AGND

* logic inverters
XMENP ENB EN VDDC VDDC sg13_hv_pmos w=1u l=0.5u
XMENN ENB EN AGND AGND sg13_hv_nmos w=1u l=0.6u
XMVHP VOUTHB VOUTH VDDC VDDC sg13_hv_pmos w=1u l=0.5u
XMVHN VOUTHB VOUTH AGND AGND sg13_hv_nmos w=1u l=0.6u

* bias, 1 uA a unit
XMB0 IBEA IBEA AGND AGND sg13_hv_nmos w=20u l=4u ng=10
XMBT S IBEA AGND AGND sg13_hv_nmos w=4u l=4u ng=2
XMBP PB IBEA AGND AGND sg13_hv_nmos w=2u l=4u
XMPB PB PB VDDC VDDC sg13_hv_pmos w=8u l=4u

* level-shift followers
* The parallel SS and VREF devices pass the lower of the two, so the pair follows the soft-start until it passes VREF.
XMSF FBS PB VDDC VDDC sg13_hv_pmos w=8u l=4u
XMSR REFS PB VDDC VDDC sg13_hv_pmos w=8u l=4u
XMFF AGND FB FBS FBS sg13_hv_pmos w=4u l=2u
XMFS AGND SS REFS REFS sg13_hv_pmos w=4u l=2u
XMFR AGND VREF REFS REFS sg13_hv_pmos w=4u l=2u

* input pair
XMI1 D1 FBS S AGND sg13_hv_nmos w=4u l=4u
XMI2 D2 REFS S AGND sg13_hv_nmos w=4u l=4u

* loads and output mirrors
XMP1 D1 D1 VDDC VDDC sg13_hv_pmos w=4u l=4u
XMP2 D2 D2 VDDC VDDC sg13_hv_pmos w=4u l=4u
XMP1O N3 D1 VDDC VDDC sg13_hv_pmos w=4u l=4u
XMN3 N3 N3 AGND AGND sg13_hv_nmos w=16u l=2u ng=2
XMP2O VC D2 VDDC VDDC sg13_hv_pmos w=4u l=4u
XMN3O VC N3 AGND AGND sg13_hv_nmos w=16u l=2u ng=2

* fast sink
* The replica source is 20 % wider than its mirror, so Z falls once FB is about 1 % above the reference.
XMP2R Z D2 VDDC VDDC sg13_hv_pmos w=4.8u l=4u
XMN3R Z N3 AGND AGND sg13_hv_nmos w=16u l=2u ng=2
XMZP ZB Z VDDC VDDC sg13_hv_pmos w=0.5u l=4u
XMZN ZB Z AGND AGND sg13_hv_nmos w=0.5u l=4u
XMFKS VC ZB FK AGND sg13_hv_nmos w=1u l=0.6u
XMFKI FK IBEA AGND AGND sg13_hv_nmos w=10u l=4u ng=5

* soft-start
XMSSI SS PB VDDC VDDC sg13_hv_pmos w=1u l=3.7u
XMSPI SP PB VDDC VDDC sg13_hv_pmos w=16u l=4u ng=2
XMSPS SS Z SP VDDC sg13_hv_pmos w=2u l=0.5u
XCSS SS AGND cap_cmim w=81.6u l=81.6u
XMSSR SS ENB AGND AGND sg13_hv_nmos w=1u l=0.6u
* soft-start hold
* Half the clamp pair current is taken from SS, so SS stops and falls back
* toward FB once the clamp takes more than about 0.3 uA.
XMSSH SS NCL AGND AGND sg13_hv_nmos w=2u l=4u

* clamp of VC
* 1 uA tail and a 1:2 sink, so the clamp still absorbs the full 2 uA output
* while it needs only about 1 uA of it when SS is held.
XMCT CS PB VDDC VDDC sg13_hv_pmos w=8u l=4u
XMCV AGND VC CS VDDC sg13_hv_pmos w=10u l=1u
XMCR NCL VCLREF CS VDDC sg13_hv_pmos w=10u l=1u
* The lower of VCLREF and VCLTRK sets the clamp.
XMCD NCL VCLTRK CS VDDC sg13_hv_pmos w=10u l=1u
XMNCL NCL NCL AGND AGND sg13_hv_nmos w=4u l=4u
XMNCO VC NCL AGND AGND sg13_hv_nmos w=8u l=4u
* anti-windup, a quarter of the clamp pair current taken from the capacitor node
XMNAW CCN NCL AGND AGND sg13_hv_nmos w=1u l=4u

* clamp reference
* The low tap sits one ladder unit (50 mV) higher than the current it stands for, because
* VSENSE reads 40 mV at zero current, which leaves the clamp about 10 mA high.
* The high tap is at 1.1 V, four units above its first place: the command less the slope
* (0.35 to 0.56 V/us) needs VC near 0.87 V at ff_hot, 1.6 V and 100 mA, and the clamp pair
* takes current from about 0.1 V below its tap. With the tap at 0.9 V it held VC there and
* pulled the soft-start down, and VOUT stayed near 3.2 V at that point.
XMSWH VCLREF VOUTH TAPHI AGND sg13_hv_nmos w=1u l=0.6u
XMSWL VCLREF VOUTHB TAPLO AGND sg13_hv_nmos w=1u l=0.6u
XRL1 LAD1 AGND AGND rhigh w=0.5u l=15.5u b=0
XRL2 LAD2 LAD1 AGND rhigh w=0.5u l=15.5u b=0
XRL3 LAD3 LAD2 AGND rhigh w=0.5u l=15.5u b=0
XRL4 LAD4 LAD3 AGND rhigh w=0.5u l=15.5u b=0
XRL5 LAD5 LAD4 AGND rhigh w=0.5u l=15.5u b=0
XRL6 LAD6 LAD5 AGND rhigh w=0.5u l=15.5u b=0
XRL7 LAD7 LAD6 AGND rhigh w=0.5u l=15.5u b=0
XRL8 LAD8 LAD7 AGND rhigh w=0.5u l=15.5u b=0
XRL9 LAD9 LAD8 AGND rhigh w=0.5u l=15.5u b=0
XRL10 LAD10 LAD9 AGND rhigh w=0.5u l=15.5u b=0
XRL11 TAPLO LAD10 AGND rhigh w=0.5u l=15.5u b=0
XRL12 LAD12 TAPLO AGND rhigh w=0.5u l=15.5u b=0
XRL13 LAD13 LAD12 AGND rhigh w=0.5u l=15.5u b=0
XRL14 LAD14 LAD13 AGND rhigh w=0.5u l=15.5u b=0
XRL15 LAD15 LAD14 AGND rhigh w=0.5u l=15.5u b=0
XRL16 LAD16 LAD15 AGND rhigh w=0.5u l=15.5u b=0
XRL17 LAD17 LAD16 AGND rhigh w=0.5u l=15.5u b=0
XRL18 LAD18 LAD17 AGND rhigh w=0.5u l=15.5u b=0
XRL19 LAD19 LAD18 AGND rhigh w=0.5u l=15.5u b=0
XRL20 LAD20 LAD19 AGND rhigh w=0.5u l=15.5u b=0
XRL21 LAD21 LAD20 AGND rhigh w=0.5u l=15.5u b=0
XRL22 TAPHI LAD21 AGND rhigh w=0.5u l=15.5u b=0
XRL23 LAD23 TAPHI AGND rhigh w=0.5u l=15.5u b=0
XRL24 VREF LAD23 AGND rhigh w=0.5u l=15.5u b=0

* clamp level that follows VDDC
* VCLTRK = 0.53 VDDC - 0.36 V keeps the peak current inside what the sense
* path reads at low VDDC (0.37 A against 0.46 A at 1.6 V), and passes the
* ladder's high tap (1.1 V) near VDDC 2.75 V. It sits about 35 mV above the wanted VC,
* which is the clamp pair's offset when the soft-start hold balances it.
XRTA VDDC TRKDIV AGND rhigh w=0.5u l=895u b=0
XRTB TRKDIV AGND AGND rhigh w=0.5u l=345u b=0
XRTC VREF TRKREF AGND rhigh w=0.5u l=458u b=0
XRTD TRKREF AGND AGND rhigh w=0.5u l=231u b=0
XRTI TRKREF TRKSUM AGND rhigh w=0.5u l=248u b=0
XRTF TRKSUM VCLTRK AGND rhigh w=0.5u l=363u b=0
XMTT TRKT PB VDDC VDDC sg13_hv_pmos w=8u l=4u
XMTA TRKA TRKSUM TRKT TRKT sg13_hv_pmos w=4u l=2u
XMTB TRKB TRKDIV TRKT TRKT sg13_hv_pmos w=4u l=2u
XMTNA TRKA TRKA AGND AGND sg13_hv_nmos w=2u l=4u
XMTNB TRKB TRKA AGND AGND sg13_hv_nmos w=2u l=4u
* second stage at four times the first-stage density, for zero systematic offset
XMTS VCLTRK TRKB AGND AGND sg13_hv_nmos w=8u l=4u
XMTL VCLTRK PB VDDC VDDC sg13_hv_pmos w=16u l=4u
XCTM VCLTRK TRKB cap_cmim w=18u l=18u

* type II network
* Rz is rppd like the 1 kOhm sense resistor in the plant and the bias core that sets gm, so
* the crossover follows gm alone instead of the rhigh spread.
XRZ VC CCN AGND rppd w=0.5u l=1429u b=0
XCC CCN AGND cap_cmim w=200u l=200u
* XCP keeps the gain from VOUT to VC low at half the clock frequency. 0.6 pF leaves 60 degrees
* of loop margin at ss_cold (1.5 pF left 53); the inductor peaks alternated with it only while the
* ramp was less steep.
XCP VC AGND cap_cmim w=20u l=20u

* disable
XMVCR VC ENB AGND AGND sg13_hv_nmos w=1u l=0.6u

* overvoltage comparator
* It takes only IBEA, so it works whenever the bias is up, in trim mode too.
XMOVB OVPB IBEA AGND AGND sg13_hv_nmos w=1u l=4u
XMOVD OVPB OVPB VDDC VDDC sg13_hv_pmos w=4u l=4u

* followers, 1 uA each
* OV trips once FB exceeds VREF by the drop across XROV1 to XROV3, scaled up by the FB
* follower's body effect. The drop is half rppd and half rhigh, because IBEA across rhigh
* alone tripped at 4.2 % at ff_hot and 5.5 % at ss_cold, and rppd drifts the other way.
* XMOVH shorts XROV3 while OV is high, which sets the release about 1 % lower.
XMOVF VDDC FB OVFS AGND sg13_hv_nmos w=8u l=2u
XROV1 OVFS OVFP AGND rppd w=1u l=88u b=0
XROV2 OVFP OVFM AGND rhigh w=1u l=8u b=0
XROV3 OVFM OVFT AGND rhigh w=1u l=7u b=0
XMOVH OVFM OV OVFT AGND sg13_hv_nmos w=2u l=0.6u
XMOVFI OVFT IBEA AGND AGND sg13_hv_nmos w=2u l=4u
XMOVR VDDC VREF OVRS AGND sg13_hv_nmos w=8u l=2u
XMOVRI OVRS IBEA AGND AGND sg13_hv_nmos w=2u l=4u

* comparator
* The PMOS pair sees inputs near 0.4 V and has its wells at the tail, so it keeps its
* headroom down to VDDC 1.6 V.
XMOVT OVTL OVPB VDDC VDDC sg13_hv_pmos w=8u l=4u
XMOVA OVDA OVFT OVTL OVTL sg13_hv_pmos w=8u l=2u
XMOVC OVX OVRS OVTL OVTL sg13_hv_pmos w=8u l=2u
XMOVNA OVDA OVDA AGND AGND sg13_hv_nmos w=2u l=4u
XMOVNC OVX OVDA AGND AGND sg13_hv_nmos w=2u l=4u

* gain stage and output
XMOVS OVY OVX AGND AGND sg13_hv_nmos w=2u l=4u
XMOVL OVY OVPB VDDC VDDC sg13_hv_pmos w=4u l=4u
XMOVOP OV OVY VDDC VDDC sg13_hv_pmos w=2u l=0.5u
XMOVON OV OVY AGND AGND sg13_hv_nmos w=1u l=0.6u

XCW VC AGND cparasitic c=100f
.ends error_amp
