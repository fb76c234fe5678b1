Grovix en_edge: en low for 2 us and high again, channel 0 at 1.0 V
.include spice/grovix_mux8.spice
.include spice/grovix_core.spice

* The channel of bench/channel.inc with grovix opened up. signoff renames the
* probes of a flat extraction only on a top-level instance, so the core sits here.
.include bench/pads.inc
Xprot0 in0 p0 vdd 0 grovix_prot
Xprot1 in1 p1 vdd 0 grovix_prot
Xprot2 in2 p2 vdd 0 grovix_prot
Xprot3 in3 p3 vdd 0 grovix_prot
Xprot4 in4 p4 vdd 0 grovix_prot
Xprot5 in5 p5 vdd 0 grovix_prot
Xprot6 in6 p6 vdd 0 grovix_prot
Xprot7 in7 p7 vdd 0 grovix_prot
Xmux p0 p1 p2 p3 p4 p5 p6 p7 mux sel0 sel1 sel2 sel3 sel4 sel5 sel6 sel7 vdd 0 grovix_mux8
Xcore mux out out ibias en vdd 0 grovix_core

Vsrc src0 0 1.0

* idle channels at 1.0 V, channel 0 selected
.include bench/select0.inc

* enabled, off from 1 us to 3 us, then enabled again
Ven en 0 pwl(0 {vdd} 1u {vdd} 1.002u 0 3u 0 3.002u {vdd})

.control
save v(vdd) v(en) v(out)
save v(xcore.xota.tail) v(xcore.xota.foldl) v(xcore.xota.foldr) v(xcore.xota.mirror)
save v(xcore.xota.srcl) v(xcore.xota.srcr)
save v(xcore.vbt) v(xcore.vbp) v(xcore.vcp) v(xcore.vcn) v(xcore.enb)
tran 0.1n 5u 0 1n

* each node's furthest reach beyond vdd or below vss, negative while it stays inside
* Every probe is written out, since signoff renames the probes of an extraction in
* the deck's text and would miss a name built in a loop.
let top = v(vdd)
let tail = max(vecmax(v(xcore.xota.tail) - top), vecmax(-v(xcore.xota.tail)))
let foldl = max(vecmax(v(xcore.xota.foldl) - top), vecmax(-v(xcore.xota.foldl)))
let foldr = max(vecmax(v(xcore.xota.foldr) - top), vecmax(-v(xcore.xota.foldr)))
let mirror = max(vecmax(v(xcore.xota.mirror) - top), vecmax(-v(xcore.xota.mirror)))
let srcl = max(vecmax(v(xcore.xota.srcl) - top), vecmax(-v(xcore.xota.srcl)))
let srcr = max(vecmax(v(xcore.xota.srcr) - top), vecmax(-v(xcore.xota.srcr)))
let vbt = max(vecmax(v(xcore.vbt) - top), vecmax(-v(xcore.vbt)))
let vbp = max(vecmax(v(xcore.vbp) - top), vecmax(-v(xcore.vbp)))
let vcp = max(vecmax(v(xcore.vcp) - top), vecmax(-v(xcore.vcp)))
let vcn = max(vecmax(v(xcore.vcn) - top), vecmax(-v(xcore.vcn)))
let enb = max(vecmax(v(xcore.enb) - top), vecmax(-v(xcore.enb)))

* the worst of them
echo "probed: tail foldl foldr mirror srcl srcr vbt vbp vcp vcn enb"
let worst = tail
set worst_node = tail
foreach node tail foldl foldr mirror srcl srcr vbt vbp vcp vcn enb
  let excursion = $node
  echo "excursion of $node: $&excursion V"
  if excursion > worst
    let worst = excursion
    set worst_node = $node
  end
end
echo "largest excursion at $worst_node"
echo "excursion_v = $&worst"
.endc
.end
