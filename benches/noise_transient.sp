* kobolt noise transient, seeded white sources
* ----------------------------------------------------------------------------
* noise_transient.sp      whole mixer with seeded noise currents
* ----------------------------------------------------------------------------
* The bench command puts the model header, the cell netlists, the supply,
* bias, LO, RF and code sources and the blocks of cells/kobolt.sp below the
* title line. The blocks are joined at this level, so that d and cs can take a
* source. noise.txt holds one seeded white sequence a column, written by the
* command beside this deck before the circuit is loaded.

* noise currents: M3 channel at d, Rs at cs, RL at each output
anoise %id([d 0 cs 0 ifp 0 ifn 0]) noise_file
.model noise_file filesource (file="noise.txt" amploffset=[0 0 0 0] amplscale=[1 1 1 1]
+ timeoffset=0 timescale=1 timerelative=false amplstep=false)

* next stage
cifp ifp 0 0.2p
cifn ifn 0 0.2p

.end
