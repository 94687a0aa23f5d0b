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

The figures below come from `signoff run signoff/kobolt.toml` in a run of
`.ci/run` on a clean clone of commit 0e7f46a (23 min 34 s on 8 cores, beside
other simulations). In it kobolt_gm, kobolt_pair and kobolt_load are simulated from their extracted layouts (capacitance only) and kobolt_lo and kobolt_vgbias from their
schematics with estimated wire loads. The code of each run is trimmed at 27 C
and 1.8 V by the tester procedure and then held. Every figure is a
transistor-level ngspice result, except noise, which is a model estimate from
.noise at 16 frozen LO phases, and model_cg, which compares the model with a
transistor transient. The datasheet, `doc/datasheet.rst`, gives each row with
its margin.

| row | limit | tt | ss | ff | source |
|---|---|---|---|---|---|
| function_tt, conversion gain at tt, 1.8 V, 27 C | >= 12 dB | 17.64 dB | | | extracted core |
| cg, conversion gain, -40 and 85 C, 1.62 and 1.98 V | >= 12 dB | 16.65 to 18.74 dB | 15.33 to 17.62 dB | 17.47 to 19.77 dB | extracted core |
| eta_trimmed, -40, 27, 85 C, 1.62 and 1.98 V | 0.27 to 0.33 | 0.2995 to 0.3050 | 0.3108 to 0.3121 | 0.2810 to 0.2960 | extracted core |
| eta_untrimmed, code 16 (stretch, reported) | 0.27 to 0.33 | 0.289 to 0.295 | 0.315 to 0.317 | 0.260 to 0.276 | extracted core |
| eta_yield, 40 samples at 1.62 V and -40 C | >= 0.95 | 1.00 | 1.00 | 1.00 | extracted core |
| idd, supply current with ibias | <= 2.2 mA | 0.966 mA | | | extracted core |
| stability, lowest phase margin, tester ports open and with 200 pF | >= 45 deg | 75.5 to 77.2 deg | 72.3 to 75.2 deg | 78.1 to 79.1 deg | extracted core |
| startup, settling after the supply ramp, worse of two ibias orders | <= 10 us | 3.58 to 3.60 us | 3.65 to 3.72 us | 3.51 to 3.53 us | extracted core |
| noise, 100 kHz IF, input-referred DSB (estimate) | <= 8 nV/rtHz | 1.65 to 2.40 nV/rtHz | 1.71 to 2.52 nV/rtHz | 1.57 to 2.31 nV/rtHz | model, extracted core |
| model_cg, model gain less transistor gain | <= 1 dB | 0.15 to 0.21 dB | 0.14 to 0.20 dB | 0.15 to 0.23 dB | model against extracted core |

The project's own large-signal rows follow, from the same run. They are stretch
rows, printed in every run and gating nothing, because no balance of the
transconductor and the load met them at every point (section 2.1). Input levels
are V_peak^2 / (2 x 50 ohm) at the M3 gate. P1dB and IIP3 run at tt and at the
two points that a design run at all twelve points showed worst, and IIP2 at tt
with a 5 mV offset source in one switch's gate path.

| row | limit | tt, 27 C, 1.8 V | ff, -40 C, 1.98 V | ff, -40 C, 1.62 V | status |
|---|---|---|---|---|---|
| p1db, input 1 dB compression, one tone at LO + 10 MHz | >= 35 mV (-19.1 dBm) | 33.4 mV | 25.8 mV | 26.8 mV | missed |
| iip3, tones at LO + 10 and + 12 MHz | >= -10 dBm | -9.8 dBm | -11.8 dBm | -11.6 dBm | met at tt, missed at ff |
| iip2, same tones, 5 mV gate offset | >= +30 dBm | +31.0 dBm | | | met |

`make large-signal` ran the same bench at all twelve points and at the
sixteen crossing points on the cells of this release (design runs,
`doc/large_signal.rst`). The lowest P1dB there is 25.8 mV (ff, -40 C, 1.98 V),
the lowest IIP3 -12.6 dBm (sf, -40 C, 1.62 V), and IIP2 at the tt points lies
between +30.0 and +31.5 dBm. `make blocker` (`doc/blocker.rst`) found that a
blocker at LO + 30 MHz desensitises a 1 mV wanted tone by 1 dB at 28.8 mV at tt
and ss and at 24.3 mV at ff.

The ss corner pairs slow devices with low resistance and high capacitance, the
ff corner fast devices with high resistance and low capacitance. In the same
run the mismatch samples trim to codes 10 to 24 (tt), 12 to 28 (ss) and 8 to 21
(ff), and their trimmed eta lies between 0.2978 and 0.3063 (tt), 0.3095 and
0.3169 (ss) and 0.2797 and 0.2890 (ff). The plan's target of 0.28 to 0.32 for
every sample is therefore missed by 0.0003 at the lowest fast sample, while the
specification's limits hold with 0.0097 to spare.

The worst-corner gain on the extracted core is 15.33 dB (ss, 85 C, 1.62 V),
against 16.91 dB on the schematic in the balance sweep. The stability bench
breaks the bias loop at the trimmed code and at 8 codes either side, once with
the tester ports open and once with 200 pF on vg and vrep, and the start-up
bench ramps the supply with ibias present and with ibias arriving 2 us after
the supply has settled.

The noise estimate lies between 1.57 and 2.52 nV/rtHz at every corner, most of
it the transconductor's own noise folded from the LO sidebands. A seeded
transient of the whole mixer at tt (`make noise-transient`,
`doc/noise_transient.rst`) read 1.95 nV/rtHz near 100 kHz for M3, Rs and RL
against 1.94 nV/rtHz from the model for the same sources. The switches carry no
DC current, so their flicker noise reaches the IF only through the charge that
the LO moves on cs, and it adds under 0.05 nV/rtHz.

The figure below plots the conversion gain and the noise estimate of each point
of the sign-off run. It is drawn by `doc/datasheet.py` from the run's values.

![Conversion gain and noise estimate over corners, extracted core](doc/kobolt_corners.png)

### 2.1 Balance of the transconductor and the load

The input compression point is set by the pair, not by M3. During the overlap
both switches are off, so the RF current charges the capacitance at cs, and
while a switch conducts, the IF voltage appears at cs. The swing at cs moves
the switches' conduction windows. Its RF part scales with gm3 at a given gain,
so M3 was halved to 32 fingers (0.8 mA) and RL raised from 1.5 to about
4 kohm to hold the gain. `make balance` swept n = 1, 2 and 4 on the schematics
(`doc/balance.rst`).

| n | gm3 | RL | worst CG | worst P1dB | worst IIP3 | noise, ss | idd, tt |
|---|---|---|---|---|---|---|---|
| 1 | 21.7 mS | 1.5 kohm | 16.73 dB | 18.7 mV | -14.8 dBm | 1.65 nV/rtHz | 1.76 mA |
| 2 | 10.9 mS | 4.0 kohm | 16.91 dB | 23.3 mV | -12.9 dBm | 2.39 nV/rtHz | 0.97 mA |
| 4 | 5.4 mS | 10.7 kohm | 15.33 dB | 31.9 mV | -10.3 dBm | 3.60 nV/rtHz | 0.57 mA |

Halving gm3 raised the worst P1dB by 1.9 dB, not 6 dB, because cs loads each
output as a switched capacitor and the IF part of the swing does not scale.
n = 4 lost 1.6 dB of gain at its largest RL, with the IF pole already near
its 50 MHz floor, and its noise exceeds the 3 nV/rtHz target, so n = 2 was
chosen and drawn. It also halves the supply current. On the extracted core the
worst P1dB rose from 18.9 mV (ff, 85 C, 1.98 V, former cells) to 25.8 mV (ff,
-40 C, 1.98 V).

## 3 Layout

kobolt_gm, kobolt_pair and kobolt_load are drawn by the scripts in `layout/`,
one a cell on a small module of shared device primitives, and `make layout`
runs `layout/kobolt_layout.py` to write their GDS into build/gds. The switching
pair is one row of 6 um fingers at L = 0.15 um, with M1, M2 and the replica MR
interleaved on one centroid and end dummies. Every device sits in two-finger
islands, the switches sharing cs and the replica sharing vrep, so every finger
has 0.30 um of diffusion on its outer side and 0.85 um on its inner side, and
each island break holds a dummy poly. The kit's nfet_01v8 shifts the threshold
with these lengths, which no extraction writes, and the trim cannot remove a
difference between the replica and the switches (doc/failures.rst, note 25).

In kobolt_gm the cascode M3c and M3 form one stacked row of 32 fingers each
with x3 in shared diffusion, and the mirror reference sits in the middle of the
same diffusion, on the centroid of M3. Four dummy gates on vss close each end
of the row, so that every M3 finger lies at least 2 um from the diffusion edge
(note 27). M4 stands beside the row, and one met4 run joins its drains, Rf and
the top plate of Cc, which lies on the edge that faces the pair. kobolt_load is
drawn in mirror image. Every MIM top plate is joined by one met4 strip down its
centre, because Magic reads a full met4 plate over the met3 plate as wiring
capacitance although the capm plate screens it.

`signoff run signoff/kobolt_core.toml` checks the three cells: no DRC error in
KLayout or Magic, an LVS match, extraction, and one row of each cell's own on
its extracted netlist. The rows below come from the same run of `.ci/run` on
commit 0e7f46a, which ended SIGNOFF PASS for both configurations.

| cell | size | row | limit | tt | ss | ff |
|---|---|---|---|---|---|---|
| kobolt_gm | 102.4 x 96.3 um | impedance at d at 1 GHz, Cc branch taken out | >= 800 ohm | 1897 ohm | 1708 ohm | 1993 ohm |
| kobolt_pair | 23.9 x 8.6 um | switch on-resistance at the LO crest | <= 150 ohm | 73 ohm | 53 ohm | 108 ohm |
| kobolt_load | 29.2 x 38.5 um | IF pole with 0.2 pF outside | 50 to 200 MHz | 69 MHz | 78 MHz | 64 MHz |

The kobolt_gm deck also prints I(M3)/(16 ibias), which is 0.996 (tt), 0.972
(ss) and 1.017 (ff) on the extracted cell.

The wiring capacitance of each budgeted net is listed below. It is the sum of
every extracted capacitor that touches the net, to vss and to other nets, from
`signoff extract signoff/kobolt_core.toml` and `python3 -m kobolt.wiring` in a
design run on commit 450ab43. The budget holds for the net over all drawn
cells.

| net | kobolt_gm | kobolt_pair | kobolt_load | total | budget |
|---|---|---|---|---|---|
| d | 28.5 fF | | | 28.5 fF | 40 fF |
| cs | 37.1 fF | 18.9 fF | | 56.1 fF | 50 fF |
| gp | | 8.5 fF | | 8.5 fF | 30 fF |
| gn | | 8.2 fF | | 8.2 fF | 30 fF |
| ifp | | 16.1 fF | 5.8 fF | 21.8 fF | 30 fF |
| ifn | | 16.1 fF | 5.8 fF | 21.8 fF | 30 fF |

As extracted, cs misses its budget by 6.1 fF. Of d and cs, 10.7 fF is one
capacitor between the two that Magic places under the met4 strip of Cc's top
plate, where the capm plate lies between the strip and the bottom plate. It
stands in parallel with the 3 pF of Cc and does not load cs to ground. Without
it, cs carries 45.4 fF and d 17.8 fF. The bottom plate of Cc and the head of
Rs put 26.4 fF of the rest on vss, and of the pair's 18.9 fF on cs, 14.7 fF is
coupling to the drain columns across the gates. At the present balance these
loads cost more gain than before: at ss, 85 C and 1.62 V the schematic reads
16.92 dB and the extracted core 15.33 dB (note 29).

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
| vg | output | switch gate bias V_G for the tester, through a 20 kohm branch, unloaded in operation |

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

The vg pin reaches V_G through a 20 kohm res_high_po branch that carries only
the meter's current, so the probe's capacitance stays outside the bias loop.
With a 200 pF probe the tester waits 20 us after each code before it reads vg,
five time constants of the branch, and a 10 Mohm meter reads about 1 mV low,
a tenth of an LSB.

## 6 Use

The project needs the SKY130A PDK under `$PDK_ROOT`, ngspice 45 with its shared
library, Python 3 with numpy, scipy, matplotlib, pytest and the klayout module,
and the sign-off command `signoff`, which judges every row and runs DRC, LVS
and extraction of the drawn cells. Only a run whose last line reads SIGNOFF
PASS is signed off. Both `signoff run signoff/kobolt.toml` and
`signoff run signoff/kobolt_core.toml` end SIGNOFF PASS. `signoff/pending`
lists what is not met, as section 8 describes.

The drawn cells must be built before any bench that simulates them:

    make layout

The main job, the gain bench at the typical corner:

    make gain

The tests of the tester procedure, the measurements, the layout and the model:

    make test

`make bench BENCH=trim CORNER=ss` runs any bench at one corner, and
`make signoff` runs the whole sign-off of the mixer as CI does. `.ci/run` runs
the tests, the layout and both sign-off configurations, in about 24 minutes on
8 cores (23 min 34 s on commit 0e7f46a).

The make targets below run outside CI, and each records its output in `doc/`.

| target | what it runs | record |
|---|---|---|
| `make crossings` | every bench at the process crossings that the corners leave out (ss with high resistance and low capacitance, ff with low resistance and high capacitance, sf and fs, each at -40 and 85 C and 1.62 and 1.98 V), extracted core | `doc/crossings.rst` |
| `make crossings-schematic` | the same on the schematics | `doc/crossings_schematic.rst` |
| `make crossings-model` | the model bench alone at the crossings | `doc/crossings_model.rst` |
| `make large-signal` | the large-signal bench at all twelve points and at the crossings | `doc/large_signal.rst` |
| `make blocker` | the blocker level for 1 dB of desensitisation at tt, ss and ff | `doc/blocker.rst` |
| `make balance` | the sweep of the transconductor and load balance on the schematics | `doc/balance.rst` |
| `make noise-transient` | the seeded transient noise check at tt | `doc/noise_transient.rst` (written from the run's output) |
| `make datasheet` | the model bench at tt with its IF sweep and eta = 0.5 case, and the plots and tables of `doc/datasheet.rst` from that run and the last `make signoff` | `doc/tables/`, `doc/*.png` |

`make crossings-schematic` and `make crossings-model` were last run on the
former balance (M3 of 64 fingers, RL of 1.5 kohm) and their records are of that
design. `make layout-png` remakes the layout pictures.

## 7 Logic

Kobolt has no logic. The trim code is a set of static pins that the tester
drives, decoded by pass gates in the bias generator, so the project has no
logic testbench, no OpenROAD flow and no logic fault.

## 8 Open items

`signoff/pending`, which CI prints, lists every figure that is not met. The
large-signal rows of section 2 are stretch rows. signoff refuses a pending row
under a stretch row, because nothing fails there, so they stand in the list
under keys of the project's own with the reason marked 'tool:', and every run
prints them as missed. The list also holds the two targets of the plan that
are not limits of the specification and are missed: the trimmed eta of the
lowest fast sample (0.2797 against a target of 0.28) and the wiring of cs
(56.1 fF against a budget of 50 fF). The datasheet is `doc/datasheet.rst`, the
design review of the plan `doc/design_review.rst`, and the design failures met
so far are in `doc/failures.rst`.
