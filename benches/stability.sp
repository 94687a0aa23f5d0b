* kobolt stability bench
* ----------------------------------------------------------------------------
* stability.sp      loop gains of the M4 load loop and the bias loop
* ----------------------------------------------------------------------------
* The blocks are joined as in cells/kobolt.sp, except that each loop is
* broken by its probe: f4 to g4 in the transconductor, vga to V_G in the bias.
* The bench command puts the model header, the cell netlists and the sources
* below the title line, trims the die and runs the two injections of each
* probe, with the tester ports open and again with the meter on them.

* blocks
xgm     vdd 0 ibias rf d cs nbias ncas g4 f4 kobolt_gm
xpair   cs gp gn ifp ifn vrep 0 kobolt_pair
xlo     lop lon gp gn gate_bias 0 kobolt_lo
xvgbias vdd 0 nbias ncas trim4 trim3 trim2 trim1 trim0 vrep vga gate_bias vg kobolt_vgbias
xload   ifp ifn 0 kobolt_load

* next stage
cifp ifp 0 0.2p
cifn ifn 0 0.2p

* loop probes, shorts at dc
vpm g4 f4  dc 0 ac 0
ipm 0  g4  dc 0 ac 0
vpb gate_bias vga dc 0 ac 0
ipb 0 gate_bias  dc 0 ac 0

* tester's meter, set by the bench command
cmeter_vg   vg   0 1e-18
cmeter_vrep vrep 0 1e-18

.end
