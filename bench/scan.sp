Grovix scan: each pad selected in turn for 1 us
.include bench/channel.inc

* pads from 0.55 V to 1.55 V
Vsrc0 src0 0 0.550000
Vsrc1 src1 0 0.692857
Vsrc2 src2 0 0.835714
Vsrc3 src3 0 0.978571
Vsrc4 src4 0 1.121429
Vsrc5 src5 0 1.264286
Vsrc6 src6 0 1.407143
Vsrc7 src7 0 1.550000

* one-hot selects, 1 us a channel
Vsel0 sel0 0 pwl(0 {vdd} 1u {vdd} 1.002u 0)
Vsel1 sel1 0 pwl(0 0 1u 0 1.002u {vdd} 2u {vdd} 2.002u 0)
Vsel2 sel2 0 pwl(0 0 2u 0 2.002u {vdd} 3u {vdd} 3.002u 0)
Vsel3 sel3 0 pwl(0 0 3u 0 3.002u {vdd} 4u {vdd} 4.002u 0)
Vsel4 sel4 0 pwl(0 0 4u 0 4.002u {vdd} 5u {vdd} 5.002u 0)
Vsel5 sel5 0 pwl(0 0 5u 0 5.002u {vdd} 6u {vdd} 6.002u 0)
Vsel6 sel6 0 pwl(0 0 6u 0 6.002u {vdd} 7u {vdd} 7.002u 0)
Vsel7 sel7 0 pwl(0 0 7u 0 7.002u {vdd})
Ven en 0 {vdd}

.control
* The solver shortens its step at every select edge by itself. A 10 ns cap keeps
* the settled part of each slot cheap: against a 1 ns cap it gave the same channels
* and a dip within 0.01 mV at ss_cold, in a quarter of the time.
tran 1n 8u 0 10n
compose pads values 0.550000 0.692857 0.835714 0.978571 1.121429 1.264286 1.407143 1.550000

* channels within 10 mV of their pad at the end of their slot
* A failed meas leaves out_end undefined, so the lines that use it fail and the
* slot goes uncounted in measured too.
let ok = 0
let measured = 0
let channel = 0
while channel < 8
  let slot_end = (channel + 0.995)*1e-6
  unlet out_end
  meas tran out_end find v(out) at=$&slot_end
  let ok = ok + (abs(out_end - pads[channel]) lt 0.01)
  let measured = measured + (out_end gt -1e30)
  let channel = channel + 1
end
if measured = 8
  echo "channels_ok = $&ok"
else
  echo "scan: only $&measured of 8 slots were measured"
end

* dip at each channel change
* Charge from the opening switches and from the new channel's middle node, held at 0 V
* until the edge, can pull out below the old channel's value for a few ns.
let dip = 0
let measured = 0
let channel = 1
while channel < 8
  let edge = channel*1e-6
  let window = edge + 100e-9
  unlet out_edge out_low
  meas tran out_edge find v(out) at=$&edge
  meas tran out_low min v(out) from=$&edge to=$&window
  let dip = max(dip, out_edge - out_low)
  let measured = measured + ((out_edge - out_low) gt -1e30)
  let channel = channel + 1
end
let dip_mv = dip*1000
if measured = 7
  echo "dip_mv = $&dip_mv"
else
  echo "scan: only $&measured of 7 channel changes were measured"
end
.endc
.end
