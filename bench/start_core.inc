* Operating-point start of grovix_core in grovix or grovix16 (xdut), en high, out near 1.0 V

* bias lines of grovix_core, and the reference's NMOS diode (0.80 V to 0.96 V)
.nodeset v(ibias)=0.88 v(xdut.xcore.vbt)={vdd-1.05} v(xdut.xcore.vbp)={vdd-1.27}
+ v(xdut.xcore.vcp)={vdd-1.9} v(xdut.xcore.vcn)=0.97 v(xdut.xcore.enb)=0

* the OTA: tail one source-gate drop above the input, folding nodes and mirror low,
* PMOS sources 0.66 V to 0.84 V below vdd, and the follower at its input
.nodeset v(xdut.xcore.xota.tail)=1.75 v(xdut.xcore.xota.foldl)=0.24 v(xdut.xcore.xota.foldr)=0.24
+ v(xdut.xcore.xota.mirror)=0.72 v(xdut.xcore.xota.srcl)={vdd-0.75} v(xdut.xcore.xota.srcr)={vdd-0.75}
+ v(xdut.mux)=1.0 v(out)=1.0

* the trim's replica, its unit diode and the summing node, which sits on foldl at code 0
.nodeset v(xdut.xcore.xota.xtrim.ga)=0.9 v(xdut.xcore.xota.xtrim.rs)=1.65 v(xdut.xcore.xota.xtrim.unit)=0.77
+ v(xdut.xcore.xota.xtrim.sum)=0.24
