.subckt vref VICM VRD VOCM VDD VSS
* Every segment is the same 480 ohm unit (rppd w=2u l=3.45u), so the tap
* ratios hold at every corner: 24 units give 11.5 kohm, VICM at 5/24,
* VRD at 6/24 and VOCM at 9/24 of VDD.

* VDD TO VOCM, 15 UNITS
xr1 VDD n1 VSS rppd w=2u l=3.45u b=0
xr2 n1 n2 VSS rppd w=2u l=3.45u b=0
xr3 n2 n3 VSS rppd w=2u l=3.45u b=0
xr4 n3 n4 VSS rppd w=2u l=3.45u b=0
xr5 n4 n5 VSS rppd w=2u l=3.45u b=0
xr6 n5 n6 VSS rppd w=2u l=3.45u b=0
xr7 n6 n7 VSS rppd w=2u l=3.45u b=0
xr8 n7 n8 VSS rppd w=2u l=3.45u b=0
xr9 n8 n9 VSS rppd w=2u l=3.45u b=0
xr10 n9 n10 VSS rppd w=2u l=3.45u b=0
xr11 n10 n11 VSS rppd w=2u l=3.45u b=0
xr12 n11 n12 VSS rppd w=2u l=3.45u b=0
xr13 n12 n13 VSS rppd w=2u l=3.45u b=0
xr14 n13 n14 VSS rppd w=2u l=3.45u b=0
xr15 n14 VOCM VSS rppd w=2u l=3.45u b=0

* VOCM TO VRD, 3 UNITS
xr16 VOCM n16 VSS rppd w=2u l=3.45u b=0
xr17 n16 n17 VSS rppd w=2u l=3.45u b=0
xr18 n17 VRD VSS rppd w=2u l=3.45u b=0

* VRD TO VICM, 1 UNIT
xr19 VRD VICM VSS rppd w=2u l=3.45u b=0

* VICM TO VSS, 5 UNITS
xr20 VICM n20 VSS rppd w=2u l=3.45u b=0
xr21 n20 n21 VSS rppd w=2u l=3.45u b=0
xr22 n21 n22 VSS rppd w=2u l=3.45u b=0
xr23 n22 n23 VSS rppd w=2u l=3.45u b=0
xr24 n23 VSS VSS rppd w=2u l=3.45u b=0

* DECOUPLING
xc1 VICM VSS cap_cmim w=51u l=51u  ; 3.9 pF, holds VICM against the switch and replica currents
xc2 VRD VSS cap_cmim w=51u l=51u   ; 3.9 pF, absorbs comparator kickback
xc3 VOCM VSS cap_cmim w=51u l=51u  ; 3.9 pF

.ends vref
