* ----------------------------------------------------------------------------
* kobolt_vgbias.sp  switch gate bias from replica and trim string
* ----------------------------------------------------------------------------

.subckt kobolt_vgbias vdd vss nbias ncas trim4 trim3 trim2 trim1 trim0 vrep vga vg vg_port

* ----------------------------------------------------------------------------
* Current reference
* ----------------------------------------------------------------------------

* nmos sink, two mirror units
xsink       sink_mid   nbias     vss        vss   sky130_fd_pr__nfet_01v8  w=5 l=0.15 nf=2 ad=0.725 as=1.45 pd=5.58 ps=11.16 $ two mirror units, 50 uA, halves the copy's mismatch
xsinkcas    sink_top   ncas      sink_mid   vss   sky130_fd_pr__nfet_01v8  w=5 l=0.15 nf=2 ad=0.725 as=1.45 pd=5.58 ps=11.16 $ two cascode units
* The lvt device on ncas holds sink_top at a level set from ground, so the short
* mirror units do not see pcas follow vdd. Without it I_s moves 2 % over supply.
xsinkreg    pcas       ncas      sink_top   vss   sky130_fd_pr__nfet_01v8_lvt w=20 l=0.35 nf=4 ad=2.9 as=4.35 pd=21.16 ps=31.74 $ low vgs leaves the cascode unit saturated

* pmos reference, self-biased cascode
xpref       pref_mid   pgate     vdd        vdd   sky130_fd_pr__pfet_01v8_lvt w=100 l=2 nf=10 ad=14.5 as=17.4 pd=102.9 ps=123.5 $ 10 units of w=10 l=2, 50 uA: V_SG covers both V_DSAT at ff hot
xprefcas    pgate      pcas      pref_mid   vdd   sky130_fd_pr__pfet_01v8_lvt w=400 l=0.5 nf=40 ad=58 as=60.9 pd=411.6 ps=432.18 $ 10 units of w=40 l=0.5: low V_DSAT leaves room for xpref at ff hot
xrcas       pgate      pcas                 vss   sky130_fd_pr__res_high_po w=0.69 l=1.6 $ short: xprefcas keeps 50 mV at fs hot, xpref 80 mV at ss cold

* ----------------------------------------------------------------------------
* Replica feed and string current
* ----------------------------------------------------------------------------

xrep        rep_mid    pgate     vdd        vdd   sky130_fd_pr__pfet_01v8_lvt w=40 l=2 nf=4 ad=5.8 as=8.7 pd=41.16 ps=61.74 $ 4 units, 20 uA: deeper weak inversion steepens V_rep over temperature
xrepcas     vrep       pcas      rep_mid    vdd   sky130_fd_pr__pfet_01v8_lvt w=160 l=0.5 nf=16 ad=23.2 as=26.1 pd=164.64 ps=185.22 $ 4 cascode units

xstr        str_mid    pgate     vdd        vdd   sky130_fd_pr__pfet_01v8_lvt w=10 l=2 ad=2.9 as=2.9 pd=20.58 ps=20.58 $ 1 unit, 5 uA
xstrcas     tap31      pcas      str_mid    vdd   sky130_fd_pr__pfet_01v8_lvt w=40 l=0.5 nf=4 ad=5.8 as=8.7 pd=41.16 ps=61.74 $ flat I_s over supply

* ----------------------------------------------------------------------------
* Trim string
* ----------------------------------------------------------------------------

* fixed part, retune here
xrfixed0    fixed1     vg                   vss   sky130_fd_pr__res_high_po w=1.41 l=12.43 $ 3.15 kohm each: Delta(0) near 63 mV centres the codes
xrfixed1    fixed2     fixed1               vss   sky130_fd_pr__res_high_po w=1.41 l=12.43
xrfixed2    fixed3     fixed2               vss   sky130_fd_pr__res_high_po w=1.41 l=12.43
xrfixed3    tap0       fixed3               vss   sky130_fd_pr__res_high_po w=1.41 l=12.43

* trim units
xrunit0     tap1       tap0                 vss   sky130_fd_pr__res_high_po w=1.41 l=7.47 $ 2 kohm with heads: a 10 mV LSB spans the I_s copy mismatch
xrunit1     tap2       tap1                 vss   sky130_fd_pr__res_high_po w=1.41 l=7.47
xrunit2     tap3       tap2                 vss   sky130_fd_pr__res_high_po w=1.41 l=7.47
xrunit3     tap4       tap3                 vss   sky130_fd_pr__res_high_po w=1.41 l=7.47
xrunit4     tap5       tap4                 vss   sky130_fd_pr__res_high_po w=1.41 l=7.47
xrunit5     tap6       tap5                 vss   sky130_fd_pr__res_high_po w=1.41 l=7.47
xrunit6     tap7       tap6                 vss   sky130_fd_pr__res_high_po w=1.41 l=7.47
xrunit7     tap8       tap7                 vss   sky130_fd_pr__res_high_po w=1.41 l=7.47
xrunit8     tap9       tap8                 vss   sky130_fd_pr__res_high_po w=1.41 l=7.47
xrunit9     tap10      tap9                 vss   sky130_fd_pr__res_high_po w=1.41 l=7.47
xrunit10    tap11      tap10                vss   sky130_fd_pr__res_high_po w=1.41 l=7.47
xrunit11    tap12      tap11                vss   sky130_fd_pr__res_high_po w=1.41 l=7.47
xrunit12    tap13      tap12                vss   sky130_fd_pr__res_high_po w=1.41 l=7.47
xrunit13    tap14      tap13                vss   sky130_fd_pr__res_high_po w=1.41 l=7.47
xrunit14    tap15      tap14                vss   sky130_fd_pr__res_high_po w=1.41 l=7.47
xrunit15    tap16      tap15                vss   sky130_fd_pr__res_high_po w=1.41 l=7.47
xrunit16    tap17      tap16                vss   sky130_fd_pr__res_high_po w=1.41 l=7.47
xrunit17    tap18      tap17                vss   sky130_fd_pr__res_high_po w=1.41 l=7.47
xrunit18    tap19      tap18                vss   sky130_fd_pr__res_high_po w=1.41 l=7.47
xrunit19    tap20      tap19                vss   sky130_fd_pr__res_high_po w=1.41 l=7.47
xrunit20    tap21      tap20                vss   sky130_fd_pr__res_high_po w=1.41 l=7.47
xrunit21    tap22      tap21                vss   sky130_fd_pr__res_high_po w=1.41 l=7.47
xrunit22    tap23      tap22                vss   sky130_fd_pr__res_high_po w=1.41 l=7.47
xrunit23    tap24      tap23                vss   sky130_fd_pr__res_high_po w=1.41 l=7.47
xrunit24    tap25      tap24                vss   sky130_fd_pr__res_high_po w=1.41 l=7.47
xrunit25    tap26      tap25                vss   sky130_fd_pr__res_high_po w=1.41 l=7.47
xrunit26    tap27      tap26                vss   sky130_fd_pr__res_high_po w=1.41 l=7.47
xrunit27    tap28      tap27                vss   sky130_fd_pr__res_high_po w=1.41 l=7.47
xrunit28    tap29      tap28                vss   sky130_fd_pr__res_high_po w=1.41 l=7.47
xrunit29    tap30      tap29                vss   sky130_fd_pr__res_high_po w=1.41 l=7.47
xrunit30    tap31      tap30                vss   sky130_fd_pr__res_high_po w=1.41 l=7.47

* ----------------------------------------------------------------------------
* Tap selection
* ----------------------------------------------------------------------------

* code inverters
xinvp4      trim4_b    trim4     vdd        vdd   sky130_fd_pr__pfet_01v8  w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ static, minimum
xinvn4      trim4_b    trim4     vss        vss   sky130_fd_pr__nfet_01v8  w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xinvp3      trim3_b    trim3     vdd        vdd   sky130_fd_pr__pfet_01v8  w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xinvn3      trim3_b    trim3     vss        vss   sky130_fd_pr__nfet_01v8  w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xinvp2      trim2_b    trim2     vdd        vdd   sky130_fd_pr__pfet_01v8  w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xinvn2      trim2_b    trim2     vss        vss   sky130_fd_pr__nfet_01v8  w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xinvp1      trim1_b    trim1     vdd        vdd   sky130_fd_pr__pfet_01v8  w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xinvn1      trim1_b    trim1     vss        vss   sky130_fd_pr__nfet_01v8  w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xinvp0      trim0_b    trim0     vdd        vdd   sky130_fd_pr__pfet_01v8  w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xinvn0      trim0_b    trim0     vss        vss   sky130_fd_pr__nfet_01v8  w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* binary pass-gate tree, carries no dc current
* level 1, trim0
xsw0_0      sel1_0     trim0_b   tap0       vss   sky130_fd_pr__nfet_01v8_lvt  w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ lvt: conducts with the tap near vrep at ss, -40 C, 1.62 V
xsw0_1      sel1_0     trim0     tap1       vss   sky130_fd_pr__nfet_01v8_lvt  w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xsw0_2      sel1_1     trim0_b   tap2       vss   sky130_fd_pr__nfet_01v8_lvt  w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xsw0_3      sel1_1     trim0     tap3       vss   sky130_fd_pr__nfet_01v8_lvt  w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xsw0_4      sel1_2     trim0_b   tap4       vss   sky130_fd_pr__nfet_01v8_lvt  w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xsw0_5      sel1_2     trim0     tap5       vss   sky130_fd_pr__nfet_01v8_lvt  w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xsw0_6      sel1_3     trim0_b   tap6       vss   sky130_fd_pr__nfet_01v8_lvt  w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xsw0_7      sel1_3     trim0     tap7       vss   sky130_fd_pr__nfet_01v8_lvt  w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xsw0_8      sel1_4     trim0_b   tap8       vss   sky130_fd_pr__nfet_01v8_lvt  w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xsw0_9      sel1_4     trim0     tap9       vss   sky130_fd_pr__nfet_01v8_lvt  w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xsw0_10     sel1_5     trim0_b   tap10      vss   sky130_fd_pr__nfet_01v8_lvt  w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xsw0_11     sel1_5     trim0     tap11      vss   sky130_fd_pr__nfet_01v8_lvt  w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xsw0_12     sel1_6     trim0_b   tap12      vss   sky130_fd_pr__nfet_01v8_lvt  w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xsw0_13     sel1_6     trim0     tap13      vss   sky130_fd_pr__nfet_01v8_lvt  w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xsw0_14     sel1_7     trim0_b   tap14      vss   sky130_fd_pr__nfet_01v8_lvt  w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xsw0_15     sel1_7     trim0     tap15      vss   sky130_fd_pr__nfet_01v8_lvt  w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xsw0_16     sel1_8     trim0_b   tap16      vss   sky130_fd_pr__nfet_01v8_lvt  w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xsw0_17     sel1_8     trim0     tap17      vss   sky130_fd_pr__nfet_01v8_lvt  w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xsw0_18     sel1_9     trim0_b   tap18      vss   sky130_fd_pr__nfet_01v8_lvt  w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xsw0_19     sel1_9     trim0     tap19      vss   sky130_fd_pr__nfet_01v8_lvt  w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xsw0_20     sel1_10    trim0_b   tap20      vss   sky130_fd_pr__nfet_01v8_lvt  w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xsw0_21     sel1_10    trim0     tap21      vss   sky130_fd_pr__nfet_01v8_lvt  w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xsw0_22     sel1_11    trim0_b   tap22      vss   sky130_fd_pr__nfet_01v8_lvt  w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xsw0_23     sel1_11    trim0     tap23      vss   sky130_fd_pr__nfet_01v8_lvt  w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xsw0_24     sel1_12    trim0_b   tap24      vss   sky130_fd_pr__nfet_01v8_lvt  w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xsw0_25     sel1_12    trim0     tap25      vss   sky130_fd_pr__nfet_01v8_lvt  w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xsw0_26     sel1_13    trim0_b   tap26      vss   sky130_fd_pr__nfet_01v8_lvt  w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xsw0_27     sel1_13    trim0     tap27      vss   sky130_fd_pr__nfet_01v8_lvt  w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xsw0_28     sel1_14    trim0_b   tap28      vss   sky130_fd_pr__nfet_01v8_lvt  w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xsw0_29     sel1_14    trim0     tap29      vss   sky130_fd_pr__nfet_01v8_lvt  w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xsw0_30     sel1_15    trim0_b   tap30      vss   sky130_fd_pr__nfet_01v8_lvt  w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xsw0_31     sel1_15    trim0     tap31      vss   sky130_fd_pr__nfet_01v8_lvt  w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
* level 2, trim1
xsw1_0      sel2_0     trim1_b   sel1_0     vss   sky130_fd_pr__nfet_01v8_lvt  w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xsw1_1      sel2_0     trim1     sel1_1     vss   sky130_fd_pr__nfet_01v8_lvt  w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xsw1_2      sel2_1     trim1_b   sel1_2     vss   sky130_fd_pr__nfet_01v8_lvt  w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xsw1_3      sel2_1     trim1     sel1_3     vss   sky130_fd_pr__nfet_01v8_lvt  w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xsw1_4      sel2_2     trim1_b   sel1_4     vss   sky130_fd_pr__nfet_01v8_lvt  w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xsw1_5      sel2_2     trim1     sel1_5     vss   sky130_fd_pr__nfet_01v8_lvt  w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xsw1_6      sel2_3     trim1_b   sel1_6     vss   sky130_fd_pr__nfet_01v8_lvt  w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xsw1_7      sel2_3     trim1     sel1_7     vss   sky130_fd_pr__nfet_01v8_lvt  w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xsw1_8      sel2_4     trim1_b   sel1_8     vss   sky130_fd_pr__nfet_01v8_lvt  w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xsw1_9      sel2_4     trim1     sel1_9     vss   sky130_fd_pr__nfet_01v8_lvt  w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xsw1_10     sel2_5     trim1_b   sel1_10    vss   sky130_fd_pr__nfet_01v8_lvt  w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xsw1_11     sel2_5     trim1     sel1_11    vss   sky130_fd_pr__nfet_01v8_lvt  w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xsw1_12     sel2_6     trim1_b   sel1_12    vss   sky130_fd_pr__nfet_01v8_lvt  w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xsw1_13     sel2_6     trim1     sel1_13    vss   sky130_fd_pr__nfet_01v8_lvt  w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xsw1_14     sel2_7     trim1_b   sel1_14    vss   sky130_fd_pr__nfet_01v8_lvt  w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xsw1_15     sel2_7     trim1     sel1_15    vss   sky130_fd_pr__nfet_01v8_lvt  w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
* level 3, trim2
xsw2_0      sel3_0     trim2_b   sel2_0     vss   sky130_fd_pr__nfet_01v8_lvt  w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xsw2_1      sel3_0     trim2     sel2_1     vss   sky130_fd_pr__nfet_01v8_lvt  w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xsw2_2      sel3_1     trim2_b   sel2_2     vss   sky130_fd_pr__nfet_01v8_lvt  w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xsw2_3      sel3_1     trim2     sel2_3     vss   sky130_fd_pr__nfet_01v8_lvt  w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xsw2_4      sel3_2     trim2_b   sel2_4     vss   sky130_fd_pr__nfet_01v8_lvt  w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xsw2_5      sel3_2     trim2     sel2_5     vss   sky130_fd_pr__nfet_01v8_lvt  w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xsw2_6      sel3_3     trim2_b   sel2_6     vss   sky130_fd_pr__nfet_01v8_lvt  w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xsw2_7      sel3_3     trim2     sel2_7     vss   sky130_fd_pr__nfet_01v8_lvt  w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
* level 4, trim3
xsw3_0      sel4_0     trim3_b   sel3_0     vss   sky130_fd_pr__nfet_01v8_lvt  w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xsw3_1      sel4_0     trim3     sel3_1     vss   sky130_fd_pr__nfet_01v8_lvt  w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xsw3_2      sel4_1     trim3_b   sel3_2     vss   sky130_fd_pr__nfet_01v8_lvt  w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xsw3_3      sel4_1     trim3     sel3_3     vss   sky130_fd_pr__nfet_01v8_lvt  w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
* level 5, trim4
xsw4_0      tap        trim4_b   sel4_0     vss   sky130_fd_pr__nfet_01v8_lvt  w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xsw4_1      tap        trim4     sel4_1     vss   sky130_fd_pr__nfet_01v8_lvt  w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58

* ----------------------------------------------------------------------------
* Error amplifier
* ----------------------------------------------------------------------------

* input stage
* The tail has no cascode. It sits at vrep plus the input pair's V_SG, 1.4 V at
* ss and -40 C, which leaves 0.22 V at 1.62 V, room for one device and not two.
xtail       tail       pgate     vdd        vdd   sky130_fd_pr__pfet_01v8_lvt w=10 l=2 ad=2.9 as=2.9 pd=20.58 ps=20.58 $ 1 unit, low gm1 for a slow loop
xinm        amp_a      tap       tail       tail  sky130_fd_pr__pfet_01v8_lvt w=16 l=1 nf=4 ad=4.64 as=2.32 pd=34.32 ps=17.16 $ lvt, bulk on tail, wide: low V_SG leaves the tail room at ss cold
xinp        amp_b      vrep      tail       tail  sky130_fd_pr__pfet_01v8_lvt w=16 l=1 nf=4 ad=4.64 as=2.32 pd=34.32 ps=17.16 $ matched pair
xloada      amp_a      amp_a     vss        vss   sky130_fd_pr__nfet_01v8_lvt w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ long for gain and match
xloadb      amp_b      amp_a     vss        vss   sky130_fd_pr__nfet_01v8_lvt w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58

* output stage
xsource     source_mid pgate     vdd        vdd   sky130_fd_pr__pfet_01v8_lvt w=20 l=2 nf=2 ad=2.9 as=5.8 pd=20.58 ps=41.16 $ 2 units, 10 uA class A pull-up
xsourcecas  vga        pcas      source_mid vdd   sky130_fd_pr__pfet_01v8_lvt w=80 l=0.5 nf=8 ad=11.6 as=14.5 pd=82.32 ps=102.9
xout        vga        amp_b     vss        vss   sky130_fd_pr__nfet_01v8_lvt w=32 l=1 nf=8 ad=4.64 as=5.8 pd=34.32 ps=42.9 $ 1.3x load density, wide to reach vg of 0.05 V

* miller compensation
xcc         comp       amp_b      sky130_fd_pr__cap_mim_m3_1 w=40 l=50 $ 4 pF, unity gain near 1.2 MHz
xrzero      vga        comp                 vss   sky130_fd_pr__res_high_po w=1.41 l=20.5 $ above 1/gm2, zero to the left half plane

* ----------------------------------------------------------------------------
* Decoupling
* ----------------------------------------------------------------------------

xcdec       vg         vss        sky130_fd_pr__cap_mim_m3_1 w=50 l=50 $ 5 pF, LO return path

* ----------------------------------------------------------------------------
* Tester port
* ----------------------------------------------------------------------------

* The meter's probe (about 200 pF) hangs on a branch of its own, never on the
* amplifier output, where the string current flows. The branch carries only
* the meter's current, so a 10 Mohm meter reads about 1 mV low.
xrport      vg         vg_port              vss   sky130_fd_pr__res_high_po w=0.35 l=19.1 $ 20 kohm: the probe's pole stays outside the bias loop

.ends kobolt_vgbias
