* Operating-point start of grovix (xdut): en high, channel 0 selected, near 1.0 V
* From a cold start the channel took 180 to 2000 Newton iterations through gmin or source
* stepping. From these values it takes 16 to 21 at every corner, to the same solution.
* ngspice skips a nodeset on a missing net with only a warning, so tests/test_start.py
* checks every name against the schematics.

.include bench/start_core.inc

* T switches: channel 0 closed, the others open with their middle node shunted. The
* closed channel's middle node follows its pad and is left free: held at 1.0 V, it
* sent a pad at VDD-1.4 V back to source stepping at ff_hot. onp, muxpn, shuntp1 and shuntp2 lie
* between two devices of a stack and are set where they settle when the stack's outer
* device conducts.
.nodeset v(xdut.xmux.xch0.selb)=0 v(xdut.xmux.xch0.shunt)=0 v(xdut.xmux.xch0.on)={vdd}
+ v(xdut.xmux.xch0.padp)=0 v(xdut.xmux.xch0.padn)={vdd} v(xdut.xmux.xch0.muxp)=0
+ v(xdut.xmux.xch0.muxn)={vdd} v(xdut.xmux.xch0.onp)={vdd}
+ v(xdut.xmux.xch0.muxpn)=0 v(xdut.xmux.xch0.shuntp1)={vdd} v(xdut.xmux.xch0.shuntp2)={vdd}
.nodeset v(xdut.xmux.xch1.selb)={vdd} v(xdut.xmux.xch1.shunt)={vdd} v(xdut.xmux.xch1.on)=0
+ v(xdut.xmux.xch1.padp)={vdd} v(xdut.xmux.xch1.padn)=0 v(xdut.xmux.xch1.muxp)={vdd}
+ v(xdut.xmux.xch1.muxn)=0 v(xdut.xmux.xch1.mid)=0 v(xdut.xmux.xch1.onp)={vdd}
+ v(xdut.xmux.xch1.muxpn)=0 v(xdut.xmux.xch1.shuntp1)={vdd} v(xdut.xmux.xch1.shuntp2)={vdd}
.nodeset v(xdut.xmux.xch2.selb)={vdd} v(xdut.xmux.xch2.shunt)={vdd} v(xdut.xmux.xch2.on)=0
+ v(xdut.xmux.xch2.padp)={vdd} v(xdut.xmux.xch2.padn)=0 v(xdut.xmux.xch2.muxp)={vdd}
+ v(xdut.xmux.xch2.muxn)=0 v(xdut.xmux.xch2.mid)=0 v(xdut.xmux.xch2.onp)={vdd}
+ v(xdut.xmux.xch2.muxpn)=0 v(xdut.xmux.xch2.shuntp1)={vdd} v(xdut.xmux.xch2.shuntp2)={vdd}
.nodeset v(xdut.xmux.xch3.selb)={vdd} v(xdut.xmux.xch3.shunt)={vdd} v(xdut.xmux.xch3.on)=0
+ v(xdut.xmux.xch3.padp)={vdd} v(xdut.xmux.xch3.padn)=0 v(xdut.xmux.xch3.muxp)={vdd}
+ v(xdut.xmux.xch3.muxn)=0 v(xdut.xmux.xch3.mid)=0 v(xdut.xmux.xch3.onp)={vdd}
+ v(xdut.xmux.xch3.muxpn)=0 v(xdut.xmux.xch3.shuntp1)={vdd} v(xdut.xmux.xch3.shuntp2)={vdd}
.nodeset v(xdut.xmux.xch4.selb)={vdd} v(xdut.xmux.xch4.shunt)={vdd} v(xdut.xmux.xch4.on)=0
+ v(xdut.xmux.xch4.padp)={vdd} v(xdut.xmux.xch4.padn)=0 v(xdut.xmux.xch4.muxp)={vdd}
+ v(xdut.xmux.xch4.muxn)=0 v(xdut.xmux.xch4.mid)=0 v(xdut.xmux.xch4.onp)={vdd}
+ v(xdut.xmux.xch4.muxpn)=0 v(xdut.xmux.xch4.shuntp1)={vdd} v(xdut.xmux.xch4.shuntp2)={vdd}
.nodeset v(xdut.xmux.xch5.selb)={vdd} v(xdut.xmux.xch5.shunt)={vdd} v(xdut.xmux.xch5.on)=0
+ v(xdut.xmux.xch5.padp)={vdd} v(xdut.xmux.xch5.padn)=0 v(xdut.xmux.xch5.muxp)={vdd}
+ v(xdut.xmux.xch5.muxn)=0 v(xdut.xmux.xch5.mid)=0 v(xdut.xmux.xch5.onp)={vdd}
+ v(xdut.xmux.xch5.muxpn)=0 v(xdut.xmux.xch5.shuntp1)={vdd} v(xdut.xmux.xch5.shuntp2)={vdd}
.nodeset v(xdut.xmux.xch6.selb)={vdd} v(xdut.xmux.xch6.shunt)={vdd} v(xdut.xmux.xch6.on)=0
+ v(xdut.xmux.xch6.padp)={vdd} v(xdut.xmux.xch6.padn)=0 v(xdut.xmux.xch6.muxp)={vdd}
+ v(xdut.xmux.xch6.muxn)=0 v(xdut.xmux.xch6.mid)=0 v(xdut.xmux.xch6.onp)={vdd}
+ v(xdut.xmux.xch6.muxpn)=0 v(xdut.xmux.xch6.shuntp1)={vdd} v(xdut.xmux.xch6.shuntp2)={vdd}
.nodeset v(xdut.xmux.xch7.selb)={vdd} v(xdut.xmux.xch7.shunt)={vdd} v(xdut.xmux.xch7.on)=0
+ v(xdut.xmux.xch7.padp)={vdd} v(xdut.xmux.xch7.padn)=0 v(xdut.xmux.xch7.muxp)={vdd}
+ v(xdut.xmux.xch7.muxn)=0 v(xdut.xmux.xch7.mid)=0 v(xdut.xmux.xch7.onp)={vdd}
+ v(xdut.xmux.xch7.muxpn)=0 v(xdut.xmux.xch7.shuntp1)={vdd} v(xdut.xmux.xch7.shuntp2)={vdd}

* protections: no pad beyond a rail, so each active clamp is off
.nodeset v(xdut.xprot0.sense)={vdd} v(xdut.xprot0.gate)=0 v(xdut.xprot1.sense)={vdd} v(xdut.xprot1.gate)=0
.nodeset v(xdut.xprot2.sense)={vdd} v(xdut.xprot2.gate)=0 v(xdut.xprot3.sense)={vdd} v(xdut.xprot3.gate)=0
.nodeset v(xdut.xprot4.sense)={vdd} v(xdut.xprot4.gate)=0 v(xdut.xprot5.sense)={vdd} v(xdut.xprot5.gate)=0
.nodeset v(xdut.xprot6.sense)={vdd} v(xdut.xprot6.gate)=0 v(xdut.xprot7.sense)={vdd} v(xdut.xprot7.gate)=0
