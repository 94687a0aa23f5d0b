* kobolt stability bench: M4 load loop and bias amplifier loop
* ----------------------------------------------------------------------------
* stability.sp      loop gains of the kobolt feedback loops
* ----------------------------------------------------------------------------
* The blocks are joined as in cells/kobolt.sp, except that each loop is
* broken by its probe: f4 to g4 in the transconductor, vga to vg in the bias.

.param vdd=1.8
.param code31=0

* supplies and bench sources
vsup vdd 0 dc {vdd}
ib vdd ibias dc 50u
vlop lop_s 0 dc 0
rlop lop_s lop 50
vlon lon_s 0 dc 0
rlon lon_s lon 50
vrf rf_s 0 dc 0
rrf rf_s rf 50
vt4 trim4 0 dc {vdd*code31}
vt3 trim3 0 dc {vdd*code31}
vt2 trim2 0 dc {vdd*code31}
vt1 trim1 0 dc {vdd*code31}
vt0 trim0 0 dc {vdd*code31}

* blocks
xgm vdd 0 ibias rf d cs nbias ncas g4 f4 kobolt_gm
xpair cs gp gn ifp ifn vrep 0 kobolt_pair
xlo lop lon gp gn vg 0 kobolt_lo
xvgbias vdd 0 nbias ncas trim4 trim3 trim2 trim1 trim0 vrep vga vg kobolt_vgbias
xload ifp ifn 0 kobolt_load
cifp ifp 0 0.2p
cifn ifn 0 0.2p

* loop probes
vpm g4 f4 dc 0 ac 0
ipm 0 g4 dc 0 ac 0
vpb vg vga dc 0 ac 0
ipb 0 vg dc 0 ac 0

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
option numdgt=10

* M4 load loop
alter vpm acmag=1
ac dec 50 1k 10g
wrdata loop_m4_v.txt real(v(f4)) imag(v(f4)) real(v(g4)) imag(v(g4))
alter vpm acmag=0
alter ipm acmag=1
ac dec 50 1k 10g
wrdata loop_m4_i.txt real(i(vpm)) imag(i(vpm))
alter ipm acmag=0

* bias loop at code 0
alter vpb acmag=1
ac dec 50 1k 10g
wrdata loop_bias_c0_v.txt real(v(vga)) imag(v(vga)) real(v(vg)) imag(v(vg))
alter vpb acmag=0
alter ipb acmag=1
ac dec 50 1k 10g
wrdata loop_bias_c0_i.txt real(i(vpb)) imag(i(vpb))
alter ipb acmag=0

* bias loop at code 31
alterparam code31=1
reset
alter vpb acmag=1
ac dec 50 1k 10g
wrdata loop_bias_c31_v.txt real(v(vga)) imag(v(vga)) real(v(vg)) imag(v(vg))
alter vpb acmag=0
alter ipb acmag=1
ac dec 50 1k 10g
wrdata loop_bias_c31_i.txt real(i(vpb)) imag(i(vpb))
.endc

.end
