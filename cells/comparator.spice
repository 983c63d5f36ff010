.subckt comparator INP INN CLK OUT VDD VSS
* Every device has ng=1, with ad=as=w*0.34u and pd=ps=2*(w+0.34u).

* CLOCK PHASES
* The core runs on a delayed clock and the sample switches on CLK and a later copy. The
* switches open before the tail turns on and close after the reset, so the kickback of
* the latch stays on the sample capacitors instead of reaching the high-impedance INP.
* The kit's dlygate4sd1_1 alone needs gmin stepping for its operating point with its
* input high, so the delays are sd2 cells.
xdly1 clkd CLK VDD VSS sg13g2_dlygate4sd2_1
xdly2 clkdd clkd VDD VSS sg13g2_dlygate4sd2_1
xtrack track CLK clkdd VDD VSS sg13g2_and2_1

* INPUT SAMPLING
xsp INP track sp VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u  $ small charge injection, a few kohm against 25 kohm
xsn INN track sn VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u  $ matches xsp
xcp sp VSS cap_cmim w=5u l=5u  $ about 40 fF, ten times the input gate
xcn sn VSS cap_cmim w=5u l=5u  $ matches xcp

* INPUT EQUALIZING
* INP is the replica drain, which only the replica's current error moves. A switch holds it
* at INN from 3.5 ns after CLK falls, when the samplers are open and the latch has decided,
* to 2.8 ns after CLK rises (tt; 4.3 and 3.9 ns at slow_cold), so the DAC's code step has
* settled and INP integrates the settled error alone until the samplers open again. The
* delay is an RC, because a gate chain spreads over the corners more than a rppd and a MIM
* capacitor.
xeqinv clk_bar CLK VDD VSS sg13g2_inv_1
xeqr clk_bar eq_slow VSS rppd w=0.5u l=38u b=0  $ 20 kohm
xeqc eq_slow VSS cap_cmim w=11.6u l=11.6u       $ 0.2 pF
xeqbuf eq eq_slow VDD VSS sg13g2_buf_1
xeqbar eq_bar eq VDD VSS sg13g2_inv_1
xeq INP eq INN VSS sg13_lv_nmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u  $ 4 kohm at slow_cold; 0.3u left RD 14 mV off VRD at release
* A dummy on INP, on one gate delay later, takes back part of the charge that the switch
* leaves on INP when it opens. It is well under half size on purpose: the rest (about -3 mV
* on RD at slow_cold) leans towards a strong reading, the side on which the replica's drain
* moves least, while a half-size dummy left +2.7 mV and nearly flipped code 24 there.
xeqdummy INP eq_bar INP VSS sg13_lv_nmos w=0.15u l=0.13u ng=1 ad=0.051p as=0.051p pd=0.98u ps=0.98u

* STRONGARM CORE
* The kit draws a 2 nm length error for every instance whatever its width, a 1.5 % drive
* error at 0.13 um, so the pair and the latch are longer than minimum.
xmt tail clkd VDD VDD sg13_lv_pmos w=16u l=0.13u ng=1 ad=5.44p as=5.44p pd=32.68u ps=32.68u  $ twice an input device, keeps the tail near VDD
xm1 p sp tail VDD sg13_lv_pmos w=8u l=0.3u ng=1 ad=2.72p as=2.72p pd=16.68u ps=16.68u  $ 2.4 um2 for offset; 12 um, with xm3 at 6 um, took the slow_cold delay from 2.6 to 3.2 ns
xm2 q sn tail VDD sg13_lv_pmos w=8u l=0.3u ng=1 ad=2.72p as=2.72p pd=16.68u ps=16.68u  $ matches xm1
xm3 x y p VDD sg13_lv_pmos w=4u l=0.3u ng=1 ad=1.36p as=1.36p pd=8.68u ps=8.68u  $ carries the input current, regenerates; 0.3 um against the length draw
xm4 y x q VDD sg13_lv_pmos w=4u l=0.3u ng=1 ad=1.36p as=1.36p pd=8.68u ps=8.68u  $ matches xm3
xm5 x y VSS VSS sg13_lv_nmos w=4u l=0.5u ng=1 ad=1.36p as=1.36p pd=8.68u ps=8.68u  $ regenerates; more area than xm3, as NMOS thresholds scatter more
xm6 y x VSS VSS sg13_lv_nmos w=4u l=0.5u ng=1 ad=1.36p as=1.36p pd=8.68u ps=8.68u  $ matches xm5
xr1 p clkd VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u  $ reset in well under 10 ns, little load
xr2 q clkd VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u
xr3 x clkd VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u
xr4 y clkd VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u
* Pull the tail down in reset so the input devices return to the same state before the
* switches close, and the sample capacitors come back to the sampled voltage.
xr5 tail clkd VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u

* SR LATCH
* Equal inverters load x and y whatever the latch holds. A NOR latch on x and y directly
* loaded the side of its high output more and made the decisions alternate.
xbx xb x VDD VSS sg13g2_inv_1
xby yb y VDD VSS sg13g2_inv_1
xset latch yb latchb VDD VSS sg13g2_nand2_1
xreset latchb xb latch VDD VSS sg13g2_nand2_1
xout OUT latch VDD VSS sg13g2_buf_1
.ends comparator
