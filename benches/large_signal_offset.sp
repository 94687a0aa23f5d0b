* kobolt large-signal bench with a switch gate offset
* ----------------------------------------------------------------------------
* large_signal_offset.sp      second-order intermodulation with an offset
* ----------------------------------------------------------------------------
* The mixer is joined from its leaf cells as the top level joins them, with a
* 5 mV source between the LO coupling and the M1 gate that raises the M1 gate.
* The bench command checks that the joins still agree with the top level
* before it runs.

.subckt kobolt_offset vdd vss ibias rf lop lon trim4 trim3 trim2 trim1 trim0 ifp ifn vrep vg

* transconductor and coupling
xgm vdd vss ibias rf d cs nbias ncas g4 g4 kobolt_gm

* switching pair and replica
xpair cs gp gn ifp ifn vrep vss kobolt_pair

* LO coupling and gate bias, M1 gate path through the offset
xlo lop lon gp_lo gn gate_bias vss kobolt_lo
vos gp gp_lo dc 5m

* V_G from the replica
xvgbias vdd vss nbias ncas trim4 trim3 trim2 trim1 trim0 vrep gate_bias gate_bias vg kobolt_vgbias

* IF load
xload ifp ifn vss kobolt_load

.ends kobolt_offset

xdut vdd 0 ibias rf lop lon trim4 trim3 trim2 trim1 trim0 ifp ifn vrep vg kobolt_offset

* next stage
cifp ifp 0 0.2p
cifn ifn 0 0.2p

.end
