* small cell as Magic and signoff write it, capacitances in mixed units
.subckt small a b vss
X0 a vss vss sky130_fd_pr__res_high_po_1p41 l=5.3
X1 a b sky130_fd_pr__cap_mim_m3_1 l=10 w=10
X2 b quiet vss sky130_fd_pr__res_high_po_1p41 l=5.3
C0 a vss 1.5e-15
C1 a b 2f $ **FLOATING
Cw2 b vss 0.25p
Cw3 a
* a comment inside a continued element
+ vss 3.25fF
C4 b 0 1e-16 m=2
C5 inner vss 7.0f
.ends small
