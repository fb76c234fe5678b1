Grovix bypass_logic: en_core and the bypass switch at the four settings of en and byp
.include spice/grovix_bypass.spice
.option abstol=1e-15 gmin=1e-15

Vsup vdd 0 {vdd}
Ven en 0 0
Vbyp byp 0 0
Vlevel mux 0 1.0

* the switch's conductance from the current at -1 mV and +1 mV across it, so that
* the leakage of its diffusions drops out
Vdrop mux out 0
Xdut mux out en byp en_core vdd 0 grovix_bypass

.control
op
let supply = v(vdd)
set supply = $&supply
set checked = 0
set errors = 0

* A failed run leaves its vectors undefined, so the lines that use them fail, its
* two checks are not counted and the figure is not printed.
foreach en_level 0 $supply
  alter ven dc = $en_level
  foreach byp_level 0 $supply
    alter vbyp dc = $byp_level
    destroy all
    dc vdrop -1m 1m 2m
    let core = v(en_core)[1]
    let siemens = abs(i(vdrop)[1] - i(vdrop)[0])/2m
    let core_want = ($en_level gt 0) * ($byp_level eq 0) * $supply
    let core_error = abs(core - core_want) gt 0.1
    let switch_error = ($byp_level gt 0) * (siemens lt 1/5k) + ($byp_level eq 0) * (siemens gt 1e-9)
    let count = $checked + (core_error ge 0) + (switch_error ge 0)
    let sum = $errors + core_error + switch_error
    set checked = $&count
    set errors = $&sum
    echo "en $en_level V, byp $byp_level V: en_core $&core V, switch $&siemens S"
  end
end

if $checked = 8
  echo "gating_errors = $errors"
else
  echo "bypass_logic: $checked of 8 checks were measured"
end
.endc
.end
