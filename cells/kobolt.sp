* ----------------------------------------------------------------------------
* kobolt.sp      single-balanced OFF-overlap mixer, top level
* ----------------------------------------------------------------------------

.subckt kobolt vdd vss ibias rf lop lon trim4 trim3 trim2 trim1 trim0 ifp ifn vrep vg

* transconductor and coupling
xgm vdd vss ibias rf d cs nbias ncas g4 g4 kobolt_gm

* switching pair and replica
xpair cs gp gn ifp ifn vrep vss kobolt_pair

* LO coupling and gate bias
xlo lop lon gp gn gate_bias vss kobolt_lo

* V_G from the replica
xvgbias vdd vss nbias ncas trim4 trim3 trim2 trim1 trim0 vrep gate_bias gate_bias vg kobolt_vgbias

* IF load
xload ifp ifn vss kobolt_load

.ends kobolt
