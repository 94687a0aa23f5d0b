* ----------------------------------------------------------------------------
* kobolt_load.sp      IF load, resistor and MIM to ground
* ----------------------------------------------------------------------------

.subckt kobolt_load ifp ifn vss

* load resistors
xrlp ifp vss vss sky130_fd_pr__res_high_po w=1.41 l=16 $ 4 kohm: holds the gain at half the gm3, against the switched-capacitor load of cs
xrln ifn vss vss sky130_fd_pr__res_high_po w=1.41 l=16

* LO filter
xclp ifp vss sky130_fd_pr__cap_mim_m3_1 w=13.5 l=13.5 $ 0.4 pF: pole near 65 MHz with 0.2 pF outside
xcln ifn vss sky130_fd_pr__cap_mim_m3_1 w=13.5 l=13.5

.ends kobolt_load
