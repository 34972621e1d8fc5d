* Ladder start of the Dickson pump

* Set these with .param lines before this file is included
*   amplitude  the clock amplitude, the corner's or row's vdd
*   top        the level of VPP that the ladder starts from

* Start node k at its low level (k-1) amplitude - k drop, or a swing above it on a high clock
*   All seven diodes carry the same forward drop, (6 amplitude - top)/7, the periodic state of
*   a chain of equal diodes. The nodes on CLK start low and those on CLKB high, as the clocks do.
.param drop = {(6*amplitude - top)/7}
.ic v(vpp)={top} v(xdut.n1)={-drop} v(xdut.n2)={2*amplitude - 2*drop}
+ v(xdut.n3)={2*amplitude - 3*drop} v(xdut.n4)={4*amplitude - 4*drop}
+ v(xdut.n5)={4*amplitude - 5*drop} v(xdut.n6)={6*amplitude - 6*drop}
