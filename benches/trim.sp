* kobolt trim bench
* ----------------------------------------------------------------------------
* trim.sp      duty cycle of the switches, trimmed and untrimmed
* ----------------------------------------------------------------------------
* The blocks are joined as in cells/kobolt.sp but for cs, ifp and ifn: the
* common source is held at 0 V and the drains are driven, so that the
* difference of two runs leaves the conduction current alone. The bench
* command puts the model header, the cell netlists and the sources below the
* title line.

* held nets
vcs cs  0 dc 0
vdp ifp 0 dc 0
vdn ifn 0 dc 0

* blocks
xgm     vdd 0 ibias rf d cs nbias ncas g4 g4 kobolt_gm
xpair   cs gp gn ifp ifn vrep 0 kobolt_pair
xlo     lop lon gp gn gate_bias 0 kobolt_lo
xvgbias vdd 0 nbias ncas trim4 trim3 trim2 trim1 trim0 vrep gate_bias gate_bias vg kobolt_vgbias

.end
