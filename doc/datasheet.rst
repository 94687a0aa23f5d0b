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
IF load is a 1.5 kohm resistor and a 1.1 pF MIM capacitor to ground on each
side, so the pair carries no DC current and its source and drains sit at 0 V.

Each switch gate sits at V_G and takes a 0.5 V peak LO through a 1.5 pF MIM
capacitor. V_G lies below the switches' threshold V_T, so both switches are off
for part of each LO half-period (OFF-overlap). A switch conducts for the share
eta = 1/2 - arcsin((V_T - V_G)/A_LO)/pi of each period. The bias generator
takes V_G from a replica of the switch, drawn in the pair's own row, less a
voltage that a 5-bit res_high_po string sets. A code chosen per die at wafer
test sets eta to 0.30, and V_G then follows the threshold over temperature and
supply.

kobolt_gm, kobolt_pair and kobolt_load are drawn, extracted and simulated from
their extraction (capacitance only). kobolt_lo and kobolt_vgbias are simulated
from their schematics with estimated wire loads. Every figure below names the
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
       operation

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
on commit 02fb470 (the CI run, 20 min 12 s on 8 cores), with the drawn cells
extracted. The gain, duty-cycle,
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
     - lowest phase margin of the M4 loop and the bias loop
     - -40 and 85 C, 1.62 and 1.98 V
   * - startup
     - settling of V_G and supply current after the supply ramp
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
model reads 0.19 to 0.35 dB low at every corner (model_cg in section 4).

The model bench (``python3 -m kobolt.model_bench``) trims the die, reads the
operating point and the LO at each gate from a transistor transient of the
whole mixer, tabulates g(V) and the capacitances of each extracted switch over
its gate swing, and reads gm3, the admittance at d, Cc, Rs and C_p from AC runs
of the extracted kobolt_gm and kobolt_pair, and RL and the IF capacitance from
the extracted kobolt_load with the 0.2 pF next stage. Nothing is typed in. The
elements of the typical run (tt, 27 C, 1.8 V, ``make datasheet`` on commit
02fb470) are:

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

Below 1 MHz the estimate is flat, because the switches' flicker reaches the IF
only through beta, which is a few uS. Above 1 MHz it rises to about 3 nV/rtHz
near 10 MHz. There Cc, whose high-pass corner with Rs lies near 10 MHz, passes
noise from d into cs at the IF itself, and the frozen-phase average counts it
at the output, while a commutating pair moves such a source to the LO
sidebands. The estimate therefore overstates the noise there. The rise was not
split by device.

6.3 Folding factors
-------------------

alpha is the sum of |p^(n)|^2 relative to gm3^2, where p^(n) carries the RF
voltage at f + n f_LO into the IF load current at f. beta is m1^(0), the IF
load current per volt at a switch gate. Both are given at 100 kHz against eta,
with C_p as extracted and with C_p = 0, the memoryless values of the
reference (Generalized Noise Analysis of Active Mixers by Simple Linear Periodic
Time-Varying Circuit Model, section II). The switches' gate capacitances stay
in the network at C_p = 0, so beta does not fall to zero there. The eta of
each row is set through V_G from eta = 1/2 - arcsin((V_T - V_G)/A_LO)/pi, with
V_T taken where a switch conducts 10% of its conductance at the LO crest. At
the trimmed bias this gives eta = 0.307 at the typical point, against 0.304 and
0.305 from the trim bench at 27 C in the CI run.

.. include:: tables/sweep.rst

.. image:: kobolt_alpha_beta.png
   :alt: alpha and beta against eta

7 Layout
========

The drawn cells and the wiring capacitance of each budgeted net, from
``signoff extract signoff/kobolt_core.toml`` and ``python3 -m kobolt.wiring``
on commit ef00a18, are listed below. The budget holds for the net over all
drawn cells.

.. list-table::
   :header-rows: 1

   * - net
     - kobolt_gm
     - kobolt_pair
     - kobolt_load
     - total
     - budget
   * - d
     - 39.7 fF
     -
     -
     - 39.7 fF
     - 40 fF
   * - cs
     - 38.4 fF
     - 19.2 fF
     -
     - 57.6 fF
     - 50 fF
   * - gp, gn
     -
     - 8.9, 8.5 fF
     -
     - 8.9, 8.5 fF
     - 30 fF
   * - ifp, ifn
     -
     - 17.0 fF
     - 8.9 fF
     - 25.9 fF
     - 30 fF

cs misses its budget as extracted. 11.1 fF of it is one capacitor to d that
Magic places under the met4 strip of Cc's top plate, in parallel with the 3 pF
of Cc. The model takes C_p from the extracted cells and holds this wiring.

.. image:: kobolt_gm.png
   :alt: kobolt_gm layout

.. image:: kobolt_pair.png
   :alt: kobolt_pair layout

.. image:: kobolt_load.png
   :alt: kobolt_load layout

The cells pass DRC in KLayout and Magic and LVS, and their own rows
(``signoff run signoff/kobolt_core.toml``) are given in the README.

8 Verification
==============

Two circuit faults and one layout fault are planted by ``signoff run`` in a
copy of the project, and each must fail its row or check. Both circuit faults
sit in blocks that stay schematic, because a slip in a drawn cell's schematic
is seen only by LVS. The figures they give below come from design runs of the
model and stability benches at every corner on a patched copy, made before
commit 02fb470. In the CI run each fault failed its row.

.. list-table::
   :header-rows: 1

   * - fault
     - slip
     - caught by
   * - lo_cap_on_lop
     - second LO capacitor's top plate on lop in kobolt_lo, both gates in phase
     - noise row, 10500 to 26500 nV/rtHz at all 12 points
   * - miller_cap_tenth
     - bias amplifier's Miller capacitor at a tenth of its width in
       kobolt_vgbias
     - stability row, 25.4 to 31.2 deg at all 12 points
   * - pair_replica_drain
     - one replica finger's drain on the ifn strap in the pair's layout
     - LVS of kobolt_pair

The process crossings that the corners leave out were run outside CI on the
extracted core and on the schematics (``make crossings``,
``make crossings-schematic``). Their results are in doc/crossings.rst and
doc/crossings_schematic.rst. The model bench was run there on its own
(``make crossings-model``, doc/crossings_model.rst) on the extracted core: the
noise estimate lies between 1.07 and 1.67 nV/rtHz and the model's gain within
0.19 to 0.35 dB of the transistors' at all 16 points.
