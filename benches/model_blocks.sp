* kobolt model bench, block operating points
* ----------------------------------------------------------------------------
* model_blocks.sp      small-signal elements of the transconductor, pair and load
* ----------------------------------------------------------------------------
* Every port that the model treats as a node is held by its own source, so
* that one AC run reads each admittance as a source current. The bench
* command sets the held levels from the operating point of the whole mixer.

* transconductor, d at its operating point and cs at ground
xgm  vdd 0 ibias rf d cs nbias ncas g4 g4 kobolt_gm
vd   d  0 dc 0.9 ac 0
vcs  cs 0 dc 0   ac 0

* pair, every terminal held
xpair csq gpq gnq ifpq ifnq vrepq 0 kobolt_pair
vcsq  csq   0 dc 0   ac 0
vgpq  gpq   0 dc 0   ac 0
vgnq  gnq   0 dc 0   ac 0
vifpq ifpq  0 dc 0   ac 0
vifnq ifnq  0 dc 0   ac 0
vrepq vrepq 0 dc 0.5

* IF load with the next stage
xload ifpl ifnl 0 kobolt_load
cifpl ifpl 0 0.2p
cifnl ifnl 0 0.2p
vifpl ifpl 0 dc 0 ac 0
vifnl ifnl 0 dc 0 ac 0

* conducting switch for the flicker density
* M1 of a second pair is held on at the LO crest with a few tens of mV
* across it, because the flicker of a switch follows its drain current.
xflick csf gpf 0 ifpf ifnf vrepf 0 kobolt_pair
vcsf   csf   0 dc 0
vgpf   gpf   0 dc 0.9 ac 1
vifnf  ifnf  0 dc 0
vrepf  vrepf 0 dc 0.5
vfeed  feed  0 dc 0.06
rfeed  feed ifpf 100 noisy=0

.end
