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
* 5 uA branches for the cascode gates
XMB3 NCB PB VDDC VDDC sg13_hv_pmos w=2u l=2u
* folding nodes near 0.4 V
XRB1 NCB ND AGND rppd w=0.5u l=57.5u b=1
XMB4 ND ND VB15 AGND sg13_hv_nmos w=4u l=2u
* 0.15 V off-time input bias from the same 5 uA
XRB3 VB15 AGND AGND rppd w=0.5u l=57.7u b=0
XMB5 PD PD VDDC VDDC sg13_hv_pmos w=4u l=2u
* 0.75 V below the diode so that XM7 and XM8 stay saturated
XRB2 PD PCB AGND rppd w=0.5u l=144u b=1
XMB7 PCB IBSNS AGND AGND sg13_hv_nmos w=4u l=2u

* folded-cascode amplifier
XMT TAIL PB VDDC VDDC sg13_hv_pmos w=16u l=2u ng=4
* 120 um2 each for offset, bulk at the tail
XM1 F1 INP TAIL TAIL sg13_hv_pmos w=80u l=1.5u ng=8
XM2 F2 INN TAIL TAIL sg13_hv_pmos w=80u l=1.5u ng=8
* long sinks for low gds at 0.4 V and a small offset share
XM3 F1 IBSNS AGND AGND sg13_hv_nmos w=88u l=8u ng=8
XM4 F2 IBSNS AGND AGND sg13_hv_nmos w=88u l=8u ng=8
XM5 O1 NCB F1 AGND sg13_hv_nmos w=12u l=3u
XM6 VG NCB F2 AGND sg13_hv_nmos w=12u l=3u
XM7 P1 O1 VDDC VDDC sg13_hv_pmos w=8u l=2u
XM8 P2 O1 VDDC VDDC sg13_hv_pmos w=8u l=2u
XM9 O1 PCB P1 VDDC sg13_hv_pmos w=8u l=1u
XM10 VG PCB P2 VDDC sg13_hv_pmos w=8u l=1u
* 0.5 pF for a 16 to 21 MHz loop crossover
XCC VG AGND cap_cmim w=18u l=18u

* offset trim
* One step is 54 nA into F2 (0.25 mV at a pair gm of 0.22 mS), set against
* a fixed 32 steps into F1. Every step source is one 0.5/23 unit.
XMO0 F2 TOS0 OS0 AGND sg13_hv_nmos w=1u l=0.6u
XMO1 F2 TOS1 OS1 AGND sg13_hv_nmos w=1u l=0.6u
XMO2 F2 TOS2 OS2 AGND sg13_hv_nmos w=1u l=0.6u
XMO3 F2 TOS3 OS3 AGND sg13_hv_nmos w=1u l=0.6u
XMO4 F2 TOS4 OS4 AGND sg13_hv_nmos w=1u l=0.6u
XMO5 F2 TOS5 OS5 AGND sg13_hv_nmos w=1u l=0.6u
XMOF F1 VDDC OSF AGND sg13_hv_nmos w=1u l=0.6u
XMD0 OS0 IBSNS AGND AGND sg13_hv_nmos w=0.5u l=23u m=1
XMD1 OS1 IBSNS AGND AGND sg13_hv_nmos w=0.5u l=23u m=2
XMD2 OS2 IBSNS AGND AGND sg13_hv_nmos w=0.5u l=23u m=4
XMD3 OS3 IBSNS AGND AGND sg13_hv_nmos w=0.5u l=23u m=8
XMD4 OS4 IBSNS AGND AGND sg13_hv_nmos w=0.5u l=23u m=16
XMD5 OS5 IBSNS AGND AGND sg13_hv_nmos w=0.5u l=23u m=32
XMDF OSF IBSNS AGND AGND sg13_hv_nmos w=0.5u l=23u m=32

* input select
* The GN-gated half stops LX at 4 V from reaching the input between ON and
* the switch edge. The ON-gated half opens first at turn-off.
XMI1 LX GN IM AGND sg13_hv_nmos w=2u l=0.6u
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
XMC PC VG SD AGND sg13_hv_nmos w=120u l=0.6u ng=12

* cascoded mirror
* XRM (600 Ohm) puts 0.12 to 0.24 V across XMM1 at 200 to 400 uA, which
* biases the cascodes without a separate branch.
* At VDDC = 1.6 V the gate drop of XMM1 plus the drop on XRM leaves PC
* just above the switch drain, so the widths keep that gate drop low.
XMM1 MX PG VDDC VDDC sg13_hv_pmos w=338.4u l=1u ng=36
XMM2 PG PC MX VDDC sg13_hv_pmos w=360u l=0.5u ng=36
XRM PG PC AGND rppd w=10u l=23u b=0
XMM3 MY PG VDDC VDDC sg13_hv_pmos w=360u l=1u ng=36
XMM4 OUT PC MY VDDC sg13_hv_pmos w=360u l=0.5u ng=36

* gain trim
* 0.4 % units of the output device in the input leg. A unit is in while its
* bit is low, so a higher code gives a higher gain.
XMG0 TR0 PG VDDC VDDC sg13_hv_pmos w=1.44u l=1u m=1
XMG1 TR1 PG VDDC VDDC sg13_hv_pmos w=1.44u l=1u m=2
XMG2 TR2 PG VDDC VDDC sg13_hv_pmos w=1.44u l=1u m=4
XMG3 TR3 PG VDDC VDDC sg13_hv_pmos w=1.44u l=1u m=8
XMG4 TR4 PG VDDC VDDC sg13_hv_pmos w=1.44u l=1u m=16
XMH0 MX TGN0 TR0 VDDC sg13_hv_pmos w=3u l=0.5u
XMH1 MX TGN1 TR1 VDDC sg13_hv_pmos w=3u l=0.5u
XMH2 MX TGN2 TR2 VDDC sg13_hv_pmos w=3u l=0.5u
XMH3 MX TGN3 TR3 VDDC sg13_hv_pmos w=6u l=0.5u
XMH4 MX TGN4 TR4 VDDC sg13_hv_pmos w=12u l=0.5u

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
