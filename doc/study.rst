Supply and temperature study
============================

The study repeats the reference paper's voltage and temperature runs (title in translation: XOR Logic Gates: Impact of PVT Variability on Performance in 32nm Technology, section V) on every cell of both kits. Each cell sits in the paper bench, with the kit's ``inv_1`` driving each input and the kit's ``inv_4`` as load, at the typical process. The supply runs from 10% above nominal down into near- and subthreshold operation, at 25 C and 125 C. At every condition the nominal cell takes the logic check first. A cell that passes is timed for every arc, rise and fall, as a nominal device and over 200 Monte Carlo samples of per-transistor Vth shifts (3 sigma = 10% of nominal Vth). ``doc/method.rst`` has the method and the definitions of worst and mean delay.

==========  =====================================================  ===========
kit         supplies (V)                                           temperature
==========  =====================================================  ===========
sky130      1.98, 1.80, 1.62, 1.40, 1.20, 1.00, 0.90, 0.80, 0.70, 0.60  25 C, 125 C
ihp-sg13g2  1.32, 1.20, 1.08, 0.90, 0.80, 0.70, 0.60, 0.50, 0.45, 0.40  25 C, 125 C
==========  =====================================================  ===========

The run
-------

``make all-study`` runs each cell and condition as ``asnear study CELL --corner CORNER --samples 200``, one record each under ``build/results/study/n200``, and then ``asnear study-report``, which writes the tables below into ``doc/study_tables.rst``. The report refuses a record whose counts do not add up, a condition summarised from part of its samples, a missing condition, and a condition without statistics that has no row on ``signoff/pending``. CI runs the same on its four cells at their nominal and study corners with 50 samples (``make ci-study``).

RESULTS

.. include:: study_tables.rst
