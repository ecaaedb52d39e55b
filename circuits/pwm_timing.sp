* Set pulse, maximum duty, blanking, break-before-make and mode gating

.subckt pwm_timing_inv A Y VDDC AGND
XP Y A VDDC VDDC sg13_hv_pmos w=2u l=0.5u
XN Y A AGND AGND sg13_hv_nmos w=1u l=0.6u
.ends pwm_timing_inv

.subckt pwm_timing_buf A Y VDDC AGND
XP Y A VDDC VDDC sg13_hv_pmos w=8u l=0.5u
XN Y A AGND AGND sg13_hv_nmos w=4u l=0.6u
.ends pwm_timing_buf

* RC node receiver: long channels keep the crowbar current low on the slow edge
.subckt pwm_timing_slow A Y VDDC AGND
XP Y A VDDC VDDC sg13_hv_pmos w=0.5u l=4u
XN Y A AGND AGND sg13_hv_nmos w=0.5u l=4u
.ends pwm_timing_slow

* RC node receiver with its threshold near VDDC/2 at any supply, so the
* maximum-duty delay holds from the 1.6 V cell to VOUT
.subckt pwm_timing_mid A Y VDDC AGND
* PMOS 2.4 times the NMOS width for equal drive
XP Y A VDDC VDDC sg13_hv_pmos w=1.2u l=2u
XN Y A AGND AGND sg13_hv_nmos w=0.5u l=2u
.ends pwm_timing_mid

* dead-time delay stage
.subckt pwm_timing_dly A Y VDDC AGND
XP Y A VDDC VDDC sg13_hv_pmos w=1u l=3u
XN Y A AGND AGND sg13_hv_nmos w=0.5u l=3u
.ends pwm_timing_dly

.subckt pwm_timing_nand2 A B Y VDDC AGND
XPA Y A VDDC VDDC sg13_hv_pmos w=2u l=0.5u
XPB Y B VDDC VDDC sg13_hv_pmos w=2u l=0.5u
XNA Y A MID AGND sg13_hv_nmos w=2u l=0.6u
XNB MID B AGND AGND sg13_hv_nmos w=2u l=0.6u
.ends pwm_timing_nand2

.subckt pwm_timing_nand3 A B C Y VDDC AGND
XPA Y A VDDC VDDC sg13_hv_pmos w=2u l=0.5u
XPB Y B VDDC VDDC sg13_hv_pmos w=2u l=0.5u
XPC Y C VDDC VDDC sg13_hv_pmos w=2u l=0.5u
XNA Y A MID1 AGND sg13_hv_nmos w=3u l=0.6u
XNB MID1 B MID2 AGND sg13_hv_nmos w=3u l=0.6u
XNC MID2 C AGND AGND sg13_hv_nmos w=3u l=0.6u
.ends pwm_timing_nand3

.subckt pwm_timing_nor3 A B C Y VDDC AGND
XPA MID1 A VDDC VDDC sg13_hv_pmos w=6u l=0.5u
XPB MID2 B MID1 VDDC sg13_hv_pmos w=6u l=0.5u
XPC Y C MID2 VDDC sg13_hv_pmos w=6u l=0.5u
XNA Y A AGND AGND sg13_hv_nmos w=1u l=0.6u
XNB Y B AGND AGND sg13_hv_nmos w=1u l=0.6u
XNC Y C AGND AGND sg13_hv_nmos w=1u l=0.6u
.ends pwm_timing_nor3

.subckt pwm_timing_nor2 A B Y VDDC AGND
XPA MID A VDDC VDDC sg13_hv_pmos w=4u l=0.5u
XPB Y B MID VDDC sg13_hv_pmos w=4u l=0.5u
XNA Y A AGND AGND sg13_hv_nmos w=1u l=0.6u
XNB Y B AGND AGND sg13_hv_nmos w=1u l=0.6u
.ends pwm_timing_nor2

.subckt pwm_timing CLK EN TEST Q OV VOUTH GN GP SETP BLANK LSON PSON TMODE BIASEN VDDC AGND

* set pulse, 50 ns from the clock edge
XI1 CLK CLKB VDDC AGND pwm_timing_inv
XR1 CLKB CLKR AGND rppd w=0.5u l=192u b=0
XC1 CLKR AGND cap_cmim w=16.1u l=16.1u
XI2 CLKR CLKD VDDC AGND pwm_timing_slow
XG1 CLKB CLKD SETPI VDDC AGND pwm_timing_nor2
XI3 SETPI SETPB VDDC AGND pwm_timing_inv
XI4 SETPB SETP VDDC AGND pwm_timing_buf

* maximum duty
* MAXD rises about 300 ns after the clock falls and drops with the delayed
* clock at the end of the set pulse, so it leaves no gap before SETP takes over.
* The RC time is near the half period, so the node is emptied by XMRST while
* the clock is high and every delay starts from 0 V.
XR3 CLKB MAXR AGND rppd w=0.5u l=980u b=0
* 0.9 pF, kept small because every cycle charges it from VDDC
XC3 MAXR AGND cap_cmim w=24.5u l=24.5u
XMRST MAXR CLK AGND AGND sg13_hv_nmos w=1u l=0.6u
XI20 MAXR LATEB VDDC AGND pwm_timing_mid
* own copy of the delayed clock, so the set pulse keeps its load
XI22 CLKR CLKDM VDDC AGND pwm_timing_slow
XG12 CLKDM LATEB MAXD VDDC AGND pwm_timing_nor2
XI21 MAXD MAXDB VDDC AGND pwm_timing_inv

* gate sensing
* GN is seen low below about 0.8 V (strong NMOS), GP is seen high above
* about VDDC - 0.6 V (strong PMOS). Only then may the other switch close.
XPS1 GNX GN VDDC VDDC sg13_hv_pmos w=1u l=1u
XNS1 GNX GN AGND AGND sg13_hv_nmos w=4u l=0.6u
XI14 GNX GNHI VDDC AGND pwm_timing_inv
XI15 GNHI GNLOI VDDC AGND pwm_timing_dly
XI18 GNLOI GNHID VDDC AGND pwm_timing_dly
XI19 GNHID GNLO VDDC AGND pwm_timing_inv
XPS2 GPX GP VDDC VDDC sg13_hv_pmos w=8u l=0.5u
XNS2 GPX GP AGND AGND sg13_hv_nmos w=0.5u l=4u
XG2 VOUTH GPX PSWOKI VDDC AGND pwm_timing_nand2
XI16 PSWOKI PSWOKB VDDC AGND pwm_timing_dly
XI17 PSWOKB PSWOK VDDC AGND pwm_timing_dly

* mode
* TEST counts only while EN is low, so a stray TEST can neither hold the
* switch on nor stop a running converter. The bias runs in either mode.
XI8 TEST TESTB VDDC AGND pwm_timing_inv
XG13 EN TESTB TMODE VDDC AGND pwm_timing_nor2
XG14 EN TEST BIASENB VDDC AGND pwm_timing_nor2
XI23 BIASENB BIASEN VDDC AGND pwm_timing_inv

* low-side request
* In trim mode the switch follows the clock from the end of the set pulse,
* as in operation, and opens when the clock falls.
XI5 Q QB VDDC AGND pwm_timing_inv
XG3 QB SETP MAXD ONREQ VDDC AGND pwm_timing_nor3
XG4 EN ONREQ RUNB VDDC AGND pwm_timing_nand2
XG15 CLKB SETP CLKON VDDC AGND pwm_timing_nor2
XG16 TMODE CLKON TRIMB VDDC AGND pwm_timing_nand2
XG17 RUNB TRIMB ON VDDC AGND pwm_timing_nand2

* overvoltage stop
* OV gates the last stage, after the mode decode, so it ends the on-time in trim mode as well.
XI24 OV OVB VDDC AGND pwm_timing_inv
XG5 PSWOK ON OVB LSONB VDDC AGND pwm_timing_nand3
XI7 LSONB LSON VDDC AGND pwm_timing_buf

* PMOS switch request
* The PMOS switch stays on while SETP is high, so the minimum off-time
* discharges the inductor through the channel rather than the body diode.
* It stays off in trim mode.
XG6 EN VOUTH MODEB VDDC AGND pwm_timing_nand2
XI9 MODEB MODE VDDC AGND pwm_timing_inv
XG7 Q SETPB MAXDB OFFREQ VDDC AGND pwm_timing_nand3
XG8 GNLO OFFREQ MODE PSONB VDDC AGND pwm_timing_nand3
XI10 PSONB PSON VDDC AGND pwm_timing_buf

* blanking, from the set edge to 50 to 60 ns after GN rises
* At ss_cold the replica rings for about 40 ns after turn-on, up to 0.65 V on VSENSE from a
* 0.31 A valley, and with 13.8 um (30 to 43 ns) the on-time ended there at the first comparison.
XR2 GNLO GNR AGND rppd w=0.5u l=192u b=0
XC2 GNR AGND cap_cmim w=17u l=17u
XI11 GNR GNRB VDDC AGND pwm_timing_slow
XI12 GNRB GNRD VDDC AGND pwm_timing_inv
XG9 GNLO GNRD GNLATE VDDC AGND pwm_timing_nor2
XG10 QB GNLATE ONBLANK VDDC AGND pwm_timing_nor2
XG11 SETP ONBLANK BLANKB VDDC AGND pwm_timing_nor2
XI13 BLANKB BLANK VDDC AGND pwm_timing_buf

* wiring
XCW1 LSON AGND cparasitic c=100f
XCW2 PSON AGND cparasitic c=50f
XCW3 SETP AGND cparasitic c=50f
XCW4 BLANK AGND cparasitic c=50f
XCW5 TMODE AGND cparasitic c=100f
.ends pwm_timing
