Grovix ota_ac: follower loop gain through the channel's own source network
.include spice/grovix_mux8.spice
.include spice/grovix_core.spice

* One channel with its follower loop cut at inn. Two copies run side by side at each
* input, one with voltage and one with current injection (Tian), so a single ac run
* gives the loop gain with the loading of both sides of the cut. The cores sit at the
* top level, where their inner nets can be probed on the extracted cell too.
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
Xcorelowv muxlowv innlowv outlowv iblowv enlowv vdd 0 grovix_core
Xcoremidv muxmidv innmidv outmidv ibmidv enmidv vdd 0 grovix_core
Xcoretopv muxtopv inntopv outtopv ibtopv entopv vdd 0 grovix_core
Cloadlowv outlowv 0 5p
Cloadmidv outmidv 0 5p
Cloadtopv outtopv 0 5p
Vplowv innlowv outlowv dc 0 ac 1
Vpmidv innmidv outmidv dc 0 ac 1
Vptopv inntopv outtopv dc 0 ac 1

* current injection
Xlowi slow muxlowi iblowi enlowi vdd channel_front
Xmidi smid muxmidi ibmidi enmidi vdd channel_front
Xtopi stop muxtopi ibtopi entopi vdd channel_front
Xcorelowi muxlowi innlowi outlowi iblowi enlowi vdd 0 grovix_core
Xcoremidi muxmidi innmidi outmidi ibmidi enmidi vdd 0 grovix_core
Xcoretopi muxtopi inntopi outtopi ibtopi entopi vdd 0 grovix_core
Cloadlowi outlowi 0 5p
Cloadmidi outmidi 0 5p
Cloadtopi outtopi 0 5p
Vplowi innlowi outlowi dc 0
Vpmidi innmidi outmidi dc 0
Vptopi inntopi outtopi dc 0
Iplowi 0 outlowi dc 0 ac 1
Ipmidi 0 outmidi dc 0 ac 1
Iptopi 0 outtopi dc 0 ac 1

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
