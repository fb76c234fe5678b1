Grovix en_edge: en low for 2 us and high again, channel 0 at 1.0 V
.include bench/channel.inc

Vsrc src0 0 1.0

* idle channels at 1.0 V, channel 0 selected
.include bench/select0.inc

* enabled, off from 1 us to 3 us, then enabled again
Ven en 0 pwl(0 {vdd} 1u {vdd} 1.002u 0 3u 0 3.002u {vdd})

.control
save v(vdd) v(en) v(out)
save v(xdut.xcore.xota.tail) v(xdut.xcore.xota.foldl) v(xdut.xcore.xota.foldr) v(xdut.xcore.xota.mirror)
save v(xdut.xcore.xota.srcl) v(xdut.xcore.xota.srcr)
save v(xdut.xcore.vbt) v(xdut.xcore.vbp) v(xdut.xcore.vcp) v(xdut.xcore.vcn) v(xdut.xcore.enb)
save v(xdut.xcore.xota.xtrim.unit) v(xdut.xcore.xota.xtrim.ga) v(xdut.xcore.xota.xtrim.rs)
save v(xdut.xcore.xota.xtrim.sum)
* A 2 ns step cap moved the largest excursion by 0.13 mV against 1 ns at ss_cold.
tran 0.1n 5u 0 2n

* each node's furthest reach beyond vdd or below vss, negative while it stays inside
* Every probe is written out, since signoff renames the probes of an extraction in
* the deck's text and would miss a name built in a loop.
let top = v(vdd)
let tail = max(vecmax(v(xdut.xcore.xota.tail) - top), vecmax(-v(xdut.xcore.xota.tail)))
let foldl = max(vecmax(v(xdut.xcore.xota.foldl) - top), vecmax(-v(xdut.xcore.xota.foldl)))
let foldr = max(vecmax(v(xdut.xcore.xota.foldr) - top), vecmax(-v(xdut.xcore.xota.foldr)))
let mirror = max(vecmax(v(xdut.xcore.xota.mirror) - top), vecmax(-v(xdut.xcore.xota.mirror)))
let srcl = max(vecmax(v(xdut.xcore.xota.srcl) - top), vecmax(-v(xdut.xcore.xota.srcl)))
let srcr = max(vecmax(v(xdut.xcore.xota.srcr) - top), vecmax(-v(xdut.xcore.xota.srcr)))
let vbt = max(vecmax(v(xdut.xcore.vbt) - top), vecmax(-v(xdut.xcore.vbt)))
let vbp = max(vecmax(v(xdut.xcore.vbp) - top), vecmax(-v(xdut.xcore.vbp)))
let vcp = max(vecmax(v(xdut.xcore.vcp) - top), vecmax(-v(xdut.xcore.vcp)))
let vcn = max(vecmax(v(xdut.xcore.vcn) - top), vecmax(-v(xdut.xcore.vcn)))
let enb = max(vecmax(v(xdut.xcore.enb) - top), vecmax(-v(xdut.xcore.enb)))
let trim_unit = max(vecmax(v(xdut.xcore.xota.xtrim.unit) - top), vecmax(-v(xdut.xcore.xota.xtrim.unit)))
let trim_ga = max(vecmax(v(xdut.xcore.xota.xtrim.ga) - top), vecmax(-v(xdut.xcore.xota.xtrim.ga)))
let trim_rs = max(vecmax(v(xdut.xcore.xota.xtrim.rs) - top), vecmax(-v(xdut.xcore.xota.xtrim.rs)))
let trim_sum = max(vecmax(v(xdut.xcore.xota.xtrim.sum) - top), vecmax(-v(xdut.xcore.xota.xtrim.sum)))

* the worst of them
echo "probed: tail foldl foldr mirror srcl srcr vbt vbp vcp vcn enb trim_unit trim_ga trim_rs trim_sum"
* A node whose probe failed leaves excursion undefined, so it is not counted and
* the figure is not printed.
let worst = -1e30
let measured = 0
set worst_node = none
foreach node tail foldl foldr mirror srcl srcr vbt vbp vcp vcn enb trim_unit trim_ga trim_rs trim_sum
  unlet excursion
  let excursion = $node
  let measured = measured + (excursion gt -1e30)
  echo "excursion of $node: $&excursion V"
  if excursion > worst
    let worst = excursion
    set worst_node = $node
  end
end
if measured = 15
  echo "largest excursion at $worst_node"
  echo "excursion_v = $&worst"
else
  echo "en_edge: only $&measured of 15 nodes were measured"
end
.endc
.end
