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
to its mirror line nbias and cascode line ncas. All five blocks and the top
cell kobolt that joins them are drawn. Every row of `signoff/kobolt.toml`
simulates each block from its own extraction, and the rows of
`signoff/kobolt_top.toml` simulate the extracted top, which adds the wiring
between the blocks (section 3.1).

## 2 Results

The figures below come from `signoff run signoff/kobolt.toml` in a run of
`.ci/run` on a clean clone of commit 4006edf (25 min 15 s on 8 cores). In it
every block, kobolt_gm, kobolt_pair, kobolt_lo, kobolt_vgbias and kobolt_load,
is simulated from its extracted layout (capacitance only), and no block from
its schematic. The code of each run is trimmed at 27 C and 1.8 V by the tester
procedure and then held. Every figure is a transistor-level ngspice result,
except noise, which is a model estimate from .noise at 16 frozen LO phases,
and model_cg, which compares the model with a transistor transient. The
datasheet, `doc/datasheet.rst`, gives each row with its margin.

| row | limit | tt | ss | ff | source |
|---|---|---|---|---|---|
| function_tt, conversion gain at tt, 1.8 V, 27 C | >= 12 dB | 17.64 dB | | | extracted cells |
| cg, conversion gain, -40 and 85 C, 1.62 and 1.98 V | >= 12 dB | 16.65 to 18.75 dB | 15.33 to 17.61 dB | 17.48 to 19.77 dB | extracted cells |
| eta_trimmed, -40, 27, 85 C, 1.62 and 1.98 V | 0.27 to 0.33 | 0.2993 to 0.3048 | 0.3118 to 0.3145 | 0.2838 to 0.2998 | extracted cells |
| eta_untrimmed, code 16 (stretch, reported) | 0.27 to 0.33 | 0.289 to 0.295 | 0.316 to 0.319 | 0.256 to 0.274 | extracted cells |
| eta_yield, 40 samples at 1.62 V and -40 C | >= 0.95 | 1.00 | 1.00 | 1.00 | extracted cells |
| idd, supply current with ibias | <= 2.2 mA | 0.967 mA | | | extracted cells |
| stability, lowest phase margin, tester ports open and with 200 pF | >= 45 deg | 70.2 to 71.2 deg | 69.5 to 71.0 deg | 71.2 to 72.1 deg | extracted cells |
| startup, settling after the supply ramp, worse of two ibias orders | <= 10 us | 3.46 to 3.53 us | 3.57 to 3.68 us | 3.38 to 3.41 us | extracted cells |
| noise, 100 kHz IF, input-referred DSB (estimate) | <= 8 nV/rtHz | 1.65 to 2.40 nV/rtHz | 1.71 to 2.52 nV/rtHz | 1.57 to 2.31 nV/rtHz | model, extracted cells |
| model_cg, model gain less transistor gain | <= 1 dB | 0.15 to 0.21 dB | 0.14 to 0.19 dB | 0.15 to 0.23 dB | model against extracted cells |
| vgbias_margin, lowest V_DS - V_DSAT in kobolt_vgbias (project row) | >= 50 mV | 75.9 to 93.2 mV | 69.7 to 86.3 mV | 78.3 to 99.3 mV | extracted cells |

The project's own large-signal rows follow, from the same run. They are stretch
rows, printed in every run and gating nothing, because no balance of the
transconductor and the load met them at every point (section 2.1). Input levels
are V_peak^2 / (2 x 50 ohm) at the M3 gate. P1dB and IIP3 run at tt and at the
two points that a design run at all twelve points showed worst, and IIP2 at tt
with a 5 mV offset source in one switch's gate path.

| row | limit | tt, 27 C, 1.8 V | ff, -40 C, 1.98 V | ff, -40 C, 1.62 V | status |
|---|---|---|---|---|---|
| p1db, input 1 dB compression, one tone at LO + 10 MHz | >= 35 mV (-19.1 dBm) | 33.3 mV | 26.6 mV | 27.5 mV | missed |
| iip3, tones at LO + 10 and + 12 MHz | >= -10 dBm | -9.8 dBm | -11.6 dBm | -11.4 dBm | met at tt, missed at ff |
| iip2, same tones, 5 mV offset raising the M1 gate | >= +30 dBm | +31.1 dBm | | | met for one offset sign, missed for the other |

The IIP2 figure is read on the leaf cells joined without the top level's
wiring, with the offset raising the M1 gate. IM2 rose 2.4 dB per dB there, so
the figure is not an intercept. The pair is not balanced on its own, so IIP2
depends on the offset's sign, and with the offset lowering the M1 gate it
misses the +30 dBm target. The bench runs the raising sign only.

`make large-signal` and `make blocker` were last run on the cells before
kobolt_lo and kobolt_vgbias were drawn (design runs, `doc/large_signal.rst`,
`doc/blocker.rst`). There the lowest P1dB was 25.8 mV (ff, -40 C, 1.98 V), the
lowest IIP3 -12.6 dBm (sf, -40 C, 1.62 V), IIP2 at the tt points with the
offset raising the M1 gate lay between +30.0 and +31.5 dBm, and a blocker at
LO + 30 MHz desensitised a 1 mV wanted tone by 1 dB at 28.8 mV at tt and ss
and at 24.3 mV at ff.

The ss corner pairs slow devices with low resistance and high capacitance, the
ff corner fast devices with high resistance and low capacitance. In the same
run the mismatch samples trim to codes 9 to 17 (tt), 12 to 21 (ss) and 7 to 14
(ff), and their trimmed eta lies between 0.2990 and 0.3100 (tt), 0.3093 and
0.3213 (ss) and 0.2805 and 0.2920 (ff). The plan's target of 0.28 to 0.32 for
every sample is therefore missed by 0.0013 at the highest slow sample, while
the specification's limits hold with 0.0087 to spare.

The worst-corner gain on the extracted cells is 15.33 dB (ss, 85 C, 1.62 V),
against 16.91 dB on the schematic in the balance sweep. The stability bench
breaks the bias loop at the trimmed code, at 8 codes either side and at codes
0 and 31, once with the tester ports open and once with 200 pF on vg and
vrep. Code 31 asks for a V_G of 0.057 V at ff, 85 C, 1.62 V, and the loop
there still has 80.6 deg. The start-up bench ramps the supply with ibias
present and with ibias arriving 2 us after the supply has settled.

The noise estimate lies between 1.57 and 2.52 nV/rtHz at every corner, most of
it the transconductor's own noise folded from the LO sidebands. A seeded
transient of the whole mixer at tt (`make noise-transient`,
`doc/noise_transient.rst`, on the cells before kobolt_lo and kobolt_vgbias
were drawn) read 1.95 nV/rtHz near 100 kHz for M3, Rs and RL against
1.94 nV/rtHz from the model for the same sources. The switches carry no DC
current, so their flicker noise reaches the IF only through the charge that
the LO moves on cs, and it adds under 0.05 nV/rtHz.

The figure below plots the conversion gain and the noise estimate of each point
of the sign-off run. It is drawn by `doc/datasheet.py` from the run's values.

![Conversion gain and noise estimate over corners, extracted cells](doc/kobolt_corners.png)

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

### 2.2 Headroom of the bias generator

Every conducting device of kobolt_vgbias is held in saturation by a project
row, vgbias_margin, at least 50 mV of V_DS - V_DSAT at every corner, -40 and
85 C, 1.62 and 1.98 V. Its bench (`python3 -m kobolt.bench margin`) trims the
die at 27 C and 1.8 V, holds the code, lists every MOSFET of the extracted
cell, and prints the device with the lowest margin by its nets. Pass gates and
idle inverters carry no current and are left out.

The reference diode closes through its cascode, so the two share V_SG of the
reference unit. The mirror units are therefore at l = 2 um, the cascodes are
wide units at l = 0.5 um with a low V_DSAT, and a short res_high_po (Rcas)
splits the room between them. The bias amplifier's tail has no cascode,
because it sits at vrep plus the input pair's V_SG, near 1.40 V at the slow
corner when cold, and its input pair is 16 um wide to keep that node low. The
sense tree uses nfet_01v8_lvt, because its taps sit near vrep. The rows and
design runs below are on the extracted cell.

| run | points | lowest margin | device |
|---|---|---|---|
| vgbias_margin row, CI run above | tt, ss, ff at -40 and 85 C, 1.62 and 1.98 V | 69.7 mV | ss, 85 C, 1.62 V |
| `make crossings-margin` (`doc/crossings_margin.rst`) | ss and ff with the other res and cap, sf, fs, at the same four points | 53.2 mV | xprefcas, fs, 85 C, 1.98 V |
| 40 mismatch samples, run once | ss, -40 C, 1.62 V | -19.0 mV | a finger of xsink, sample 15 |

The samples were run by
`signoff sim signoff/kobolt.toml margin --corner ss --samples 40 --at temp=-40 --at vdd=1.62`
on commit 355a128. Their margins spread from -19.0 to 88.6 mV with a sigma of
22.1 mV, and 5 of 40 lie below 50 mV, all at fingers of the sink xsink. Its
drain sits at ncas less the V_GS of xsinkcas, and ncas comes from the small
cascode bias stack of kobolt_gm, which sets most of the spread. The samples
stay open in `signoff/pending` (doc/failures.rst, note 34).

## 3 Layout

Every block is drawn by the scripts in `layout/`, one a cell on a small module
of shared device primitives, and `make layout` runs `layout/kobolt_layout.py`
to write their GDS into build/gds. The switching pair is one row of 6 um
fingers at L = 0.15 um, with M1, M2 and the replica MR interleaved on one
centroid and end dummies. Every device sits in two-finger islands, the
switches sharing cs and the replica sharing vrep, so every finger has 0.30 um
of diffusion on its outer side and 0.85 um on its inner side, and each island
break holds a dummy poly. The kit's nfet_01v8 shifts the threshold with these
lengths, which no extraction writes, and the trim cannot remove a difference
between the replica and the switches (doc/failures.rst, note 25).

In kobolt_gm the cascode M3c and M3 form one stacked row of 32 fingers each
with x3 in shared diffusion, and the mirror reference sits in the middle of the
same diffusion, on the centroid of M3. Four dummy gates on vss close each end
of the row, so that every M3 finger lies at least 2 um from the diffusion edge
(note 27). M4 stands beside the row, and one met4 run joins its drains, Rf and
the top plate of Cc, which lies on the edge that faces the pair. kobolt_load is
drawn in mirror image. Every MIM top plate is joined by one met4 strip down its
centre, because Magic reads a full met4 plate over the met3 plate as wiring
capacitance although the capm plate screens it.

kobolt_lo holds the two Clo and the two RB in mirror image about its centre
line. Each Clo has its bottom plate on lop or lon, the driven side, and its
top plate on the gate net, so the substrate capacitance of the met3 plate
loads the 50 ohm drive and not the gate. gp and gn leave on met4 at the edge
that faces the pair, and vg joins the two RB between the halves.

kobolt_vgbias places its matched PMOS mirror units (xpref, xrep, xstr, xtail,
xsource) interleaved in one row of two-finger islands with a dummy island at
each end, so every unit finger has the same diffusion on either side of its
gate. The wide cascodes stand in a second row above it. The input pair is drawn
ABBA twice in its own well tied to the tail, and the two load devices share
one island. The string holds the fixed part and the 31 units in one row at a
2 um pitch, with a dummy resistor on vss at each end, and each tap drops to the
pass-gate tree below it, whose levels narrow toward the amplifier's input. The
Miller capacitor and the 5 pF decoupling lie side by side over the devices.

`signoff run signoff/kobolt_core.toml` checks the five cells: no DRC error in
KLayout or Magic, an LVS match, extraction, and one row of each cell's own on
its extracted netlist. The rows below come from the same run of `.ci/run`,
which ended SIGNOFF PASS for all three configurations.

| cell | size | area | row | limit | tt | ss | ff |
|---|---|---|---|---|---|---|---|
| kobolt_gm | 102.4 x 96.3 um | 9861 um^2 | impedance at d at 1 GHz, Cc branch taken out | >= 800 ohm | 1897 ohm | 1708 ohm | 1993 ohm |
| kobolt_pair | 23.9 x 8.6 um | 206 um^2 | switch on-resistance at the LO crest | <= 150 ohm | 73 ohm | 53 ohm | 108 ohm |
| kobolt_lo | 60.6 x 34.8 um | 2110 um^2 | LO at the gate over the LO at lop, 1 GHz, extracted pair as load | >= 0.92 | 0.958 | 0.963 | 0.951 |
| kobolt_vgbias | 94.6 x 84.4 um | 7982 um^2 | largest deviation of a code step of V_rep - V_G from the mean step | <= 2 mV | 0.03 mV | 0.03 mV | 0.30 mV |
| kobolt_load | 29.2 x 38.5 um | 1124 um^2 | IF pole with 0.2 pF outside | 50 to 200 MHz | 69 MHz | 78 MHz | 64 MHz |

The five cells take 21,283 um^2 before the top level joins them. The
kobolt_gm deck also prints I(M3)/(16 ibias), which is 0.996 (tt), 0.972 (ss)
and 1.017 (ff) on the extracted cell. The mean code step of the DAC, the die's
own LSB, is 9.87 mV at tt, 8.00 mV at ss and 11.80 mV at ff, and every step
rises. A step that fell or stayed flat would deviate by a whole LSB, so the
2 mV row also holds the steps monotonic. Note that LVS compares the W and L of
every res_high_po, so a resistor drawn at the wrong length fails LVS.

The wiring capacitance of each budgeted net is listed below. It is the sum of
every extracted capacitor that touches the net, to vss and to other nets, from
`signoff extract` and `python3 -m kobolt.wiring`, run on each block in
`signoff/kobolt_core.toml` and on the whole top in `signoff/kobolt_top.toml`
on commit 4006edf. The budget holds for the net over the whole top.

| net | kobolt_gm | kobolt_pair | kobolt_lo | kobolt_load | blocks | whole top | budget |
|---|---|---|---|---|---|---|---|
| d | 28.5 fF | | | | 28.5 fF | 28.8 fF | 40 fF |
| cs | 37.1 fF | 18.9 fF | | | 56.1 fF | 57.3 fF | 50 fF |
| gp | | 8.5 fF | 11.5 fF | | 20.0 fF | 20.9 fF | 30 fF |
| gn | | 8.2 fF | 11.5 fF | | 19.7 fF | 20.7 fF | 30 fF |
| ifp | | 16.1 fF | | 5.8 fF | 21.8 fF | 29.2 fF | 30 fF |
| ifn | | 16.1 fF | | 5.8 fF | 21.8 fF | 29.1 fF | 30 fF |

The top adds 1.2 fF to cs in the met3 link to Cc, about 1 fF to each gate
net, and 7.3 fF to each IF net in its fan-out to the load, where ifp and ifn
differ by 0.07 fF.

Of kobolt_lo's 11.5 fF on each gate net, 8.6 fF lies to lop or lon under the
met4 strip of Clo's top plate, in parallel with Clo, and 2.6 fF to vss. Over
the whole top, cs misses its budget by 7.3 fF. Of d and cs, 10.7 fF is one
capacitor between the two that Magic places under the met4 strip of Cc's top
plate, where the capm plate lies between the strip and the bottom plate. It
stands in parallel with the 3 pF of Cc and does not load cs to ground. Without
it, cs carries 45.4 fF and d 17.8 fF. The bottom plate of Cc and the head of
Rs put 26.4 fF of the rest on vss, and of the pair's 18.9 fF on cs, 14.7 fF is
coupling to the drain columns across the gates. At the present balance these
loads cost more gain than before: at ss, 85 C and 1.62 V the schematic reads
16.92 dB and the extracted cells 15.33 dB (note 29).

![kobolt_gm](doc/kobolt_gm.png)

![kobolt_pair](doc/kobolt_pair.png)

![kobolt_lo](doc/kobolt_lo.png)

![kobolt_vgbias](doc/kobolt_vgbias.png)

![kobolt_load](doc/kobolt_load.png)

The pictures are made from the GDS by `layout/plot_layout.py` (`make layout-png`).

### 3.1 Top cell

The top cell kobolt places the five blocks by the signal flow
(`layout/top.py`). kobolt_gm stands at the left with rf entering its Cin on
met3 and ibias on met4 at the left edge. The pair sits against the bottom
plate of Cc at the upper right of kobolt_gm, turned so that its gate straps
face kobolt_lo above it, and lop and lon leave at the top edge on met3,
16.5 um either side of the pair's centre line. The gate drops from kobolt_lo
to the pair are drawn alike for gp and gn, and the gate bias runs between them
down the centre line to the V_G node of kobolt_vgbias, which lies below the
pair. kobolt_load is turned about its diagonal so that its axis of symmetry is
the centre line of the pair's IF straps, and ifp and ifn fan out to it as
mirror images and leave at the right edge on met4. nbias and ncas leave
kobolt_gm through the top plate strips of Cnb and Cnc into the channel below
it, and reach kobolt_vgbias with vrep and the five trim lines through the
channel between the two blocks. The trim pins, vdd and vss are at the bottom
edge, vrep and vg at the right edge. `tests/test_layout_top.py` checks that
the gate drops and the IF routes are mirror images.

vdd and vss run as 2 um met2 straps along the bottom edge, and a 2.5 um met3
riser on the right edge takes vss up to kobolt_load and kobolt_lo. At about
1 mA they carry 0.5 mA/um, against 2.8 mA/um for met2 at 90 C in the PDK's
technology LEF.

The top is 202.3 x 146.8 um (29,703 um^2), against 21,283 um^2 for the five
blocks. `signoff run signoff/kobolt_top.toml` runs DRC in KLayout and Magic,
LVS against `cells/kobolt.sp` with the five block schematics, extraction, and
three rows on the extracted top. Its bench also joins the five blocks' own
extractions by `cells/kobolt.sp` at the same code, so each figure of the top
stands beside the figure of the blocks alone. The rows below come from the CI
run of section 2, which ended SIGNOFF PASS for all three configurations.

| row | limit | point | extracted top | blocks alone |
|---|---|---|---|---|
| cg_top_tt, conversion gain | >= 12 dB | tt, 27 C, 1.8 V | 17.61 dB | 17.64 dB |
| cg_top_slow_hot, conversion gain | >= 12 dB | ss, 85 C, 1.62 V | 15.30 dB | 15.33 dB |
| lo_gate_shift, change of the LO amplitude at gp or gn | within +/-1 % | tt, ss, ff | -0.087 %, -0.078 %, -0.098 % | 0.5005, 0.5024, 0.4980 V at gp |

The top's wiring lowers the LO at the gates by under 0.1 %, which moves eta
by well under 0.001.

Magic's antenna check (`make antenna`, run by `.ci/run`) reads the top from
its GDS, extracts it and runs the PDK's antenna rules. It fails on any
violation and on any error of its own, and `tests/test_antenna.py` runs it on
a drawn gate whose wire has a known ratio (483 against the limit of 400). The
top has no antenna violation, so no protection diode was added. On the blocks
alone the highest ratio is that of nbias in kobolt_gm on met4, 357 against
400, with the small gate of xmks alone under the top plate strip of Cnb. At
the top the gate of xsink in kobolt_vgbias joins that net. gp, gn and g3 lie
under 2 % of their limit in the blocks.

![kobolt top cell](doc/kobolt.png)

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
Magic for the antenna check, and the sign-off command `signoff`, which judges
every row and runs DRC, LVS and extraction of the drawn cells. Only a run whose last line reads SIGNOFF
PASS is signed off. `signoff run` ends SIGNOFF PASS on each of
`signoff/kobolt.toml` (the specification rows), `signoff/kobolt_core.toml`
(the blocks) and `signoff/kobolt_top.toml` (the top cell). `signoff/pending`
lists what is not met, as section 8 describes.

The drawn cells must be built before any bench that simulates them:

    make layout

The main job, the gain bench at the typical corner:

    make gain

The tests of the tester procedure, the measurements, the layout and the model:

    make test

`make bench BENCH=trim CORNER=ss` runs any bench at one corner,
`make antenna` runs Magic's antenna check on the top, and `make signoff` runs
the sign-off of the mixer's rows. `.ci/run` runs the tests, the layout, the
antenna check and all three sign-off configurations, in 25 min 15 s on 8 cores
on commit 4006edf.

The make targets below run outside CI, and each records its output in `doc/`.

| target | what it runs | record |
|---|---|---|
| `make crossings` | every bench at the process crossings that the corners leave out (ss with high resistance and low capacitance, ff with low resistance and high capacitance, sf and fs, each at -40 and 85 C and 1.62 and 1.98 V), extracted core | `doc/crossings.rst` |
| `make crossings-schematic` | the same on the schematics | `doc/crossings_schematic.rst` |
| `make crossings-model` | the model bench alone at the crossings | `doc/crossings_model.rst` |
| `make crossings-margin` | the bias generator's headroom bench alone at the crossings | `doc/crossings_margin.rst` |
| `make large-signal` | the large-signal bench at all twelve points and at the crossings | `doc/large_signal.rst` |
| `make blocker` | the blocker level for 1 dB of desensitisation at tt, ss and ff | `doc/blocker.rst` |
| `make balance` | the sweep of the transconductor and load balance on the schematics | `doc/balance.rst` |
| `make noise-transient` | the seeded transient noise check at tt | `doc/noise_transient.rst` (written from the run's output) |
| `make datasheet` | the model bench at tt with its IF sweep and eta = 0.5 case, and the plots and tables of `doc/datasheet.rst` from that run and the last `make signoff` | `doc/tables/`, `doc/*.png` |

Each record names the commit that it was made on. `make crossings-schematic`
and `make crossings-model` were run after the bias generator's headroom was
mended and before kobolt_lo and kobolt_vgbias were drawn, so the model record
simulates those two from their schematics, and every row held at every
crossing. `make crossings` and `make crossings-margin` were run with every
block drawn. `make large-signal`, `make blocker`, `make balance` and
`make noise-transient` were last run before kobolt_lo and kobolt_vgbias were
drawn. `make layout-png` remakes the layout pictures.

## 7 Logic

Kobolt has no logic. The trim code is a set of static pins that the tester
drives, decoded by pass gates in the bias generator, so the project has no
logic testbench, no OpenROAD flow and no logic fault.

## 8 Open items

`signoff/pending`, which CI prints, lists every figure that is not met. The
large-signal rows of section 2 and eta_untrimmed are stretch rows, which are
printed as missed in every run and gate nothing. signoff takes no pending row
under a row that does not fail, so they stand in the list under keys of the
project's own, each with its best figure. The list also holds four aims of
the plan that are not limits of the specification and are missed: the trimmed
eta of the highest slow sample (0.3213 against a target of 0.28 to 0.32), the
wiring of cs (57.3 fF over the whole top against a budget of 50 fF), the
saturation margin of the bias generator in every mismatch sample
(section 2.2), and IIP2 with the 5 mV offset lowering the M1 gate (section 2).
The datasheet is `doc/datasheet.rst`, the design review of the plan
`doc/design_review.rst`, and the design failures met so far are in
`doc/failures.rst`.
