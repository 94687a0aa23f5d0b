* ----------------------------------------------------------------------------
* kobolt_lo.sp      AC-coupled LO input with gate bias
* ----------------------------------------------------------------------------

.subckt kobolt_lo lop lon gp gn vg vss

* coupling, bottom plate on the driven side
xclop gp lop sky130_fd_pr__cap_mim_m3_1 w=27.2 l=27.2 $ 1.5 pF: 0.94 of the LO reaches a 0.1 pF gate
xclon gn lon sky130_fd_pr__cap_mim_m3_1 w=27.2 l=27.2 $ met3 plate's substrate load lands on the 50 ohm drive, not the gate

* gate bias from V_G
xrbp vg gp vss sky130_fd_pr__res_high_po w=0.35 l=29 $ 30 kohm: 3.5 MHz corner with Clo, far below the LO
xrbn vg gn vss sky130_fd_pr__res_high_po w=0.35 l=29

.ends kobolt_lo
