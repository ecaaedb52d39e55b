* DVDD to VDDC logic level shifters with DVDD-good detector

.subckt level_shift_cell IN OUT RST DVDD VDDC AGND

* pin pull-down, 1.2 MOhm, about 1 uA at DVDD
XRPD IN AGND AGND rhigh w=0.5u l=441u b=0

XPI INB IN DVDD DVDD sg13_hv_pmos w=2u l=0.5u
XNI INB IN AGND AGND sg13_hv_nmos w=1u l=0.6u

* latch
* Wide NMOS against long PMOS so that 1.08 V of gate drive flips it at
* VDDC 3.4 V.
XN1 A IN AGND AGND sg13_hv_nmos w=6u l=0.6u
XN2 B INB AGND AGND sg13_hv_nmos w=6u l=0.6u
XP1 A B VDDC VDDC sg13_hv_pmos w=0.5u l=2u
XP2 B A VDDC VDDC sg13_hv_pmos w=0.5u l=2u
XNR B RST AGND AGND sg13_hv_nmos w=1u l=0.6u
* B is held low as VDDC comes up, so with DVDD absent the latch always sets with OUT low.
* Without it the heavier gate load on A lets B win, and OUT glitches high before the
* DVDD-good detector can raise RST. On B it never slows an input that is already high.
XCB B AGND cap_cmim w=6u l=6u

* output, held low while RST is high
XPA MID A VDDC VDDC sg13_hv_pmos w=4u l=0.5u
XPB OUT RST MID VDDC sg13_hv_pmos w=4u l=0.5u
XNA OUT A AGND AGND sg13_hv_nmos w=1u l=0.6u
XNB OUT RST AGND AGND sg13_hv_nmos w=1u l=0.6u
.ends level_shift_cell

* static shifter for the trim pins
* The trim codes never change in operation, so a ratioed stage against a
* sub-microamp load is enough, at a third of the devices of the latch cell.
.subckt level_shift_static IN OUT DVDD VDDC AGND

* pin pull-down
XRPD IN AGND AGND rhigh w=0.5u l=441u b=0

XN1 A IN AGND AGND sg13_hv_nmos w=2u l=0.6u
* about 0.5 uA at VDDC 3.4 V
XP1 A AGND VDDC VDDC sg13_hv_pmos w=0.5u l=40u
XPO OUT A VDDC VDDC sg13_hv_pmos w=1u l=0.5u
XNO OUT A AGND AGND sg13_hv_nmos w=1u l=0.6u
.ends level_shift_static

.subckt level_shift DVDD VDDC AGND EN CLK TEST OS0 OS1 OS2 OS3 OS4 OS5 GN0 GN1 GN2 GN3 GN4 ENH CLKH TESTH TOS0 TOS1 TOS2 TOS3 TOS4 TOS5 TGN0 TGN1 TGN2 TGN3 TGN4

* DVDD-good detector
* The long PMOS load draws under 1 uA at VDDC 3.4 V, and the NMOS takes
* over near DVDD 0.8 V. DET high means DVDD is missing.
XPD DET AGND VDDC VDDC sg13_hv_pmos w=0.5u l=60u
XND DET DVDD AGND AGND sg13_hv_nmos w=4u l=1u
XPG GOOD DET VDDC VDDC sg13_hv_pmos w=1u l=2u
XNG GOOD DET AGND AGND sg13_hv_nmos w=1u l=2u
XPR RST GOOD VDDC VDDC sg13_hv_pmos w=4u l=0.5u
XNR RST GOOD AGND AGND sg13_hv_nmos w=2u l=0.6u

* shifters
XEN EN ENH RST DVDD VDDC AGND level_shift_cell
XCLK CLK CLKH RST DVDD VDDC AGND level_shift_cell
XTEST TEST TESTH RST DVDD VDDC AGND level_shift_cell
XOS0 OS0 TOS0 DVDD VDDC AGND level_shift_static
XOS1 OS1 TOS1 DVDD VDDC AGND level_shift_static
XOS2 OS2 TOS2 DVDD VDDC AGND level_shift_static
XOS3 OS3 TOS3 DVDD VDDC AGND level_shift_static
XOS4 OS4 TOS4 DVDD VDDC AGND level_shift_static
XOS5 OS5 TOS5 DVDD VDDC AGND level_shift_static
XGN0 GN0 TGN0 DVDD VDDC AGND level_shift_static
XGN1 GN1 TGN1 DVDD VDDC AGND level_shift_static
XGN2 GN2 TGN2 DVDD VDDC AGND level_shift_static
XGN3 GN3 TGN3 DVDD VDDC AGND level_shift_static
XGN4 GN4 TGN4 DVDD VDDC AGND level_shift_static

* wiring
XCW1 RST AGND cparasitic c=100f
XCW2 CLKH AGND cparasitic c=50f
.ends level_shift
