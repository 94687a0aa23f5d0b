.. ----------------------------------------------------------------------------
.. datasheet.rst      kobolt downconversion mixer datasheet
.. ----------------------------------------------------------------------------

===============================================
Kobolt single-balanced OFF-overlap mixer
===============================================

1 Design
========

Kobolt is a single-balanced, current-commutating downconversion mixer for the
sub-GHz receiver of a wireless microcontroller, built from 1.8 V devices of the
SKY130 PDK. An NMOS common-source transconductor (M3 with its cascode M3c and a
PMOS load M4) turns the RF voltage at its gate into a current. A 3 pF MIM
capacitor Cc couples that current into the common source cs of an NMOS
switching pair, and a 5 kohm res_high_po resistor Rs returns cs to ground. The
IF load is a 4 kohm resistor and a 0.4 pF MIM capacitor to ground on each
side, so the pair carries no DC current and its source and drains sit at 0 V.
M3 carries 0.8 mA, a 1:16 copy of the 50 uA bias input. Its transconductance
is set at half of what the gain alone would ask, with RL raised to hold the
gain, because the swing at cs limits the input compression point (section 7).

Each switch gate sits at V_G and takes a 0.5 V peak LO through a 1.5 pF MIM
capacitor. V_G lies below the switches' threshold V_T, so both switches are off
for part of each LO half-period (OFF-overlap). A switch conducts for the share
eta = 1/2 - arcsin((V_T - V_G)/A_LO)/pi of each period. The bias generator
takes V_G from a replica of the switch, drawn in the pair's own row, less a
voltage that a 5-bit res_high_po string sets. A code chosen per die at wafer
test sets eta to 0.30, and V_G then follows the threshold over temperature and
supply.

All five blocks, kobolt_gm, kobolt_pair, kobolt_lo, kobolt_vgbias and
kobolt_load, are drawn, extracted and simulated from their extraction
(capacitance only), and no row simulates a block from its schematic. The top
cell kobolt that joins them is drawn too, and its own rows simulate it
extracted as a whole (section 8.1). The vg pin for the tester is a
branch of its own, a 20 kohm res_high_po from the V_G node, so that the
tester's probe stays outside the bias loop. Every figure below names the
netlist it comes from and the run that made it.

2 Ports
=======

The top cell kobolt has the following ports.

.. list-table::
   :header-rows: 1

   * - port
     - direction
     - description
   * - vdd, vss
     - supply
     - 1.62 to 1.98 V, ground
   * - ibias
     - input
     - 50 uA into the pin from a source at vdd
   * - rf
     - input
     - RF from a 50 ohm source, AC-coupled on chip
   * - lop, lon
     - input
     - anti-phase LO sinusoids from 50 ohm sources, 0.5 V peak at each gate
   * - trim4 to trim0
     - input
     - trim code, static levels at vdd or vss, trim4 the MSB
   * - ifp, ifn
     - output
     - differential IF at 0 V DC, loaded by 0.2 pF each in the testbenches
   * - vrep, vg
     - output
     - replica voltage and switch gate bias for the tester, unloaded in
       operation, vg through a 20 kohm branch

Kobolt has no logic. The trim code is a set of static pins that the tester
drives and that the bias generator decodes with pass gates. There is therefore
no logic testbench, no OpenROAD flow and no logic fault.

3 Operating conditions
======================

The corners below are those of the specification. Each row sweeps temperature
and supply at each corner as listed in section 4. The LO is 1 GHz, the RF tone
1.01 GHz and the IF 10 MHz unless a figure says otherwise.

.. list-table::
   :header-rows: 1

   * - corner
     - devices
     - resistors, capacitors
     - supply
     - temperature
   * - tt
     - typical
     - typical
     - 1.8 V
     - 27 C
   * - ss
     - slow
     - low resistance, high capacitance
     - 1.62 V
     - -40 C
   * - ff
     - fast
     - high resistance, low capacitance
     - 1.98 V
     - 85 C

4 Electrical characteristics
============================

The table below gives every row of the specification at each corner, with the
least and greatest figure over the row's temperatures and supplies and the
margin to the nearer limit. It comes from ``signoff run signoff/kobolt.toml``
in a run of ``.ci/run`` on a clean clone of commit 4006edf, with every block
extracted. The tables and plots were drawn from a run of the same command on
the working tree of commit 355a128, which holds the same circuits, layouts and
benches, and whose figures equal those of the CI run. The gain, duty-cycle,
supply-current, stability and start-up figures are transistor-level results.
The noise figure is a model estimate from .noise at 16 frozen LO phases (see
section 6), and model_cg compares the model's gain with a transistor
transient. eta_untrimmed is the spread before trim at code 16. It is a
stretch row, reported and gating nothing, and the fast corner at -40 C lies
below 0.27 before trim (negative margin).

.. include:: tables/rows.rst

The rows and their temperatures and supplies are:

.. list-table::
   :header-rows: 1

   * - row
     - figure
     - temperatures and supplies
   * - function_tt
     - conversion gain, tt alone
     - 27 C, 1.8 V
   * - cg
     - conversion gain, differential IF over RF at the M3 gate
     - -40 and 85 C, 1.62 and 1.98 V
   * - eta_trimmed, eta_untrimmed
     - duty cycle, RF off, 10 mV across each switch, code trimmed at 27 C
     - -40, 27 and 85 C, 1.62 and 1.98 V
   * - eta_yield
     - share of 40 mismatch samples inside 0.27 to 0.33
     - -40 C, 1.62 V
   * - noise
     - input-referred DSB noise at a 100 kHz IF (model estimate)
     - -40 and 85 C, 1.62 and 1.98 V
   * - model_cg
     - model gain less transistor gain, magnitude
     - -40 and 85 C, 1.62 and 1.98 V
   * - idd
     - supply current with ibias, LO and RF running
     - tt, 27 C, 1.8 V
   * - stability
     - lowest phase margin of the M4 loop and the bias loop, the tester ports
       open and with 200 pF on each
     - -40 and 85 C, 1.62 and 1.98 V
   * - startup
     - settling of V_G and supply current after the supply ramp
     - -40 and 85 C, 1.62 and 1.98 V
   * - vgbias_margin
     - lowest V_DS - V_DSAT of the bias generator's conducting devices, at
       least 50 mV (the project's own row); 69.7 to 99.3 mV
     - -40 and 85 C, 1.62 and 1.98 V

.. image:: kobolt_corners.png
   :alt: Conversion gain and noise estimate at each point of the sign-off run

5 Duty cycle and trim
=====================

5.1 Trimmed duty cycle
----------------------

The trim is made once at 27 C and 1.8 V and the code is held. The plot below
shows the trimmed eta of the sign-off run over temperature at each corner and
supply (extracted pair).

.. image:: kobolt_eta_temperature.png
   :alt: Trimmed eta against temperature at tt, ss and ff

The 40 mismatch samples of each corner are trimmed at 27 C each and measured at
-40 C and 1.62 V. Their codes and trimmed eta from the same run are:

.. include:: tables/samples.rst

Before trim, at the mid code 16, eta spreads over the eta_untrimmed range of
section 4, because the string current and the resistors vary with process.

5.2 Tester procedure
--------------------

At 27 C and 1.8 V the tester reads vrep, then steps the code up from 0 and
reads vg at each code until vrep - vg passes A_LO sin(pi (1/2 - 0.30)) + c with
A_LO = 0.5 V and c = -98 mV, and keeps the code whose reading lies nearest. The
constant c serves every die, because the tester cannot tell a die's process
corner. It was chosen on the extracted pair so that the slow and fast corners
and their samples lie about symmetric around 0.30. A reading that is missing,
not a number, outside its plausible range or not one LSB from the last raises
an error. A die whose code would fall outside 0 to 31, or whose V_G falls
below the amplifier's range, is untrimmable and counts as a yield miss. The
procedure is kobolt/tester.py.

The vg pin is a branch of its own, a 20 kohm res_high_po from the V_G node, so
the tester's probe of about 200 pF stays outside the bias loop. The tester
waits 20 us after each code before it reads vg. A meter of 10 Mohm input
resistance reads vg about 1 mV low (0.8 mV at V_G = 0.4 V), a tenth of an LSB
and the same at every code.

6 Gain and noise model
======================

6.1 Model
---------

kobolt/model.py is a linear periodically time-varying model of the core. It
solves the node equations of d, cs, ifp and ifn with harmonic transfer
matrices: M3 as gm3 into d with g_d and C_d, Cc from d to cs, C_p and Rs at
cs, each switch as its conductance g(V) with its gate and channel
capacitances between cs and its IF node, and RL with the IF capacitance at each
output. The LO-driven ripple that the gate charges put on cs is solved first,
so that a small voltage at a switch gate reaches the IF through g'(V) v_DS
and through the charge it moves. N harmonics are doubled until the gain moves
by less than 0.01 dB. Against the transistor transient of the same bench the
model reads 0.14 to 0.23 dB low at every corner (model_cg in section 4).

The model holds for kobolt's AC-coupled pair alone, whose switches carry no DC
current. Each switch is tabulated at 0 V drain-source voltage and M3 is a fixed
transconductance, so a DC tail current through the pair, and M3 leaving
saturation while both switches are off, lie outside it. The model therefore
does not implement the topology of the reference (Generalized Noise Analysis of
Active Mixers by Simple Linear Periodic Time-Varying Circuit Model, section II)
and does not reproduce its OFF-overlap result with a DC tail (section III).
The DC tail input of kobolt/model.py serves one unit test of the conductance
path, and the model bench never sets it.

The model bench (``python3 -m kobolt.model_bench``) trims the die, reads the
operating point and the LO at each gate from a transistor transient of the
whole mixer, tabulates g(V) and the capacitances of each extracted switch over
its gate swing, and reads gm3, the admittance at d, Cc, Rs and C_p from AC runs
of the extracted kobolt_gm and kobolt_pair, and RL and the IF capacitance from
the extracted kobolt_load with the 0.2 pF next stage. Nothing is typed in. The
elements of the typical run (tt, 27 C, 1.8 V, ``make datasheet``, a design
run on the working tree of commit 4cebc1e, every block extracted) are:

.. include:: tables/elements.rst

6.2 Noise estimate
------------------

The noise is an estimate. ngspice has no periodic noise analysis, so the bench
runs .noise at 16 frozen LO phases with each gate held at V_G plus the LO it
sees at that phase, through its own RB, and averages the output spectra. That
gives the IF-band noise of the switch channels, RL, Rs, RB and the bias
generator. The transconductor's transistors are left out of that average and
folded with alpha from their density near 1 GHz, referred to the M3 gate. The
switches show no flicker noise at 0 V drain-source voltage, so their flicker
is taken as a gate-referred density from .noise of one conducting switch and
weighted by |beta|^2. The input-referred DSB density is sqrt(S_out / (2 CG^2))
at the M3 gate, with the 50 ohm RF source resistor noiseless.

The model's gain and noise for the trimmed bias and for eta = 0.5 at the
typical point are:

.. include:: tables/model.rst

.. image:: kobolt_gain_noise.png
   :alt: Model conversion gain and noise estimate against IF frequency

Below 1 MHz the estimate is flat, and the switches' flicker adds 0.046 nV/rtHz
to it at 100 kHz. Kobolt's low flicker has another cause than the OFF-overlap
of the reference. There a DC tail current flows through the switches, and
their flicker reaches the output by modulating the duty cycle of that current
and by charging the tail capacitance (section I), which the OFF-overlap
reduces (section III). In kobolt no DC current flows in the switches, so a
switch's flicker modulates no output current. It reaches the IF only through
the ripple that the LO's gate charge puts on cs and on the IF nodes, which
beta (3.2 uS at the typical point) measures.

Above 1 MHz the estimate rises to about 3 nV/rtHz near 10 MHz. There Cc, whose
high-pass corner with Rs lies near 10 MHz, passes noise from d into cs at the
IF itself, and the frozen-phase average counts it at the output, while a
commutating pair moves such a source to the LO sidebands. The rise is an
artifact of the method and overstates the noise there.

A transient of the whole mixer with seeded white sources checks the method
(``make noise-transient``, recorded in doc/noise_transient.rst). It holds four
sources alone (M3's channel at d, Rs and each RL), sized from .noise of M3 and
from 4kT/R, and reads the gain in the same run. In a design run on the
working tree of commit 450ab43 (tt, 27 C, 1.8 V, extracted core, 25 us at a
20 ps step) it gave 1.95 nV/rtHz from 60 kHz to 1 MHz (spread 1.0 dB) and
1.60 nV/rtHz from 1 to 9.5 MHz (spread 0.4 dB), against 1.94 nV/rtHz from the
model for the same four sources. The estimate thus lies within the transient's
spread near 100 kHz and 1.7 dB high above 1 MHz. The run leaves out the other
sources and was made at tt alone, so the frozen-phase estimate stays the noise
row's figure.

6.3 Folding factors
-------------------

alpha is the sum of |p^(n)|^2 relative to gm3^2, where p^(n) carries the RF
voltage at f + n f_LO into the IF load current at f. beta is m1^(0), the IF
load current per volt at a switch gate. Both are given at 100 kHz against eta,
as extracted and for the memoryless network, in which every capacitance that
reaches cs is set to zero: C_p, C_d (which reaches cs through Cc) and every
gate and channel capacitance of the switches. Cc and the IF capacitance stay.
This is the memoryless limit of the reference (section II) taken on kobolt's
own network. With no charge moved and no DC current, v_DS stays at 0 there, so
the memoryless beta is 0 at every eta and kobolt's beta comes entirely from
the capacitance at cs and the switches' gate charge. A unit test checks the
limit against the time averages of the instantaneous conductances on a network
shaped like kobolt's.

At the typical point the model gives alpha 0.076 and beta 3.2 uS as extracted,
and 0.239 and 0 memoryless. The eta of each row is set through V_G from
eta = 1/2 - arcsin((V_T - V_G)/A_LO)/pi, with V_T taken where a switch
conducts 10% of its conductance at the LO crest. At the trimmed bias this
gives eta = 0.307 at the typical point, against 0.2993 to 0.3048 from the trim
bench at tt in the sign-off run of section 4. The sweep comes from the model
run of section 6.1.

.. include:: tables/sweep.rst

.. image:: kobolt_alpha_beta.png
   :alt: alpha and beta against eta

7 Large signals
===============

The input compression of kobolt is set by the pair. During the overlap both
switches are off, so the RF current charges the capacitance at cs, and while a
switch conducts in triode the IF voltage appears at cs. The swing at cs moves
the switches' conduction windows against V_T - V_G of about 0.29 V. Its RF part
scales with gm3 at a given gain, which is why M3 carries 0.8 mA and RL is
about 4 kohm (doc/balance.rst).

Input levels are peak amplitudes at the M3 gate, in dBm as
V_peak^2 / (2 x 50 ohm). P1dB uses one tone at LO + 10 MHz. IIP3 uses two equal
tones at LO + 10 and LO + 12 MHz at P1dB - 16 dB and P1dB - 10 dB per tone,
each level its own 600 ns transient read over its last 500 ns, and is given
only where IM3 rises 3 +/- 0.3 dB per dB. IIP2 uses the same tones and levels
with IM2 at 2 MHz in the differential output and a 5 mV offset source in series
with the M1 gate that raises it, a bench stimulus that stands for one sign of
the switches' mismatch. The common-mode IM2 is read at 2 MHz on
(ifp + ifn)/2. The figures below come from the large-signal bench in the CI
run of section 4 (every block extracted). They are the project's own stretch
rows, printed and gating nothing.

.. list-table::
   :header-rows: 1

   * - figure
     - tt, 27 C, 1.8 V
     - ff, -40 C, 1.98 V
     - ff, -40 C, 1.62 V
     - target
   * - input P1dB
     - 33.3 mV (-19.6 dBm)
     - 26.6 mV (-21.5 dBm)
     - 27.5 mV (-21.2 dBm)
     - 35 mV (-19.1 dBm)
   * - IIP3
     - -9.8 dBm
     - -11.6 dBm
     - -11.4 dBm
     - -10 dBm
   * - IM3 slope
     - 3.12
     - 3.11
     - 3.10
     - 3 +/- 0.3
   * - IIP2, 5 mV offset raising the M1 gate
     - +31.1 dBm
     -
     -
     - +30 dBm
   * - common-mode IM2 intercept
     - +9.2 dBm
     -
     -
     -

The fast corner when cold has the highest gain and the lowest compression
point of the twelve points. IIP2 is read on the leaf cells joined without the
top level's wiring. The IM2 of the differential output rose 2.4 dB per dB
between the two levels, so the figure is not an intercept. The table gives the
figure read at the higher level, the lower of the two. The pair is not
balanced on its own, so IIP2 depends on the offset's sign. With the offset
lowering the M1 gate, IIP2 misses the +30 dBm target. The bench runs the
raising sign only. The third-order products below about 4 mV per tone are the
circuit's and not a numerical floor (doc/failures.rst, note 31).

The swings at the compression point at tt are -0.18 to +0.23 V at cs and
+/-0.14 V at each of ifp and ifn, and the mean of cs rises by 15 mV. ifp and
ifn sit at 0 V DC and swing below ground at the compression point by 0.14 V at
tt and by up to 0.151 V over every point of doc/large_signal.rst (ss with high
resistance, -40 C, 1.98 V, a design run made before kobolt_lo and
kobolt_vgbias were drawn), so the next stage must accept inputs down to
-0.16 V about ground and must draw no DC current from them, because RL sets their DC level and any
current through the pair's drains would put DC current into the switches.

A blocker at LO + 30 MHz desensitises a 1 mV wanted tone at LO + 10 MHz by
1 dB at 28.8 mV (-20.8 dBm) at tt and ss (-40 C, 1.62 V) and at 24.3 mV
(-22.3 dBm) at ff (85 C, 1.98 V), while the mean of cs rises by 6 to 9 mV
(``make blocker``, design runs on the working tree of commit 2f9ff11,
extracted core with kobolt_lo and kobolt_vgbias as schematics,
doc/blocker.rst). ``make large-signal`` ran the bench at all twelve points and
the sixteen crossing points in design runs on the same cells
(doc/large_signal.rst). Its lowest P1dB is 25.8 mV (ff, -40 C, 1.98 V), its
lowest IIP3 -12.6 dBm (sf, -40 C, 1.62 V), and IIP2 at the five tt points,
with the offset raising the M1 gate, lies between +30.0 and +31.5 dBm.

8 Layout
========

The pair is one row of two-finger islands, the switches sharing cs and the
replica sharing vrep, so that every finger of M1, M2 and MR has the same
diffusion lengths on its two sides (0.30 and 0.85 um). M3 and M3c form one
stacked row of 32 fingers each with the mirror reference in its middle and
four dummy gates at each end. kobolt_lo holds its two Clo and two RB in mirror
image, each Clo with its bottom plate on the driven lop or lon side.
kobolt_vgbias places its matched mirror units interleaved in one row of
two-finger islands, its input pair ABBA twice in a well of its own, and the
fixed part and 31 units of its string in one row with a dummy at each end.

The cells pass DRC in KLayout and Magic and LVS, and each has one row of its
own on its extracted netlist (``signoff run signoff/kobolt_core.toml``, in the
CI run of section 4). Their sizes and rows are listed below.

.. list-table::
   :header-rows: 1

   * - cell
     - size
     - area
     - row, limit
     - tt
     - ss
     - ff
   * - kobolt_gm
     - 102.4 x 96.3 um
     - 9861 um^2
     - |Z_d| at 1 GHz, at least 800 ohm
     - 1897 ohm
     - 1708 ohm
     - 1993 ohm
   * - kobolt_pair
     - 23.9 x 8.6 um
     - 206 um^2
     - switch on-resistance, at most 150 ohm
     - 73 ohm
     - 53 ohm
     - 108 ohm
   * - kobolt_lo
     - 60.6 x 34.8 um
     - 2110 um^2
     - LO at the gate over LO at lop, at least 0.92
     - 0.958
     - 0.963
     - 0.951
   * - kobolt_vgbias
     - 94.6 x 84.4 um
     - 7982 um^2
     - largest code-step deviation from the mean step, at most 2 mV
     - 0.03 mV
     - 0.03 mV
     - 0.30 mV
   * - kobolt_load
     - 29.2 x 38.5 um
     - 1124 um^2
     - IF pole, 50 to 200 MHz
     - 69 MHz
     - 78 MHz
     - 64 MHz

The wiring capacitance of each budgeted net, from ``signoff extract
signoff/kobolt_core.toml`` and ``python3 -m kobolt.wiring`` in a design run of
the cells of commit 355a128, is listed below. The budget holds for the net
over all drawn cells.

.. list-table::
   :header-rows: 1

   * - net
     - kobolt_gm
     - kobolt_pair
     - kobolt_lo
     - kobolt_load
     - total
     - budget
   * - d
     - 28.5 fF
     -
     -
     -
     - 28.5 fF
     - 40 fF
   * - cs
     - 37.1 fF
     - 18.9 fF
     -
     -
     - 56.1 fF
     - 50 fF
   * - gp, gn
     -
     - 8.5, 8.2 fF
     - 11.5 fF
     -
     - 20.0, 19.7 fF
     - 30 fF
   * - ifp, ifn
     -
     - 16.1 fF
     -
     - 5.8 fF
     - 21.8 fF
     - 30 fF

cs misses its budget as extracted. 10.7 fF of it is one capacitor to d that
Magic places under the met4 strip of Cc's top plate, in parallel with the 3 pF
of Cc. Likewise 8.6 fF of kobolt_lo's share of each gate net lies in parallel
with Clo. The model takes C_p from the extracted cells and holds this wiring.
Over the whole top (section 8.1) d carries 28.8 fF, cs 57.3 fF, gp 20.9 fF,
gn 20.7 fF, ifp 29.2 fF and ifn 29.1 fF.

.. image:: kobolt_gm.png
   :alt: kobolt_gm layout

.. image:: kobolt_pair.png
   :alt: kobolt_pair layout

.. image:: kobolt_lo.png
   :alt: kobolt_lo layout

.. image:: kobolt_vgbias.png
   :alt: kobolt_vgbias layout

.. image:: kobolt_load.png
   :alt: kobolt_load layout

8.1 Top cell
------------

The top cell kobolt is 202.3 x 146.8 um (29,703 um^2). kobolt_gm stands at
the left with rf and ibias at the left edge, the pair sits against Cc with
kobolt_lo above it and lop and lon at the top edge, symmetric about the pair's
centre line, and kobolt_load lies to the right, turned so that ifp and ifn
reach it as mirror images and leave at the right edge. kobolt_vgbias lies
below the pair, and vdd, vss and the trim pins are at the bottom edge, vrep
and vg at the right edge. The supply straps are 2 um of met2, which carry
about 0.5 mA/um.

``signoff run signoff/kobolt_top.toml`` checks the top by DRC in KLayout and
Magic, LVS against cells/kobolt.sp with the five block schematics, and
extraction, and simulates the extracted top. The same bench runs the five
blocks' own extractions joined alone at the same code. The figures below come
from the CI run of section 4.

.. list-table::
   :header-rows: 1

   * - row, limit
     - point
     - extracted top
     - blocks alone
   * - conversion gain, at least 12 dB
     - tt, 27 C, 1.8 V
     - 17.61 dB
     - 17.64 dB
   * - conversion gain, at least 12 dB
     - ss, 85 C, 1.62 V
     - 15.30 dB
     - 15.33 dB
   * - change of the LO amplitude at gp or gn, within 1 %
     - tt, ss, ff
     - -0.087, -0.078, -0.098 %
     - 0.5005, 0.5024, 0.4980 V at gp

Magic's antenna check on the top (``make antenna``) finds no violation, so
the cells hold no protection diode and the simulated netlists no diode
capacitance or leakage. The highest ratio in the blocks alone is that of
nbias in kobolt_gm on met4, 357 against a limit of 400.

.. image:: kobolt.png
   :alt: kobolt top cell layout

9 Verification
==============

Two circuit faults and one layout fault are planted by ``signoff run`` in a
copy of the project, and each must fail its row or check. Every block is drawn,
so a slip in a block's schematic is seen only by LVS, and LVS also compares the
length of every resistor. Both circuit faults are therefore slips in the top
level cells/kobolt.sp, which the gain, model and start-up benches include. The
figures below come from the fault runs of the sign-off run of section 4, and
for the second fault from a design run of the gain bench at all 12 points on
the working tree of commit 8a17594 with the patch applied.

.. list-table::
   :header-rows: 1

   * - fault
     - slip
     - caught by
   * - lo_inputs_on_lop
     - both LO inputs of the LO block joined to lop in cells/kobolt.sp, both
       gates in phase
     - noise row, 21676 to 46278 nV/rtHz at all 12 points
   * - gm_cs_on_vss
     - the transconductor's cs pin typed as vss in cells/kobolt.sp, Cc
       grounded
     - function_tt row, -52.3 dB at tt; the cg row reads -49.3 to -56.2 dB at
       all 12 points
   * - pair_replica_drain
     - one replica island's drain on the ifn strap in the pair's layout
     - LVS of kobolt_pair

The process crossings that the corners leave out (ss with high resistance, ff
with low resistance, sf and fs, each at -40 and 85 C and 1.62 and 1.98 V) were
run outside CI with every block extracted by ``make crossings`` on commit
4cebc1e (doc/crossings.rst). Every row held there: conversion gain of at least
16.26 dB (fs, 85 C, 1.62 V), trimmed eta of 0.284 to 0.315, phase margin of at
least 68.8 deg, start-up within 3.59 us, supply current of at most 0.966 mA,
noise estimate of 1.58 to 2.50 nV/rtHz, model_cg of 0.12 to 0.24 dB and a
saturation margin in the bias generator of at least 53.2 mV. The schematic
crossings (doc/crossings_schematic.rst) and the model bench alone at the
crossings (doc/crossings_model.rst) were run on commit 80bd3b0, after the bias
generator's headroom was mended and before kobolt_lo and kobolt_vgbias were
drawn, and every row held there too.

The antenna check is the project's own, because signoff does not check
antennas. It fails on any violation and on any error of its own, and its
tests run it on a drawn gate whose wire has a known ratio.

The frozen-phase noise estimate was checked at tt against a seeded transient
of the whole mixer on the extracted core, recorded in doc/noise_transient.rst
(section 6.2).
