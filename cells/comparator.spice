.subckt comparator INP INN CLK OUT VDD VSS
* Every device has ng=1, with ad=as=w*0.34u and pd=ps=2*(w+0.34u).

* CLOCK PHASES
* The core runs on a delayed clock and the sample switches on CLK and a later copy. The
* switches open before the tail turns on and close after the reset, so the kickback of
* the latch stays on the sample capacitors instead of reaching the high-impedance INP.
xdly1 clkd CLK VDD VSS sg13g2_dlygate4sd1_1
xdly2 clkdd clkd VDD VSS sg13g2_dlygate4sd1_1
xtrack track CLK clkdd VDD VSS sg13g2_and2_1

* INPUT SAMPLING
xsp INP track sp VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u  $ small charge injection, a few kohm against 25 kohm
xsn INN track sn VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u  $ matches xsp
xcp sp VSS cap_cmim w=5u l=5u  $ about 40 fF, ten times the input gate
xcn sn VSS cap_cmim w=5u l=5u  $ matches xcp

* STRONGARM CORE
xmt tail clkd VDD VDD sg13_lv_pmos w=4u l=0.13u ng=1 ad=1.36p as=1.36p pd=8.68u ps=8.68u  $ twice an input device, keeps the tail near VDD
xm1 p sp tail VDD sg13_lv_pmos w=2u l=0.13u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u  $ small gate against the sample capacitor
xm2 q sn tail VDD sg13_lv_pmos w=2u l=0.13u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u  $ matches xm1
xm3 x y p VDD sg13_lv_pmos w=2u l=0.13u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u  $ carries the input current, regenerates
xm4 y x q VDD sg13_lv_pmos w=2u l=0.13u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u  $ matches xm3
xm5 x y VSS VSS sg13_lv_nmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u  $ regenerates, half of xm3 for mobility
xm6 y x VSS VSS sg13_lv_nmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u  $ matches xm5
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
