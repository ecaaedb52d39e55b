* ramp: slope compensation, VCMD = VC less a ramp during the on-time
.subckt ramp VC VCMD ON IBRAMP VDDC AGND

XMONP ONB ON VDDC VDDC sg13_hv_pmos w=1u l=0.5u
XMONN ONB ON AGND AGND sg13_hv_nmos w=1u l=0.6u

* bias, 1 uA a unit
XMB0 IBRAMP IBRAMP AGND AGND sg13_hv_nmos w=20u l=4u ng=10
XMBP PB IBRAMP AGND AGND sg13_hv_nmos w=2u l=4u
XMPB PB PB VDDC VDDC sg13_hv_pmos w=8u l=4u

* VC buffer
XMBT BT PB VDDC VDDC sg13_hv_pmos w=8u l=4u
XMBA BA VC BT VDDC sg13_hv_pmos w=40u l=2u
XMBB VF VF BT VDDC sg13_hv_pmos w=40u l=2u
XMBNA BA BA AGND AGND sg13_hv_nmos w=2u l=4u
XMBNB VF BA AGND AGND sg13_hv_nmos w=2u l=4u
XCW VF AGND cparasitic c=50f

* series resistor
* 0.35 to 0.56 V/us over the corners and VC. With 18 um (0.26 to 0.42 V/us) the inductor peaks
* alternated at ss_cold, 1.6 V and 100 mA and decayed by only 0.93 a cycle, because the losses
* there stretch the duty to about 0.68.
XRS VF VCMD AGND rhigh w=0.5u l=24u b=0

* ramp capacitor, charged during the on-time
XMCI CI PB VDDC VDDC sg13_hv_pmos w=8u l=4u
XMCS RC ONB CI VDDC sg13_hv_pmos w=1u l=0.5u
XCR RC AGND cap_cmim w=25.8u l=25.8u
* The reset is a transmission gate because an NMOS alone cannot pass the 0.9 V reset level with VDDC at 1.5 V.
XMRS RC ONB RG0 AGND sg13_hv_nmos w=2u l=0.6u
XMRP RC ON RG0 VDDC sg13_hv_pmos w=4u l=0.5u

* reset level, replica of the converter at its standing current
XMRI RG0 PB VDDC VDDC sg13_hv_pmos w=8u l=4u
XMRR RG0 RG0 RSR AGND sg13_hv_nmos w=20u l=1u
XRRR RSR AGND AGND rhigh w=0.5u l=31u b=0

* ramp voltage to current
XMPD PD PD VDDC VDDC sg13_hv_pmos w=8u l=2u
XMRC PD RC RSC AGND sg13_hv_nmos w=20u l=1u
XRRC RSC AGND AGND rhigh w=0.5u l=31u b=0

* feed-forward of the ramp current into VF
* The buffer is a single stage that can source only 1 uA, so the converter current is copied into VF.
XMPF VF PD VDDC VDDC sg13_hv_pmos w=8u l=2u
XMVS VF IBRAMP AGND AGND sg13_hv_nmos w=2u l=4u

* current sink on VCMD
XMPM ND PD VDDC VDDC sg13_hv_pmos w=8u l=2u
XMND ND ND AGND AGND sg13_hv_nmos w=8u l=2u
XMNO VCMD ND AGND AGND sg13_hv_nmos w=8u l=2u

* The standing current of the converter is returned to VCMD, so VCMD equals VC in the off-time.
XMRX VCMD PB VDDC VDDC sg13_hv_pmos w=8u l=4u
.ends ramp
