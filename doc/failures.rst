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

5. M4 without headroom
======================

With M4 a pfet_01v8, the load needed a source-gate voltage near 1.4 V at
1.6 mA, because the device's threshold is near 1 V at L = 0.5 um. M4 is a
pfet_01v8_lvt at the same length.

6. Cascode that did not work at RF
==================================

The impedance at d was 540 ohm at 1 GHz at tt. The line ncas had no
decoupling, so the gate of M3c followed its source through the bias generator.
A 2 pF MIM from ncas to vss, and a narrower M4, raised it to about 1 kohm.

7. Impedance at d below 1 kohm at ss
====================================

At ss the impedance at d stays at 0.90 to 0.92 kohm at 1 GHz, against the
plan's 1 kohm, because the 64 cascode fingers and the wire load put about
135 fF and 0.24 mS on d. The share k of the RF current that reaches the pair
still exceeds 0.77 in the block bench and the cg row is met with 3.8 dB to
spare, so no fix was made in this cut.

8. Bias that started dead
=========================

With the sink of the ncas generator cascoded by ncas itself, a supply ramp
left ncas at 0.06 V and d at 1.7 V, although the operating point was right. The
sink was left without a cascode, so that it starts from nbias alone.

9. String current set by a plain diode
======================================

With a plain diode as the reference of the bias lines, every copy in
kobolt_vgbias carried about 30% less current and drifted with temperature,
because the L = 0.15 um units saw 0.77 V on the diode and 0.3 to 0.4 V in the
cascoded copies. The copies were sized for the cascoded reference of
kobolt_gm, which the block bench now uses.

10. String current that followed the supply
===========================================

I_s moved by 1.8% between 1.62 and 1.98 V, because the top of the short
cascode unit followed vdd. An lvt device on ncas above it holds that node, and
I_s now moves by 0.4%.

11. Copies at the wrong ratio
=============================

The tail and second-stage currents came out 1.5 and 2 times their ratio,
because the PMOS reference sat at 0.15 V of drain voltage and the copies at 0.6
to 1.4 V. Every copy is cascoded and L is 1 um, with L = 2 um cascodes against
the drift that DIBL gave the ratio over temperature.

12. Bias amplifier floor
========================

V_G could not go below 0.11 V at ff and 85 C. The first stage's output topped
out near V_rep + V_SG while the output device needed about 1 V of gate drive in
triode. The loads and the output device are lvt, the output device is wider,
and the second stage runs at 15 uA. It regulates down to 0.05 V.

13. Shared library without its start-up file
============================================

The gain bench gave M3 2.07 mA where the block bench gave 1.59 mA with the same
netlist. The ngspice shared library reads no .spiceinit, so the kit's models
ran without the hsa compatibility mode. The simulator class replays the
start-up file, and fails where there is none.

14. A spinning simulator thread
===============================

Each bench run took about twice its single-thread time in CPU, because the
shared library started a second OpenMP thread that spins while it waits. The
simulator class sets num_threads to 1 before loading a circuit.

15. Trim codes out of range
===========================

With a 4.4 mV LSB the trimmed codes of the tt samples spread from 0 to 31 and
5 of 40 dies were untrimmable (eta_yield 0.875). The copy of the bias current
into the string uses L = 0.15 um units, whose mismatch moves I_s by about 15%
(one sigma). The sink now takes two units, the LSB is 10 mV, which costs at
most 0.0024 in eta, and the fixed part is 24 kohm, so the codes of 120 samples
span 3 to 28.

16. Code step that did not happen
=================================

The stability bench gave the same margin at codes 0 and 31. Its control block
altered the code sources to {vdd}, which the control language does not read,
and ngspice only printed "Unable to determine the value". The code is a
parameter, changed with alterparam and reset.

17. Operating point of a ramped supply
======================================

The start-up bench compared the end of the ramp with an operating point taken
at 0 V of supply, because a PWL source gives its time-zero value to the
operating point. The supply and bias sources carry DC values of their own.

18. Fast dies trimmed low
=========================

With the constant c taken from the typical die at 27 C, the trimmed eta of the
schematic spanned 0.2735 to 0.3123, and every fast die at -40 C and 1.62 V lay
between 0.2735 and 0.2835. V_T - V_rep fell by up to 0.33 mV/K at ff while
Delta rose by only 0.16 mV/K, and the typical constant sat at one end of the
process spread. The replica feed was halved to 20 uA, so V_rep sits deeper in
weak inversion and falls faster with temperature. Over -40 to 85 C the trimmed
V_T - V_G then moves by 0 mV at ss, -7 mV at tt and -18 mV at ff. The constant
c is -101 mV, chosen so that the slow and fast corners lie symmetric about
0.30, and the fixed part of the string was shortened from 24 to 12.6 kohm to
keep the codes centred. The trim run at tt, ss and ff on the schematic then
gave 0.283 to 0.3155 at the corners and 0.280 to 0.320 over the 120 samples at
-40 C and 1.62 V, with codes 6 to 26. On the extracted core, with the LO drive
reset to 0.500 V at the gate and c at -98 mV, the sign-off run on commit
ef00a18 gave 0.281 to 0.312 at the corners and 0.278 to 0.3185 over the
samples. The plan's target of 0.28 to 0.32 is missed by 0.002 at the lowest
fast sample, because V_T - V_rep differs by about 20 mV between the slow and
fast corners and one tester constant cannot follow it.

19. MIM top plate read as wiring
================================

A MIM drawn with a full met4 top plate extracted 51 fF from each IF output to
vss, and 120 fF directly between d and cs under Cc. Magic counts met4 over the
met3 bottom plate although the capm plate lies between them. The top plate is
now joined by one met4 strip down its centre, which removes that figure at a
plate resistance well under an ohm.

20. Replica drain coupling on the IF nets
=========================================

The first drawn pair put 16.9 fF on each of ifp and ifn against an aim of
15 fF, about 7.5 fF of it coupling between neighbouring drain and cs strips
across the gate. A wider poly pitch and narrower straps removed little of it.
The net stays within its 30 fF budget together with the load's side, so it was
left as drawn.

21. Common source over its wiring budget
========================================

As extracted, cs carries 57.6 fF against its budget of 50 fF (38.4 fF in
kobolt_gm, 19.2 fF in kobolt_pair). Of this, 11.1 fF is one capacitor to d that
Magic places under the met4 strip of Cc's top plate, in parallel with Cc, and
14.7 fF is coupling in the pair between the cs and drain columns. A strip of
0.4 um instead of 1.6 um brought the sum only to 53.7 fF, so the strip was
kept. The extracted core loses 0.17 dB of gain at the worst corner against the
schematic with estimated loads, and the budget miss is left as drawn.

22. Noise of a transistor counted twice
=======================================

The first model bench summed every vector that a .noise run with device
contributions leaves. ngspice gives a MOSFET's total as onoise.NAME and each of
its parts (id, 1overf, igb and others) under a longer name, and a resistor's
total as onoise_NAME with _thermal and _1overf parts, so the transistors were
counted about twice. The bench now keeps only the names that no other name
extends, and refuses a run whose totals do not add up in power to the output
spectrum within 1%. The first version of that check used numpy's default
absolute tolerance of 1e-8, far above densities near 1e-17 V^2/Hz, and passed
any sum. Its unit test caught this, and the tolerance is now relative only.

23. Noise run without an AC input
=================================

The benches' RF source has no AC magnitude, because the transient needs none.
.noise then warned that its input source had no AC value and aborted. The
model bench sets the input source's AC magnitude to 1 for each noise run and
back to 0 after it.

24. Hard switching converges slowly in the harmonic model
=========================================================

With C_p = 0 the voltage at cs jumps each time both switches turn off, and the
gain of the harmonic model converges like 1/N: with the switches' conductance
ramping over 50 mV, N = 128 reads 0.061 dB above gm3 (2/pi) sin(pi eta) RL and
N = 256 0.015 dB. The limit test therefore gives N itself, and converged()
doubles N rather than adding a few harmonics at a time, so that the step it
compares is not much smaller than the error. On the extracted core C_p and the
gate capacitances smooth cs, and N = 16 to 32 settles within 0.01 dB.
