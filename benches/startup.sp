* kobolt start-up bench: supply ramp with ibias early and late
* ----------------------------------------------------------------------------
* startup.sp      settling of V_G and supply current at power-up
* ----------------------------------------------------------------------------

.param vdd=1.8
.param bias_delay=0
.include ../cells/kobolt.sp

* supply ramp and bias current, LO and RF off
* The bias input ramps with the supply, or 2 us after the supply has settled,
* because a system bias generator often starts last.
vsup vdd 0 dc {vdd} pwl(0 0 1u {vdd})
ib vdd ibias dc 50u pwl(0 0 {bias_delay+1n} 0 {bias_delay+1u} 50u)
vlop lop_s 0 dc 0
rlop lop_s lop 50
vlon lon_s 0 dc 0
rlon lon_s lon 50
vrf rf_s 0 dc 0
rrf rf_s rf 50

* mid code 16, pins tied to the rails
xdut vdd 0 ibias rf lop lon vdd 0 0 0 0 ifp ifn vrep vg kobolt
cifp ifp 0 0.2p
cifn ifn 0 0.2p

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
option numdgt=10
save vdd vg vsup#branch
op
wrdata startup_op.txt v(vdd) v(vg) vsup#branch

* ibias with the supply
tran 2n 20u 0 5n uic
wrdata startup.txt v(vdd) v(vg) vsup#branch

* ibias late
alterparam bias_delay=3u
reset
tran 2n 20u 0 5n uic
wrdata startup_late.txt v(vdd) v(vg) vsup#branch
.endc

.end
