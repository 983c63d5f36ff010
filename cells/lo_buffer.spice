.subckt lo_buffer LOP LON DIP DIN VDD VSS
* Fingers are 2u (NMOS) and 2.5u (PMOS) in stages 1 and 2, so that their trip points match:
* a different finger width moves the trip by more than the idle offset below.

* INPUT COUPLING AND SELF BIAS
xcinp LOP inp cap_cmim w=8.2u l=8.2u                ; 100 fF, about six times the stage 1 gate
xcinn LON inn cap_cmim w=8.2u l=8.2u
xrfp p1 inp VSS rppd w=0.5u l=38u b=0                ; 20 kohm, corner far below the LO
xrfn n1 inn VSS rppd w=0.5u l=38u b=0

* STAGE 1
* The feedback holds the average of p1 at the trip point, so the sine is sliced at its centre.
xmn1p p1 inp VSS VSS sg13_lv_nmos w=4u l=0.13u ng=2 ad=0.76p as=1.36p pd=4.76u ps=9.36u        ; fan-out 1 into stage 2, steep p1
xmp1p p1 inp VDD VDD sg13_lv_pmos w=10u l=0.13u ng=4 ad=1.9p as=2.65p pd=11.52u ps=17.12u
xmn1n n1 inn VSS VSS sg13_lv_nmos w=4u l=0.13u ng=2 ad=0.76p as=1.36p pd=4.76u ps=9.36u
xmp1n n1 inn VDD VDD sg13_lv_pmos w=10u l=0.13u ng=4 ad=1.9p as=2.65p pd=11.52u ps=17.12u

* STAGE 2 WITH THE IDLE OFFSET
* With the LO idle, p1 and n1 rest at the stage 1 trip point. Stage 2 is stage 1 plus one
* 6 % device (PMOS on the P side, NMOS on the N side), which moves its trip a few mV up on
* the P side and down on the N side. Stages 2 and 3 amplify that offset, so the chain rests
* with DIP low and DIN high and the final inverters off, and the operating point is unique.
* A latch gave the same state only through gmin stepping. Mismatch of a few mV can cancel
* the offset and leave a final inverter partly on. With an 8 % device and the smaller
* final stage, the idle current then stayed under half the running current in ten tt
* samples. With the 6 % device two of ten tt samples leave a final inverter partly on, at
* 0.3 to 0.4 mA. The offsets are mirrored, so they shift the
* two duty cycles in opposite directions and leave the skew alone. Each side carries a
* dummy gate equal to the other side's extra device to keep p1 and n1 loaded alike.
xmn2p p2 p1 VSS VSS sg13_lv_nmos w=4u l=0.13u ng=2 ad=0.76p as=1.36p pd=4.76u ps=9.36u
xmp2p p2 p1 VDD VDD sg13_lv_pmos w=10u l=0.13u ng=4 ad=1.9p as=2.65p pd=11.52u ps=17.12u
xmp2pk p2 p1 VDD VDD sg13_lv_pmos w=0.6u l=0.13u ng=1 ad=0.204p as=0.204p pd=1.88u ps=1.88u     ; idle offset
xmn2pd VSS p1 VSS VSS sg13_lv_nmos w=0.24u l=0.13u ng=1 ad=0.0816p as=0.0816p pd=1.16u ps=1.16u ; dummy gate
xmn2n n2 n1 VSS VSS sg13_lv_nmos w=4u l=0.13u ng=2 ad=0.76p as=1.36p pd=4.76u ps=9.36u
xmp2n n2 n1 VDD VDD sg13_lv_pmos w=10u l=0.13u ng=4 ad=1.9p as=2.65p pd=11.52u ps=17.12u
xmn2nk n2 n1 VSS VSS sg13_lv_nmos w=0.24u l=0.13u ng=1 ad=0.0816p as=0.0816p pd=1.16u ps=1.16u ; idle offset
xmp2nd VDD n1 VDD VDD sg13_lv_pmos w=0.6u l=0.13u ng=1 ad=0.204p as=0.204p pd=1.88u ps=1.88u   ; dummy gate

* STAGE 3
* Fan-out of about 1.6 into the final inverter. A duty error common to both sides shows as
* skew (0.5 % is 2 ps), so the PMOS width is trimmed to balance the chain's rise and fall
* delays between the fast and slow_cold corners, which pull in opposite directions.
xmn3p DIP p2 VSS VSS sg13_lv_nmos w=15u l=0.13u ng=8 ad=2.85p as=3.413p pd=18.04u ps=22.39u
xmp3p DIP p2 VDD VDD sg13_lv_pmos w=39.2u l=0.13u ng=16 ad=7.448p as=8.183p pd=45.28u ps=50.78u
xmn3n DIN n2 VSS VSS sg13_lv_nmos w=15u l=0.13u ng=8 ad=2.85p as=3.413p pd=18.04u ps=22.39u
xmp3n DIN n2 VDD VDD sg13_lv_pmos w=39.2u l=0.13u ng=16 ad=7.448p as=8.183p pd=45.28u ps=50.78u

* WIRE LOADS
cwp1 p1 VSS 2f
cwn1 n1 VSS 2f
cwp2 p2 VSS 2f
cwn2 n2 VSS 2f
.ends lo_buffer
