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
to its mirror line nbias and cascode line ncas.

## 2 Results

The figures below come from `signoff run signoff/kobolt.toml` on the schematic
(no block is drawn yet), with the code of each run trimmed at 27 C and 1.8 V by
the tester procedure and then held. Every figure is a transistor-level
ngspice result.

| row | limit | tt | ss | ff | source |
|---|---|---|---|---|---|
| function_tt, conversion gain at tt, 1.8 V, 27 C | >= 12 dB | 18.2 dB | | | schematic |
| cg, conversion gain, -40 and 85 C, 1.62 and 1.98 V | >= 12 dB | 17.2 to 19.4 dB | 15.8 to 18.3 dB | 17.8 to 20.2 dB | schematic |
| eta_trimmed, -40, 27, 85 C, 1.62 and 1.98 V | 0.27 to 0.33 | 0.295 to 0.303 | 0.304 to 0.307 | 0.275 to 0.293 | schematic |
| eta_untrimmed, code 16 (stretch, reported) | 0.27 to 0.33 | 0.275 to 0.284 | 0.309 to 0.311 | 0.240 to 0.259 | schematic |
| eta_yield, 40 samples at 1.62 V and -40 C | >= 0.95 | 1.00 | 1.00 | 1.00 | schematic |
| idd, supply current with ibias | <= 2.2 mA | 1.78 mA | | | schematic |
| stability, lowest phase margin | >= 45 deg | 76.1 deg | 74.0 deg | 77.4 deg | schematic |
| startup, settling after the supply ramp | <= 10 us | 0.50 us | 0.59 us | 0.46 us | schematic |
| noise, 100 kHz IF, input-referred DSB | <= 8 nV/rtHz | not built | | | model |
| model_cg, model against transistors | <= 1 dB | not built | | | model |

The ss corner pairs slow devices with low resistance and high capacitance, the
ff corner fast devices with high resistance and low capacitance. In the mismatch
runs the trimmed codes span 5 to 22 (tt), 9 to 28 (ss) and 3 to 17 (ff), and the
trimmed eta of the 120 samples lies between 0.2735 and 0.3123.

The figure below plots the conversion gain and the trimmed eta of each point
of that run. It is drawn by `doc/plots.py` from the run's values.

![Conversion gain and trimmed eta over corners, schematic](doc/kobolt_corners.png)

The specification holds conversion gain on the extracted core. Until
kobolt_gm, kobolt_pair and kobolt_load are drawn, the cg figures are schematic
figures, and the three cells stand on the pending list.

## 3 Ports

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

## 4 Trim at test

At 27 C and 1.8 V the tester reads vrep, then steps the code up from 0 and reads
vg at each code until vrep - vg passes the target
A_LO sin(pi (1/2 - 0.30)) + c with A_LO = 0.5 V. It keeps the code whose
reading lies nearest the target. The constant c = V_rep - V_T = -55.6 mV was
taken from the trim bench at tt, 1.8 V and 27 C on the schematic, and serves
every die, because the tester cannot tell a die's process corner. A reading that
is missing, not a number, outside its plausible range, or that does not step by
one LSB raises an error. A die whose code would fall outside 0 to 31, or whose
V_G falls below the bias amplifier's range, is untrimmable and counts as a yield
miss. The procedure is `kobolt/tester.py`.

## 5 Use

The project needs the SKY130A PDK under `$PDK_ROOT`, ngspice 45 with its shared
library, Python 3 with numpy, scipy, matplotlib and pytest, and the sign-off
command `signoff`, which judges every row. Only a run whose last line reads
SIGNOFF PASS is signed off. At present `signoff run` ends SIGNOFF OPEN, with the
open items listed in `signoff/pending`.

The main job, the gain bench at the typical corner:

    make gain

The tests of the tester procedure and the measurements:

    make test

`make bench BENCH=trim CORNER=ss` runs any bench at one corner, and
`make signoff` runs the whole sign-off as CI does.

## 6 Open items

The model bench (noise and model_cg rows), the layouts of kobolt_gm, kobolt_pair
and kobolt_load with their extracted runs, and the planted faults are not built
yet. Each stands in `signoff/pending` with its reason. The crossing runs outside
CI (ss with high resistance, ff with low resistance, fast and hot at 1.62 V,
slow and cold) have not been run yet. The design review of the plan is in
`doc/design_review.rst` and the design failures met so far in
`doc/failures.rst`.
