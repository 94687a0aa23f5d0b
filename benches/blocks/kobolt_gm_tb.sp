kobolt_gm block testbench
* ----------------------------------------------------------------------------
* kobolt_gm_tb.sp      transconductor bias, coupling and M4 loop
* ----------------------------------------------------------------------------

.param vdd=1.8

.include ../../cells/kobolt_gm.sp

* supply and bias
vsupply vdd   0     {vdd}
ibias   vdd   ibias 50u

* RF drive
vrf     rf    0     dc 0 ac 0

* cs load of the switching pair at 1 GHz
ron     cs    cs_on 150
rif     cs_on 0     200
cpair   cs    0     0.15p

* current probe at d
izd     0     d     dc 0 ac 0

* M4 loop probe, f4 to g4
vloop   g4    f4    dc 0 ac 0
iloop   0     g4    dc 0 ac 0

xgm vdd 0 ibias rf d cs nbias ncas g4 f4 kobolt_gm

.control
set num_threads=1

* ============================================================================
* operating point
* ============================================================================

op

let i_m3         = @m.xgm.xm3.msky130_fd_pr__nfet_01v8[id]
let i_m3_ma      = 1000*i_m3
let mirror_ratio = i_m3/(32*50e-6)
let gm3_ms       = 1000*@m.xgm.xm3.msky130_fd_pr__nfet_01v8[gm]
let v_d          = v(d)
let v_nbias      = v(nbias)
let v_ncas       = v(ncas)
let v_m3_drain   = v(xgm.x3)
let idd_ma       = -1000*i(vsupply)

* saturation margins, vds less vdsat
let sat_m3_mv    = 1000*(@m.xgm.xm3.msky130_fd_pr__nfet_01v8[vds] - @m.xgm.xm3.msky130_fd_pr__nfet_01v8[vdsat])
let sat_m3c_mv   = 1000*(@m.xgm.xm3c.msky130_fd_pr__nfet_01v8[vds] - @m.xgm.xm3c.msky130_fd_pr__nfet_01v8[vdsat])
let sat_m4_mv    = 1000*(abs(@m.xgm.xm4.msky130_fd_pr__pfet_01v8_lvt[vds]) - abs(@m.xgm.xm4.msky130_fd_pr__pfet_01v8_lvt[vdsat]))
let sat_mrefc_mv = 1000*(@m.xgm.xmrefc.msky130_fd_pr__nfet_01v8[vds] - @m.xgm.xmrefc.msky130_fd_pr__nfet_01v8[vdsat])

print i_m3_ma mirror_ratio gm3_ms v_d v_nbias v_ncas v_m3_drain idd_ma
print sat_m3_mv sat_m3c_mv sat_m4_mv sat_mrefc_mv

* ============================================================================
* share of the M3 current in Cc at 1 GHz
* ============================================================================

* Cc current is taken from its own capacitance and voltage, because ngspice
* gives no small-signal current for a device inside a subcircuit.
alter @vrf[acmag]=1
ac lin 1 1g 1g
let c_cc = @c.xgm.xcc.c1[capacitance]
let i_cc = j(2*pi*1e9*c_cc*(v(d)-v(cs)))
let i_3  = @m.xgm.xm3.msky130_fd_pr__nfet_01v8[gm]*v(xgm.g3) + @m.xgm.xm3.msky130_fd_pr__nfet_01v8[gds]*v(xgm.x3)
let k    = mag(i_cc)/mag(i_3)
print k

* ============================================================================
* impedance at d, 1 GHz
* ============================================================================

* zd is the shunt at d with the Cc branch taken out, zd_total includes it.
alter @vrf[acmag]=0
alter @izd[acmag]=1
ac lin 1 1g 1g
let c_cc = @c.xgm.xcc.c1[capacitance]
let i_cc = j(2*pi*1e9*c_cc*(v(d)-v(cs)))
let zd_1g_ohm    = mag(v(d)/(1-i_cc))
let zd_total_ohm = mag(v(d))
print zd_1g_ohm zd_total_ohm

* ============================================================================
* M4 loop, Tian double injection
* ============================================================================

alter @izd[acmag]=0
alter @vloop[acmag]=1
ac dec 40 1k 10g
set voltage_run = $curplot
let tv = -v(f4)/v(g4)

alter @vloop[acmag]=0
alter @iloop[acmag]=1
ac dec 40 1k 10g
let ti = i(vloop)/(1-i(vloop))
let tv = {$voltage_run}.tv
let loop_gain  = (tv*ti - 1)/(tv + ti + 2)
let loop_db    = db(loop_gain)
let loop_phase = 180/pi*cph(loop_gain)
let loop_dc_db = loop_db[0]
meas ac f_unity when loop_db=0 fall=1
meas ac phase_unity find loop_phase at=f_unity
let pm_deg = 180 + phase_unity
print loop_dc_db pm_deg

.endc

.end
