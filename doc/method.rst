Method
======

asnear times the kit's own transistor netlist of a cell with the kit's own device models in ngspice, and writes what it measures as Liberty. Two testbenches serve. The paper bench follows the reference paper (title in translation: XOR Logic Gates: Impact of PVT Variability on Performance in 32nm Technology, section IV). Each input of the cell is driven by the kit's ``inv_1`` from an ideal ramp, and the output drives the kit's ``inv_4``, four times the driver (fanout 4). The table bench drives each input with an ideal ramp and loads each output with a capacitor, as Liberty's tables assume. Both templates lie in ``decks/``.

Kits
----

==========  ===============  ================================  ====================================  =======
kit         library          devices                           models                                nominal
==========  ===============  ================================  ====================================  =======
sky130      sky130_fd_sc_hd  nfet_01v8, pfet_01v8_hvt (BSIM4)  libs.tech/combined, section tt/ss/ff  1.80 V
ihp-sg13g2  sg13g2_stdcell   sg13_lv_nmos, sg13_lv_pmos (PSP)  cornerMOSlv.lib, mos_tt/ss/ff (OSDI)  1.20 V
==========  ===============  ================================  ====================================  =======

Units, thresholds, slew derate and each shipped corner's voltage and temperature are read from the kit's Liberty headers. A header that lacks one of them is an error. The function and pin directions of a cell come from the kit's Liberty function strings, and its area from the kit's LEF. No table of a shipped Liberty file is read, except by the sign-off reference check.

Loading the whole sky130 section costs 6 to 8 s per ngspice instance, because it defines every device of the kit. At run time the section is therefore cut down to its parameters and to the subcircuits and model cards that the kit's cell netlist reaches, and that file (under ``build/models``, named by its content hash) is what the benches include. It loads in about 0.3 s. The text of each kept card is the kit's own, and ``tests/test_models.py`` checks that a deck gives the same delay and supply charge on both to a relative 1e-6.

Arcs
----

Arcs come from the Boolean difference of each output's function. For every input and every assignment of the other inputs under which the output follows that input, there is one arc, with that assignment as its ``when`` and its sense. Every arc is timed for rise and fall. Where a related pin has two or more side states, the Liberty file holds one ``timing()`` group per state and a default group without ``when`` whose every entry is the slowest of the states at that entry.

One transient times every arc of a cell, moving one input at a time. An edge can depend on the vector before its start vector, because internal nodes keep the charge that vector left. On sky130 xor2_1, B rising with A low is 2.8 ps slower (81.4 ps against 78.6 ps at an 18.5 ps slew into 1.24 fF) after an A fall, which leaves the node between X7 and X9 discharged, than after a B fall, which leaves it charged through X7. Every arc edge is therefore timed after every one-input change that can lead to its start vector, and the table takes the largest delay, the largest slew and the largest energy over those histories. An entry whose histories differ by more than the arc bound is counted in the results. The walk through these (previous, start, next) vectors is an Euler circuit with the shortest linking moves added where the wanted ones do not balance, so a two-input XOR needs 17 steps for its 16 timed histories, and sky130 a21oi_2 needs 49 for 30. Each step lasts a fixed period, and each edge is measured with ``meas`` lines in the same deck. The deck records the time at which the input crosses its threshold, the times at which the output crosses its middle and slew thresholds, the output level at the end of the step and, on the table bench, the charge drawn from the input source and the supply. Delay runs from the input crossing to the output's middle crossing, and slew between the two slew crossings, divided by ``slew_derate_from_library``. Every crossing is the last one inside its step. Near threshold an input edge can couple the output across a slew threshold before the output switches (IHP xor2_1 at 0.45 V, B falling with A low), and its first crossing would give a slew nearly four times too long. The first crossing of the near threshold is recorded as well, and an edge whose first and last crossings differ is counted as non-monotonic in the results.

Logic check
-----------

Before any timing at a condition, the nominal cell is run in the paper bench through every input vector in Gray-code order. Each output must end its step within 10% of the supply from the rail that its function gives. The deck measures these levels alone. A wrong level is retried with the period doubled, at most twelve times (from 2 ns to 8 us), so that a slow cell is not mistaken for a wrong one. A cell that still fails is not timed at that condition. A run that ngspice fails is an error of the check, never a functional failure.

Direct NLDM tables
------------------

At a shipped corner the first input slew index runs geometrically over five points from the nominal header's ``default_max_transition`` down by a factor of 150. The load index runs the same way up to the load at which the slowest output slew of the cell reaches that longest input slew, found from two probe loads at the fastest slew. This is the usual definition of ``max_capacitance``. The step period is the longest ramp plus ten times the slowest delay plus slew of a probe at the longest slew and largest load.

Below about 1 V the slowest output slew at no load already exceeds a nominal slew index (sky130 xor2_1 makes 152 ns of slew into 1 fF at 0.60 V), so the load top would fall below the light probe or below zero. At a corner the kit does not ship, the slew index is therefore the nominal one scaled by the ratio of the slowest fanout-4 output slew of the kit's ``inv_1`` at that corner to the same at the nominal corner, both at the fastest nominal slew; the fanout-4 load is four times the largest input capacitance of ``inv_1`` measured at the nominal corner. The first probe period scales with it, and the load top follows from the scaled slew top as above. A load top below the fanout-4 load is an error. Each output pin carries ``max_capacitance`` at the top of its load index; ``max_transition`` is not written yet. The factor came out at 33.5 (sky130, 0.90 V) and 3216 (0.60 V), and at 4.03 (IHP, 0.70 V), 78.8 (0.45 V) and 238 (0.40 V), all at 25 C, with 8.2 fF and 15.0 fF as the fanout-4 loads (``direct.corner_scale`` called on its own, at the commit that added it).

Index points are added where interpolation needs them, on the axis that needs them. Every table of delay and slew counts, and so does each default group, the entry-wise slowest of its side states, which bends where two states swap order. The first grid has five points per axis. From the tables themselves the miss of linear interpolation at the middle of each interval is predicted (the polynomial through the interval's ends and their neighbours, less the straight line), and where it exceeds half the arc bound (5% or 2 ps, whichever is larger) the middle joins that axis's index. Then every cell centre (the arithmetic middle of two neighbouring points in each axis, where the sign-off check also looks) is simulated and compared with bilinear interpolation of every table. A cell that misses by more than half the bound is split on the axis whose predicted miss is largest, and on the other too where that is within 80% of it or where neither prediction reaches a tenth of the bound (a kink that the grid does not show). A centre whose four corners did not move keeps its simulated miss. Each phase repeats at most three times, an axis stops at 24 points, and a table that still misses fails the run. The sky130 inv_8 at its nominal corner needs 14 load points: its fall delay nears zero at slow input and light load, where the 2 ps floor of the bound is tight. The sky130 xor2_1 needs 19 slew points at 0.90 V and 20 at 0.60 V, mostly for its output slew tables.

An edge whose output has not crossed its far slew threshold three output slews before the next edge, or whose level is wrong at the end of its step, is rerun with the period doubled, at most three times. A point still unsettled after that fails the run. No value is ever filled in.

Input pin capacitance is the charge drawn from the input source over the swing, for rise and fall apart, at the fastest slew and smallest load, the largest over the side states. Leakage is the power of every source, supply and inputs, at the DC operating point of each static input state, with gmin at 1e-15 so that its own conductances do not swamp picowatts. The inputs count because gate current through the thin IHP oxide is close to half of that cell's leakage. The internal energy of an output edge is the supply energy over its step, less the standing leakage and half the load's CV\ :sup:`2`, the convention of the kit's own sky130 tables. Where another output rises in the same step (fa_1's SUM and COUT), the whole CV\ :sup:`2` of its load comes off too, since the supply charged it and no arc of that output's table is timed there.

Threshold variation
-------------------

Every transistor of the cell under test takes its own Gaussian shift of \|Vth\|, 3 sigma being 10% of its nominal Vth, NMOS and PMOS drawn independently. A positive shift is a larger \|Vth\|, a slower device, on either kind. The drivers and the load of the paper bench stay nominal. A transistor is one finger, so an instance of F fingers (IHP folds them with ``ng``, sky130 lists each) takes one draw with sigma/sqrt(F). Nominal Vth is extracted per kit, device type and finger geometry at the typical process and 25 C by the constant-current method at \|Vds\| = 50 mV and I = 100 nA x W/L.

Both kits take the shift as an instance ``delvto``: sky130 on the inner BSIM4 ``M`` device of each ``sky130_fd_pr`` subcircuit, IHP on the inner PSP ``N`` device. The kit's subcircuits already set ``delvto`` (sky130's pfet_01v8_hvt holds -14 mV at tt), so the engine reads each device's value after the circuit is loaded. It writes that value plus the drawn shift divided by the device's gain, and reads it back. The gain is the signed change of extracted \|Vth\| per volt of ``delvto``. It is measured once per kit, device type and finger geometry by the same extraction, as a central difference over 20 mV either side of the loaded value, and goes through the engine's cache like the nominal Vth. A larger ``delvto`` lowers \|Vth\| on sky130's pfet_01v8_hvt, so its gain is negative. Seeds come from SHA-256 of kit, cell, instance and sample index, so a sample carries the same shifts at every supply and temperature.

The DC proof (``make check-vth``) runs 1,000 sampled devices of each type and geometry that xor2_1 uses in one circuit, writes their shifts by the same rule and extracts each Vth by the same method. The sample sigma of the extracted \|Vth\| must lie within 10% of nominal/30, the specification's figure held apart from the sampler's own. The least-squares slope of extracted \|Vth\| shift on drawn shift must lie within 10% of 1, so a gain of the wrong sign (slope -1) or a shift written without its gain (slope -0.91 on sky130's pfet) fails. The planted fault that draws 10% of nominal instead of 10%/3, three times the specified sigma, fails the sigma bound by a factor of about three, and ``signoff`` runs it as a ``[[fault]]`` of both CI configurations.

The table gives every geometry of both xor2_1 cells, from ``make check-vth VTH_CORES=2`` under ``taskset -c 2,3`` on the uncommitted tree at HEAD 2b132c7. The sigma ratio is the proof's sample sigma over nominal/30.

==========  =============  =========  ===========  ================  =======  ===========  =====
kit         device         W/L (um)   nominal Vth  sigma per finger  gain     sigma ratio  slope
==========  =============  =========  ===========  ================  =======  ===========  =====
sky130      nfet_01v8      0.65/0.15  0.6938 V     23.13 mV          1.0113   1.005        1.000
sky130      pfet_01v8_hvt  1.0/0.15   0.8970 V     29.90 mV          -0.9130  1.029        1.000
ihp-sg13g2  sg13_lv_nmos   0.55/0.13  0.4590 V     15.30 mV          1.0000   1.035        1.000
ihp-sg13g2  sg13_lv_nmos   0.74/0.13  0.4565 V     15.22 mV          1.0000   1.007        1.000
ihp-sg13g2  sg13_lv_pmos   1.0/0.13   0.4507 V     15.02 mV          1.0045   1.007        1.000
ihp-sg13g2  sg13_lv_pmos   1.12/0.13  0.4502 V     15.01 mV          1.0045   1.020        1.000
==========  =============  =========  ===========  ================  =======  ===========  =====

Monte Carlo
-----------

A sample is one paper-bench deck with every transistor's ``delvto`` altered, timed through the same walk of histories as the nominal cell. It starts at the nominal cell's step period. An unsettled edge reruns the sample with the period doubled, at most three times. A sample whose static level is still wrong after that is a functional failure and one whose edge is still late is unsettled. Both are counted, and a condition with any of them gives no statistics at all, because the samples that did settle are the faster ones. It stands on ``signoff/pending`` with the counts.

Per arc and output edge the statistics are the mean, max, sigma/mean and the 0.135%, 50% and 99.865% quantiles with bootstrap 95% intervals (1,000 resamples). A quantile comes from the samples only where N x min(q, 1 - q) >= 10, and otherwise from the better of a normal and a log-normal fit by likelihood, named in the results. At N = 50 and 200 both tails are therefore fitted.

Supply and temperature study
----------------------------

The study repeats the paper's voltage and temperature runs on both kits at the typical process: the supply at nominal and plus and minus 10%, then down into near- and subthreshold operation, at 25 C and 125 C (sky130 1.98 to 0.60 V, IHP 1.32 to 0.40 V, ten supplies each). At every condition the nominal cell first takes the logic check, and a cell that fails it is recorded as not functional with its measured levels and not timed there. Otherwise the nominal paper bench and the Monte Carlo above run. ``asnear study`` writes one record per cell and condition, with the counts of reruns, functional failures and unsettled samples, and ``asnear study-report`` turns the records into the paper's tables. Every study condition of a kit is run, including the two that fall on shipped corners (tt_025C_1v80 and typ_1p20V_25C, whose conditions the shipped names keep).

The worst delay of a cell at a condition is its largest sample delay over every arc and edge, as the paper takes the maximum for its supply table. The mean delay of a cell is the average over its arcs and edges of each one's sample mean. The supply table gives the worst delay at nominal supply and its change at plus and minus 10%. The low-supply table gives the worst delay at each supply from 90% of nominal down, with its change from the supply above. The temperature figure gives mean and worst delay at 25 C and 125 C at nominal supply, and the change of the mean delay from 25 C to 125 C at every supply. Where that change has opposite signs at two neighbouring supplies, the supply at which it passes zero is interpolated linearly between them, from the Monte Carlo mean, from the nominal device and from each arc's own mean. A pair that includes a condition without statistics is reported as undecided.

Engine
------

ngspice runs as libngspice through ctypes. A worker is one process with its own libngspice, its own run folder and ``set num_threads=1``. A worker loads one bench circuit once, and every run on it is a short deck of ``alter``, ``option``, ``tran`` and ``meas`` commands. The pool hands out one deck at a time, so that no worker waits at the end of a batch. Every line that ngspice writes to stderr is classified, and an error or warning fails the run unless the committed allow-list names it with its reason. The exit callback fails the run and restarts that worker's ngspice. Each altered value is read back. Results are cached by a SHA-256 hash of the deck, the circuit, the model files' sizes and times, the ngspice version, the engine's caps and the classifier version. A failed run is never cached and never given a value. Each record carries its deck key and a SHA-256 of its own content, and a record that does not parse or match is moved to ``garbled/`` in the cache and its deck runs again. A deck whose worker died is retried once on a fresh worker, and a second loss fails it. Each step logs its decks as run, served from the cache, rerun for a bad record and retried. The step control keeps ``method=gear reltol=2e-4 trtol=1`` and sets the charge tolerance in proportion to the supply (1e-17 C at 0.6 V, 3e-17 C at 1.8 V), because node charges scale with the swing. The print step is a 25th of the step period, so that quiet stretches cost few points while ngspice's own error control sets the steps on every edge. ``tests/test_benches.py::test_step_control_against_a_fine_step`` holds the result within 0.1 ps of a run with a 1 ps maximum step at the smallest load. At the largest load a 0.1 ps hold is out of reach at any affordable step: against a run with reltol 1e-5 and a tenth of the print step, the sky130 xor2_1 walk at 10 ps and 70.1 fF is 1.5 ps off in delay and 4.7 ps in slew (0.2 and 0.3%), and ``test_step_control_at_the_largest_load`` holds every edge to a tenth of the arc bound.

Parts not built yet
-------------------

The parts below are planned and stand on ``signoff/pending``. Their rules, including those found by the second review of the plan, are fixed here so that they are built that way.

Surrogate
  The nominal model and the spread model work on the signed delay divided by a positive time scale from the drive-current base term, never on log delay. Near threshold a slow input ramp gives zero and negative delays (sky130 ``inv_8`` at 0.60 V once the slew index reaches microseconds), and such points belong in the training and unseen sets. Slew, which is always positive, is fitted in log form. Sensitivities take the nominal model's form, linear in load and cubic in log slew over at least three slews, and include the four corners of the slew and load range. A fit with two values per axis misses the centre of sky130 xor2_1's range at 1.80 V by 6 times (5.3 ps against 31.8 ps). Unseen spread points lie inside the range and in its last interval, never on a training point. Transistors in series get cross second derivatives. The 0.135% and 99.865% quantiles of delay over the shared shift vectors are gated as their distance from the median, within 15% plus 1 ps, with the distribution family fixed by the direct samples for both sides, because a family chosen separately on each side flips in about 1% of seeds and then moves the tail by 17%.

CI budget
  Budgets are kept as deck counts and CPU seconds per deck. The projection for the full locked CI sample is in ``runs/2026-12-20-ci-taskset.md``. With direct tables at all 20 cells and corners it does not fit 60 minutes on 2 cores, because the three-input cells need 49 to 55 steps per deck for their histories and IHP's PSP devices cost about three times sky130's per time point. The study corners of the CI sample are therefore to take the surrogate's tables once it exists, with direct tables at the shipped corners only.

Mapping and timed paths
  Yosys's ``abc -liberty`` refuses a library of two cell classes, which both locked CI libraries are (xor2_1 with a21oi_2, and xor2_1 with mux2_1). The parity and compare block is therefore mapped onto each locked library with a Yosys ``techmap`` (the parity tree maps onto seven sky130 xor2_1, and an a21oi_2 with its inputs tied is an inverter), with constant nets where a cell needs a fixed input, and its longest path is timed there. A library outside the locked ones is used only if it is itself judged by a sign-off configuration.
