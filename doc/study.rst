Supply and temperature study
============================

The study repeats the reference paper's voltage and temperature runs (title in translation: XOR Logic Gates: Impact of PVT Variability on Performance in 32nm Technology, section V) on every cell of both kits. Each cell sits in the paper bench, with the kit's ``inv_1`` driving each input and the kit's ``inv_4`` as load, at the typical process. The supply runs from 10% above nominal down into near- and subthreshold operation, at 25 C and 125 C. At every condition the nominal cell takes the logic check first. A cell that passes is timed for every arc, rise and fall, as a nominal device and over 200 Monte Carlo samples of per-transistor Vth shifts (3 sigma = 10% of nominal Vth). ``doc/method.rst`` has the method and the definitions of worst and mean delay.

==========  ==========================================================  ===========
kit         supplies (V)                                                temperature
==========  ==========================================================  ===========
sky130      1.98, 1.80, 1.62, 1.40, 1.20, 1.00, 0.90, 0.80, 0.70, 0.60  25 C, 125 C
ihp-sg13g2  1.32, 1.20, 1.08, 0.90, 0.80, 0.70, 0.60, 0.50, 0.45, 0.40  25 C, 125 C
==========  ==========================================================  ===========

The run
-------

``make all-study`` runs each cell and condition as ``asnear study CELL --corner CORNER --samples 200``, one record each under ``build/results/study/n200``, and then ``asnear study-report``, which writes the tables below into ``doc/study_tables.rst``. The report refuses a record whose counts do not add up, a condition summarised from part of its samples, a missing condition, and a condition without statistics that has no row on ``signoff/pending``. ``make ci-study`` runs the same on the four CI cells at their nominal and study corners with 50 samples, and CI runs it on both xor2_1 at the lowest 25 C study supply (``make ci-study CI_STUDY_SET=lowest``), which is what its budget holds.

Results
-------

The figures below come from the 240 records of ``make all-study`` described in ``runs/2026-12-21-all-study.md``, through the generated tables at the end of this page: every cell of both kits at every study condition. 239 records were made at commit b966853 and one, IHP mux2_1 at typ_0p40V_125C, at 1bbe905, which differs from b966853 in the allow list of ngspice messages and in no deck (design review E8).

Every cell passed its logic check at every condition, down to 0.60 V on sky130 and 0.40 V on IHP, and every Monte Carlo sample settled with its levels right, so every condition is summarised. Slow samples needed reruns at some low-supply conditions (up to 161 reruns of 144 samples, sky130 xor2_1 at tt_025C_0v70), which the conditions table counts. The IHP cells needed at most 18 reruns over all conditions of a cell (buf_8), where the run of 2026-12-20 needed up to 102 at one condition (a21oi_1 at typ_0p45V_125C). The dwell rule now lengthens the step at low supply, which leaves slow samples room to settle.

**Supply.** At plus and minus 10% around nominal the worst delay falls by 12.7 to 17.7% and grows by 20.4 to 27.9% at 25 C. As in the paper, the step down costs more than the step up gains. At 125 C both moves are a few points smaller (10.8 to 15.5% and 17.2 to 23.2%).

**Low supply.** Below 90% of nominal each step down costs more than the one before, until the subthreshold exponential takes over. At 25 C the sky130 worst delay grows 3,500 to 9,600 times from 1.62 V to 0.60 V, and the IHP one 280 to 430 times from 1.08 V to 0.40 V. The step from 0.70 V to 0.60 V alone multiplies the sky130 worst delay by 5.3 to 7.3, where the paper's last step (0.6 V to 0.5 V) multiplied it by 2.7 to 4.1. At 125 C the same spans cost 95 to 157 times on sky130 and 44 to 63 times on IHP.

**Temperature.** At nominal supply the IHP cells are 1.6 to 6.5% slower at 125 C than at 25 C, the ordinary sign. The sky130 cells at 1.80 V sit at or past the supply where the temperature coefficient of delay changes sign: inv_8, xor2_1, mux2i_1, a21oi_2 and fa_1 are 0.6 to 3.8% faster at 125 C, and xnor2_1 is unchanged to 0.1%. Below the crossing the delay falls with temperature, and by more the lower the supply. At the lowest study supply the 125 C mean delay is 3.6 to 5.3% of the 25 C one on sky130 (0.60 V) and 17.8 to 19.7% on IHP (0.40 V).

**Temperature sign.** The supply at which the change of mean delay from 25 C to 125 C passes zero lies between 1.00 V (a21oi_1) and 1.15 V (buf_8) on IHP. On sky130 it lies at 1.97 V for a21oi_2, 1.90 V for inv_8, 1.85 V for fa_1 and 1.79 V for xnor2_1, while xor2_1 and mux2i_1 are faster at 125 C at every study supply (xor2_1 by 2.3% at 1.98 V). The nominal device gives the same supply to within 0.007 V, and the arc edges of a cell cross over a band around it (sky130 xnor2_1 from 1.26 to 1.94 V, 31 of the 36 edges of fa_1 from 1.55 to 1.97 V). Half the edges of sky130 mux2i_1 change sign between 1.17 and 1.34 V although its mean never does, so the crossing of a cell is a property of its mean, not of every arc.

**Spread.** The sigma/mean of the worst arc edge grows as the supply falls and shrinks with temperature at low supply, where a Vth shift weighs more against the smaller thermal voltage at 25 C. At nominal supply and 25 C it is 1.4 to 5.8%. At the lowest supply and 25 C it reaches 58% on sky130 (xor2_1) and 32% on IHP (a21oi_1), and at 125 C 28% (mux2i_1) and 21% (a21oi_1). Each of these is one draw of 200 samples. Near threshold such a sigma/mean carries a draw error of a tenth to a third of itself and a mean one of 2 to 6%, at 95%, (``doc/results.rst``, Draw error of one IHP edge), while a change between two conditions carries less, because every condition takes the same draws. The tables below were written before the records kept their sample delays, so they give no intervals; ``asnear study-report`` now prints them beside every mean and sigma/mean, and a new ``make all-study`` is needed to write them here.

.. include:: study_tables.rst
