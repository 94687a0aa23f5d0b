kobolt_gm impedance at d and mirror ratio
* ----------------------------------------------------------------------------
* kobolt_gm_zd.sp      |Z_d| at 1 GHz and the 1:16 bias copy
* ----------------------------------------------------------------------------

.param vdd=1.8

.include ../../cells/kobolt_gm.sp

* supply and bias
vsupply vdd   0     {vdd}
ibias   vdd   ibias 50u

* RF drive
vrf     rf    0     dc 0 ac 0

* cs load of the switching pair at 1 GHz, as in the block testbench
* With cs held by vcc these elements carry no current.
ron     cs    cs_on 150
rif     cs_on 0     200
cpair   cs    0     0.15p

* Cc current sense
* The source holds cs at 0 V, so Rs carries nothing and its current is the
* whole Cc current, whatever the extraction names the capacitor.
vcc     cs    0     dc 0 ac 0

* current probe at d
izd     0     d     dc 0 ac 0

* M4 loop closed, f4 to g4
vloop   g4    f4    dc 0

* d hold for the bias-leg supply current, open until altered
rhold   d     dhold 1e12
vhold   dhold 0     {vdd}

xgm vdd 0 ibias rf d cs nbias ncas g4 f4 kobolt_gm

.control
set num_threads=1

* ============================================================================
* M3 current from the supply
* ============================================================================

* A second operating point holds d at the supply. M4 then carries nothing,
* so vsupply feeds only the bias legs, and the difference of the two supply
* currents is the M3 current.
op
let idd_ma   = -1000*i(vsupply)
let i_supply = -i(vsupply)
let v_d      = v(d)
let v_ncas   = v(ncas)
let v_nbias  = v(nbias)
print idd_ma v_d v_ncas v_nbias
set normal_run = $curplot

alter rhold 1m
op
let i_legs       = -i(vsupply)
let i_supply     = {$normal_run}.i_supply
let i_m3_ma      = 1000*(i_supply - i_legs)
let mirror_ratio = (i_supply - i_legs)/(16*50e-6)
print i_m3_ma mirror_ratio
alter rhold 1e12

* ============================================================================
* impedance at d, 1 GHz
* ============================================================================

* zd is the shunt at d with the Cc branch taken out.
alter @izd[acmag]=1
ac lin 1 1g 1g
let i_cc      = i(vcc)
let zd_1g_ohm = mag(v(d)/(1-i_cc))
print zd_1g_ohm

.endc

.end
