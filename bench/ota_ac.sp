Grovix ota_ac: follower loop gain through the channel's own source network
.include spice/grovix_mux8.spice
.include spice/grovix_core.spice

* One channel with its follower loop cut at inn. Two copies run side by side at each
* input, one with voltage and one with current injection (Tian), so a single ac run
* gives the loop gain with the loading of both sides of the cut. The cores sit at the
* top level, where their inner nets can be probed on the extracted cell too.

* KLU runs this deck of some 22 000 equations three times as fast as the default
* solver once its operating point starts from the nodesets below, with the same figures.
.option klu

* Once the trim was drawn, the extracted core's operating point failed at -40 C
* through gmin and source stepping alike. 1 TOhm from every node to ground lets it
* converge from the nodesets, and at tt every figure is the same to five digits.
.option rshunt=1e12

.subckt channel_front src mux ibias en vdd
Rsrc src in0 1k
Cpad0 in0 0 1p
Xprot0 in0 p0 vdd 0 grovix_prot

* idle channels
Vrest rest 0 1.0
Rin1 rest in1 1k
Rin2 rest in2 1k
Rin3 rest in3 1k
Rin4 rest in4 1k
Rin5 rest in5 1k
Rin6 rest in6 1k
Rin7 rest in7 1k
Cpad1 in1 0 1p
Cpad2 in2 0 1p
Cpad3 in3 0 1p
Cpad4 in4 0 1p
Cpad5 in5 0 1p
Cpad6 in6 0 1p
Cpad7 in7 0 1p
Xprot1 in1 p1 vdd 0 grovix_prot
Xprot2 in2 p2 vdd 0 grovix_prot
Xprot3 in3 p3 vdd 0 grovix_prot
Xprot4 in4 p4 vdd 0 grovix_prot
Xprot5 in5 p5 vdd 0 grovix_prot
Xprot6 in6 p6 vdd 0 grovix_prot
Xprot7 in7 p7 vdd 0 grovix_prot

Xmux p0 p1 p2 p3 p4 p5 p6 p7 mux vdd 0 0 0 0 0 0 0 vdd 0 grovix_mux8

* where the operating point starts, as bench/start.inc for grovix
* T switches: channel 0 closed, the others open with their middle node shunted. The
* closed channel's middle node follows its pad and is left free. onp, muxpn, shuntp1
* and shuntp2 lie between two devices of a stack and are set where they settle when
* the stack's outer device conducts.
.nodeset v(xmux.xch0.selb)=0 v(xmux.xch0.shunt)=0 v(xmux.xch0.on)={vdd}
+ v(xmux.xch0.padp)=0 v(xmux.xch0.padn)={vdd} v(xmux.xch0.muxp)=0
+ v(xmux.xch0.muxn)={vdd} v(xmux.xch0.onp)={vdd}
+ v(xmux.xch0.muxpn)=0 v(xmux.xch0.shuntp1)={vdd} v(xmux.xch0.shuntp2)={vdd}
.nodeset v(xmux.xch1.selb)={vdd} v(xmux.xch1.shunt)={vdd} v(xmux.xch1.on)=0
+ v(xmux.xch1.padp)={vdd} v(xmux.xch1.padn)=0 v(xmux.xch1.muxp)={vdd}
+ v(xmux.xch1.muxn)=0 v(xmux.xch1.mid)=0 v(xmux.xch1.onp)={vdd}
+ v(xmux.xch1.muxpn)=0 v(xmux.xch1.shuntp1)={vdd} v(xmux.xch1.shuntp2)={vdd}
.nodeset v(xmux.xch2.selb)={vdd} v(xmux.xch2.shunt)={vdd} v(xmux.xch2.on)=0
+ v(xmux.xch2.padp)={vdd} v(xmux.xch2.padn)=0 v(xmux.xch2.muxp)={vdd}
+ v(xmux.xch2.muxn)=0 v(xmux.xch2.mid)=0 v(xmux.xch2.onp)={vdd}
+ v(xmux.xch2.muxpn)=0 v(xmux.xch2.shuntp1)={vdd} v(xmux.xch2.shuntp2)={vdd}
.nodeset v(xmux.xch3.selb)={vdd} v(xmux.xch3.shunt)={vdd} v(xmux.xch3.on)=0
+ v(xmux.xch3.padp)={vdd} v(xmux.xch3.padn)=0 v(xmux.xch3.muxp)={vdd}
+ v(xmux.xch3.muxn)=0 v(xmux.xch3.mid)=0 v(xmux.xch3.onp)={vdd}
+ v(xmux.xch3.muxpn)=0 v(xmux.xch3.shuntp1)={vdd} v(xmux.xch3.shuntp2)={vdd}
.nodeset v(xmux.xch4.selb)={vdd} v(xmux.xch4.shunt)={vdd} v(xmux.xch4.on)=0
+ v(xmux.xch4.padp)={vdd} v(xmux.xch4.padn)=0 v(xmux.xch4.muxp)={vdd}
+ v(xmux.xch4.muxn)=0 v(xmux.xch4.mid)=0 v(xmux.xch4.onp)={vdd}
+ v(xmux.xch4.muxpn)=0 v(xmux.xch4.shuntp1)={vdd} v(xmux.xch4.shuntp2)={vdd}
.nodeset v(xmux.xch5.selb)={vdd} v(xmux.xch5.shunt)={vdd} v(xmux.xch5.on)=0
+ v(xmux.xch5.padp)={vdd} v(xmux.xch5.padn)=0 v(xmux.xch5.muxp)={vdd}
+ v(xmux.xch5.muxn)=0 v(xmux.xch5.mid)=0 v(xmux.xch5.onp)={vdd}
+ v(xmux.xch5.muxpn)=0 v(xmux.xch5.shuntp1)={vdd} v(xmux.xch5.shuntp2)={vdd}
.nodeset v(xmux.xch6.selb)={vdd} v(xmux.xch6.shunt)={vdd} v(xmux.xch6.on)=0
+ v(xmux.xch6.padp)={vdd} v(xmux.xch6.padn)=0 v(xmux.xch6.muxp)={vdd}
+ v(xmux.xch6.muxn)=0 v(xmux.xch6.mid)=0 v(xmux.xch6.onp)={vdd}
+ v(xmux.xch6.muxpn)=0 v(xmux.xch6.shuntp1)={vdd} v(xmux.xch6.shuntp2)={vdd}
.nodeset v(xmux.xch7.selb)={vdd} v(xmux.xch7.shunt)={vdd} v(xmux.xch7.on)=0
+ v(xmux.xch7.padp)={vdd} v(xmux.xch7.padn)=0 v(xmux.xch7.muxp)={vdd}
+ v(xmux.xch7.muxn)=0 v(xmux.xch7.mid)=0 v(xmux.xch7.onp)={vdd}
+ v(xmux.xch7.muxpn)=0 v(xmux.xch7.shuntp1)={vdd} v(xmux.xch7.shuntp2)={vdd}

* protections: no pad beyond a rail, so each active clamp is off
.nodeset v(xprot0.sense)={vdd} v(xprot0.gate)=0 v(xprot1.sense)={vdd} v(xprot1.gate)=0
.nodeset v(xprot2.sense)={vdd} v(xprot2.gate)=0 v(xprot3.sense)={vdd} v(xprot3.gate)=0
.nodeset v(xprot4.sense)={vdd} v(xprot4.gate)=0 v(xprot5.sense)={vdd} v(xprot5.gate)=0
.nodeset v(xprot6.sense)={vdd} v(xprot6.gate)=0 v(xprot7.sense)={vdd} v(xprot7.gate)=0

Ven en 0 {vdd}
Vibsup ibsup 0 {vdd}
Iib ibsup ibias 10u
.ends channel_front

Vsup vdd 0 {vdd}
Vlow slow 0 0.5
Vmid smid 0 1.0
Vtop stop 0 {vdd-1.4}

* voltage injection
Xlowv slow muxlowv iblowv enlowv vdd channel_front
Xmidv smid muxmidv ibmidv enmidv vdd channel_front
Xtopv stop muxtopv ibtopv entopv vdd channel_front
Xcorelowv muxlowv innlowv outlowv iblowv enlowv 0 0 0 0 0 0 0 vdd 0 grovix_core
Xcoremidv muxmidv innmidv outmidv ibmidv enmidv 0 0 0 0 0 0 0 vdd 0 grovix_core
Xcoretopv muxtopv inntopv outtopv ibtopv entopv 0 0 0 0 0 0 0 vdd 0 grovix_core
Cloadlowv outlowv 0 5p
Cloadmidv outmidv 0 5p
Cloadtopv outtopv 0 5p
Vplowv innlowv outlowv dc 0 ac 1
Vpmidv innmidv outmidv dc 0 ac 1
Vptopv inntopv outtopv dc 0 ac 1

* where the cores' operating points start, as bench/start.inc for grovix: the tail
* one source-gate drop above the input, and the follower at its input
.nodeset v(iblowv)=0.88 v(xcorelowv.vbt)={vdd-1.05} v(xcorelowv.vbp)={vdd-1.27} v(xcorelowv.vcp)={vdd-1.9}
+ v(xcorelowv.vcn)=0.97 v(xcorelowv.enb)=0 v(xcorelowv.xota.tail)=1.25 v(xcorelowv.xota.foldl)=0.24
+ v(xcorelowv.xota.foldr)=0.24 v(xcorelowv.xota.mirror)=0.72 v(xcorelowv.xota.srcl)={vdd-0.75}
+ v(xcorelowv.xota.srcr)={vdd-0.75} v(muxlowv)=0.5 v(innlowv)=0.5 v(outlowv)=0.5
+ v(xcorelowv.xota.xtrim.ga)=0.9 v(xcorelowv.xota.xtrim.rs)=1.65 v(xcorelowv.xota.xtrim.unit)=0.61 v(xcorelowv.xota.xtrim.sum)=0.24
.nodeset v(ibmidv)=0.88 v(xcoremidv.vbt)={vdd-1.05} v(xcoremidv.vbp)={vdd-1.27} v(xcoremidv.vcp)={vdd-1.9}
+ v(xcoremidv.vcn)=0.97 v(xcoremidv.enb)=0 v(xcoremidv.xota.tail)=1.75 v(xcoremidv.xota.foldl)=0.24
+ v(xcoremidv.xota.foldr)=0.24 v(xcoremidv.xota.mirror)=0.72 v(xcoremidv.xota.srcl)={vdd-0.75}
+ v(xcoremidv.xota.srcr)={vdd-0.75} v(muxmidv)=1.0 v(innmidv)=1.0 v(outmidv)=1.0
+ v(xcoremidv.xota.xtrim.ga)=0.9 v(xcoremidv.xota.xtrim.rs)=1.65 v(xcoremidv.xota.xtrim.unit)=0.61 v(xcoremidv.xota.xtrim.sum)=0.24
.nodeset v(ibtopv)=0.88 v(xcoretopv.vbt)={vdd-1.05} v(xcoretopv.vbp)={vdd-1.27} v(xcoretopv.vcp)={vdd-1.9}
+ v(xcoretopv.vcn)=0.97 v(xcoretopv.enb)=0 v(xcoretopv.xota.tail)={vdd-0.65} v(xcoretopv.xota.foldl)=0.24
+ v(xcoretopv.xota.foldr)=0.24 v(xcoretopv.xota.mirror)=0.72 v(xcoretopv.xota.srcl)={vdd-0.75}
+ v(xcoretopv.xota.srcr)={vdd-0.75} v(muxtopv)={vdd-1.4} v(inntopv)={vdd-1.4} v(outtopv)={vdd-1.4}
+ v(xcoretopv.xota.xtrim.ga)=0.9 v(xcoretopv.xota.xtrim.rs)=1.65 v(xcoretopv.xota.xtrim.unit)=0.61 v(xcoretopv.xota.xtrim.sum)=0.24

* current injection
Xlowi slow muxlowi iblowi enlowi vdd channel_front
Xmidi smid muxmidi ibmidi enmidi vdd channel_front
Xtopi stop muxtopi ibtopi entopi vdd channel_front
Xcorelowi muxlowi innlowi outlowi iblowi enlowi 0 0 0 0 0 0 0 vdd 0 grovix_core
Xcoremidi muxmidi innmidi outmidi ibmidi enmidi 0 0 0 0 0 0 0 vdd 0 grovix_core
Xcoretopi muxtopi inntopi outtopi ibtopi entopi 0 0 0 0 0 0 0 vdd 0 grovix_core
Cloadlowi outlowi 0 5p
Cloadmidi outmidi 0 5p
Cloadtopi outtopi 0 5p
Vplowi innlowi outlowi dc 0
Vpmidi innmidi outmidi dc 0
Vptopi inntopi outtopi dc 0
Iplowi 0 outlowi dc 0 ac 1
Ipmidi 0 outmidi dc 0 ac 1
Iptopi 0 outtopi dc 0 ac 1

* where the cores' operating points start, as bench/start.inc for grovix: the tail
* one source-gate drop above the input, and the follower at its input
.nodeset v(iblowi)=0.88 v(xcorelowi.vbt)={vdd-1.05} v(xcorelowi.vbp)={vdd-1.27} v(xcorelowi.vcp)={vdd-1.9}
+ v(xcorelowi.vcn)=0.97 v(xcorelowi.enb)=0 v(xcorelowi.xota.tail)=1.25 v(xcorelowi.xota.foldl)=0.24
+ v(xcorelowi.xota.foldr)=0.24 v(xcorelowi.xota.mirror)=0.72 v(xcorelowi.xota.srcl)={vdd-0.75}
+ v(xcorelowi.xota.srcr)={vdd-0.75} v(muxlowi)=0.5 v(innlowi)=0.5 v(outlowi)=0.5
+ v(xcorelowi.xota.xtrim.ga)=0.9 v(xcorelowi.xota.xtrim.rs)=1.65 v(xcorelowi.xota.xtrim.unit)=0.61 v(xcorelowi.xota.xtrim.sum)=0.24
.nodeset v(ibmidi)=0.88 v(xcoremidi.vbt)={vdd-1.05} v(xcoremidi.vbp)={vdd-1.27} v(xcoremidi.vcp)={vdd-1.9}
+ v(xcoremidi.vcn)=0.97 v(xcoremidi.enb)=0 v(xcoremidi.xota.tail)=1.75 v(xcoremidi.xota.foldl)=0.24
+ v(xcoremidi.xota.foldr)=0.24 v(xcoremidi.xota.mirror)=0.72 v(xcoremidi.xota.srcl)={vdd-0.75}
+ v(xcoremidi.xota.srcr)={vdd-0.75} v(muxmidi)=1.0 v(innmidi)=1.0 v(outmidi)=1.0
+ v(xcoremidi.xota.xtrim.ga)=0.9 v(xcoremidi.xota.xtrim.rs)=1.65 v(xcoremidi.xota.xtrim.unit)=0.61 v(xcoremidi.xota.xtrim.sum)=0.24
.nodeset v(ibtopi)=0.88 v(xcoretopi.vbt)={vdd-1.05} v(xcoretopi.vbp)={vdd-1.27} v(xcoretopi.vcp)={vdd-1.9}
+ v(xcoretopi.vcn)=0.97 v(xcoretopi.enb)=0 v(xcoretopi.xota.tail)={vdd-0.65} v(xcoretopi.xota.foldl)=0.24
+ v(xcoretopi.xota.foldr)=0.24 v(xcoretopi.xota.mirror)=0.72 v(xcoretopi.xota.srcl)={vdd-0.75}
+ v(xcoretopi.xota.srcr)={vdd-0.75} v(muxtopi)={vdd-1.4} v(inntopi)={vdd-1.4} v(outtopi)={vdd-1.4}
+ v(xcoretopi.xota.xtrim.ga)=0.9 v(xcoretopi.xota.xtrim.rs)=1.65 v(xcoretopi.xota.xtrim.unit)=0.61 v(xcoretopi.xota.xtrim.sum)=0.24

.control
op
let fl = v(xcorelowv.xota.foldl)*1000
let fr = v(xcorelowv.xota.foldr)*1000
echo "fold_left_in050_mv = $&fl"
echo "fold_right_in050_mv = $&fr"
let fl = v(xcoremidv.xota.foldl)*1000
let fr = v(xcoremidv.xota.foldr)*1000
echo "fold_left_in100_mv = $&fl"
echo "fold_right_in100_mv = $&fr"
let fl = v(xcoretopv.xota.foldl)*1000
let fr = v(xcoretopv.xota.foldr)*1000
echo "fold_left_intop_mv = $&fl"
echo "fold_right_intop_mv = $&fr"

ac dec 40 1 1G

* Tian: T = 1/(2(i1 v2 - v1 i2) + v1 + i2) - 1, i the current from out to inn
let tlow = 1/(2*(-i(vplowv)*v(innlowi) + v(innlowv)*i(vplowi)) + v(innlowv) - i(vplowi)) - 1
let tmid = 1/(2*(-i(vpmidv)*v(innmidi) + v(innmidv)*i(vpmidi)) + v(innmidv) - i(vpmidi)) - 1
let ttop = 1/(2*(-i(vptopv)*v(inntopi) + v(inntopv)*i(vptopi)) + v(inntopv) - i(vptopi)) - 1
let dblow = db(tlow)
let dbmid = db(tmid)
let dbtop = db(ttop)
let phlow = 180/pi*cph(tlow)
let phmid = 180/pi*cph(tmid)
let phtop = 180/pi*cph(ttop)

* loop gains for the datasheet plot
write ota_ac.raw dblow phlow dbmid phmid dbtop phtop

meas ac ugblow when dblow=0 fall=1
meas ac ugbmid when dbmid=0 fall=1
meas ac ugbtop when dbtop=0 fall=1
meas ac phulow find phlow when dblow=0 fall=1
meas ac phumid find phmid when dbmid=0 fall=1
meas ac phutop find phtop when dbtop=0 fall=1

let glow = dblow[0]
let gmid = dbmid[0]
let gtop = dbtop[0]
let pmlow = 180 + phulow
let pmmid = 180 + phumid
let pmtop = 180 + phutop
echo "gain_in050_db = $&glow"
echo "gain_in100_db = $&gmid"
echo "gain_intop_db = $&gtop"
echo "pm_in050_deg = $&pmlow"
echo "pm_in100_deg = $&pmmid"
echo "pm_intop_deg = $&pmtop"

* worst of the three inputs
let g = min(glow, min(gmid, gtop))
let u = min(ugblow, min(ugbmid, ugbtop))/1e6
let p = min(pmlow, min(pmmid, pmtop))
echo "gain_db = $&g"
echo "ugb_mhz = $&u"
echo "pm_deg = $&p"
.endc
.end
