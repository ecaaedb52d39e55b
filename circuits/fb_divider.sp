* fb_divider: VOUT to FB, 4/11 from matched rhigh units
.subckt fb_divider VOUT FB AGND

* seven upper units
XRU1 VOUT T1 AGND rhigh w=0.5u l=18.5u b=0
XRU2 T1 T2 AGND rhigh w=0.5u l=18.5u b=0
XRU3 T2 T3 AGND rhigh w=0.5u l=18.5u b=0
XRU4 T3 T4 AGND rhigh w=0.5u l=18.5u b=0
XRU5 T4 T5 AGND rhigh w=0.5u l=18.5u b=0
XRU6 T5 T6 AGND rhigh w=0.5u l=18.5u b=0
XRU7 T6 FB AGND rhigh w=0.5u l=18.5u b=0

* four lower units
XRL1 FB B1 AGND rhigh w=0.5u l=18.5u b=0
XRL2 B1 B2 AGND rhigh w=0.5u l=18.5u b=0
XRL3 B2 B3 AGND rhigh w=0.5u l=18.5u b=0
XRL4 B3 AGND AGND rhigh w=0.5u l=18.5u b=0

XCW FB AGND cparasitic c=50f
.ends fb_divider
