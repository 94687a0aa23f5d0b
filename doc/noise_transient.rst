.. ----------------------------------------------------------------------------
.. noise_transient.rst      seeded transient check of the noise estimate
.. ----------------------------------------------------------------------------

==========================================
Kobolt transient check of the noise model
==========================================

1 Method
========

The noise row's figure is the model estimate from .noise at 16 frozen LO
phases (datasheet, section 6.2). This check runs the whole mixer in a
transient instead, with the LO and the RF tone running and four seeded white
noise currents in place of the devices' own noise: M3's channel noise at d,
where its cascode delivers it, Rs at cs and each RL at its output. Each source
reads its own sequence from noise.txt through a filesource, drawn by numpy's
default generator with a fixed seed, one sample a time step and interpolated
linearly between samples. The M3 source is sized from .noise of M3's 32
fingers at 1.01 GHz, referred to the M3 gate as the model bench refers the
transconductor and multiplied by gm3^2. Rs and RL are sized as 4kT/R at 27 C
with R from the AC runs of the blocks.

The conversion gain is read in the same run from the 10 MHz IF tone and the
1.01 GHz tone at the M3 gate over the record. The IF tone is then taken out of
the differential output, which is resampled to the time step, detrended and
given a Hann window. The mean one-sided density over each band is referred to
the M3 gate as sqrt(S_out / (2 CG^2)). The same command computes the model
bench's estimate for the same four sources: the phase-averaged .noise
contributions of Rs and RL, and M3 folded with alpha, each referred with the
model's gain.

2 Run
=====

The run is ``make noise-transient``, which calls ``signoff sim
corners/noise_transient.toml noise_transient --corner tt --at temp=27 --at
vdd=1.8``. It was a design run on the working tree at commit 450ab43 (M3 of
32 fingers, RL of about 4 kohm), at tt, 27 C and 1.8 V with the trimmed code
14. kobolt_gm, kobolt_pair and kobolt_load came from their extracted layouts
(capacitance only), and kobolt_lo and kobolt_vgbias from their schematics. The
transient ran 25 us at a 20 ps step, of which the first 1 us was left out, and
took 31 min on one core in all. The seeds were 2601 (M3), 2602 (Rs), 2603 (RL
at ifp) and 2604 (RL at ifn). The sources came to 16.3 pA/rtHz (M3),
1.82 pA/rtHz (Rs) and 2.05 pA/rtHz (each RL).

3 Results
=========

The table below compares the transient with the model's estimate for the same
four sources. The spread is one standard deviation of the band mean, from the
number of bins over the Hann window's noise bandwidth of 1.5 bins.

.. list-table::
   :header-rows: 1

   * - band
     - bins
     - output, transient
     - output, model
     - input-referred, transient
     - input-referred, model
     - transient less model
   * - 60 kHz to 1 MHz
     - 22
     - 21.0 nV/rtHz
     - 20.6 nV/rtHz
     - 1.95 nV/rtHz
     - 1.94 nV/rtHz
     - +0.05 dB, spread 1.0 dB
   * - 1 to 9.5 MHz
     - 204
     - 17.2 nV/rtHz
     - 20.5 nV/rtHz
     - 1.60 nV/rtHz
     - 1.94 nV/rtHz
     - -1.7 dB, spread 0.4 dB

The transient read a gain of 17.64 dB and the model 17.52 dB at the 10 MHz
IF. At 100 kHz the model splits its 1.94 nV/rtHz into 1.67 nV/rtHz from M3,
0.65 nV/rtHz from each RL and 0.32 nV/rtHz from Rs. Near 100 kHz the
transient lies within its spread of the estimate, and from 1 to 9.5 MHz the
estimate reads 1.7 dB high, so it errs on the safe side. The same command on
the former balance (M3 of 64 fingers, RL of 1.5 kohm, commit d58735c) read
1.34 against 1.30 nV/rtHz near 100 kHz and 1.09 against 1.30 nV/rtHz from 1
to 9.5 MHz.

The run holds these four sources alone. The switch channels, RB, the bias
generator, the transconductor's other devices and every flicker source are
left out, so the run checks the frozen-phase method and the folding with
alpha, not the noise row's total, and it does not test the estimate's rise
above 1 MHz (datasheet, section 6.2). It was made once, at tt alone. The
frozen-phase estimate stays the noise row's figure.
