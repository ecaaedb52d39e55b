* pwm_comp: current comparator, sense resistor, reset-dominant PWM latch
.subckt pwm_comp VSENSE VCMD SETP BLANK Q IBCMP VDDC AGND

* sense resistor, 1 kOhm
XRSNS VSENSE AGND AGND rppd w=2u l=7.45u b=0

* bias, 5 uA a unit
XMB0 IBCMP IBCMP AGND AGND sg13_hv_nmos w=4u l=2u ng=2
XMBP PB IBCMP AGND AGND sg13_hv_nmos w=2u l=2u
XMPB PB PB VDDC VDDC sg13_hv_pmos w=8u l=1u

* zero-current offset
* 40 uA into the sense resistor lifts VSENSE to 40 mV at zero current, so the command
* reaches a 60 mA peak with the ramp's NMOS sinks still in saturation. More would take the
* controller bias past its 300 uA.
XMOFF VSENSE PB VDDC VDDC sg13_hv_pmos w=64u l=1u ng=8

* input pair, 10 uA tail
XMT T PB VDDC VDDC sg13_hv_pmos w=16u l=1u
XMA A VCMD T VDDC sg13_hv_pmos w=20u l=0.5u
XMB O1 VSENSE T VDDC sg13_hv_pmos w=20u l=0.5u
XMNA A A AGND AGND sg13_hv_nmos w=2u l=1u
XMNB O1 A AGND AGND sg13_hv_nmos w=2u l=1u

* second stage, twice the mirror for zero systematic offset
XMS2 O2 O1 AGND AGND sg13_hv_nmos w=4u l=1u
XMS2P O2 PB VDDC VDDC sg13_hv_pmos w=16u l=1u

* reset, masked by BLANK
XMI1P RB O2 VDDC VDDC sg13_hv_pmos w=2u l=0.5u
XMI1N RB O2 AGND AGND sg13_hv_nmos w=1u l=0.6u
XMR1P RX RB VDDC VDDC sg13_hv_pmos w=4u l=0.5u
XMR2P RE BLANK RX VDDC sg13_hv_pmos w=4u l=0.5u
XMR1N RE RB AGND AGND sg13_hv_nmos w=1u l=0.6u
XMR2N RE BLANK AGND AGND sg13_hv_nmos w=1u l=0.6u

* NOR latch, Q0 = NOR(RE, QB) so reset wins
XML1P QX RE VDDC VDDC sg13_hv_pmos w=4u l=0.5u
XML2P Q0 QB QX VDDC sg13_hv_pmos w=4u l=0.5u
XML1N Q0 RE AGND AGND sg13_hv_nmos w=1u l=0.6u
XML2N Q0 QB AGND AGND sg13_hv_nmos w=1u l=0.6u
XML3P QY SETP VDDC VDDC sg13_hv_pmos w=4u l=0.5u
XML4P QB Q0 QY VDDC sg13_hv_pmos w=4u l=0.5u
XML3N QB SETP AGND AGND sg13_hv_nmos w=1u l=0.6u
XML4N QB Q0 AGND AGND sg13_hv_nmos w=1u l=0.6u

* output buffer
XMQ1P QN Q0 VDDC VDDC sg13_hv_pmos w=2u l=0.5u
XMQ1N QN Q0 AGND AGND sg13_hv_nmos w=1u l=0.6u
XMQ2P Q QN VDDC VDDC sg13_hv_pmos w=4u l=0.5u
XMQ2N Q QN AGND AGND sg13_hv_nmos w=2u l=0.6u

XCW VSENSE AGND cparasitic c=100f
.ends pwm_comp
