* boost converter top level

* core without the selector and the divider
* The controller supply (VDDC), the low-side driver supply (VDRV), the replica (ISNS, VSENSE) and the
* divider top (VDIV) are pins here, so the bias-current testbench can feed and meter them apart.
.subckt boost_core LX VOUT PGND AGND DVDD EN CLK VREF
+ TRIM_OS5 TRIM_OS4 TRIM_OS3 TRIM_OS2 TRIM_OS1 TRIM_OS0
+ TRIM_GAIN4 TRIM_GAIN3 TRIM_GAIN2 TRIM_GAIN1 TRIM_GAIN0
+ TEST ATEST VDDC VDRV VOUTH ISNS VSENSE VDIV

* logic inputs
Xshift DVDD VDDC AGND EN CLK TEST
+ TRIM_OS0 TRIM_OS1 TRIM_OS2 TRIM_OS3 TRIM_OS4 TRIM_OS5
+ TRIM_GAIN0 TRIM_GAIN1 TRIM_GAIN2 TRIM_GAIN3 TRIM_GAIN4
+ ENH CLKH TESTH TOS0 TOS1 TOS2 TOS3 TOS4 TOS5 TGN0 TGN1 TGN2 TGN3 TGN4 level_shift

* The bias is up in trim mode too (BIASEN), because the sense core needs it with EN low.
Xbias BIASEN VDDC AGND IBSNS IBCMP IBEA IBRAMP bias

* voltage loop
Xdiv VDIV FB AGND fb_divider
Xea FB VREF VC ENH VOUTH IBEA OV VDDC AGND error_amp
Xramp VC VCMD LSON IBRAMP VDDC AGND ramp

* current loop
Xcomp VSENSE VCMD SETP BLANK Q IBCMP VDDC AGND pwm_comp
Xtiming CLKH ENH TESTH Q OV VOUTH GN GP SETP BLANK LSON PSON TMODE BIASEN VDDC AGND pwm_timing
Xsense LX GN PGND AGND VDDC LSON TMODE TOS0 TOS1 TOS2 TOS3 TOS4 TOS5
+ TGN0 TGN1 TGN2 TGN3 TGN4 IBSNS ISNS ATEST sense_core

* power stage
Xlsdrv LSON GN VDRV PGND ls_driver
Xhsdrv PSON GP VOUT PGND hs_driver
Xlsw LX GN PGND lsw
Xpsw LX VOUT GP psw

* wire loads
XCW_vc VC AGND cparasitic c=50f
XCW_vcmd VCMD AGND cparasitic c=50f
XCW_vsense VSENSE AGND cparasitic c=100f
XCW_lson LSON AGND cparasitic c=50f
XCW_ov OV AGND cparasitic c=50f
.ends boost_core

.subckt boost VIN LX VOUT PGND AGND DVDD EN CLK VREF
+ TRIM_OS5 TRIM_OS4 TRIM_OS3 TRIM_OS2 TRIM_OS1 TRIM_OS0
+ TRIM_GAIN4 TRIM_GAIN3 TRIM_GAIN2 TRIM_GAIN1 TRIM_GAIN0
+ TEST ATEST
Xsel VIN VOUT VDDC VOUTH AGND selector
Xcore LX VOUT PGND AGND DVDD EN CLK VREF
+ TRIM_OS5 TRIM_OS4 TRIM_OS3 TRIM_OS2 TRIM_OS1 TRIM_OS0
+ TRIM_GAIN4 TRIM_GAIN3 TRIM_GAIN2 TRIM_GAIN1 TRIM_GAIN0
+ TEST ATEST VDDC VDDC VOUTH SNS SNS VOUT boost_core
XCW_vddc VDDC AGND cparasitic c=200f
.ends boost
