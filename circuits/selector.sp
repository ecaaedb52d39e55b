* Supply selector for VDDC, the higher of VIN and VOUT

.subckt selector_inv A Y VDDC AGND
XP Y A VDDC VDDC sg13_hv_pmos w=2u l=0.5u
XN Y A AGND AGND sg13_hv_nmos w=1u l=0.6u
.ends selector_inv

.subckt selector_nand2 A B Y VDDC AGND
XPA Y A VDDC VDDC sg13_hv_pmos w=2u l=0.5u
XPB Y B VDDC VDDC sg13_hv_pmos w=2u l=0.5u
XNA Y A MID AGND sg13_hv_nmos w=2u l=0.6u
XNB MID B AGND AGND sg13_hv_nmos w=2u l=0.6u
.ends selector_nand2

* gate buffer for a switch PMOS
.subckt selector_drv A Y VDDC AGND
XP1 M A VDDC VDDC sg13_hv_pmos w=4u l=0.5u
XN1 M A AGND AGND sg13_hv_nmos w=2u l=0.6u
XP2 Y M VDDC VDDC sg13_hv_pmos w=20u l=0.5u ng=2
XN2 Y M AGND AGND sg13_hv_nmos w=10u l=0.6u
.ends selector_drv

.subckt selector VIN VOUT VDDC VOUTH AGND

* supply switches, bodies at VDDC
* 1.6 mm keeps the drop under 0.1 V at a few mA with 1.6 V of gate drive.
XMA VDDC GA VIN VDDC sg13_hv_pmos w=1600u l=0.5u ng=80
XMB VDDC GB VOUT VDDC sg13_hv_pmos w=1600u l=0.5u ng=80

* decoupling, 300 pF
XC1 VDDC AGND cap_cmim w=200u l=200u
XC2 VDDC AGND cap_cmim w=200u l=200u
XC3 VDDC AGND cap_cmim w=200u l=200u
XC4 VDDC AGND cap_cmim w=200u l=200u
XC5 VDDC AGND cap_cmim w=200u l=200u

* dividers
* VOUT/4 is compared with VIN x 0.266 (switch up at VOUT = 1.065 VIN) or
* VIN x 0.261 (switch down at 1.045 VIN), so both inputs stay near 0.5 V
* where the PMOS pair works at VDDC 1.5 V. The comparator delay adds about
* 30 mV to each threshold at a VOUT slope of 0.1 V/us.
XRO1 VOUT VO1 AGND rhigh w=0.5u l=184u b=0
XRO2 VO1 VO2 AGND rhigh w=0.5u l=184u b=0
XRO3 VO2 VOS AGND rhigh w=0.5u l=184u b=0
XRO4 VOS AGND AGND rhigh w=0.5u l=184u b=0
XRI1 VIN VI1 AGND rhigh w=0.5u l=184u b=0
XRI2 VI1 VI2 AGND rhigh w=0.5u l=184u b=0
XRI3 VI2 TAPUP AGND rhigh w=0.5u l=171.9u b=0
XRI4 TAPUP TAPDN AGND rhigh w=0.5u l=3.7u b=0
XRI5 TAPDN AGND AGND rhigh w=0.5u l=192.2u b=0

* hysteresis tap
XSU REF VOUTHB TAPUP AGND sg13_hv_nmos w=1u l=0.6u
XSD REF VOUTHI TAPDN AGND sg13_hv_nmos w=1u l=0.6u

* bias, about 1.5 uA at 3.3 V
XRB PB AGND AGND rhigh w=0.5u l=550u b=0
XPB PB PB VDDC VDDC sg13_hv_pmos w=2u l=4u

* comparator
XPT TAIL PB VDDC VDDC sg13_hv_pmos w=2u l=4u
XP1 D1 VOS TAIL VDDC sg13_hv_pmos w=8u l=2u
XP2 O1 REF TAIL VDDC sg13_hv_pmos w=8u l=2u
XN3 D1 D1 AGND AGND sg13_hv_nmos w=1u l=2u
XN4 O1 D1 AGND AGND sg13_hv_nmos w=1u l=2u
* half the bias current in the second stage, sized to the load mirror
XPL O2 PB VDDC VDDC sg13_hv_pmos w=1u l=4u
XN5 O2 O1 AGND AGND sg13_hv_nmos w=1u l=2u
XI1 O2 DEC VDDC AGND selector_inv
XI2 DEC DECB VDDC AGND selector_inv

* break-before-make gate drive
XG1 DECB GB GAI VDDC AGND selector_nand2
XG2 DEC GA GBI VDDC AGND selector_nand2
XDA GAI GA VDDC AGND selector_drv
XDB GBI GB VDDC AGND selector_drv

* flag
XI3 GB VOUTHI VDDC AGND selector_inv
XI4 VOUTHI VOUTHB VDDC AGND selector_inv
XI5 VOUTHB VOUTH VDDC AGND selector_inv
.ends selector
