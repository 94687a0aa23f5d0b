kobolt_load block testbench
* ----------------------------------------------------------------------------
* kobolt_load_tb.sp      IF pole of one output with the next stage
* ----------------------------------------------------------------------------

.include ../../cells/kobolt_load.sp

* next stage on each output
cnextp ifp 0 0.2p
cnextn ifn 0 0.2p

* test current into ifp
iif 0 ifp dc 0 ac 1

xload ifp ifn 0 kobolt_load

.control
set num_threads=1

ac dec 200 1meg 10g
let z_ohm     = mag(v(ifp))
let rl_ohm    = z_ohm[0]
let corner_db = db(rl_ohm) - 10*log10(2)
meas ac f_pole when vdb(ifp)=$&corner_db fall=1
let if_pole_mhz = f_pole/1e6
print rl_ohm if_pole_mhz

.endc

.end
