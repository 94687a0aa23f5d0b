* kobolt model bench, frozen LO phases
* ----------------------------------------------------------------------------
* model_noise.sp      noise of the mixer with the LO frozen at one phase
* ----------------------------------------------------------------------------
* The blocks are joined as in cells/kobolt.sp, except that each gate has a
* kobolt_lo of its own, whose RB is fed from V_G through a level source. The
* bench command sets each level to the LO that the gate sees at the frozen
* phase, so that the gates sit at V_G plus that level and the bias
* generator's noise still reaches them. The other half of each kobolt_lo
* ends on a spare node.

xgm     vdd 0 ibias rf d cs nbias ncas g4 g4 kobolt_gm
xpair   cs gp gn ifp ifn vrep 0 kobolt_pair
xvgbias vdd 0 nbias ncas trim4 trim3 trim2 trim1 trim0 vrep gate_bias gate_bias vg kobolt_vgbias
xload   ifp ifn 0 kobolt_load

* frozen LO
vlevelp vgp gate_bias dc 0
vleveln vgn gate_bias dc 0
xlop    lop lon gp sparen vgp 0 kobolt_lo
xlon    lop lon sparep gn vgn 0 kobolt_lo

* next stage
cifp ifp 0 0.2p
cifn ifn 0 0.2p

.end
