kobolt_lo block testbench
* ----------------------------------------------------------------------------
* kobolt_lo_tb.sp      LO swing at the switch gates, 1 GHz
* ----------------------------------------------------------------------------

.param a_lo=0.5227
.param f_lo=1g
.param v_g=0.42
.param i_rep=20u

.include ../../cells/kobolt_lo.sp
.include ../../cells/kobolt_pair.sp

* anti-phase LO through 50 ohm
vlop    lop_src  0      sin(0 {a_lo} {f_lo} 0 0 0)
vlon    lon_src  0      sin(0 {a_lo} {f_lo} 0 0 180)
rlop    lop_src  lop    50
rlon    lon_src  lon    50

* trimmed V_G and the replica at its own current
vvg     vg       0      {v_g}
irep    0        vrep   {i_rep}

* switching pair as the gate load, sources and drains held
vcs     cs       0      0
vifp    ifp      0      0
vifn    ifn      0      0

xlo   lop lon gp gn vg 0 kobolt_lo
xpair cs gp gn ifp ifn vrep 0 kobolt_pair

.control
set num_threads=1
save v(gp) v(gn) v(lop) v(lon)

tran 5p 30n

* Ten whole periods at the end, after the first 20 ns have settled. Every
* amplitude starts at zero, so a measure that fails leaves a ratio of zero.
let gp_pp  = 0
let gn_pp  = 0
let lop_pp = 0
let lon_pp = 0
meas tran gp_pp  pp v(gp)  from=20n to=30n
meas tran gn_pp  pp v(gn)  from=20n to=30n
meas tran lop_pp pp v(lop) from=20n to=30n
meas tran lon_pp pp v(lon) from=20n to=30n

let gp_amp_v    = gp_pp/2
let lop_amp_v   = lop_pp/2
let lo_ratio_gp = gp_pp/max(lop_pp, 1e-12)
let lo_ratio_gn = gn_pp/max(lon_pp, 1e-12)
let lo_ratio    = min(lo_ratio_gp, lo_ratio_gn)
print gp_amp_v lop_amp_v lo_ratio_gp lo_ratio_gn lo_ratio

.endc

.end
