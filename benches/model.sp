* kobolt model bench, transistor run
* ----------------------------------------------------------------------------
* model.sp      whole mixer for the trim and the transistor gain
* ----------------------------------------------------------------------------
* The bench command puts the model header, the cell netlists, the top level
* and the supply, bias, LO, RF and code sources below the title line, trims
* the die, reads the operating point and runs the transient.

xdut vdd 0 ibias rf lop lon trim4 trim3 trim2 trim1 trim0 ifp ifn vrep vg kobolt

* next stage
cifp ifp 0 0.2p
cifn ifn 0 0.2p

.end
