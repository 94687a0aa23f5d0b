kobolt_vgbias block testbench

* ----------------------------------------------------------------------------
* kobolt_vgbias_tb.sp  bias loop, trim range and stability
* ----------------------------------------------------------------------------

.param vdd=1.8
.param vcas=1.15
.param code4=1 code3=0 code2=0 code1=0 code0=0
.param refcas=1

.include ../../cells/kobolt_vgbias.sp

* ----------------------------------------------------------------------------
* Supplies and code
* ----------------------------------------------------------------------------

vsupply  vdd    0  {vdd}
vtrim4   trim4  0  {vdd*code4}
vtrim3   trim3  0  {vdd*code3}
vtrim2   trim2  0  {vdd*code2}
vtrim1   trim1  0  {vdd*code1}
vtrim0   trim0  0  {vdd*code0}

* ----------------------------------------------------------------------------
* Stand-ins for the neighbouring blocks
* ----------------------------------------------------------------------------

* ibias mirror reference of kobolt_gm
* The reference is cascoded from ncas as kobolt_gm does (refcas=1), so that
* each sink unit of the block copies 25 uA. refcas=0 makes it a plain diode.
ibias    0       nbias   50u
xref     refmid  nbias   0       0  sky130_fd_pr__nfet_01v8 w=5 l=0.15 nf=2 ad=0.725 as=1.45 pd=5.58 ps=11.16
xrefcas  nbias   ncas    refmid  0  sky130_fd_pr__nfet_01v8 w=5 l=0.15 nf=2 ad=0.725 as=1.45 pd=5.58 ps=11.16
rdiode   nbias   refmid  {1m + refcas*1t}
vcas     ncas    0       {vcas}

* replica switch of the pair block, 8 fingers of 6 um
xreplica vrep    vrep    0       0  sky130_fd_pr__nfet_01v8 w=48 l=0.15 nf=8 ad=6.96 as=8.7 pd=50.32 ps=62.9

* ----------------------------------------------------------------------------
* Block and loop probe
* ----------------------------------------------------------------------------

xdut vdd 0 nbias ncas trim4 trim3 trim2 trim1 trim0 vrep vga vg vg_port kobolt_vgbias

* The top cell joins vga and vg. The probe breaks the loop there for Tian's
* two injections and is a short at dc.
vprobe   vg     vga    dc 0 ac 0
iprobe   0      vg     dc 0 ac 0

.control
set num_threads=1

* code 16
op
let vrep_v   = v(vrep)
let vg_v     = v(vg)
let delta_mv = 1000*(v(vrep) - v(vg))
let off_mv   = 1000*(v(xdut.tap) - v(vrep))
let idd_ua   = -1e6*i(vsupply)
echo "vrep = $&vrep_v"
echo "vg_c16 = $&vg_v"
echo "delta_c16_mv = $&delta_mv"
echo "offset_mv = $&off_mv"
echo "idd_ua = $&idd_ua"

* code 0
alterparam code4=0
reset
op
let vg_v     = v(vg)
let off_mv   = 1000*(v(xdut.tap) - v(vrep))
set vg0      = $&vg_v
echo "vg_c0 = $&vg_v"
echo "offset_c0_mv = $&off_mv"

* loop gain, Tian
alter @vprobe[acmag]=1
alter @iprobe[acmag]=0
ac dec 40 10 1g
let vv = v(vg)
let iv = i(vprobe)
set voltplot = $curplot
alter @vprobe[acmag]=0
alter @iprobe[acmag]=1
ac dec 40 10 1g
let vi = v(vg)
let ii = i(vprobe)
let vv = {$voltplot}.vv
let iv = {$voltplot}.iv
let loop = -1/(1 - 1/(2*(iv*vi - vv*ii) + vv + ii))
let loopmag = mag(loop)
let loopph = 180/pi*cph(loop)
let dc_db = db(loopmag[0])
echo "loop_c0_db = $&dc_db"
if loopmag[0] gt 1
  meas ac ugf when loopmag=1 fall=1
  meas ac phase find loopph at=ugf
  let pm = 180 + phase
  let ugf_mhz = ugf/1e6
  echo "pm_c0_deg = $&pm"
  echo "ugf_c0_mhz = $&ugf_mhz"
else
  echo "code 0 loop gain below unity, no phase margin"
end

* code 31
alterparam code4=1
alterparam code3=1
alterparam code2=1
alterparam code1=1
alterparam code0=1
reset
op
let vg_v     = v(vg)
let off_mv   = 1000*(v(xdut.tap) - v(vrep))
let lsb_mv   = 1000*($vg0 - vg_v)/31
echo "vg_c31 = $&vg_v"
echo "offset_c31_mv = $&off_mv"
let regulated = abs(off_mv) lt 5
echo "regulated_c31 = $&regulated"
echo "lsb_mv = $&lsb_mv"

* loop gain, Tian
alter @vprobe[acmag]=1
alter @iprobe[acmag]=0
ac dec 40 10 1g
let vv = v(vg)
let iv = i(vprobe)
set voltplot = $curplot
alter @vprobe[acmag]=0
alter @iprobe[acmag]=1
ac dec 40 10 1g
let vi = v(vg)
let ii = i(vprobe)
let vv = {$voltplot}.vv
let iv = {$voltplot}.iv
let loop = -1/(1 - 1/(2*(iv*vi - vv*ii) + vv + ii))
let loopmag = mag(loop)
let loopph = 180/pi*cph(loop)
let dc_db = db(loopmag[0])
echo "loop_c31_db = $&dc_db"
if loopmag[0] gt 1
  meas ac ugf when loopmag=1 fall=1
  meas ac phase find loopph at=ugf
  let pm = 180 + phase
  let ugf_mhz = ugf/1e6
  echo "pm_c31_deg = $&pm"
  echo "ugf_c31_mhz = $&ugf_mhz"
else
  echo "code 31 loop gain below unity, no phase margin"
end
.endc

.end
