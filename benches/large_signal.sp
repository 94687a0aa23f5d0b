* kobolt large-signal bench
* ----------------------------------------------------------------------------
* large_signal.sp      compression and intermodulation of the whole mixer
* ----------------------------------------------------------------------------
* The bench command puts the model header, the cell netlists, the top level
* and the sources below the title line, with a second RF source in series
* with the first, then trims the die and runs one transient for each level.

xdut vdd 0 ibias rf lop lon trim4 trim3 trim2 trim1 trim0 ifp ifn vrep vg kobolt

* next stage
cifp ifp 0 0.2p
cifn ifn 0 0.2p

.end
