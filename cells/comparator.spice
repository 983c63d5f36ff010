.subckt comparator INP INN CLK OUT VDD VSS
* Junction areas and perimeters are w*0.34u and 2*(w+0.34u) for every device (ng=1).

* CLOCK PHASES
* The core runs on a delayed clock and the sample switches on track = CLK and a later
* copy. The switches open before the tail turns on and close after the reset has
* settled, so the latch kickback stays on the sample capacitors and never reaches INP.
xdly1 clkd CLK VDD VSS sg13g2_dlygate4sd1_1
xdly2 clkdd clkd VDD VSS sg13g2_dlygate4sd1_1
xtrack track CLK clkdd VDD VSS sg13g2_and2_1

* INPUT SAMPLING
xsp INP track sp VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u  $ small for little charge injection
xsn INN track sn VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u
xcp sp VSS cap_cmim w=5u l=5u   $ 40 fF, ten times the input gate
xcn sn VSS cap_cmim w=5u l=5u

* STRONGARM CORE
xmt tail clkd VDD VDD sg13_lv_pmos w=4u l=0.13u ng=1 ad=1.36p as=1.36p pd=8.68u ps=8.68u
xm1 p sp tail VDD sg13_lv_pmos w=2u l=0.13u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u
xm2 q sn tail VDD sg13_lv_pmos w=2u l=0.13u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u
xm3 x y p VDD sg13_lv_pmos w=2u l=0.13u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u
xm4 y x q VDD sg13_lv_pmos w=2u l=0.13u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u
xm5 x y VSS VSS sg13_lv_nmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u
xm6 y x VSS VSS sg13_lv_nmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u
xr1 p clkd VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u
xr2 q clkd VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u
xr3 x clkd VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u
xr4 y clkd VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u
xr5 tail clkd VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u

* SR LATCH
xbx xb x VDD VSS sg13g2_inv_1
xby yb y VDD VSS sg13g2_inv_1
xset latch yb latchb VDD VSS sg13g2_nand2_1
xreset latchb xb latch VDD VSS sg13g2_nand2_1
xout OUT latch VDD VSS sg13g2_buf_1
.ends comparator
