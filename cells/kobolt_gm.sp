* ----------------------------------------------------------------------------
* kobolt_gm.sp      RF transconductor and coupling
* ----------------------------------------------------------------------------

.subckt kobolt_gm vdd vss ibias rf d cs nbias ncas g4 f4

* ============================================================================
* bias reference
* ============================================================================

* reference, cascoded like M3
xmref  xr    ibias vss vss sky130_fd_pr__nfet_01v8 w=5   l=0.15 nf=2  ad=0.725 as=1.45   pd=5.58   ps=11.16  $ two mirror units for 50 uA
xmrefc ibias ncas  xr  vss sky130_fd_pr__nfet_01v8 w=5   l=0.15 nf=2  ad=0.725 as=1.45   pd=5.58   ps=11.16  $ same density as M3c, so xr tracks the M3 drain

* mirror gate line
* The line is fed through a resistor rather than tied to the diode, because
* the line load (Rgb, Cin and the gates in kobolt_vgbias) must stay outside
* the reference loop to keep it free of ringing.
xrn    ibias nbias vss sky130_fd_pr__res_high_po w=0.35 l=9.1                 $ 10 kohm, no DC current
xcnb   nbias vss   sky130_fd_pr__cap_mim_m3_1 w=22.2 l=22.2                  $ 1 pF: keeps RF off the line

* cascode bias, sink
* The sink is left without a cascode on purpose. With its gate on ncas the
* whole bias had a stable zero-current state at power-up.
xmks   pb    nbias vss vss sky130_fd_pr__nfet_01v8 w=1.2 l=0.15       ad=0.348 as=0.348  pd=2.98   ps=2.98   $ 15 uA at tt, so ncas stays within 1.0 to 1.3 V

* cascode bias, PMOS mirror
xmpd   pb    pb    vdd vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=1         ad=1.16  as=1.16   pd=8.58   ps=8.58   $ low threshold for the 1.62 V supply
xmpc   ncas  pb    vdd vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=1         ad=1.16  as=1.16   pd=8.58   ps=8.58   $ 1:1 copy into the ncas stack

* cascode bias, ncas stack
xmca   ncas  ncas  xn  vss sky130_fd_pr__nfet_01v8 w=1.5 l=0.15       ad=0.435 as=0.435  pd=3.58   ps=3.58   $ M3c density, Vgs tracks M3c
xrb    xn    vss   vss sky130_fd_pr__res_high_po w=0.35 l=21.1                $ 22 kohm: balances M3 and M3c margins at ss
xcnc   ncas  vss   sky130_fd_pr__cap_mim_m3_1 w=31.5 l=31.5                  $ 2 pF: M3c gate must be grounded at RF

* ============================================================================
* transconductor
* ============================================================================

* input coupling and gate bias
xcin   g3    rf    sky130_fd_pr__cap_mim_m3_1 w=31.5 l=31.5                  $ 2 pF, top plate on the gate
xrgb   nbias g3    vss sky130_fd_pr__res_high_po w=0.35 l=19.1                $ 20 kohm

* common source and cascode
xm3    x3    g3    vss vss sky130_fd_pr__nfet_01v8 w=80  l=0.15 nf=32 ad=11.6  as=11.9625 pd=89.28  ps=92.07  $ 32 mirror units, 0.8 mA: lower gm3, so cs swings less at the same gain
xm3c   d     ncas  x3  vss sky130_fd_pr__nfet_01v8 w=80  l=0.15 nf=32 ad=11.6  as=11.9625 pd=89.28  ps=92.07  $ one cascode unit per M3 finger

* ============================================================================
* PMOS load
* ============================================================================

xm4    d     g4    vdd vdd sky130_fd_pr__pfet_01v8_lvt w=30  l=0.5  nf=6  ad=4.35  as=5.075  pd=31.74  ps=37.03  $ low threshold for headroom, M3's density at half the current
xrf    d     f4    vss sky130_fd_pr__res_high_po w=0.35 l=39.2                $ 40 kohm
xcf    g4    vdd   sky130_fd_pr__cap_mim_m3_1 w=44.6 l=44.6                  $ 4 pF: loop pole near 1 MHz

* ============================================================================
* coupling to the switching pair
* ============================================================================

xcc    d     cs    sky130_fd_pr__cap_mim_m3_1 w=38.6 l=38.6                  $ 3 pF, bottom plate on the low-impedance cs
xrs    cs    vss   vss sky130_fd_pr__res_high_po w=1.41 l=20.5                $ 5 kohm DC return

.ends kobolt_gm
