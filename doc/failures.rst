.. ----------------------------------------------------------------------------
.. failures.rst      design failures met, with cause and fix
.. ----------------------------------------------------------------------------

========================
Kobolt design failures
========================

Each note gives what failed, its cause and its fix, in the order met.

1. Sizes read as metres
=======================

A deck with ``w=160u`` stopped with "could not find a valid modelname". The
kit's models run with ``scale=1e-6``, so the width became 160 pm. Sizes are
written in micrometres without a suffix.

2. V_G set from the plan's threshold
====================================

A first duty-cycle run with V_G at 0.10 to 0.20 V gave eta of 0.22 to 0.28,
and eta did not rise with V_G. The switches barely conducted: at 10 mV the
peak current was 10 uA, and the gate charge left in the difference of the two
runs reached 10% of it. The switch threshold is near 0.6 V at tt, not 0.45 V,
so eta = 0.30 needs V_G near 0.37 V. The string was sized for a Delta of about
0.24 V instead of a V_G near 0.15 V.

3. eta rises more slowly with V_G than the arcsine relation
===========================================================

Between V_G of 0.25 and 0.33 V eta rose by 0.44 per volt, where
eta = 1/2 - arcsin((V_T - V_G)/A)/pi gives 0.79 per volt. V_T is the gate
voltage at 10% of the peak current, and the peak grows with V_G, so V_T rises
by about a tenth of each V_G step. The tester therefore uses the design
constant c taken at eta = 0.30, and the budget uses the measured slope.

4. A save list outlived its transient
=====================================

After a transient that saved two vectors, the next operating point had no
vrep vector and the trim search stopped. ngspice keeps a save list for every
later analysis. The bench clears it with ``delete all`` after each transient.
