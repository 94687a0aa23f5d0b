<!-- ----------------------------------------------------------------------------
     README.md      kobolt downconversion mixer IP
     ---------------------------------------------------------------------------- -->

# Kobolt

Kobolt is a single-balanced, current-commutating downconversion mixer for the
sub-GHz receiver of a wireless microcontroller, built from 1.8 V devices of the
SKY130 PDK. An NMOS transconductor turns the RF voltage into a current, which a
MIM capacitor couples into the common source of an NMOS switching pair. The pair
carries no DC current and runs in OFF-overlap: its gate bias V_G sits below
threshold, so both switches are off for part of each LO half-period. V_G follows
a replica of the switch through a 5-bit resistor string, and a code chosen per
die at wafer test sets the duty cycle eta to 0.30.

## 1 Block diagram

The mixer has five leaf blocks, joined in `cells/kobolt.sp`.

```
                 +--------------+  d   Cc   cs +--------------------+ ifp +-------------+
   rf ---------->| kobolt_gm    |-----||------>| kobolt_pair        |---->| kobolt_load |--> ifp
   ibias ------->| M3, M3c, M4  |              | M1, M2, replica MR |---->| RL, CL      |--> ifn
                 | ibias mirror |              +--^------^------+---+ ifn +-------------+
                 +--+--------+--+                 |gp    |gn    | vrep
                    |nbias   |ncas             +--+------+--+   |
   lop, lon ------- | ------ | -------------->| kobolt_lo  |   |
                    |        |                 | Clo, RB    |   |
                    |        |                 +-----^------+   |
                    v        v                       | vg       |
                 +---------------------------------+-+----------+--+
   trim4..0 ---->| kobolt_vgbias: replica feed, amplifier,          |--> vrep, vg (test)
                 | string, sense tree                               |
                 +--------------------------------------------------+
```

kobolt_gm holds the only ibias input diode. kobolt_vgbias connects gates only
to its mirror line nbias and cascode line ncas. kobolt_gm, kobolt_pair and
kobolt_load are drawn, and kobolt_lo and kobolt_vgbias stay schematic.

## 2 Results

The figures below come from `signoff run signoff/kobolt.toml` in the CI run
on commit 02fb470, in which kobolt_gm, kobolt_pair and kobolt_load are
simulated from their extracted layouts (capacitance only) and kobolt_lo and
kobolt_vgbias from their schematics with estimated wire loads. The code of each
run is trimmed at 27 C and 1.8 V by the tester procedure and then held. Every
figure is a transistor-level ngspice result, except noise, which is a model
estimate from .noise at 16 frozen LO phases, and model_cg, which compares the
model with a transistor transient. The datasheet, `doc/datasheet.rst`, gives
each row with its margin.

| row | limit | tt | ss | ff | source |
|---|---|---|---|---|---|
| function_tt, conversion gain at tt, 1.8 V, 27 C | >= 12 dB | 18.16 dB | | | extracted core |
| cg, conversion gain, -40 and 85 C, 1.62 and 1.98 V | >= 12 dB | 17.12 to 19.30 dB | 15.72 to 18.10 dB | 17.84 to 20.32 dB | extracted core |
| eta_trimmed, -40, 27, 85 C, 1.62 and 1.98 V | 0.27 to 0.33 | 0.2995 to 0.3050 | 0.3105 to 0.3122 | 0.2810 to 0.2960 | extracted core |
| eta_untrimmed, code 16 (stretch, reported) | 0.27 to 0.33 | 0.289 to 0.295 | 0.315 to 0.317 | 0.260 to 0.276 | extracted core |
| eta_yield, 40 samples at 1.62 V and -40 C | >= 0.95 | 1.00 | 1.00 | 1.00 | extracted core |
| idd, supply current with ibias | <= 2.2 mA | 1.763 mA | | | extracted core |
| stability, lowest phase margin | >= 45 deg | 76.9 to 78.1 deg | 75.8 to 77.0 deg | 78.1 to 79.2 deg | extracted core |
| startup, settling after the supply ramp, worse of two ibias orders | <= 10 us | 3.58 to 3.60 us | 3.66 to 3.72 us | 3.51 to 3.54 us | extracted core |
| noise, 100 kHz IF, input-referred DSB (estimate) | <= 8 nV/rtHz | 1.11 to 1.61 nV/rtHz | 1.15 to 1.70 nV/rtHz | 1.05 to 1.55 nV/rtHz | model, extracted core |
| model_cg, model gain less transistor gain | <= 1 dB | 0.22 to 0.30 dB | 0.19 to 0.26 dB | 0.24 to 0.35 dB | model against extracted core |

The ss corner pairs slow devices with low resistance and high capacitance, the
ff corner fast devices with high resistance and low capacitance. In the same
run the mismatch samples trim to codes 9 to 21 (tt), 12 to 25 (ss) and 8 to 18
(ff), and their trimmed eta lies between 0.2968 and 0.3060 (tt), 0.3086 and
0.3185 (ss) and 0.2780 and 0.2888 (ff). The plan's target of 0.28 to 0.32 for
every sample is therefore missed by 0.002 at the lowest fast sample, while the
specification's limits hold with 0.008 to spare. The largest part of the spread
is the difference of V_T - V_rep between the slow and fast corners, which one
tester constant cannot follow.

The worst-corner gain on the extracted core is 15.72 dB, against 15.88 dB on
the schematic with estimated wire loads (design run of the gain bench at tt,
ss and ff on commit 9fceb7d, with the former 300 ns transient). The gain bench
runs 200 ns at steps of 10 ps and reads its tones over the last 100 ns. Against
the former run of 300 ns at 5 ps it read within 0.005 dB at tt in a design
run, in a third of the time. The stability bench breaks the bias loop at the
trimmed code and at 8 codes either side, and the start-up bench ramps the
supply with ibias present and with ibias arriving 2 us after the supply has
settled. The late order sets the startup figure.

At the process crossings that the corners leave out (ss with high resistance,
ff with low resistance, sf and fs, each at -40 and 85 C and 1.62 and 1.98 V),
`make crossings` on commit 5abf3b3 ran every bench on the extracted core and
recorded the output in `doc/crossings.rst`. Every row held there: conversion
gain of at least 16.46 dB (ff with low resistance, 85 C, 1.62 V), trimmed eta of
0.283 to 0.312, phase margin of at least 76.3 deg, start-up within 3.70 us and
supply current of at most 1.76 mA. The kobolt_gm deck read |Z_d| of at least
822 ohm (sf, -40 C, 1.62 V) and I(M3)/(32 ibias) of 0.968 to 1.017. The same run
on the schematics (`make crossings-schematic`, `doc/crossings_schematic.rst`),
in which the three drawn cells carry no estimated wire loads because their
extraction replaces them, also met every row, but read I(M3)/(32 ibias) of 0.903 to 0.949 at sf and 1.050
to 1.078 at fs, outside the 5% that the current budget allows. The schematic
writes M3 as one device of 64 fingers and the reference as one of 2, where the
drawn cell extracts every finger on its own. The cause was not traced further,
because the rows simulate the drawn cell.

The noise estimate lies between 1.05 and 1.70 nV/rtHz at every corner, most
of it the transconductor's own noise folded from the LO sidebands (0.96 to
1.49 nV/rtHz) and the IF-band noise of RL, Rs and the switches (0.44 to
0.81 nV/rtHz). The switches carry no DC current, so their flicker noise reaches
the IF only through the charge that the LO moves on cs. The model puts its
leakage beta at 2.8 to 4.2 uS, and it adds at most 0.025 nV/rtHz. The model
and the two circuit faults are described in the datasheet.

The figure below plots the conversion gain and the noise estimate of each
point of the sign-off run. It is drawn by `doc/datasheet.py` from the run's
values.

![Conversion gain and noise estimate over corners, extracted core](doc/kobolt_corners.png)

## 3 Layout

kobolt_gm, kobolt_pair and kobolt_load are drawn by `layout/kobolt_layout.py`
(`make layout`), which writes their GDS into build/gds. The switching pair is
one row of 6 um fingers at L = 0.15 um, with M1, M2 and the replica MR
interleaved on one centroid, end dummies, and a dummy poly at each break of the
replica's own diffusion. In kobolt_gm the cascode M3c and M3 form one stacked
device with x3 in shared diffusion, the mirror reference sits inside the same
diffusion, and Cc lies on the edge that faces the pair. kobolt_load is drawn in
mirror image. Every MIM top plate is joined by one met4 strip down its centre,
because Magic reads a full met4 plate over the met3 plate as wiring
capacitance although the capm plate screens it.

`signoff run signoff/kobolt_core.toml` checks the three cells: no DRC error in
KLayout or Magic, an LVS match, extraction, and one row of each cell's own on
its extracted netlist. The rows below come from the CI run on commit 02fb470
and equal those of commit ef00a18.

| cell | size | row | limit | tt | ss | ff |
|---|---|---|---|---|---|---|
| kobolt_gm | 105 x 100 um | impedance at d at 1 GHz, Cc branch taken out | >= 800 ohm | 982 ohm | 883 ohm | 1026 ohm |
| kobolt_pair | 225 um2 | switch on-resistance at the LO crest | <= 150 ohm | 73 ohm | 53 ohm | 108 ohm |
| kobolt_load | 1976 um2 | IF pole with 0.2 pF outside | 50 to 200 MHz | 81 MHz | 89 MHz | 76 MHz |

The kobolt_gm deck also prints I(M3)/(32 ibias), which is 0.996 (tt), 0.972
(ss) and 1.017 (ff) on the extracted cell.

The wiring capacitance of each budgeted net is listed below. It is the sum of
every extracted capacitor that touches the net, to vss and to other nets, from
`signoff extract signoff/kobolt_core.toml` and `python3 -m kobolt.wiring` on
commit ef00a18. The budget holds for the net over all drawn cells.

| net | kobolt_gm | kobolt_pair | kobolt_load | total | budget |
|---|---|---|---|---|---|
| d | 39.7 fF | | | 39.7 fF | 40 fF |
| cs | 38.4 fF | 19.2 fF | | 57.6 fF | 50 fF |
| gp | | 8.9 fF | | 8.9 fF | 30 fF |
| gn | | 8.5 fF | | 8.5 fF | 30 fF |
| ifp | | 17.0 fF | 8.9 fF | 25.9 fF | 30 fF |
| ifn | | 17.0 fF | 8.9 fF | 25.9 fF | 30 fF |

As extracted, cs misses its budget by 7.6 fF. Of d and cs, 11.1 fF is one
capacitor between the two that Magic places under the met4 strip of Cc's top
plate, where the capm plate lies between the strip and the bottom plate. It
stands in parallel with the 3 pF of Cc and does not load cs to ground. Without
it, cs carries 46.5 fF and d 28.6 fF. Of the pair's 19.2 fF on cs, 14.7 fF is
coupling to the drain columns across the gates.

![kobolt_gm](doc/kobolt_gm.png)

![kobolt_pair](doc/kobolt_pair.png)

![kobolt_load](doc/kobolt_load.png)

The pictures are made from the GDS by `layout/plot_layout.py` (`make layout-png`).

## 4 Ports

The top cell `kobolt` has the following ports.

| port | direction | description |
|---|---|---|
| vdd, vss | supply | 1.62 to 1.98 V, ground |
| ibias | input | 50 uA into the pin from a source at vdd |
| rf | input | RF from a 50 ohm source, AC-coupled on chip |
| lop, lon | input | anti-phase LO sinusoids from 50 ohm sources, 0.5 V peak at each gate |
| trim4 ... trim0 | input | trim code, static levels at vdd or vss, trim4 the MSB |
| ifp, ifn | output | differential IF at 0 V DC, 0.2 pF load each in the testbenches |
| vrep | output | replica voltage for the tester, unloaded in operation |
| vg | output | switch gate bias V_G for the tester, unloaded in operation |

## 5 Trim at test

At 27 C and 1.8 V the tester reads vrep, then steps the code up from 0 and reads
vg at each code until vrep - vg passes the target
A_LO sin(pi (1/2 - 0.30)) + c with A_LO = 0.5 V. It keeps the code whose
reading lies nearest the target. The constant c = V_rep - V_T = -98 mV serves
every die, because the tester cannot tell a die's process corner. It was chosen
in trim runs on the extracted pair so that the trimmed eta of the slow and fast
corners and of their mismatch samples lies about symmetric around 0.30. A
reading that is missing, not a number, outside its plausible range, or that
does not step by one LSB raises an error. A die whose code would fall outside 0
to 31, or whose V_G falls below the bias amplifier's range, is untrimmable and
counts as a yield miss. The procedure is `kobolt/tester.py`.

## 6 Use

The project needs the SKY130A PDK under `$PDK_ROOT`, ngspice 45 with its shared
library, Python 3 with numpy, scipy, matplotlib, pytest and the klayout module,
and the sign-off command `signoff`, which judges every row and runs DRC, LVS
and extraction of the drawn cells. Only a run whose last line reads SIGNOFF
PASS is signed off. Both `signoff run signoff/kobolt.toml` and
`signoff run signoff/kobolt_core.toml` end SIGNOFF PASS, and
`signoff/pending` is empty.

The drawn cells must be built before any bench that simulates them:

    make layout

The main job, the gain bench at the typical corner:

    make gain

The tests of the tester procedure, the measurements and the model:

    make test

`make bench BENCH=trim CORNER=ss` runs any bench at one corner, and
`make signoff` runs the whole sign-off of the mixer as CI does. `.ci/run` runs
the tests, the layout and both sign-off configurations, in about 20 minutes on
8 cores (20 min 12 s on commit 02fb470).

`make crossings` runs every bench at the process crossings that the corners
leave out (ss with high resistance and low capacitance, ff with low resistance
and high capacitance, sf and fs, each at -40 and 85 C and 1.62 and 1.98 V) on
the extracted core, and records the output in `doc/crossings.rst`.
`make crossings-schematic` does the same on the schematics, into
`doc/crossings_schematic.rst`. `make crossings-model` runs the model bench
alone at the crossings, into `doc/crossings_model.rst`, where the noise
estimate reads 1.07 to 1.67 nV/rtHz and model_cg 0.19 to 0.35 dB. None of them
runs in CI. `make layout-png` remakes the
layout pictures. `make datasheet` runs the model bench once at tt, 27 C and
1.8 V with its IF sweep and its eta = 0.5 case, sweeps the model and writes the
plots and tables of `doc/datasheet.rst` from that run and from the last
`make signoff`.

## 7 Logic

Kobolt has no logic. The trim code is a set of static pins that the tester
drives, decoded by pass gates in the bias generator, so the project has no
logic testbench, no OpenROAD flow and no logic fault.

## 8 Open items

Nothing stands in `signoff/pending`. The datasheet is `doc/datasheet.rst`,
the design review of the plan `doc/design_review.rst`, and the design failures
met so far are in `doc/failures.rst`. Two targets of the plan that are not
limits of the specification are missed and written down in section 2 and
section 3: the trimmed eta of the lowest fast sample (0.278 against a target of
0.28) and the wiring of cs (57.6 fF against a budget of 50 fF).
