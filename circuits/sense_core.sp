* sense FET, sense amplifier, replica mirror with trims

.subckt sense_core LX GN PGND AGND VDDC ON TEST TOS0 TOS1 TOS2 TOS3 TOS4 TOS5 TGN0 TGN1 TGN2 TGN3 TGN4 IBSNS ISNS ATEST
X1 LX GN PGND AGND VDDC ON TEST TOS0 TOS1 TOS2 TOS3 TOS4 TOS5 TGN0 TGN1 TGN2 TGN3 TGN4 IBSNS ISNS ATEST SD SD sense_core_body
.ends sense_core

* The amplifier's inverting input INN is a port of its own so that the loop
* bench can break the loop there. sense_core ties it to the sense drain SD.
.subckt sense_core_body LX GN PGND AGND VDDC ON TEST TOS0 TOS1 TOS2 TOS3 TOS4 TOS5 TGN0 TGN1 TGN2 TGN3 TGN4 IBSNS ISNS ATEST INN SD

* power stage share
* one 7 um unit, 1/1000 of lsw plus the fingers below
XMS SD GN PGND PGND sg13_hv_nmos w=7u l=0.6u ng=2
* 9 switch units around the sense FET
XMW LX GN PGND PGND sg13_hv_nmos w=63u l=0.6u ng=18

* bias
XMB0 IBSNS IBSNS AGND AGND sg13_hv_nmos w=8u l=2u
XMB1 PB IBSNS AGND AGND sg13_hv_nmos w=8u l=2u
XMB2 PB PB VDDC VDDC sg13_hv_pmos w=4u l=2u
* 0.15 V off-time input bias from 5 uA
XMB3 VB15 PB VDDC VDDC sg13_hv_pmos w=2u l=2u
XRB3 VB15 AGND AGND rppd w=0.5u l=57.7u b=0
XMB5 PD PD VDDC VDDC sg13_hv_pmos w=4u l=2u
* 0.75 V below the diode so that XM7 and XM8 stay saturated
XRB2 PD PCB AGND rppd w=0.5u l=144u b=1
XMB7 PCB IBSNS AGND AGND sg13_hv_nmos w=4u l=2u

* folded-cascode amplifier
XMT TAIL PB VDDC VDDC sg13_hv_pmos w=16u l=2u ng=4
* 120 um2 each for offset, bulk at the tail
XM1 F1 INP TAIL TAIL sg13_hv_pmos w=80u l=1.5u ng=8
XM2 F2 M TAIL TAIL sg13_hv_pmos w=80u l=1.5u ng=8
* long sinks for low gds at 0.3 to 0.5 V and a small offset share
XM3 F1 IBSNS AGND AGND sg13_hv_nmos w=88u l=8u ng=8
XM4 F2 IBSNS AGND AGND sg13_hv_nmos w=88u l=8u ng=8
* short for a fast folding node, the boosters below give the gain
XM5 O1 B1 F1 AGND sg13_hv_nmos w=12u l=1u
XM6 VG B2 F2 AGND sg13_hv_nmos w=12u l=1u
* short for the mirror pole, 4 um2 is a small offset share at this gm
XM7 P1 O1 VDDC VDDC sg13_hv_pmos w=4u l=1u
XM8 P2 O1 VDDC VDDC sg13_hv_pmos w=4u l=1u
XM9 O1 PCB P1 VDDC sg13_hv_pmos w=8u l=1u
XM10 VG PCB P2 VDDC sg13_hv_pmos w=8u l=1u
* 0.38 pF and a 5.2 kOhm zero near 80 MHz. A larger capacitor lets the
* replica trail the ramp after a negative valley at ss_cold, while less
* capacitance or a shorter resistor costs phase margin at 400 mA.
XRZ VG VZ AGND rppd w=2u l=40u b=0
XCC VZ AGND cap_cmim w=16u l=16u

* regulated cascodes
* The booster sees F through a PMOS follower, so F sits at the booster's VGS
* less the follower's VSG. F rises with temperature while VG at a low replica
* current falls, so the follower is 8 um wide, which keeps XM6 saturated hot
* and F above 0.26 V cold for the sinks. A plain booster would hold F at an
* NMOS VGS, which leaves XM6 and the pair too little drop at the low VG of the
* replica cascode. F1 less F2 times the sink conductance is offset that moves
* with temperature, so the boosters are 4 um2.
XMF1 AGND F1 S1 S1 sg13_hv_pmos w=8u l=0.5u
XMF2 AGND F2 S2 S2 sg13_hv_pmos w=8u l=0.5u
XMFL1 S1 PB VDDC VDDC sg13_hv_pmos w=0.5u l=2u
XMFL2 S2 PB VDDC VDDC sg13_hv_pmos w=0.5u l=2u
XMR1 B1 S1 AGND AGND sg13_hv_nmos w=1u l=4u
XMR2 B2 S2 AGND AGND sg13_hv_nmos w=1u l=4u
XMRL1 B1 PB VDDC VDDC sg13_hv_pmos w=0.5u l=2u
XMRL2 B2 PB VDDC VDDC sg13_hv_pmos w=0.5u l=2u
* booster clamps
* While the replica is cut off, VG falls onto F and the booster would drive B
* to the rail, which keeps the gain low for hundreds of ns once the current
* turns positive. The clamps stop B about a VGS above TAIL. They leak 2 nA
* into TAIL at 125 C, which is common mode.
XMCL1 B1 B1 TAIL AGND sg13_hv_nmos w=1u l=4u
XMCL2 B2 B2 TAIL AGND sg13_hv_nmos w=1u l=4u

* offset trim
* The step is a code current through XRP, between LX and the input select, so
* it shifts INP by 0.25 mV a code. XRN and a fixed 32 units shift INN the same
* way, which makes code 32 zero. The unit current is VDDC less a VSG over
* XRREF, a like resistor, so the step keeps only the ratio of the rppd
* resistors and VDDC. The diode runs at 4 uA a square, where the PMOS VSG has
* no temperature slope.
* Each bit, and each 32-unit device, is one instance of its unit fingers
* (0.5 um by 16 um each), so the converter evaluates one device a bit. The kit
* scales delvto and factuo with a device's whole area, so a bit of n fingers
* draws those of n units together; its 3 nm width and length draws act once on
* the whole bit.
XMRP REF REF VDDC VDDC sg13_hv_pmos w=16u l=16u ng=32
XRREF REF AGND AGND rppd w=0.5u l=1060u b=0
XMU0 OD0 REF VDDC VDDC sg13_hv_pmos w=0.5u l=16u
XMU1 OD1 REF VDDC VDDC sg13_hv_pmos w=1u l=16u ng=2
XMU2 OD2 REF VDDC VDDC sg13_hv_pmos w=2u l=16u ng=4
XMU3 OD3 REF VDDC VDDC sg13_hv_pmos w=4u l=16u ng=8
XMU4 OD4 REF VDDC VDDC sg13_hv_pmos w=8u l=16u ng=16
XMU5 OD5 REF VDDC VDDC sg13_hv_pmos w=16u l=16u ng=32
* The drains of an off bit float up to VDDC and empty into D when the bit
* turns on, so a code change kicks the input once. The codes are static in use.
XMS0 OD0 TOS0 D AGND sg13_hv_nmos w=1u l=0.6u
XMS1 OD1 TOS1 D AGND sg13_hv_nmos w=1u l=0.6u
XMS2 OD2 TOS2 D AGND sg13_hv_nmos w=1u l=0.6u
XMS3 OD3 TOS3 D AGND sg13_hv_nmos w=1u l=0.6u
XMS4 OD4 TOS4 D AGND sg13_hv_nmos w=1u l=0.6u
XMS5 OD5 TOS5 D AGND sg13_hv_nmos w=1u l=0.6u
* The code current goes to ground in the off-time. Switched onto N, which
* follows LX to 4 V, the source drains would charge to VDDC and kick INP by
* about 0.6 V at every turn-on.
XMSN D ON N AGND sg13_hv_nmos w=2u l=0.6u
XMSD D ONB AGND AGND sg13_hv_nmos w=2u l=0.6u
* The code current flows into LX, so the input switches carry none and their
* resistance stays out of the step.
XRP LX N AGND rppd w=2u l=15.4u b=0
XMZN M REF VDDC VDDC sg13_hv_pmos w=16u l=16u ng=32
XRN INN M AGND rppd w=2u l=15.4u b=0
* XMZN's current enters the sense drain and leaves the replica, so the same
* 32 units are added back at the mirror output.
XMZO OUT REF VDDC VDDC sg13_hv_pmos w=16u l=16u ng=32

* input select
* The GN-gated half stops LX at 4 V from reaching the input between ON and
* the switch edge. The ON-gated half opens first at turn-off.
XMI1 N GN IM AGND sg13_hv_nmos w=2u l=0.6u
XMI2 IM ON INP AGND sg13_hv_nmos w=2u l=0.6u
XMI3 INP ONB VB15 AGND sg13_hv_nmos w=1u l=0.6u
XMIP ONB ON VDDC VDDC sg13_hv_pmos w=2u l=0.5u
XMIN ONB ON AGND AGND sg13_hv_nmos w=1u l=0.6u

* off-time keep-alive, 10 uA at 0.15 V
XMK SD ONB KA AGND sg13_hv_nmos w=2u l=0.6u
XRK KA AGND AGND rppd w=1u l=57u b=0

* replica cascode
* At VDDC = 1.6 V it runs in triode with its gate near the rail. Any wider
* gains little range and lowers VG at 3.3 V, which costs amplifier gain hot.
XMC PG VG SD AGND sg13_hv_nmos w=120u l=0.6u ng=12

* cascode floor
* XMVF holds the compensation node, and VG with it, where XMC carries about 6 uA at SD = 0 V, so
* VG need not climb from F once a negative inductor current turns positive. XMVR and XMVS copy
* XMC and XMVF at 1.25 uA. A clamp on VG itself left the trim testbench's operating point singular.
XMVI VS PB VDDC VDDC sg13_hv_pmos w=0.5u l=2u
XMVS VS VS VR AGND sg13_hv_nmos w=2u l=0.6u
XMVR VR VR AGND AGND sg13_hv_nmos w=24u l=0.6u ng=4
XMVF VDDC VS VZ AGND sg13_hv_nmos w=2u l=0.6u

* cascoded mirror
* The cascode gates sit at a fixed bias CB, so the two mirror devices see the
* same Vds, about 0.3 V, whatever the signal. Every mirror and gain-trim finger
* is 1.47 um wide, so the narrow-width effect is common to all of them.
XMM1 MX PG VDDC VDDC sg13_hv_pmos w=338.1u l=1u ng=230
XMM2 PG CB MX VDDC sg13_hv_pmos w=480u l=1u ng=40
XMM3 MY PG VDDC VDDC sg13_hv_pmos w=360.15u l=1u ng=245
XMM4 OUT CB MY VDDC sg13_hv_pmos w=480u l=1u ng=40

* cascode bias
* 0.3 V on XRC above a diode at the cascodes' current density near 300 uA
XMCB CB CB CS VDDC sg13_hv_pmos w=4u l=1u
XRC VDDC CS AGND rppd w=0.5u l=231u b=0
XMB8 CB IBSNS AGND AGND sg13_hv_nmos w=2u l=2u

* gain trim
* 0.4 % units of the output device in the input leg, one instance of 1.47 um
* fingers a bit, as in the offset trim. A unit is in while its bit is low, so
* a higher code gives a higher gain.
XMG0 TR0 PG VDDC VDDC sg13_hv_pmos w=1.47u l=1u
XMG1 TR1 PG VDDC VDDC sg13_hv_pmos w=2.94u l=1u ng=2
XMG2 TR2 PG VDDC VDDC sg13_hv_pmos w=5.88u l=1u ng=4
XMG3 TR3 PG VDDC VDDC sg13_hv_pmos w=11.76u l=1u ng=8
XMG4 TR4 PG VDDC VDDC sg13_hv_pmos w=23.52u l=1u ng=16
* 2 um of switch a unit, so every unit loses the same drop
XMH0 MX TGN0 TR0 VDDC sg13_hv_pmos w=2u l=0.5u
XMH1 MX TGN1 TR1 VDDC sg13_hv_pmos w=4u l=0.5u
XMH2 MX TGN2 TR2 VDDC sg13_hv_pmos w=8u l=0.5u
XMH3 MX TGN3 TR3 VDDC sg13_hv_pmos w=16u l=0.5u
XMH4 MX TGN4 TR4 VDDC sg13_hv_pmos w=32u l=0.5u

* output select
* XMQ1 has only VDDC less ISNS as gate drive in start-up, 1.1 V at 1.6 V
* and 0.45 A. Much narrower, its drop rather than VG sets the readable current.
XMQ1 OUT TESTB ISNS AGND sg13_hv_nmos w=60u l=0.6u ng=6
XMQ2 OUT TEST ATEST AGND sg13_hv_nmos w=10u l=0.6u
XMTP TESTB TEST VDDC VDDC sg13_hv_pmos w=1u l=0.5u
XMTN TESTB TEST AGND AGND sg13_hv_nmos w=1u l=0.6u

* wiring
XCW1 LX AGND cparasitic c=100f
XCW2 SD AGND cparasitic c=50f
.ends sense_core_body
