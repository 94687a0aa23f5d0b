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

25. Replica with other diffusion lengths than the switches
==========================================================

The first drawn pair placed each replica finger alone on its diffusion, with
0.30 um on either side of the gate, while each switch finger shares its cs
column with a neighbour and has 0.30 um on its outer side and 0.85 um on its
inner side. The kit's nfet_01v8 shifts the threshold with these lengths (sa
and sb, with saref = sbref = 3 um), but only where an instance gives them,
and neither the schematic nor Magic's extraction writes them. One 6 um finger
at 2.5 uA needs 611.3 mV of V_GS alone and 597.2 mV as one of a pair. The
trim cannot remove that offset, because the tester reads the replica and the
switches differ from it, and no sign-off run could see it.

The replica is now drawn in two-finger islands (vss R vrep R vss) from the
same island function, with the switches' end and gap lengths and poly pitch
and a dummy poly at each break. Every finger of M1, M2 and MR therefore has
0.30 and 0.85 um on its two sides. The eight fingers of each device keep their
centroid at the row's centre, and the row turned through 180 degrees still
swaps M1 with M2. A unit test reads the row from the layout script and fails
where any finger of M1, M2 or MR has other lengths. It failed on the former
row. The row has four islands fewer, so the pair shrank from 26.10 x 8.62 um
to 23.90 x 8.62 um.

The trim bench was run at ss and ff on the extracted pair before and after
the redraw (`signoff sim signoff/kobolt.toml trim --corner ss` and
`--corner ff`, design runs on commit 4f58b0d and on the same files with the
redrawn pair). Each point was then run again by the bench command on a copy
of the extracted netlist with sa and sb written into every finger from the
drawn geometry. The results at -40 C and 1.62 V, and the range over -40, 27
and 85 C at 1.62 and 1.98 V, are listed below. The code was 17 at ss and 12
at ff in every run.

========  ======  =========  ===============  ===============  ================
corner    pair    netlist    eta, -40 C       eta, 6 points    V_T - V_rep,
                             1.62 V                            -40 C 1.62 V
========  ======  =========  ===============  ===============  ================
ss        before  extracted  0.3117           0.3105..0.3122   88.2 mV
ss        before  sa, sb     0.3195           0.3172..0.3195   77.9 mV
ss        after   extracted  0.3120           0.3108..0.3121   87.9 mV
ss        after   sa, sb     0.3115           0.3103..0.3120   88.6 mV
ff        before  extracted  0.2818           0.2810..0.2960   122.6 mV
ff        before  sa, sb     0.2888           0.2878..0.3015   114.0 mV
ff        after   extracted  0.2818           0.2810..0.2960   122.8 mV
ff        after   sa, sb     0.2812           0.2803..0.2953   123.4 mV
========  ======  =========  ===============  ===============  ================

With sa and sb written in, the former pair trimmed 0.0052 to 0.0078 higher
than its extraction showed. The redrawn pair reads within 0.0009 of its own
extraction at every point, and its extraction moved by at most 0.0003 against
the former one. The centring of the slow and fast corners about 0.30 did not
move, so the tester constant c stays at -98 mV. Five mismatch samples at -40 C
and 1.62 V (`--samples 5`, same runs) trimmed to 0.3135 to 0.3165 (ss) and
0.2855 to 0.2888 (ff) before, and to 0.3115 to 0.3165 and 0.2830 to 0.2890
after, with codes 13 to 20 and 8 to 14 in both. At tt the redrawn pair trims
to code 14 and 0.2995 to 0.3050 as extracted, 0.2989 to 0.3045 with sa and sb.

26. Tester's probe inside the bias loop
=======================================

vg was the bias amplifier's output node, brought straight out for the tester,
which reads it at every code through a probe and a meter of about 200 pF. With
200 pF on vg and on vrep the bias loop, broken at the trimmed code 14 at tt,
27 C and 1.8 V, had 28.0 deg of phase margin against 77.6 deg with the ports
open (design run of the stability bench on the extracted core, commit 4f58b0d
with the capacitors added to the deck). A series resistor at the amplifier
output would have carried the 5 uA string current and dropped 100 mV, and with
the 5 pF decoupling put a pole beside the 1.2 MHz crossover. The port is now a
branch of its own inside kobolt_vgbias, a 20 kohm res_high_po from the V_G node
to the vg pin, which carries only the meter's current. The same run then gives
80.5 deg with the meter on both ports and 77.6 deg without it. vrep is left
direct, because the replica node is the amplifier's reference input and no
loop gain passes through it. The stability bench now breaks the loop in both
cases at every corner, and its figure is the worse.

27. Outer M3 fingers weakened by diffusion stress
=================================================

With M3 halved to 32 fingers, the row first ran from the diffusion edge
straight into M3. An ngspice check on a netlist of the row that gives every
finger its own sa and sb (tt, 27 C) put the copy I(M3)/(16 ibias) 2.9% low, and
1.7% low for the former 64 fingers, because the outer fingers sit within 3 um
of the edge while the reference sits in the middle. No extraction writes sa and
sb, so the rows never showed it. Four dummy gates on vss now close each end of
the row, which brings the loss to 0.8% in the same check.

28. MIM spacing in a tighter floorplan
======================================

Closing the gaps between the lower MIMs of kobolt_gm to 1.0 um, and bringing
the head of Rs and the head of each RL near a MIM, failed DRC on capm.2b (met3
bottom plates at least 1.2 um apart) and capm.11 (capm at least 1.34 um from
unrelated met3, which includes the met3 of a via stack on a resistor head).
The gaps were set to 1.7 um, Rs moved to 1.9 um from Cc, and the MIMs of
kobolt_load moved up to 1.5 um above the resistor heads. A dummy tie below the
M3 row also crowded the vss columns beside it (met1.2), so the dummy gates are
tied above the row.

29. Common source still over its wiring budget at the new balance
=================================================================

With gm3 halved and RL at about 4 kohm, the redrawn cells extract 56.1 fF on cs
against its budget of 50 fF (37.1 fF in kobolt_gm, 18.9 fF in kobolt_pair),
from 57.4 fF before. Of the kobolt_gm part, 26.4 fF is the bottom plate of Cc
and the head of Rs to vss, which the 3 pF of Cc fixes, and 10.7 fF is the
capacitor to d under the met4 strip of Cc, in parallel with Cc. d carries
28.5 fF against its 40 fF.

At the new balance the gain is more sensitive to these loads. In design runs of
``signoff sim signoff/kobolt.toml gain --corner ss --at temp=85 --at vdd=1.62``
on the working tree, the worst point read 16.92 dB with ``--schematic`` and
15.33 dB on the extracted core, a loss of 1.58 dB. The same two runs on the
former cells and layout read 16.73 and 15.72 dB, a loss of 1.01 dB. On the
schematic, 56 fF from cs to vss alone cost 1.31 dB and 28.5 fF from d to vss
0.71 dB, while 22 fF on each IF output moved the gain by less than 0.02 dB.
The extracted worst corner stays above the design target of 15 dB by 0.33 dB,
and the budget miss is left as drawn.

30. Tone reader folding LO products onto the IF
===============================================

The gain reader resampled each waveform onto 64 points per IF period, 640 MS/s
at the 10 MHz IF, before it took the Fourier component. At the 1 GHz LO no LO
product lands on the IF that way, but at an LO of 430 MHz the product at three
times the LO (1.29 GHz) folds onto 10 MHz. The design review (DR-27) found the
reader giving 20.35 dB at tt there, where a reader on the simulator's own time
points gave 19.89 dB. The reader
now integrates the product with the phasor on the simulator's own time points,
with the window's ends interpolated, so nothing is resampled. Its unit test
holds a 1 mV IF tone beside a 20 mV product at 1.29 GHz on an uneven 10 ps
grid and must read the tone within 0.01 dB. The former reader read that
signal 26.4 dB high.

31. Third-order products that were not a floor
==============================================

The first linearity runs at tt on the extracted core read the third-order
products near -62 dBc at every level below 4 mV per tone, where a
third-order product falls by 2 dB for each dB of level. An IIP3 read from
such a floor would be a number from the wrong region, so the floor was
settled before the bench read any intercept.

Two tones at LO + 10 and LO + 12 MHz were run for 600 ns at tt, 27 C and
1.8 V, with code 14, and the products at 8 and 14 MHz were read over 100 to
600 ns. The runs used the large-signal transient in libngspice on the
netlists that `signoff sim signoff/kobolt.toml gain --corner tt` wrote for
the working tree of commit 4f58b0d (kobolt_gm, kobolt_pair and kobolt_load
extracted, kobolt_lo and kobolt_vgbias schematic). The products at each
setting are listed below, lower and upper product in dBc of their tones.

=======================================================  ===============  ===============
run                                                      1 mV per tone    4 mV per tone
=======================================================  ===============  ===============
10 ps, default tolerances                                -62.7 / -62.4    -52.2 / -51.9
5 ps                                                     -63.8 / -61.8    -52.2 / -51.8
2.5 ps                                                   -61.3 / -63.9    not run
10 ps, reltol 1e-4                                       -61.7 / -61.6    not run
10 ps, reltol 1e-5, abstol 1e-14, vntol 1e-8,            -61.9 / -61.7    -52.1 / -51.8
chgtol 1e-17
10 ps, Gear integration                                  -62.8 / -62.6    not run
=======================================================  ===============  ===============

The tone reader on the simulator's own time points and a reader on a
uniform 1 ps grid agreed within 0.01 dB, and a window of 200 to 700 ns moved
the products by at most 0.3 dB. The step, the tolerances, the integration
method, the reader and the window therefore do not set the products, and
they are not numerical.

They are no floor either. At 10 ps they read -75.1 / -72.1 dBc at 0.5 mV,
-62.7 / -62.4 dBc at 1 mV, -61.6 / -61.2 dBc at 2 mV and -52.2 / -51.9 dBc
at 4 mV per tone. From 0.5 to 1 mV they rise as a third-order product does.
From 1 to 2 mV they hold their level while their phase turns by about 30
degrees, so a second contribution of opposite sign cancels part of the first
there. The intermodulation is that of the circuit as simulated, and its
source in the circuit was not traced. Note that the kit's nfet_01v8 is not
smooth through V_DS = 0: a single switch finger at 0.87 V of gate voltage
gives a quadratic term of its drain current of -6.3 mA/V^2 below zero and
-5.4 mA/V^2 above it. Whether this part of the products comes from the
model rather than from the circuit was not shown.

What the solver adds shows on the bins of the 2 MHz grid where no product of
the two tones lands (4, 6, 16 and 18 MHz). At 1 mV per tone they read -84 to
-90 dBc at 10 ps, -70 to -80 dBc at 5 ps and -63 to -70 dBc at 2.5 ps with
the default tolerances, so a finer step alone raises the solver's noise to
the level of the products. The large-signal bench therefore keeps the gain
bench's 10 ps step and the default tolerances, reads its products at
P1dB - 16 dB and P1dB - 10 dB per tone, and gives IIP3 only where the
products rise by 3 +/- 0.3 dB per dB.

32. Bias amplifier tail and sink regulator out of saturation when cold
=======================================================================

The headroom bench (``python3 -m kobolt.bench margin``, which trims the die at
27 C and 1.8 V, holds the code and reads V_DS - V_DSAT of every conducting
device of kobolt_vgbias) was first run on the landed schematic at all twelve
points. The tail cascode read -145.3 mV at ss, -40 C, 1.62 V (V_DS 0.036 V
against V_DSAT 0.181 V) and -65.6 mV at tt, -40 C, 1.62 V. The tail sits at
vrep plus the input pair's V_SG, near 1.40 V, which leaves 0.22 V for two
devices. The sink regulator xsinkreg read 16.2 mV at ff, -40 C, 1.62 V and
39.6 mV at tt, -40 C, 1.62 V, because the 8 kohm Rcas drop also sits in its
branch. The tail cascode was removed, and the shorter Rcas of note 33 gave
xsinkreg its room.

33. Reference cascode in triode at the fast corner when hot
===========================================================

In the same run xprefcas read -115.8 mV at ff, 85 C, 1.62 V (V_DS 0.089 V
against V_DSAT 0.205 V). The reference diode closes through its cascode, so
V_SD of xpref and of xprefcas add up to V_SG of xpref, 0.408 V there, against
0.368 V of the two saturation voltages. No value of Rcas alone can hold both
devices 50 mV in saturation, and the review's 6.5 kohm would have left
xprefcas at about -31 mV. The mirror units were lengthened to l = 2 um, which
raises V_SG above the two saturation voltages, and the cascodes became units of
w = 40 um at l = 0.5 um, whose V_DSAT is 0.086 to 0.092 V. Rcas then splits the
room. At l = 3.3 um it left xprefcas 21.9 mV at the fs crossing at 85 C on the
extracted cell, where V_SG of both devices is lowest, and at l = 2.4 um xpref
fell below 80 mV at ss, -40 C. At l = 1.6 um the lowest margin over the three
corners and the four crossings at -40 and 85 C and 1.62 and 1.98 V is
53.2 mV (xprefcas, fs, 85 C), and xpref keeps 86.2 mV at ss, -40 C, 1.62 V
(extracted cell, design runs on the working tree).

34. Mismatch samples of the bias generator near triode at the slow cold corner
==============================================================================

Forty mismatch samples at ss, -40 C, 1.62 V through the headroom bench, on the
drawn cell with the input pair at w = 8 um, gave a lowest margin of -8.6 mV
and 14 samples below 50 mV. The tail carried up to 34% more current than its
mirror unit in single samples, which raised its V_DSAT, and it was the lowest
device in 23 samples. The input pair was widened to w = 16 um in four fingers a
side (ABBA twice), which lowers the tail node, and the tail left the list of
low samples. The rest are fingers of the sink xsink, whose drain sits at ncas
less the V_GS of xsinkcas, where ncas comes from the small cascode bias stack
of kobolt_gm. Widening xsinkcas raised the lowest sample to 17 mV but took
the slow and fast corners at 85 C to 48.4 to 50.0 mV, and widening or
shortening xsinkreg to compensate lowered them further, so both were
reverted. The record of the final cell is in the README, section 2.2, and the
samples stand open in signoff/pending.

35. Resistor-length slips are seen by LVS
==========================================

Once kobolt_vgbias was drawn, the planned circuit fault aimed at stability,
the bias amplifier's zero resistor at a tenth of its length, was simulated on
the schematic at all twelve points: the lowest phase margin fell from 72 to
69.3 deg, above the 45 deg limit. The vg port resistor at a tenth gave
69.1 deg. Neither is a fault that the stability row can catch. Drawn at a
tenth, the zero resistor also failed LVS ("xrzero is res_high_po W=1.41
L=20.5 in the schematic and W=1.41 L=2.05 in the layout"), so a resistor drawn
at the wrong length stops the extraction like any other drawing slip, and no
row runs. Both circuit faults are therefore slips in cells/kobolt.sp, which the
gain, model and start-up benches include: both LO inputs joined to lop, aimed
at the noise row, and the transconductor's cs pin typed as vss, aimed at the
main function row.

36. Gate swing raised by the drawn LO input
===========================================

With Clo turned so that its bottom plate is on lop and lon and the 20 fF wire
estimates replaced by the extraction, the trim bench read 0.5057 V of LO at
the gate at tt, 27 C and 1.8 V, against 0.5002 V before. The open-circuit LO of
each 50 ohm source was lowered from 0.5284 to 0.5227 V, which gives 0.5002 V
again.

37. Top routes too close to a MIM and to a via
==============================================

The first drawing of the top cell failed DRC in two places. The met3 stack
that joins vga to vg sat 0.4 um above the bottom plate of the Miller
capacitor in kobolt_vgbias, where a bottom plate needs 1.2 um to unrelated
met3 and its capm 1.34 um (capm.2b, capm.11). The met3 drop of gp ended at
the edge of its via2, which needs 0.065 um of met3 around it (m3.4). The stack
was moved 1.3 um above the plate and both gate drops were lengthened by
0.1 um, the gn drop with them so that the two stay alike. DRC and LVS then
passed.
