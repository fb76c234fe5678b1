Grovix trim_search: one mismatch sample's trim code at 1.0 V, then that code at -40 C and 85 C
.include bench/channel.inc

Vsrc src0 0 1.0

* idle channels at 1.0 V, channel 0 selected
.include bench/select0.inc
Ven en 0 {vdd}

* the run's own temperature, to come back to
Btemperature temperature 0 v = temper

.control
op
let start = v(temperature)
let high = v(vdd)
let vos = (v(out) - v(src0))*1000
set start = "$&start"
set high = "$&high"
set untrimmed = "$&vos"
set best = "$&vos"

* A positive offset needs a negative code, so trim6 is set. Then the magnitude bits,
* largest first, each kept while the offset keeps its sign.
let negative = vos gt 0
set negative = "$&negative"
let level = negative*high
alter vtrim6 dc = $&level
set magnitude = 0
set searched = 0
foreach bit 5 4 3 2 1 0
  alter vtrim$bit dc = $high
  op
  let vos = (v(out) - v(src0))*1000
  let keep = (vos gt 0) eq $negative
  if keep
    let magnitude = $magnitude + 2^$bit
    set magnitude = "$&magnitude"
    set best = "$&vos"
  else
    alter vtrim$bit dc = 0
  end
  let searched = $searched + 1
  set searched = "$&searched"
end

* The search stops on the near side of zero; the next code may land closer.
if $magnitude lt 63
  let rest = $magnitude + 1
  foreach bit 0 1 2 3 4 5
    let level = (rest - 2*floor(rest/2))*$high
    alter vtrim$bit dc = $&level
    let rest = floor(rest/2)
  end
  op
  let vos = (v(out) - v(src0))*1000
  let closer = abs(vos) lt abs($best)
  if closer
    let magnitude = $magnitude + 1
    set magnitude = "$&magnitude"
  else
    let rest = $magnitude
    foreach bit 0 1 2 3 4 5
      let level = (rest - 2*floor(rest/2))*$high
      alter vtrim$bit dc = $&level
      let rest = floor(rest/2)
    end
  end
end

* the chosen code, then the same code cold, hot and back at the start
op
let residual = (v(out) - v(src0))*1000
set residual = "$&residual"

* the same code at the ends of the buffer's input range
let top = v(vdd) - 1.4
set top = "$&top"
alter vsrc dc = 0.5
op
let low = (v(out) - v(src0))*1000
set low = "$&low"
alter vsrc dc = $top
op
let upper = (v(out) - v(src0))*1000
set upper = "$&upper"
alter vsrc dc = 1.0
option temp=-40
op
let cold = (v(out) - v(src0))*1000
set cold = "$&cold"
option temp=85
op
let hot = (v(out) - v(src0))*1000
set hot = "$&hot"
option temp=$start
op
let again = (v(out) - v(src0))*1000
let drift = abs(again - $residual)*1000
let code = (1 - 2*$negative)*$magnitude

if $searched eq 6
  echo "vos_mv = $untrimmed"
  echo "code = $&code"
  echo "residual_mv = $residual"
  echo "residual_low_mv = $low"
  echo "residual_top_mv = $upper"
  echo "residual_cold_mv = $cold"
  echo "residual_hot_mv = $hot"
  echo "repeat_uv = $&drift"
else
  echo "trim_search: only $searched of 6 bits were tried"
end
.endc
.end
