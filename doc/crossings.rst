Crossings and mismatch
======================

CI judges every row of Grovix at the four locked corners tt, ss_cold, ss_hot and ff_hot, and at the crossing fs_cold_3v0 that is described below. The specification's ranges of process, supply and temperature also allow combinations that none of them covers, such as fast transistors at the low supply or a fast PMOS against a slow NMOS. Before the corners count as closed, we ran each block's shortest benches once at these crossings, and ran the benches that depend on matching with 30 mismatch samples at the corners where they are tightest.

None of these runs is part of CI. They use their own configuration, ``bench/extra.toml``, which includes ``signoff/grovix.toml`` with its benches, locked corners and rows, and adds the crossing corners, the voltage listing bench and one row of its own. The figures are judged by the same rows as in CI, and no limit is changed.

Crossings
---------

Each crossing pairs two ends that the locked corners keep apart:

- ff_cold_3v6 is fast and cold at 3.6 V. It gives a high unity-gain frequency, and so a thin phase margin, with the largest gate voltages.
- ff_hot_3v0 is fast and hot at 3.0 V, the leakiest devices at the lowest supply.
- sf and fs at 3.0 V, at -40 C and at 85 C, skew one device type against the other. The vcn diode is an NMOS fed from a PMOS mirror, and each mux switch balances NMOS against PMOS, so both move with the skew.
- ss_hot_3v6 takes the temperature of the bottom-end headroom at the high supply.
- tt_wcs and tt_bcs hold typical transistors against slow and fast passives. The rppd series resistors and the cparasitic wire loads follow the res and cap corners.

The ff and ss crossings keep the passives of the locked corner with the same process (bcs with ff, wcs with ss), and the skewed crossings take typical passives.

Each block is covered by its shortest benches:

============ ===================== ==========================================================
block        benches               rows
============ ===================== ==========================================================
OTA and bias ota_ac, sat, settle   gain, ugb, phase_margin, saturation, settle, settle_300
protection   follower, leak        follower_gain, leakage
mux          overdrive, scan       overdrive, function, function_tt
enable       wake                  startup, wake_off_current, wake_undriven, wake_final
injection    inject, tgate_hold    injection_shift, clamp_node, injection_hold
trim         trim_step             trim_step, trim_range
bypass       bypass_settle         bypass_settle
============ ===================== ==========================================================

Note that the leakage row sets its own temperature of 85 C. At a cold crossing the leak bench therefore runs at 85 C with that crossing's process and supply, and the cold and hot skewed crossings give the same leakage.

.. include:: crossings_table.rst

The table comes from ``make crossings`` at commit a88d733, on the extracted macro and leaves. No block stopped working at a crossing, and every row was met. Every scan found all eight channels, and every wake run started and settled. As at the locked corners, the phase margin is least at the cold crossings, and the gain and unity-gain frequency are least at the hot ones. The passives hardly matter, since tt_wcs and tt_bcs differ by less than 0.2 degrees of phase margin. The overdrive and injection shifts are all below 1 uV, under the simulator's default voltage tolerance, so they bound the shift rather than measure it. The trim's LSB moves with the corner only as the replica follows the input pair, and its largest step is 0.112 mV at ss_hot_3v6, while the smallest range is 5.59 mV at ff_cold_3v6, where the review of the plan had found a fixed-current LSB short of the 3.5 mV range. These trim figures are from the first trim, with an LSB of about 0.1 mV; the trim redrawn at commit cbd24c7, with an LSB of about 70 uV, has not been run at the crossings. The bypass step is slowest at fs_hot_3v0, 315.8 ns, where the path's resistance peak is the highest of the crossings (7.19 kOhm at 2.14 V).

Two earlier runs of the same crossings failed at fs_cold_3v0, both in the wake bench with en low. With an earlier sizing of the T switch's select logic, ngspice found no operating point there and stopped with "timestep too small". With the final switch, the operating point failed again, ngspice fell back to a transient operating point that ignored the bench's ``.ic v(out)=0``, and out started at 55.5 mV, which missed the wake_undriven row (at most 50 mV). Most OTA nodes hang between off devices when en is low, and at -40 C their leakage is too small for the solver. The wake bench then put 1 TOhm from every node to ground, which let the operating point converge. Since the power-down holds every inner node at a rail, the wake bench needs no such shunt. The crossing fs_cold_3v0 is kept as a corner of ``signoff/grovix.toml``, so CI judges every row there.

Mismatch
--------

The offset bench runs 30 samples at ss_cold and ff_hot, and the saturation bench 30 samples at ss_hot, the corner with the least headroom at the bottom of the input range. The samples use the fixed seeds 1 to 30. Both run on the schematic of grovix_core, as the specification holds offset there. The locked saturation row takes no samples, so ``bench/extra.toml`` adds the row saturation_mismatch, which has the same limit and requires it of every sample. These runs are older than the trim and were not repeated after it came in. The trim's replica and DAC take mismatch draws of their own, so a rerun would draw other samples.

.. include:: mismatch_table.rst

Rerunning
---------

The tables above are generated from the runs by ``doc/crossings_tables.py``, which each make target calls after its simulations. A target renders its table even when a row is missed, and then fails with the status of the simulations. The script itself fails when a run folder is missing, when a sample lacks its figure or when the sample count differs from the row's. The sentences around the tables must be read against them again after a rerun.

``make crossings`` runs::

    signoff sim bench/extra.toml ota_ac sat follower settle leak overdrive inject tgate_hold scan wake \
        trim_step bypass_settle \
        --corner ff_cold_3v6,ff_hot_3v0,sf_cold_3v0,sf_hot_3v0,fs_cold_3v0,fs_hot_3v0,ss_hot_3v6,tt_wcs,tt_bcs \
        --samples 0 -j 2 --out build/crossings
    python3 doc/crossings_tables.py crossings build/crossings

``make mismatch`` runs::

    signoff sim bench/extra.toml offset --corner ss_cold,ff_hot --samples 30 --schematic -j 2 \
        --out build/mismatch/offset
    signoff sim bench/extra.toml sat --corner ss_hot --samples 30 --schematic -j 2 --out build/mismatch/sat
    python3 doc/crossings_tables.py mismatch build/mismatch

The crossings took 6 min 6 s with ``EXTRA_JOBS=6`` at commit a88d733 (33 min of CPU time), and the mismatch runs about 4 minutes in an earlier run.
