* The DC search of the code starts Newton from the comparator's reset-phase levels: from
* zero, one code at slow_cold found no operating point even with gmin and source stepping.
.nodeset v(xdut.xcmp.tail)=0 v(xdut.xcmp.p)=0 v(xdut.xcmp.q)=0 v(xdut.xcmp.x)=0
+ v(xdut.xcmp.y)=0 v(xdut.xcmp.xb)={vdd} v(xdut.xcmp.yb)={vdd}
