* ----------------------------------------------------------------------------
* kobolt_load.sp      IF load, resistor and MIM to ground
* ----------------------------------------------------------------------------

.subckt kobolt_load ifp ifn vss

* load resistors
xrlp ifp vss vss sky130_fd_pr__res_high_po w=1.41 l=5.3 $ 1.5 kohm: gain against the reflected load at cs
xrln ifn vss vss sky130_fd_pr__res_high_po w=1.41 l=5.3

* LO filter
xclp ifp vss sky130_fd_pr__cap_mim_m3_1 w=23.3 l=23.3 $ 1.1 pF: pole near 90 MHz with 0.2 pF outside
xcln ifn vss sky130_fd_pr__cap_mim_m3_1 w=23.3 l=23.3

.ends kobolt_load
