Method
======

asnear times the kit's own transistor netlist of a cell with the kit's own device models in ngspice, and writes what it measures as Liberty. The kit's netlist holds no wiring, and sky130's no diffusion areas either (IHP's gives each device estimated ones), so every figure is that of the schematic cell, without extracted layout parasitics. Two testbenches serve. The paper bench follows the reference paper (title in translation: XOR Logic Gates: Impact of PVT Variability on Performance in 32nm Technology, section IV). Each input of the cell is driven by the kit's ``inv_1`` from an ideal ramp, and the output drives the kit's ``inv_4``, four times the driver (fanout 4). The table bench drives each input with an ideal ramp and loads each output with a capacitor, as Liberty's tables assume. Both templates lie in ``decks/``.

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

One transient times every arc of a cell, moving one input at a time. An edge can depend on the vector before its start vector, because internal nodes keep the charge that vector left. On sky130 xor2_1, B rising with A low is 2.8 ps slower (81.4 ps against 78.6 ps at an 18.5 ps slew into 1.24 fF) after an A fall, which leaves the node between X7 and X9 discharged, than after a B fall, which leaves it charged through X7. Every arc edge is therefore timed after every one-input change that can lead to its start vector, and the table takes the largest delay, the largest slew and the largest energy over those histories. An entry whose histories differ by more than the arc bound is counted in the results. The walk through these (previous, start, next) vectors is an Euler circuit with the shortest linking moves added where the wanted ones do not balance, so a two-input XOR needs 17 steps for its 16 timed histories, and sky130 a21oi_2 needs 49 for 30. Each step lasts a fixed period, and each edge is measured with ``meas`` lines in the same deck. The deck records the time at which the input crosses its threshold, the times at which the output crosses its middle and slew thresholds, the output level at the end of the step and, on the table bench, the charge drawn from the input source and the supply. Delay runs from the input crossing to the output's middle crossing, and slew between the two slew crossings, divided by ``slew_derate_from_library``. Every crossing is the last one inside its step. Near threshold an input edge can couple the output across a slew threshold before the output switches (IHP xor2_1 at 0.45 V, B falling with A low), and its first crossing would give a slew nearly four times too long. The first crossing of the near threshold is recorded as well, and an edge whose first and last crossings differ is counted as non-monotonic in the results. On the paper bench the input pin is shaped by its driving ``inv_1``, so the deck also records the pin's own slew crossings, by the same thresholds and derate, and each row carries the pin slew of the history that gave its delay. On sky130 xor2_1 at 1.80 V the two histories of A rising with B low give 45.7 and 47.4 ps at the pin from a 10 ps source ramp, and a batch deck from the operating point gives 46.4 ps (``tests/test_paper.py``).

Hold before a timed edge
------------------------

The step of the walk is also the hold of each start vector before its timed edge. Near threshold a node that floats in the start vector creeps for microseconds, so the edge depends on how long the vector was held. Two cases were reproduced with plain batch decks outside the engine (``tests/test_dwell.py``):

==========================  ================================================  ====================  ======================  =====================
cell, condition             edge                                              after a short hold    from the operating      node
                                                                                                    point of the vector
==========================  ================================================  ====================  ======================  =====================
IHP xor2_1, 0.45 V, 25 C    A falls with B low, paper bench, delay            8577 ps after 64 ns   8784 ps                 net6, 0.20 to 0.08 V
IHP mux2_1, 0.45 V, 25 C    A0 rises with A1 high and S low, 2.61 ns into     3618 ps after 182 ns  3822 ps                 net3, 0.27 to 0.37 V
                            10.8 fF, table bench, rise slew
==========================  ================================================  ====================  ======================  =====================

In xor2_1, net6 lies between the series pull-ups XP0 and XP1 of the NOR stage. While A is high it discharges through XP1 towards net1, ever more slowly, and the falling A must charge it again before net1 can rise. In mux2_1, net3 lies between XN3 (A1) and XN4 (S). While A1 is high it follows net6 up through XN3, which conducts below threshold, and the falling net6 must discharge it. Both nodes creep about logarithmically in time, so each doubling of the hold moves the edge by a similar amount for many doublings.

The step therefore follows a dwell rule. Once every edge has settled, the walk is run again at twice the step, and the two are compared. If any arc edge, in delay or in slew (each the slowest of its histories), moves by a tenth of its arc bound or more, the longer step is taken and compared with twice itself in turn. At most twelve comparisons are made, so the step can grow by at most eleven doublings, and a step that still moves the edges fails the run. On the paper bench the rule is applied to the nominal cell, and every Monte Carlo sample starts from the step that it gives. On the table bench the settle time is doubled by the same rule at nine points of the first grid (its corners, the middles of its sides and its centre) before the rest of the grid runs, and every point of the table takes that settle time. The middles matter, because the hold weighs most at a middle load, where the creeping node and the output switch at similar rates. Each result records the step and the largest move of each comparison, so the accepted step is the settled one times two to the power of the number of moves less one. Note that the rule bounds the move per doubling, not the distance to the operating point. Where the creep is slow, the edge can still lie some way from its value after an endless hold. On sky130 xor2_1 at 1.80 V the walk's A to X fall with B high is 75.4 ps, against 76.2 ps from the operating point of its start vector (0.22 of the bound), while each doubling moves it by 0.03 of the bound or less. Four of its eight arc edges lie 0.16 to 0.22 of the bound below their start from the operating point, and the others above it by 0.073 at most (``scripts/dwell_probe.py operating-point`` on the same tree). A start from the operating point of every start vector would close that gap, but it costs a two-step deck per arc edge beside each walk (eight beside the 17 steps of an xor2_1 walk, each with its own operating point), which the CI budget cannot hold. It stands on ``signoff/pending``, and ``tests/test_dwell.py::test_walk_is_no_faster_than_an_endless_hold`` keeps the two cases as listed misses.

``scripts/dwell_cost.py`` ran the rule on the CI cells at their CI conditions on the tree of commit 2548bfe. ngspice's print step is a 25th of the step and its own error control sets the time points on every edge, so a longer step costs few points.

========================  ==============  ============  ===========  ==========================================  ============
cell                      condition       settled step  rule's step  largest move per doubling (share of bound)  time points
========================  ==============  ============  ===========  ==========================================  ============
sky130_fd_sc_hd__xor2_1   tt_025C_1v80    2 ns          2 ns         0.035                                       3984, same
sky130_fd_sc_hd__xor2_1   tt_025C_0v90    32 ns         32 ns        0.072                                       3820, same
sky130_fd_sc_hd__xor2_1   tt_025C_0v60    4.1 us        4.1 us       0.084                                       3727, same
sky130_fd_sc_hd__xor2_1   tt_125C_0v60    64 ns         256 ns       0.133, 0.101, 0.084                         3597 to 3858
sky130_fd_sc_hd__a21oi_2  tt_025C_1v80    2 ns          2 ns         0.055                                       8954, same
sky130_fd_sc_hd__a21oi_2  tt_025C_0v90    32 ns         64 ns        0.104, 0.099                                8491 to 8582
sky130_fd_sc_hd__a21oi_2  tt_025C_0v60    2.05 us       16.4 us      0.139, 0.123, 0.102, 0.075                  8024 to 8521
sky130_fd_sc_hd__a21oi_2  tt_125C_0v60    64 ns         512 ns       0.161, 0.137, 0.115, 0.096                  8255 to 8636
sg13g2_xor2_1             typ_1p20V_25C   2 ns          2 ns         0.062                                       4030, same
sg13g2_xor2_1             typ_0p70V_25C   4 ns          128 ns       0.133, 0.120, 0.112, 0.106, 0.101, 0.096    3984 to 4337
sg13g2_xor2_1             typ_0p45V_25C   64 ns         2.05 us      0.234, 0.209, 0.187, 0.154, 0.116, 0.053    3959 to 4354
sg13g2_xor2_1             typ_0p45V_125C  16 ns         64 ns        0.208, 0.111, 0.057                         3737 to 3966
sg13g2_mux2_1             typ_1p20V_25C   2 ns          2 ns         0.044                                       12216, same
sg13g2_mux2_1             typ_0p70V_25C   4 ns          4 ns         0.090                                       11979, same
sg13g2_mux2_1             typ_0p45V_25C   32 ns         16.4 us      ten, from 0.317 down to 0.038               11598 to 13902
sg13g2_mux2_1             typ_0p45V_125C  16 ns         128 ns       0.261, 0.232, 0.180, 0.098                  11433 to 12260
========================  ==============  ============  ===========  ==========================================  ============

The rule costs at most a fifth more time points per paper deck here, and nothing at nominal supply. It also spares reruns, because a longer step leaves slow Monte Carlo samples more room to settle. On the table bench each comparison costs the nine probes at the doubled settle time, while their runs at the accepted one are points of the grid. Nodes creep at nominal supply as well, only more slowly. In CI the table's settle time was doubled at four of the CI sample's eight cells and shipped corners, among them IHP mux2_1 at typ_1p20V_25C, whose output slew at the slowest input slew and smallest load grows by about 0.7 ps per doubling of its settle time (``runs/2026-12-21-ci-taskset.md``). The energy of an edge integrates the supply over its whole step, less the leakage at the step's end, so a creeping node moves it as well. At the 2.61 ns and 10.8 fF point of IHP mux2_1 at typ_0p45V_25C the energies moved by up to 4.9% from an 8.8 us to a 17.6 us settle time, and by 0.7% and 0.05% at the first grid's fastest slew with its smallest and largest load. The rule does not judge energy, which ``signoff`` compares within a factor of 1.35.

The rule is checked on the nominal cell only, not on each sample. On 1,000 samples of IHP xor2_1 at typ_0p45V_25C, from 100 ns to 400 ns of hold before A falls with B low, each sample moved by 0.088 of the bound per doubling at the median, 0.102 at the 90th percentile and 0.136 at most, where the nominal cell moved by 0.089 (``scripts/dwell_probe.py samples`` on the tree of commit 2548bfe).

Logic check
-----------

Before any timing at a condition, the nominal cell is run in the paper bench through every input vector in Gray-code order. Each output must end its step within 10% of the supply from the rail that its function gives. The deck measures these levels alone. A wrong level is retried with the period doubled, at most twelve times (from 2 ns to 8 us), so that a slow cell is not mistaken for a wrong one. A cell that still fails is not timed at that condition. A run that ngspice fails is an error of the check, never a functional failure.

Direct NLDM tables
------------------

At a shipped corner the first input slew index runs geometrically over five points from the nominal header's ``default_max_transition`` down by a factor of 150. The load index runs the same way up to the load at which the slowest output slew of the cell reaches that longest input slew, found from two probe loads at the fastest slew. This is the usual definition of ``max_capacitance``. The step period is the longest ramp plus ten times the slowest delay plus slew of a probe at the longest slew and largest load.

Below about 1 V the slowest output slew at no load already exceeds a nominal slew index (sky130 xor2_1 makes 152 ns of slew into 1 fF at 0.60 V), so the load top would fall below the light probe or below zero. At a corner the kit does not ship, the slew index is therefore the nominal one scaled by the ratio of the slowest fanout-4 output slew of the kit's ``inv_1`` at that corner to the same at the nominal corner, both at the fastest nominal slew; the fanout-4 load is four times the largest input capacitance of ``inv_1`` measured at the nominal corner. The first probe period scales with it, and the load top follows from the scaled slew top as above. A load top below the fanout-4 load is an error. Each output pin carries ``max_capacitance`` at the top of its load index; ``max_transition`` is not written yet. The factor came out at 33.5 (sky130, 0.90 V) and 3216 (0.60 V), and at 4.03 (IHP, 0.70 V), 78.8 (0.45 V) and 238 (0.40 V), all at 25 C, with 8.2 fF and 15.0 fF as the fanout-4 loads (``direct.corner_scale`` called on its own, at the commit that added it).

Index points are added where interpolation needs them, on the axis that needs them. Every table of delay and slew counts, and so does each default group, the entry-wise slowest of its side states, which bends where two states swap order. The first grid has five points per axis. From the tables themselves the miss of linear interpolation at the middle of each interval is predicted (the polynomial through the interval's ends and their neighbours, less the straight line), and where it exceeds half the arc bound (5% or 2 ps, whichever is larger) the middle joins that axis's index. Then every cell centre (the arithmetic middle of two neighbouring points in each axis, where the sign-off check also looks) is simulated and compared with bilinear interpolation of every table. A cell that misses by more than half the bound is split on the axis whose predicted miss is largest, and on the other too where that is within 80% of it or where neither prediction reaches a tenth of the bound (a kink that the grid does not show). A centre whose four corners did not move keeps its simulated miss. The predicted phase repeats at most three times and the simulated one at most four times, an axis stops at 24 points, and a table that still misses fails the run. Under the dwell rule sky130 xor2_1 at ss_n40C_1v35 needed the fourth simulated round: its centres missed by 1.17, 0.54, 0.60 and then 0.49 of the bound, at 16 by 10 points, because splitting a cell in the third round made new centres that missed more than the old. The sky130 inv_8 at its nominal corner needs 14 load points: its fall delay nears zero at slow input and light load, where the 2 ps floor of the bound is tight. The sky130 xor2_1 needs 19 slew points at 0.90 V and 20 at 0.60 V, mostly for its output slew tables.

An edge whose output has not crossed its far slew threshold three output slews before the next edge, or whose level is wrong at the end of its step, is rerun with the period doubled, at most three times. A point still unsettled after that fails the run. No value is ever filled in.

Input pin capacitance is the charge drawn from the input source over the swing, for rise and fall apart, at the fastest slew and smallest load, the largest over the side states. Leakage is the power of every source, supply and inputs, at the DC operating point of each static input state, with gmin at 1e-15 so that its own conductances do not swamp picowatts. The inputs count because gate current through the thin IHP oxide is close to half of that cell's leakage. The internal energy of an output edge is the supply energy over its step, less the standing leakage and half the load's CV\ :sup:`2`, the convention of the kit's own sky130 tables. Where another output rises in the same step (fa_1's SUM and COUT), the whole CV\ :sup:`2` of its load comes off too, since the supply charged it and no arc of that output's table is timed there.

Threshold variation
-------------------

Every transistor of the cell under test takes its own Gaussian shift of \|Vth\|, 3 sigma being 10% of its nominal Vth, NMOS and PMOS drawn independently. A positive shift is a larger \|Vth\|, a slower device, on either kind. The drivers and the load of the paper bench stay nominal. A transistor is one finger, so an instance of F fingers (IHP folds them with ``ng``, sky130 lists each) takes one draw with sigma/sqrt(F). Nominal Vth is extracted per kit, device type and finger geometry at the typical process and 25 C by the constant-current method at \|Vds\| = 50 mV and I = 100 nA x W/L. That nominal, and with it sigma, holds at every supply, temperature and process, because mismatch is a property of the device.

Both kits take the shift as an instance ``delvto``: sky130 on the inner BSIM4 ``M`` device of each ``sky130_fd_pr`` subcircuit, IHP on the inner PSP ``N`` device. The kit's subcircuits already set ``delvto`` (sky130's pfet_01v8_hvt holds -14 mV at tt), so the engine reads each device's value after the circuit is loaded. It writes that value plus the drawn shift divided by the device's gain, and reads it back. The gain is the signed change of extracted \|Vth\| per volt of ``delvto``. It is measured by the same extraction at the process and temperature of the condition where the shift is written, as a central difference over 20 mV either side of the value that the kit's subcircuit loads at that process. It is kept per geometry, process and temperature, and goes through the engine's cache like the nominal Vth. A larger ``delvto`` lowers \|Vth\| on sky130's pfet_01v8_hvt, so its gain is negative. Seeds come from SHA-256 of kit, cell, instance and sample index, so a sample carries the same shifts at every supply and temperature.

The gain moves with temperature and process. On sky130's pfet_01v8_hvt it is -0.9130 at tt and 25 C, -0.8755 at tt and 125 C, -0.8952 at ss and 125 C and -0.8525 at ff and 125 C. A shift divided by the gain at 25 C would therefore fall 4.1% short at tt and 125 C and 6.6% short at ff and 125 C. At 125 C the gains of sky130's nfet_01v8 lie between 1.0116 and 1.0153 over the three processes, and those of IHP between 1.0000 and 1.0041 (``vth.extract`` called on its own, on the tree of the commit that added this paragraph).

The DC proof (``make check-vth``) runs 1,000 sampled devices of each type and geometry that xor2_1 uses in one circuit at the typical process, once at 25 C and once at 125 C. It writes their shifts by the same rule, with the gain of each temperature, and extracts each Vth by the same method. Each sweep spans 50% either side of the \|Vth\| at its own temperature, which at 125 C lies up to 22% below the nominal. At both temperatures the sample sigma of the extracted \|Vth\| must lie within 10% of nominal/30, the specification's figure held apart from the sampler's own, with the nominal taken at 25 C. The least-squares slope of extracted \|Vth\| shift on drawn shift must lie within 10% of 1, so a gain of the wrong sign (slope -1) or a shift written without its gain (slope -0.91 on sky130's pfet at 25 C) fails. Note that a shift divided by the 25 C gain gives a slope of 0.96 on that pfet at 125 C, inside the bound. The sampler's own tests catch it, because they hold a 50 mV shift at 125 C to 0.5 mV. The planted fault that draws 10% of nominal instead of 10%/3, three times the specified sigma, fails the sigma bound by a factor of about three, and ``signoff`` runs it as a ``[[fault]]`` of both CI configurations. Under that fault one of the 1,000 sky130 pfet devices lies outside its sweep at 125 C, so that row fails for a missing crossing instead.

The table gives every geometry of both xor2_1 cells at both temperatures, from ``make check-vth VTH_CORES=2`` under ``taskset -c 2,3`` on the tree of the commit that added these rows. The nominal Vth and the sigma are those at 25 C in every row. The sigma ratio is the proof's sample sigma over nominal/30.

==========  =============  =========  ======  ===========  ================  =======  ===========  =====
kit         device         W/L (um)   temp    nominal Vth  sigma per finger  gain     sigma ratio  slope
==========  =============  =========  ======  ===========  ================  =======  ===========  =====
sky130      nfet_01v8      0.65/0.15  25 C    0.6938 V     23.13 mV          1.0113   1.005        1.000
sky130      pfet_01v8_hvt  1.0/0.15   25 C    0.8970 V     29.90 mV          -0.9130  1.029        1.000
ihp-sg13g2  sg13_lv_nmos   0.55/0.13  25 C    0.4590 V     15.30 mV          1.0000   1.035        1.000
ihp-sg13g2  sg13_lv_nmos   0.74/0.13  25 C    0.4565 V     15.22 mV          1.0000   1.007        1.000
ihp-sg13g2  sg13_lv_pmos   1.0/0.13   25 C    0.4507 V     15.02 mV          1.0045   1.007        1.000
ihp-sg13g2  sg13_lv_pmos   1.12/0.13  25 C    0.4502 V     15.01 mV          1.0045   1.020        1.000
sky130      nfet_01v8      0.65/0.15  125 C   0.6938 V     23.13 mV          1.0134   1.005        1.000
sky130      pfet_01v8_hvt  1.0/0.15   125 C   0.8970 V     29.90 mV          -0.8755  1.029        1.000
ihp-sg13g2  sg13_lv_nmos   0.55/0.13  125 C   0.4590 V     15.30 mV          1.0000   1.035        1.000
ihp-sg13g2  sg13_lv_nmos   0.74/0.13  125 C   0.4565 V     15.22 mV          1.0000   1.007        1.000
ihp-sg13g2  sg13_lv_pmos   1.0/0.13   125 C   0.4507 V     15.02 mV          1.0037   1.007        1.000
ihp-sg13g2  sg13_lv_pmos   1.12/0.13  125 C   0.4502 V     15.01 mV          1.0037   1.020        1.000
==========  =============  =========  ======  ===========  ================  =======  ===========  =====

Monte Carlo
-----------

A sample is one paper-bench deck with every transistor's ``delvto`` altered, timed through the same walk of histories as the nominal cell. It starts at the nominal cell's step period. An unsettled edge reruns the sample with the period doubled, at most three times. A sample whose static level is still wrong after that is a functional failure and one whose edge is still late is unsettled. Both are counted, and a condition with any of them gives no statistics at all, because the samples that did settle are the faster ones. It stands on ``signoff/pending`` with the counts.

Per arc and output edge the statistics are the mean, max, sigma/mean and the 0.135%, 50% and 99.865% quantiles. The mean, sigma/mean and each quantile carry a percentile bootstrap 95% interval, all taken from the same 1,000 resamples of the samples, and at least 10 samples are needed for them. Near threshold the draw error is large: at 200 samples it is several percent of a mean and about a tenth of a sigma/mean, so the interval is printed wherever the figure is. The delays are stored by sample index, so that a figure of the whole cell (the mean over its arcs, the largest sigma/mean) takes its interval from resamples of whole samples across the arcs. Sample i carries the same drawn shifts at every condition, so the change of mean delay between two conditions takes its interval from the same resampled samples at both, and is known more closely than either mean. A quantile comes from the samples only where N x min(q, 1 - q) >= 10, and otherwise from the better of a normal and a log-normal fit by likelihood, named in the results. At N = 50 and 200 both tails are therefore fitted.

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

  No training set is committed yet, because the plan's form does not hold the bound on sky130 with the counts it names. A probe with the table bench (``runs/2026-12-21-surrogate-probe.md``) interpolated the grid values of xor2_1 on their own across slew and load and, divided by the ``inv_1`` slew ratio, across supply and across temperature. With 9 nodes per axis the slew misses by 1.04 of the bound across slew and load. Thirteen supplies take 0.70 of it across supply, and 10, 70 and 140 C miss by 4.3 times across temperature. The misses sit at the knee where a slow input ramp starts to set the output slew, and the knee moves with supply and temperature in a way that the ``inv_1`` time scale does not follow. All at once, with 12 supplies, five temperatures from 10 to 140 C and 9 by 9 grids, 20 conditions outside the training set keep every delay within 0.84 of the bound while 10 of 15,520 slews miss it, and that training set costs about as much as the direct reference. IHP xor2_1 holds the bound at 20 conditions of its own with 11 supplies and three temperatures (0.86 of it at most), at about 4,300 decks. Design review rows M1 to M5 hold the cases and the candidates.

CI budget
  Budgets are kept as deck counts and CPU seconds per deck. The projection for the full locked CI sample is in ``runs/2026-12-20-ci-taskset.md``. With direct tables at all 20 cells and corners it does not fit 60 minutes on 2 cores, because the three-input cells need 49 to 55 steps per deck for their histories and IHP's PSP devices cost about three times sky130's per time point. So the locked CI configurations hold the paper's cells at the nominal and slow shipped corners only, with direct tables. Two more locked configurations, ``ci-sky130-predicted`` and ``ci-ihp-predicted``, hold the cheapest cell of each kit (sky130 ``inv_8``, IHP ``nand2_2``) at four typical-process corners, for the libraries that the surrogate writes. The paper's cells at the study corners are built by ``make ci-libs SET=ci-study`` outside CI and judged by ``signoff/ci-sky130-study.toml`` and ``signoff/ci-ihp-study.toml``, which add the study corners to the locked figures of the CI configuration.

Mapping and timed paths
-----------------------

Every library that asnear writes maps a small design in Yosys, and OpenSTA times the longest path of the mapped netlist, which ngspice then runs with the kit's transistor netlists. The designs lie under ``synth/``.

===============  ==================================================  =============================================
design           what it is                                          library
===============  ==================================================  =============================================
parity_compare   parity of two 16-bit words and their equality       any that holds an XOR, so every direct library
inv_chain        five inverters, each output loaded by four          one inverter (inv_8)
nand_parity      parity of eight bits                                one two-input NAND (nand2_2)
===============  ==================================================  =============================================

``abc -liberty`` cannot map onto our libraries. It refuses a library of fewer than three cell classes (both locked CI libraries have two), and of the six-cell libraries the sky130 one has no two-input AND or NAND, which ABC's ``map`` needs, and the IHP one has no inverter, without which ``&nf`` crashes (Yosys 0.69). So ``asnear.mapping`` reads the library's function strings and finds, for each of Yosys's generic gates, the smallest cell that realises it with its other inputs tied to a rail (a21oi_2 with B1 low is a NAND, xor2_1 with B high an inverter). A realisation that drives two pins of a cell from one gate input is taken only where no tie will do, because an edge on such an input moves two pins at once and no Liberty group times that. Among equals the smaller area wins, then the fewer tied pins, then the cell's name (sky130 xor2_1, xnor2_1 and a21oi_2 all have 8.7584 um\ :sup:`2`), and each record lists the realisation of every gate. ``abc -g`` then maps to the gates found, ``techmap`` puts the cells in, and the mapped netlist is written as Verilog and JSON. The gate fails when a generic gate is left, when the netlist holds a cell that the library lacks, when abc cannot build the design from the gates (a library that cannot express it) or when Yosys prints an error or warning, its own or relayed from ABC. The one relayed line let through is ABC's note that the network is combinational, which its ``scorr`` prints on every run of ``abc -g``. Yosys then proves the mapped netlist equal to the design at every output by SAT over a miter, with each cell's logic read by ``read_liberty`` from the same function strings. The inverter chain keeps each inverter as a module of its own until it is mapped, and its nets are kept, so that abc folds no pair of inverters and no side load is swept away. The gate counts the inverters on every stage of the mapped chain (four, and three beside the output port on the last).

OpenSTA (``sta/timed_path.tcl``) reads the library and the mapped Verilog with no wire load, so every net carries exactly the pin capacitances of the library. Every input has a slew of ten times the library's smallest slew index point (100 ps at sky130's shipped corners, 167 ps at IHP's, 322 ns at sky130 tt_025C_0v60, whose index is scaled with the corner's drive), so that the first stage lies inside its tables, and every output a 5 fF load. Where a cell has groups with ``when``, OpenSTA is run with ``sta_cond_default_arcs_enabled`` off, so that it times with those groups and leaves out the default group. The default group holds the slowest side state at every entry, whatever input edge gave it. On an XOR its rise table is the larger of A rising with B low and A falling with B high, so a path timed with it has no single set of side inputs in ngspice. With the default group OpenSTA's parity path on the CI library at tt_025C_1v80 is 919.5 ps, against 800.9 ps with the ``when`` groups and 797.1 ps in ngspice (``runs/2026-12-22-ci-paths.md``). The gate takes the ``when`` figure and the report gives the other beside it.

Each cell on the reported path takes the side state whose group is slowest at the input slew and load that OpenSTA reports, among those that give the reported input and output edges and agree with pins tied to a rail. A depth-first search over the other inputs, with three-valued simulation of the mapped netlist before and after the edge, finds levels that hold every side input at its state and move every path net with its reported edge. OpenSTA then times the same route again with those levels held by case analysis, and a different route fails the gate. The longest path from the same input with its other edge, to the same output, is timed the same way, because a swapped rise and fall can leave the longest of the two nearly unchanged while the other moves (sky130 inv_8 with its rise and fall tables swapped gave +9.5% on the chain's longest path at tt_025C_1v80 and -13.3% from the other edge, design review W3). ngspice runs the whole mapped netlist (``decks/path_bench.sp``), each cell the kit's subcircuit, the path's input ramping over the stated slew by the kit's thresholds and derate, the other inputs held, each output loaded by 5 fF. The arrival runs from the input's threshold crossing to the last output's, and the gate holds OpenSTA's arrival of both paths within 10% of it. The bench also measures each stage's output slew, and the report gives the largest difference of a stage's delay and of its output slew, and the stages whose slew or load lies outside their table, which OpenSTA extrapolates (on IHP the first load point can lie above a single pin's capacitance). OpenSTA takes the slew at a cell output from the cell's default group, the slowest state of every entry, even with the ``when`` groups in use and the side inputs held, so a cell whose states give very different slews is timed slow downstream (design review W12). As a hand check, each stage's delay is interpolated from its group's table at the slew and load that OpenSTA reports, and must agree with OpenSTA's within 1%. OpenSTA's slews are not checked this way, because it takes the largest transition of every enabled group into a pin, whichever input moved.
