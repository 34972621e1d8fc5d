* Ladder start of the cross-coupled pump

* Set these with .param lines before this file is included
*   amplitude  the clock amplitude, the corner's or row's vdd
*   top        the level of VPP that the ladder starts from

* Start stage k's output at k top/6 with each branch holding no charge to give
*   The branch whose clock starts high sits at its stage output and the other a full swing
*   below it, so that it reaches its stage output only once the pump has charged it.
.param ladder = {top/6}
.ic v(xdut.n1)={ladder} v(xdut.n2)={2*ladder} v(xdut.n3)={3*ladder}
+ v(xdut.n4)={4*ladder} v(xdut.n5)={5*ladder} v(vpp)={6*ladder}
+ v(xdut.xs1.a)={ladder-amplitude} v(xdut.xs1.b)={ladder}
+ v(xdut.xs2.a)={2*ladder} v(xdut.xs2.b)={2*ladder-amplitude}
+ v(xdut.xs3.a)={3*ladder-amplitude} v(xdut.xs3.b)={3*ladder}
+ v(xdut.xs4.a)={4*ladder} v(xdut.xs4.b)={4*ladder-amplitude}
+ v(xdut.xs5.a)={5*ladder-amplitude} v(xdut.xs5.b)={5*ladder}
+ v(xdut.xs6.a)={6*ladder} v(xdut.xs6.b)={6*ladder-amplitude}
