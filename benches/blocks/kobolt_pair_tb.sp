kobolt_pair block testbench
* ----------------------------------------------------------------------------
* kobolt_pair_tb.sp      switch on-resistance at the LO crest
* ----------------------------------------------------------------------------

.param i_rep=20u
.param v_crest=0.304

.include ../../cells/kobolt_pair.sp

* replica at its own current
irep    0     vrep  {i_rep}

* LO crest above the replica voltage
* The crest V_G + A_LO lies at V_rep - (A_LO sin(0.2 pi) + c) + A_LO, which is
* V_rep + 0.304 V for A_LO = 0.5 V and the tester's design constant
* c = V_rep - V_T = -0.098 V.
bgp     gp    0     v = v(vrep) + {v_crest}
bgn     gn    0     v = v(vrep) + {v_crest}

* common source held, drains at 10 mV
vcs     cs    0     0
vifp    ifp   0     0.01
vifn    ifn   0     0.01

xpair cs gp gn ifp ifn vrep 0 kobolt_pair

.control
set num_threads=1

op

let vrep_v    = v(vrep)
let vcrest_v  = v(gp)
let ron_m1    = 0.01/(-i(vifp))
let ron_m2    = 0.01/(-i(vifn))
let ron_ohm   = max(ron_m1, ron_m2)
print vrep_v vcrest_v ron_m1 ron_m2 ron_ohm

.endc

.end
