.subckt lo_buffer LOP LON DIP DIN VDD VSS
* Five inverters a side, so that with the final inverter in the core each side inverts six
* times. With an odd count the rise and fall delays of the stages do not cancel, and the
* duty error common to both sides (0.5 % is 2 ps of skew) moved from +0.7 % at slow to
* -0.4 % at fast, which no single width trims. The P side (LOP) ends at DIP.

* INPUT COUPLING AND SELF BIAS
xcinp LOP inp cap_cmim w=11.6u l=11.6u               ; 200 fF, about four times the stage 1 gate
xcinn LON inn cap_cmim w=11.6u l=11.6u
xrfp p1 inp VSS rppd w=0.5u l=38u b=0                 ; 20 kohm, corner far below the LO
xrfn n1 inn VSS rppd w=0.5u l=38u b=0

* STAGE 1
* The feedback holds the average of p1 at the trip point, so the sine is sliced at its centre.
* Twice the width of the next stage: at slow_cold the stage is bandwidth-limited, and its
* gain at 2.42 GHz with a fan-out of one was too low to switch the chain at -6 dBm.
xmn1p p1 inp VSS VSS sg13_lv_nmos w=7.5u l=0.13u ng=4 ad=1.425p as=1.988p pd=9.02u ps=13.37u   ; fan-out 0.5 into stage 2
xmp1p p1 inp VDD VDD sg13_lv_pmos w=16.5u l=0.13u ng=7 ad=3.489p as=3.489p pd=21.82u ps=21.82u ; P/N ratio trims skew at slow against fast
xmn1n n1 inn VSS VSS sg13_lv_nmos w=7.5u l=0.13u ng=4 ad=1.425p as=1.988p pd=9.02u ps=13.37u
xmp1n n1 inn VDD VDD sg13_lv_pmos w=16.5u l=0.13u ng=7 ad=3.489p as=3.489p pd=21.82u ps=21.82u

* STAGE 2 WITH THE IDLE OFFSET
* With the LO idle, p1 and n1 rest at the stage 1 trip point. Stage 2 carries one extra
* 3 % device (PMOS on the P side, NMOS on the N side), which moves its trip a few mV up on
* the P side and down on the N side. Stages 2 to 5 amplify that offset, so the chain rests
* with DIP low and DIN high and the final inverters off. The offsets are mirrored, so they
* shift the two duty cycles in opposite directions and leave the skew alone. At -6 dBm they
* set most of the duty error, which is why the device is 3 % and not the earlier 6 %. Each
* side carries a dummy gate equal to the other side's extra device to keep p1 and n1 loaded
* alike.
xmn2p p2 p1 VSS VSS sg13_lv_nmos w=3.5u l=0.13u ng=2 ad=0.665p as=1.19p pd=4.26u ps=8.36u
xmp2p p2 p1 VDD VDD sg13_lv_pmos w=8.75u l=0.13u ng=4 ad=1.663p as=2.319p pd=10.27u ps=15.24u
xmp2pk p2 p1 VDD VDD sg13_lv_pmos w=0.25u l=0.13u ng=1 ad=0.085p as=0.085p pd=1.18u ps=1.18u     ; idle offset
xmn2pd VSS p1 VSS VSS sg13_lv_nmos w=0.15u l=0.13u ng=1 ad=0.051p as=0.051p pd=0.98u ps=0.98u     ; dummy gate
xmn2n n2 n1 VSS VSS sg13_lv_nmos w=3.5u l=0.13u ng=2 ad=0.665p as=1.19p pd=4.26u ps=8.36u
xmp2n n2 n1 VDD VDD sg13_lv_pmos w=8.75u l=0.13u ng=4 ad=1.663p as=2.319p pd=10.27u ps=15.24u
xmn2nk n2 n1 VSS VSS sg13_lv_nmos w=0.15u l=0.13u ng=1 ad=0.051p as=0.051p pd=0.98u ps=0.98u     ; idle offset
xmp2nd VDD n1 VDD VDD sg13_lv_pmos w=0.25u l=0.13u ng=1 ad=0.085p as=0.085p pd=1.18u ps=1.18u     ; dummy gate

* STAGES 3 AND 4
* Fan-outs of about 0.9 and 1.5: gain at slow_cold for the -6 dBm LO
xmn3p p3 p2 VSS VSS sg13_lv_nmos w=3u l=0.13u ng=2 ad=0.57p as=1.02p pd=3.76u ps=7.36u
xmp3p p3 p2 VDD VDD sg13_lv_pmos w=7.5u l=0.13u ng=3 ad=1.8p as=1.8p pd=11.44u ps=11.44u
xmn3n n3 n2 VSS VSS sg13_lv_nmos w=3u l=0.13u ng=2 ad=0.57p as=1.02p pd=3.76u ps=7.36u
xmp3n n3 n2 VDD VDD sg13_lv_pmos w=7.5u l=0.13u ng=3 ad=1.8p as=1.8p pd=11.44u ps=11.44u
xmn4p p4 p3 VSS VSS sg13_lv_nmos w=4.5u l=0.13u ng=2 ad=0.855p as=1.53p pd=5.26u ps=10.36u
xmp4p p4 p3 VDD VDD sg13_lv_pmos w=11u l=0.13u ng=4 ad=2.09p as=2.915p pd=12.52u ps=18.62u
xmn4n n4 n3 VSS VSS sg13_lv_nmos w=4.5u l=0.13u ng=2 ad=0.855p as=1.53p pd=5.26u ps=10.36u
xmp4n n4 n3 VDD VDD sg13_lv_pmos w=11u l=0.13u ng=4 ad=2.09p as=2.915p pd=12.52u ps=18.62u

* STAGE 5
* Fan-out of about 1.9 into the final inverter: the smallest stage whose DIP edge keeps the
* final edge at slow near 49.5 ps inside the 4.5 mW of the chains. The PMOS width balances
* rise and fall together with stage 1's ratio.
xmn5p DIP p4 VSS VSS sg13_lv_nmos w=13.5u l=0.13u ng=7 ad=2.854p as=2.854p pd=18.39u ps=18.39u
xmp5p DIP p4 VDD VDD sg13_lv_pmos w=34u l=0.13u ng=14 ad=6.46p as=7.189p pd=39.32u ps=44.78u
xmn5n DIN n4 VSS VSS sg13_lv_nmos w=13.5u l=0.13u ng=7 ad=2.854p as=2.854p pd=18.39u ps=18.39u
xmp5n DIN n4 VDD VDD sg13_lv_pmos w=34u l=0.13u ng=14 ad=6.46p as=7.189p pd=39.32u ps=44.78u

* WIRE LOADS
cwp1 p1 VSS 2f
cwn1 n1 VSS 2f
cwp2 p2 VSS 2f
cwn2 n2 VSS 2f
cwp3 p3 VSS 2f
cwn3 n3 VSS 2f
cwp4 p4 VSS 2f
cwn4 n4 VSS 2f
.ends lo_buffer
