Grovix core_ac: loop gain of the core alone in unity feedback
.include spice/grovix_core.spice

* The source reaches inp through the pad's 1 kOhm and the protection's 500 Ohm.
* Voltage and current injection at inn run in separate copies (Tian).
.subckt core_cut src inn out vdd
Rsrc src inp 1.5k
Ven en 0 {vdd}
Vibsup ibsup 0 {vdd}
Iib ibsup ibias 10u
Xcore inp inn out ibias en 0 0 0 0 0 0 0 vdd 0 grovix_core
Cload out 0 5p
.ends core_cut

Vsup vdd 0 {vdd}
Vlow slow 0 0.5
Vmid smid 0 1.0
Vtop stop 0 {vdd-1.4}

* voltage injection
Xlowv slow innlowv outlowv vdd core_cut
Xmidv smid innmidv outmidv vdd core_cut
Xtopv stop inntopv outtopv vdd core_cut
Vplowv innlowv outlowv dc 0 ac 1
Vpmidv innmidv outmidv dc 0 ac 1
Vptopv inntopv outtopv dc 0 ac 1

* current injection
Xlowi slow innlowi outlowi vdd core_cut
Xmidi smid innmidi outmidi vdd core_cut
Xtopi stop inntopi outtopi vdd core_cut
Vplowi innlowi outlowi dc 0
Vpmidi innmidi outmidi dc 0
Vptopi inntopi outtopi dc 0
Iplowi 0 outlowi dc 0 ac 1
Ipmidi 0 outmidi dc 0 ac 1
Iptopi 0 outtopi dc 0 ac 1

.control
ac dec 20 1 1G

* Tian: T = 1/(2(i1 v2 - v1 i2) + v1 + i2) - 1, i the current from out to inn
let tlow = 1/(2*(-i(vplowv)*v(innlowi) + v(innlowv)*i(vplowi)) + v(innlowv) - i(vplowi)) - 1
let tmid = 1/(2*(-i(vpmidv)*v(innmidi) + v(innmidv)*i(vpmidi)) + v(innmidv) - i(vpmidi)) - 1
let ttop = 1/(2*(-i(vptopv)*v(inntopi) + v(inntopv)*i(vptopi)) + v(inntopv) - i(vptopi)) - 1
let glow = db(tlow)[0]
let gmid = db(tmid)[0]
let gtop = db(ttop)[0]
echo "gain_in050_db = $&glow"
echo "gain_in100_db = $&gmid"
echo "gain_intop_db = $&gtop"

* worst of the three inputs
let g = min(glow, min(gmid, gtop))
echo "gain_db = $&g"
.endc
.end
