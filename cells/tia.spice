.subckt tia INP INN OUTP OUTN VICM VOCM IBT VDD VSS
* Junction areas and perimeters follow w and ng with 0.34 um diffusion strips
* and the drains on the inner strips.

* BIAS
xm0 IBT IBT VDD VDD sg13_lv_pmos w=8u l=0.26u ng=4 ad=1.36p as=2.04p pd=9.36u ps=14.04u  ; holds IBT, 2.5 uA/um for every PMOS source so the tail's VDSsat stays low
xm1 TAIL IBT VDD VDD sg13_lv_pmos w=300u l=0.26u ng=150 ad=51p as=51.68p pd=351u ps=355.7u  ; input pair tail, 750 uA, because the pair's gm sets the noise
xm7 OUTP IBT VDD VDD sg13_lv_pmos w=200u l=0.26u ng=20 ad=34p as=37.4p pd=206.8u ps=227.5u  ; level-shift source, 0.5 mA, Rf's current at tt
xm8 OUTN IBT VDD VDD sg13_lv_pmos w=200u l=0.26u ng=20 ad=34p as=37.4p pd=206.8u ps=227.5u
xm4 CTAIL IBT VDD VDD sg13_lv_pmos w=16u l=0.26u ng=8 ad=2.72p as=3.4p pd=18.72u ps=23.4u  ; CMFB amplifier tail, 40 uA
xm6 BTAIL IBT VDD VDD sg13_lv_pmos w=8u l=0.26u ng=4 ad=1.36p as=2.04p pd=9.36u ps=14.04u  ; shift replica amplifier, 20 uA

* INPUT STAGE
* The pair's wells sit on VDD. The body effect lifts the tail node, which gives
* the pair its margin at fast and hot while the wider PMOS sources keep the tail's.
* The pair has 4 um fingers, because with 5 um fingers the operating point of the
* TIA with the switches' source impedance at tt needed gmin stepping. Every device and
* resistor of this stage is 1.5 times the first cut's, so its levels are the first cut's.
xm10 S1N INP TAIL VDD sg13_lv_pmos w=300u l=0.18u ng=75 ad=51.68p as=51.68p pd=329.8u ps=329.8u  ; PMOS because the inputs sit at 0.21 VDD, l=0.18u for flicker noise
xm11 S1P INN TAIL VDD sg13_lv_pmos w=300u l=0.18u ng=75 ad=51.68p as=51.68p pd=329.8u ps=329.8u
xm12 S1P CM1 LSP VSS sg13_lv_nmos w=120u l=0.13u ng=24 ad=20.4p as=22.1p pd=128.2u ps=138.8u  ; 375 uA plus half the injection, degenerated so the loads add little noise
xm13 S1N CM1 LSN VSS sg13_lv_nmos w=120u l=0.13u ng=24 ad=20.4p as=22.1p pd=128.2u ps=138.8u
xr10 S1P CM1 VSS rppd w=1.5u l=15u b=0  ; loads are diodes for the common mode only, 2.6 kohm
xr11 S1N CM1 VSS rppd w=1.5u l=15u b=0

* LOAD DEGENERATION
* The current injected into CM1 flows through the CM resistors and lifts the loads'
* gates above S1. That offset is a little more than the drop across the
* degeneration plus the loads' body effect, so S1 stays as low as it was with
* plain loads. Both sides are rppd units and PMOS copies of IBT, so they track.
xr120 LSP VSS VSS rppd w=1.5u l=15u b=0  ; 430 ohm, six CM resistor units
xr121 LSP VSS VSS rppd w=1.5u l=15u b=0
xr122 LSP VSS VSS rppd w=1.5u l=15u b=0
xr123 LSP VSS VSS rppd w=1.5u l=15u b=0
xr124 LSP VSS VSS rppd w=1.5u l=15u b=0
xr125 LSP VSS VSS rppd w=1.5u l=15u b=0
xr130 LSN VSS VSS rppd w=1.5u l=15u b=0
xr131 LSN VSS VSS rppd w=1.5u l=15u b=0
xr132 LSN VSS VSS rppd w=1.5u l=15u b=0
xr133 LSN VSS VSS rppd w=1.5u l=15u b=0
xr134 LSN VSS VSS rppd w=1.5u l=15u b=0
xr135 LSN VSS VSS rppd w=1.5u l=15u b=0
xm5 CM1 IBT VDD VDD sg13_lv_pmos w=84u l=0.26u ng=42 ad=14.28p as=14.96p pd=98.28u ps=102.96u  ; 210 uA into CM1, 0.27 V across the CM resistors

* OUTPUT STAGE
* The common-mode loop sets the PMOS sources' gate PG. A replica of the output devices
* on the first stage's outputs gives PG half its current, so the sources follow the
* output devices' own current, and the loop sets the other half.
xm2 OUTP PG VDD VDD sg13_lv_pmos w=720u l=0.26u ng=72 ad=122.4p as=125.8p pd=744.5u ps=765.2u  ; output source, 18 times the diode xm26
xm3 OUTN PG VDD VDD sg13_lv_pmos w=720u l=0.26u ng=72 ad=122.4p as=125.8p pd=744.5u ps=765.2u
xm20 OUTP S1P VSS VSS sg13_lv_nmos w=360u l=0.13u ng=72 ad=61.2p as=62.9p pd=384.5u ps=395.2u  ; three input loads
xm21 OUTN S1N VSS VSS sg13_lv_nmos w=360u l=0.13u ng=72 ad=61.2p as=62.9p pd=384.5u ps=395.2u
xm22 OUTP SNS VSS VSS sg13_lv_nmos w=2u l=2u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u  ; recovery pull-down, a few uA with the outputs at VOCM
xm23 OUTN SNS VSS VSS sg13_lv_nmos w=2u l=2u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u

* OUTPUT CURRENT REPLICA
xm24 PG S1P VSS VSS sg13_lv_nmos w=5u l=0.13u ng=1 ad=1.7p as=1.7p pd=10.68u ps=10.68u  ; one output device finger, half the sources' current
xm25 PG S1N VSS VSS sg13_lv_nmos w=5u l=0.13u ng=1 ad=1.7p as=1.7p pd=10.68u ps=10.68u
xm26 PG PG VDD VDD sg13_lv_pmos w=40u l=0.26u ng=4 ad=6.8p as=10.2p pd=41.36u ps=62.04u  ; 1/18 of an output source
xm44 PG CMO VSS VSS sg13_lv_nmos w=2u l=1u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u  ; the common-mode loop's share of PG, sized so CMO sits near CD

* COMPENSATION
* With the switches off the feedback factor falls from 1 to Cf/(Cf+Cd) between about
* 66 and 420 MHz, so the loop crosses inside that lag. The nulling resistor is well
* above 1/gm2 to put a left-half-plane zero there, which keeps the margin in all three
* mixer states.
xr20 S1P ZP VSS rppd w=1.5u l=4.0u b=0  ; 730 ohm nulling resistor, puts the zero in the left half plane
xc20 ZP OUTP cap_cmim w=40u l=40u  ; 2.4 pF Miller capacitor, scaled with the first stage
xr21 S1N ZN VSS rppd w=1.5u l=4.0u b=0
xc21 ZN OUTN cap_cmim w=40u l=40u

* FEEDBACK
* Each Rf unit is 620 ohm of rppd and 190 ohm of rsil in series. The rsil's +3100 ppm/K
* lifts Rf by 11 % from -40 to 85 C, against 1.5 % for rppd alone, which offsets most of
* the gain that the switches and the amplifier's input lose when hot.
xr30 OUTP FP1 VSS rppd w=2u l=4.5u b=0  ; Rf is two 810 ohm units in parallel, the unit of the replica
xr30s FP1 INP VSS rsil w=1u l=27u b=0  ; a quarter of the unit, for the temperature coefficient
xr31 OUTP FP2 VSS rppd w=2u l=4.5u b=0
xr31s FP2 INP VSS rsil w=1u l=27u b=0
xc30 OUTP INP cap_cmim w=25u l=25u  ; Cf 0.94 pF, under a fifth of Cd
xr32 OUTN FN1 VSS rppd w=2u l=4.5u b=0
xr32s FN1 INN VSS rsil w=1u l=27u b=0
xr33 OUTN FN2 VSS rppd w=2u l=4.5u b=0
xr33s FN2 INN VSS rsil w=1u l=27u b=0
xc31 OUTN INN cap_cmim w=25u l=25u

* COMMON-MODE FEEDBACK
xr40 OUTP SNS VSS rppd w=1u l=38u b=0  ; 9.8 kohm, light against the 10 kohm load
xr41 OUTN SNS VSS rppd w=1u l=38u b=0
xc40 OUTP SNS cap_cmim w=8u l=8u  ; 0.1 pF, cancels the pole at SNS
xc41 OUTN SNS cap_cmim w=8u l=8u
xm40 CD VOCM CTAIL CTAIL sg13_lv_pmos w=10u l=1u ng=2 ad=1.7p as=3.4p pd=10.68u ps=21.36u
xm41 CMO SNS CTAIL CTAIL sg13_lv_pmos w=10u l=1u ng=2 ad=1.7p as=3.4p pd=10.68u ps=21.36u  ; CMO falls as the outputs rise
xm42 CD CD VSS VSS sg13_lv_nmos w=2u l=1u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u
xm43 CMO CD VSS VSS sg13_lv_nmos w=2u l=1u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u
xc42 CMO VSS cap_cmim w=38.3u l=38.3u  ; 2.2 pF, dominant pole of the common-mode loop

* LEVEL-SHIFT REPLICA
* The replica strings start at the outputs rather than at VOCM, so the sinks
* follow the actual output common mode and the inputs settle on VICM even
* when the CMFB leaves an offset.
xr50 OUTP p1s VSS rppd w=2u l=4.5u b=0  ; 16 Rf units a side, rppd and rsil as in Rf, 1/32 of the sink current
xr50s p1s p1 VSS rsil w=1u l=27u b=0
xr51 p1 p2s VSS rppd w=2u l=4.5u b=0
xr51s p2s p2 VSS rsil w=1u l=27u b=0
xr52 p2 p3s VSS rppd w=2u l=4.5u b=0
xr52s p3s p3 VSS rsil w=1u l=27u b=0
xr53 p3 p4s VSS rppd w=2u l=4.5u b=0
xr53s p4s p4 VSS rsil w=1u l=27u b=0
xr54 p4 p5s VSS rppd w=2u l=4.5u b=0
xr54s p5s p5 VSS rsil w=1u l=27u b=0
xr55 p5 p6s VSS rppd w=2u l=4.5u b=0
xr55s p6s p6 VSS rsil w=1u l=27u b=0
xr56 p6 p7s VSS rppd w=2u l=4.5u b=0
xr56s p7s p7 VSS rsil w=1u l=27u b=0
xr57 p7 p8s VSS rppd w=2u l=4.5u b=0
xr57s p8s p8 VSS rsil w=1u l=27u b=0
xr58 p8 p9s VSS rppd w=2u l=4.5u b=0
xr58s p9s p9 VSS rsil w=1u l=27u b=0
xr59 p9 p10s VSS rppd w=2u l=4.5u b=0
xr59s p10s p10 VSS rsil w=1u l=27u b=0
xr60 p10 p11s VSS rppd w=2u l=4.5u b=0
xr60s p11s p11 VSS rsil w=1u l=27u b=0
xr61 p11 p12s VSS rppd w=2u l=4.5u b=0
xr61s p12s p12 VSS rsil w=1u l=27u b=0
xr62 p12 p13s VSS rppd w=2u l=4.5u b=0
xr62s p13s p13 VSS rsil w=1u l=27u b=0
xr63 p13 p14s VSS rppd w=2u l=4.5u b=0
xr63s p14s p14 VSS rsil w=1u l=27u b=0
xr64 p14 p15s VSS rppd w=2u l=4.5u b=0
xr64s p15s p15 VSS rsil w=1u l=27u b=0
xr65 p15 p16s VSS rppd w=2u l=4.5u b=0
xr65s p16s BOT VSS rsil w=1u l=27u b=0
xr66 OUTN q1s VSS rppd w=2u l=4.5u b=0
xr66s q1s q1 VSS rsil w=1u l=27u b=0
xr67 q1 q2s VSS rppd w=2u l=4.5u b=0
xr67s q2s q2 VSS rsil w=1u l=27u b=0
xr68 q2 q3s VSS rppd w=2u l=4.5u b=0
xr68s q3s q3 VSS rsil w=1u l=27u b=0
xr69 q3 q4s VSS rppd w=2u l=4.5u b=0
xr69s q4s q4 VSS rsil w=1u l=27u b=0
xr70 q4 q5s VSS rppd w=2u l=4.5u b=0
xr70s q5s q5 VSS rsil w=1u l=27u b=0
xr71 q5 q6s VSS rppd w=2u l=4.5u b=0
xr71s q6s q6 VSS rsil w=1u l=27u b=0
xr72 q6 q7s VSS rppd w=2u l=4.5u b=0
xr72s q7s q7 VSS rsil w=1u l=27u b=0
xr73 q7 q8s VSS rppd w=2u l=4.5u b=0
xr73s q8s q8 VSS rsil w=1u l=27u b=0
xr74 q8 q9s VSS rppd w=2u l=4.5u b=0
xr74s q9s q9 VSS rsil w=1u l=27u b=0
xr75 q9 q10s VSS rppd w=2u l=4.5u b=0
xr75s q10s q10 VSS rsil w=1u l=27u b=0
xr76 q10 q11s VSS rppd w=2u l=4.5u b=0
xr76s q11s q11 VSS rsil w=1u l=27u b=0
xr77 q11 q12s VSS rppd w=2u l=4.5u b=0
xr77s q12s q12 VSS rsil w=1u l=27u b=0
xr78 q12 q13s VSS rppd w=2u l=4.5u b=0
xr78s q13s q13 VSS rsil w=1u l=27u b=0
xr79 q13 q14s VSS rppd w=2u l=4.5u b=0
xr79s q14s q14 VSS rsil w=1u l=27u b=0
xr80 q14 q15s VSS rppd w=2u l=4.5u b=0
xr80s q15s q15 VSS rsil w=1u l=27u b=0
xr81 q15 q16s VSS rppd w=2u l=4.5u b=0
xr81s q16s BOT VSS rsil w=1u l=27u b=0
xm55 BD BOT BTAIL BTAIL sg13_lv_pmos w=10u l=1u ng=2 ad=1.7p as=3.4p pd=10.68u ps=21.36u
xm56 SG VICM BTAIL BTAIL sg13_lv_pmos w=10u l=1u ng=2 ad=1.7p as=3.4p pd=10.68u ps=21.36u
xm57 BD BD BS1 VSS sg13_lv_nmos w=1.6u l=0.26u ng=1 ad=0.544p as=0.544p pd=3.88u ps=3.88u  ; copies the replica sink, so SG sits at the load level
xm58 SG BD BS2 VSS sg13_lv_nmos w=1.6u l=0.26u ng=1 ad=0.544p as=0.544p pd=3.88u ps=3.88u
xr90 BS1 VSS VSS rppd w=1u l=38u b=0
xr91 BS2 VSS VSS rppd w=1u l=38u b=0
xm59 BOT SG DB VSS sg13_lv_nmos w=5u l=0.26u ng=1 ad=1.7p as=1.7p pd=10.68u ps=10.68u  ; 1/16 of a sink
xc59 SG VSS cap_cmim w=16u l=16u  ; dominant pole of the replica loop, small so its crossing stays above the common-mode loop's
xr92 DB d1 VSS rppd w=2u l=6u b=0
xr93 d1 d2 VSS rppd w=2u l=6u b=0
xr94 d2 d3 VSS rppd w=2u l=6u b=0
xr95 d3 VSS VSS rppd w=2u l=6u b=0

* LEVEL-SHIFT SINKS
xm60 INP SG DP VSS sg13_lv_nmos w=80u l=0.26u ng=16 ad=13.6p as=15.3p pd=85.44u ps=96.12u  ; 16 replica sinks, 0.5 mA
xr100 DP VSS VSS rppd w=2u l=6u b=0  ; 200 ohm degeneration, 0.1 V
xr101 DP VSS VSS rppd w=2u l=6u b=0
xr102 DP VSS VSS rppd w=2u l=6u b=0
xr103 DP VSS VSS rppd w=2u l=6u b=0
xm61 INN SG DN VSS sg13_lv_nmos w=80u l=0.26u ng=16 ad=13.6p as=15.3p pd=85.44u ps=96.12u
xr104 DN VSS VSS rppd w=2u l=6u b=0
xr105 DN VSS VSS rppd w=2u l=6u b=0
xr106 DN VSS VSS rppd w=2u l=6u b=0
xr107 DN VSS VSS rppd w=2u l=6u b=0

.ends tia
