* kobolt_vgbias code steps bench
* ----------------------------------------------------------------------------
* kobolt_vgbias_steps.sp  V_rep - V_G at each of the 32 codes
* ----------------------------------------------------------------------------
* The bias generator is fed by the transconductor's mirror and the pair's
* replica, as in the mixer, with the switches held off. The bench command puts
* the model header, the cell netlists and the sources below the title line and
* steps the code through the trim pins.

* held nets
vcs cs  0 dc 0
vgp gp  0 dc 0
vgn gn  0 dc 0
vdp ifp 0 dc 0
vdn ifn 0 dc 0

* blocks
xgm     vdd 0 ibias rf d cs nbias ncas g4 g4 kobolt_gm
xpair   cs gp gn ifp ifn vrep 0 kobolt_pair
xvgbias vdd 0 nbias ncas trim4 trim3 trim2 trim1 trim0 vrep vg vg vg_port kobolt_vgbias

.end
