* Operating-point start of grovix16 (xdut): en high, the channel that the deck's parameter
* selected names closed with its pad at selected_pad, and the other fifteen open

.include bench/start_core.inc

* T switches as in bench/start.inc, with closed<k> at vdd on the selected channel and 0 on
* the others. The selected channel's middle node starts at its pad, where a scan deck's
* first channel may sit anywhere from 0.55 V to 1.55 V.
.param closed0={selected==0 ? vdd : 0} closed1={selected==1 ? vdd : 0} closed2={selected==2 ? vdd : 0} closed3={selected==3 ? vdd : 0}
+ closed4={selected==4 ? vdd : 0} closed5={selected==5 ? vdd : 0} closed6={selected==6 ? vdd : 0} closed7={selected==7 ? vdd : 0}
+ closed8={selected==8 ? vdd : 0} closed9={selected==9 ? vdd : 0} closed10={selected==10 ? vdd : 0} closed11={selected==11 ? vdd : 0}
+ closed12={selected==12 ? vdd : 0} closed13={selected==13 ? vdd : 0} closed14={selected==14 ? vdd : 0} closed15={selected==15 ? vdd : 0}
.nodeset v(xdut.xmux.xch0.selb)={vdd-closed0} v(xdut.xmux.xch0.shunt)={vdd-closed0} v(xdut.xmux.xch0.on)={closed0}
+ v(xdut.xmux.xch0.padp)={vdd-closed0} v(xdut.xmux.xch0.padn)={closed0} v(xdut.xmux.xch0.muxp)={vdd-closed0}
+ v(xdut.xmux.xch0.muxn)={closed0} v(xdut.xmux.xch0.mid)={selected==0 ? selected_pad : 0} v(xdut.xmux.xch0.onp)={vdd}
+ v(xdut.xmux.xch0.muxpn)=0 v(xdut.xmux.xch0.shuntp1)={vdd} v(xdut.xmux.xch0.shuntp2)={vdd}
.nodeset v(xdut.xmux.xch1.selb)={vdd-closed1} v(xdut.xmux.xch1.shunt)={vdd-closed1} v(xdut.xmux.xch1.on)={closed1}
+ v(xdut.xmux.xch1.padp)={vdd-closed1} v(xdut.xmux.xch1.padn)={closed1} v(xdut.xmux.xch1.muxp)={vdd-closed1}
+ v(xdut.xmux.xch1.muxn)={closed1} v(xdut.xmux.xch1.mid)={selected==1 ? selected_pad : 0} v(xdut.xmux.xch1.onp)={vdd}
+ v(xdut.xmux.xch1.muxpn)=0 v(xdut.xmux.xch1.shuntp1)={vdd} v(xdut.xmux.xch1.shuntp2)={vdd}
.nodeset v(xdut.xmux.xch2.selb)={vdd-closed2} v(xdut.xmux.xch2.shunt)={vdd-closed2} v(xdut.xmux.xch2.on)={closed2}
+ v(xdut.xmux.xch2.padp)={vdd-closed2} v(xdut.xmux.xch2.padn)={closed2} v(xdut.xmux.xch2.muxp)={vdd-closed2}
+ v(xdut.xmux.xch2.muxn)={closed2} v(xdut.xmux.xch2.mid)={selected==2 ? selected_pad : 0} v(xdut.xmux.xch2.onp)={vdd}
+ v(xdut.xmux.xch2.muxpn)=0 v(xdut.xmux.xch2.shuntp1)={vdd} v(xdut.xmux.xch2.shuntp2)={vdd}
.nodeset v(xdut.xmux.xch3.selb)={vdd-closed3} v(xdut.xmux.xch3.shunt)={vdd-closed3} v(xdut.xmux.xch3.on)={closed3}
+ v(xdut.xmux.xch3.padp)={vdd-closed3} v(xdut.xmux.xch3.padn)={closed3} v(xdut.xmux.xch3.muxp)={vdd-closed3}
+ v(xdut.xmux.xch3.muxn)={closed3} v(xdut.xmux.xch3.mid)={selected==3 ? selected_pad : 0} v(xdut.xmux.xch3.onp)={vdd}
+ v(xdut.xmux.xch3.muxpn)=0 v(xdut.xmux.xch3.shuntp1)={vdd} v(xdut.xmux.xch3.shuntp2)={vdd}
.nodeset v(xdut.xmux.xch4.selb)={vdd-closed4} v(xdut.xmux.xch4.shunt)={vdd-closed4} v(xdut.xmux.xch4.on)={closed4}
+ v(xdut.xmux.xch4.padp)={vdd-closed4} v(xdut.xmux.xch4.padn)={closed4} v(xdut.xmux.xch4.muxp)={vdd-closed4}
+ v(xdut.xmux.xch4.muxn)={closed4} v(xdut.xmux.xch4.mid)={selected==4 ? selected_pad : 0} v(xdut.xmux.xch4.onp)={vdd}
+ v(xdut.xmux.xch4.muxpn)=0 v(xdut.xmux.xch4.shuntp1)={vdd} v(xdut.xmux.xch4.shuntp2)={vdd}
.nodeset v(xdut.xmux.xch5.selb)={vdd-closed5} v(xdut.xmux.xch5.shunt)={vdd-closed5} v(xdut.xmux.xch5.on)={closed5}
+ v(xdut.xmux.xch5.padp)={vdd-closed5} v(xdut.xmux.xch5.padn)={closed5} v(xdut.xmux.xch5.muxp)={vdd-closed5}
+ v(xdut.xmux.xch5.muxn)={closed5} v(xdut.xmux.xch5.mid)={selected==5 ? selected_pad : 0} v(xdut.xmux.xch5.onp)={vdd}
+ v(xdut.xmux.xch5.muxpn)=0 v(xdut.xmux.xch5.shuntp1)={vdd} v(xdut.xmux.xch5.shuntp2)={vdd}
.nodeset v(xdut.xmux.xch6.selb)={vdd-closed6} v(xdut.xmux.xch6.shunt)={vdd-closed6} v(xdut.xmux.xch6.on)={closed6}
+ v(xdut.xmux.xch6.padp)={vdd-closed6} v(xdut.xmux.xch6.padn)={closed6} v(xdut.xmux.xch6.muxp)={vdd-closed6}
+ v(xdut.xmux.xch6.muxn)={closed6} v(xdut.xmux.xch6.mid)={selected==6 ? selected_pad : 0} v(xdut.xmux.xch6.onp)={vdd}
+ v(xdut.xmux.xch6.muxpn)=0 v(xdut.xmux.xch6.shuntp1)={vdd} v(xdut.xmux.xch6.shuntp2)={vdd}
.nodeset v(xdut.xmux.xch7.selb)={vdd-closed7} v(xdut.xmux.xch7.shunt)={vdd-closed7} v(xdut.xmux.xch7.on)={closed7}
+ v(xdut.xmux.xch7.padp)={vdd-closed7} v(xdut.xmux.xch7.padn)={closed7} v(xdut.xmux.xch7.muxp)={vdd-closed7}
+ v(xdut.xmux.xch7.muxn)={closed7} v(xdut.xmux.xch7.mid)={selected==7 ? selected_pad : 0} v(xdut.xmux.xch7.onp)={vdd}
+ v(xdut.xmux.xch7.muxpn)=0 v(xdut.xmux.xch7.shuntp1)={vdd} v(xdut.xmux.xch7.shuntp2)={vdd}
.nodeset v(xdut.xmux.xch8.selb)={vdd-closed8} v(xdut.xmux.xch8.shunt)={vdd-closed8} v(xdut.xmux.xch8.on)={closed8}
+ v(xdut.xmux.xch8.padp)={vdd-closed8} v(xdut.xmux.xch8.padn)={closed8} v(xdut.xmux.xch8.muxp)={vdd-closed8}
+ v(xdut.xmux.xch8.muxn)={closed8} v(xdut.xmux.xch8.mid)={selected==8 ? selected_pad : 0} v(xdut.xmux.xch8.onp)={vdd}
+ v(xdut.xmux.xch8.muxpn)=0 v(xdut.xmux.xch8.shuntp1)={vdd} v(xdut.xmux.xch8.shuntp2)={vdd}
.nodeset v(xdut.xmux.xch9.selb)={vdd-closed9} v(xdut.xmux.xch9.shunt)={vdd-closed9} v(xdut.xmux.xch9.on)={closed9}
+ v(xdut.xmux.xch9.padp)={vdd-closed9} v(xdut.xmux.xch9.padn)={closed9} v(xdut.xmux.xch9.muxp)={vdd-closed9}
+ v(xdut.xmux.xch9.muxn)={closed9} v(xdut.xmux.xch9.mid)={selected==9 ? selected_pad : 0} v(xdut.xmux.xch9.onp)={vdd}
+ v(xdut.xmux.xch9.muxpn)=0 v(xdut.xmux.xch9.shuntp1)={vdd} v(xdut.xmux.xch9.shuntp2)={vdd}
.nodeset v(xdut.xmux.xch10.selb)={vdd-closed10} v(xdut.xmux.xch10.shunt)={vdd-closed10} v(xdut.xmux.xch10.on)={closed10}
+ v(xdut.xmux.xch10.padp)={vdd-closed10} v(xdut.xmux.xch10.padn)={closed10} v(xdut.xmux.xch10.muxp)={vdd-closed10}
+ v(xdut.xmux.xch10.muxn)={closed10} v(xdut.xmux.xch10.mid)={selected==10 ? selected_pad : 0} v(xdut.xmux.xch10.onp)={vdd}
+ v(xdut.xmux.xch10.muxpn)=0 v(xdut.xmux.xch10.shuntp1)={vdd} v(xdut.xmux.xch10.shuntp2)={vdd}
.nodeset v(xdut.xmux.xch11.selb)={vdd-closed11} v(xdut.xmux.xch11.shunt)={vdd-closed11} v(xdut.xmux.xch11.on)={closed11}
+ v(xdut.xmux.xch11.padp)={vdd-closed11} v(xdut.xmux.xch11.padn)={closed11} v(xdut.xmux.xch11.muxp)={vdd-closed11}
+ v(xdut.xmux.xch11.muxn)={closed11} v(xdut.xmux.xch11.mid)={selected==11 ? selected_pad : 0} v(xdut.xmux.xch11.onp)={vdd}
+ v(xdut.xmux.xch11.muxpn)=0 v(xdut.xmux.xch11.shuntp1)={vdd} v(xdut.xmux.xch11.shuntp2)={vdd}
.nodeset v(xdut.xmux.xch12.selb)={vdd-closed12} v(xdut.xmux.xch12.shunt)={vdd-closed12} v(xdut.xmux.xch12.on)={closed12}
+ v(xdut.xmux.xch12.padp)={vdd-closed12} v(xdut.xmux.xch12.padn)={closed12} v(xdut.xmux.xch12.muxp)={vdd-closed12}
+ v(xdut.xmux.xch12.muxn)={closed12} v(xdut.xmux.xch12.mid)={selected==12 ? selected_pad : 0} v(xdut.xmux.xch12.onp)={vdd}
+ v(xdut.xmux.xch12.muxpn)=0 v(xdut.xmux.xch12.shuntp1)={vdd} v(xdut.xmux.xch12.shuntp2)={vdd}
.nodeset v(xdut.xmux.xch13.selb)={vdd-closed13} v(xdut.xmux.xch13.shunt)={vdd-closed13} v(xdut.xmux.xch13.on)={closed13}
+ v(xdut.xmux.xch13.padp)={vdd-closed13} v(xdut.xmux.xch13.padn)={closed13} v(xdut.xmux.xch13.muxp)={vdd-closed13}
+ v(xdut.xmux.xch13.muxn)={closed13} v(xdut.xmux.xch13.mid)={selected==13 ? selected_pad : 0} v(xdut.xmux.xch13.onp)={vdd}
+ v(xdut.xmux.xch13.muxpn)=0 v(xdut.xmux.xch13.shuntp1)={vdd} v(xdut.xmux.xch13.shuntp2)={vdd}
.nodeset v(xdut.xmux.xch14.selb)={vdd-closed14} v(xdut.xmux.xch14.shunt)={vdd-closed14} v(xdut.xmux.xch14.on)={closed14}
+ v(xdut.xmux.xch14.padp)={vdd-closed14} v(xdut.xmux.xch14.padn)={closed14} v(xdut.xmux.xch14.muxp)={vdd-closed14}
+ v(xdut.xmux.xch14.muxn)={closed14} v(xdut.xmux.xch14.mid)={selected==14 ? selected_pad : 0} v(xdut.xmux.xch14.onp)={vdd}
+ v(xdut.xmux.xch14.muxpn)=0 v(xdut.xmux.xch14.shuntp1)={vdd} v(xdut.xmux.xch14.shuntp2)={vdd}
.nodeset v(xdut.xmux.xch15.selb)={vdd-closed15} v(xdut.xmux.xch15.shunt)={vdd-closed15} v(xdut.xmux.xch15.on)={closed15}
+ v(xdut.xmux.xch15.padp)={vdd-closed15} v(xdut.xmux.xch15.padn)={closed15} v(xdut.xmux.xch15.muxp)={vdd-closed15}
+ v(xdut.xmux.xch15.muxn)={closed15} v(xdut.xmux.xch15.mid)={selected==15 ? selected_pad : 0} v(xdut.xmux.xch15.onp)={vdd}
+ v(xdut.xmux.xch15.muxpn)=0 v(xdut.xmux.xch15.shuntp1)={vdd} v(xdut.xmux.xch15.shuntp2)={vdd}

* protections: no pad beyond a rail, so each active clamp is off
.nodeset v(xdut.xprot0.sense)={vdd} v(xdut.xprot0.gate)=0 v(xdut.xprot1.sense)={vdd} v(xdut.xprot1.gate)=0
.nodeset v(xdut.xprot2.sense)={vdd} v(xdut.xprot2.gate)=0 v(xdut.xprot3.sense)={vdd} v(xdut.xprot3.gate)=0
.nodeset v(xdut.xprot4.sense)={vdd} v(xdut.xprot4.gate)=0 v(xdut.xprot5.sense)={vdd} v(xdut.xprot5.gate)=0
.nodeset v(xdut.xprot6.sense)={vdd} v(xdut.xprot6.gate)=0 v(xdut.xprot7.sense)={vdd} v(xdut.xprot7.gate)=0
.nodeset v(xdut.xprot8.sense)={vdd} v(xdut.xprot8.gate)=0 v(xdut.xprot9.sense)={vdd} v(xdut.xprot9.gate)=0
.nodeset v(xdut.xprot10.sense)={vdd} v(xdut.xprot10.gate)=0 v(xdut.xprot11.sense)={vdd} v(xdut.xprot11.gate)=0
.nodeset v(xdut.xprot12.sense)={vdd} v(xdut.xprot12.gate)=0 v(xdut.xprot13.sense)={vdd} v(xdut.xprot13.gate)=0
.nodeset v(xdut.xprot14.sense)={vdd} v(xdut.xprot14.gate)=0 v(xdut.xprot15.sense)={vdd} v(xdut.xprot15.gate)=0
