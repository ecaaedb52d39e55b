* bias: self-biased current reference, four 10 uA sources
.subckt bias EN VDDC AGND IBSNS IBCMP IBEA IBRAMP

* enable inverter
XMENP ENB EN VDDC VDDC sg13_hv_pmos w=1u l=0.5u
XMENN ENB EN AGND AGND sg13_hv_nmos w=1u l=0.6u

* beta multiplier core, 5 uA a branch
XMN1 NG NG AGND AGND sg13_hv_nmos w=20u l=4u ng=2
XMN2 PG NG NS AGND sg13_hv_nmos w=80u l=4u ng=8
XRS NS AGND AGND rppd w=0.5u l=30u b=0
XMP1 PG PG VDDC VDDC sg13_hv_pmos w=16u l=4u ng=2
XMP2 NG PG VDDC VDDC sg13_hv_pmos w=16u l=4u ng=2

* start-up leg
* The pull-up is a 40 um long PMOS so that the leg costs about 1 uA once the core runs.
XMSP KICK ENB VDDC VDDC sg13_hv_pmos w=0.5u l=40u
XMSN KICK NG AGND AGND sg13_hv_nmos w=4u l=2u ng=2
XMSU PG KICK NG AGND sg13_hv_nmos w=1u l=0.6u

* disable
XMOFFP PG EN VDDC VDDC sg13_hv_pmos w=1u l=0.5u
XMOFFN NG ENB AGND AGND sg13_hv_nmos w=1u l=0.6u
XMOFFK KICK ENB AGND AGND sg13_hv_nmos w=1u l=0.6u

* outputs, twice the core branch
XMOS IBSNS PG VDDC VDDC sg13_hv_pmos w=32u l=4u ng=4
XMOC IBCMP PG VDDC VDDC sg13_hv_pmos w=32u l=4u ng=4
XMOE IBEA PG VDDC VDDC sg13_hv_pmos w=32u l=4u ng=4
XMOR IBRAMP PG VDDC VDDC sg13_hv_pmos w=32u l=4u ng=4

XCW PG AGND cparasitic c=100f
.ends bias
