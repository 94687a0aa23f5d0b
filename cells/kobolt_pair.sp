* ----------------------------------------------------------------------------
* kobolt_pair.sp      switching pair with interleaved replica
* ----------------------------------------------------------------------------

.subckt kobolt_pair cs gp gn ifp ifn vrep vss

* M1 fingers, cs to ifp
xm1a ifp gp cs vss sky130_fd_pr__nfet_01v8 w=6 l=0.15 ad=1.8 as=1.2 pd=12.6 ps=6.4 $ 8 x 6 um: R_on near 100 ohm at the LO crest
xm1b ifp gp cs vss sky130_fd_pr__nfet_01v8 w=6 l=0.15 ad=1.8 as=1.2 pd=12.6 ps=6.4
xm1c ifp gp cs vss sky130_fd_pr__nfet_01v8 w=6 l=0.15 ad=1.8 as=1.2 pd=12.6 ps=6.4
xm1d ifp gp cs vss sky130_fd_pr__nfet_01v8 w=6 l=0.15 ad=1.8 as=1.2 pd=12.6 ps=6.4
xm1e ifp gp cs vss sky130_fd_pr__nfet_01v8 w=6 l=0.15 ad=1.8 as=1.2 pd=12.6 ps=6.4
xm1f ifp gp cs vss sky130_fd_pr__nfet_01v8 w=6 l=0.15 ad=1.8 as=1.2 pd=12.6 ps=6.4
xm1g ifp gp cs vss sky130_fd_pr__nfet_01v8 w=6 l=0.15 ad=1.8 as=1.2 pd=12.6 ps=6.4
xm1h ifp gp cs vss sky130_fd_pr__nfet_01v8 w=6 l=0.15 ad=1.8 as=1.2 pd=12.6 ps=6.4

* M2 fingers, cs to ifn
xm2a ifn gn cs vss sky130_fd_pr__nfet_01v8 w=6 l=0.15 ad=1.8 as=1.2 pd=12.6 ps=6.4 $ equal to M1, one centroid
xm2b ifn gn cs vss sky130_fd_pr__nfet_01v8 w=6 l=0.15 ad=1.8 as=1.2 pd=12.6 ps=6.4
xm2c ifn gn cs vss sky130_fd_pr__nfet_01v8 w=6 l=0.15 ad=1.8 as=1.2 pd=12.6 ps=6.4
xm2d ifn gn cs vss sky130_fd_pr__nfet_01v8 w=6 l=0.15 ad=1.8 as=1.2 pd=12.6 ps=6.4
xm2e ifn gn cs vss sky130_fd_pr__nfet_01v8 w=6 l=0.15 ad=1.8 as=1.2 pd=12.6 ps=6.4
xm2f ifn gn cs vss sky130_fd_pr__nfet_01v8 w=6 l=0.15 ad=1.8 as=1.2 pd=12.6 ps=6.4
xm2g ifn gn cs vss sky130_fd_pr__nfet_01v8 w=6 l=0.15 ad=1.8 as=1.2 pd=12.6 ps=6.4
xm2h ifn gn cs vss sky130_fd_pr__nfet_01v8 w=6 l=0.15 ad=1.8 as=1.2 pd=12.6 ps=6.4

* replica MR, diode-connected
* Each MR finger matches a switch finger and sits between them in the row,
* because replica-to-switch mismatch is not seen by the trim at test.
* Two MR fingers share each vrep column, as two switch fingers share cs, so
* the drain holds half of a 0.40 um column and the source a 0.30 um end.
xmra vrep vrep vss vss sky130_fd_pr__nfet_01v8 w=6 l=0.15 ad=1.2 as=1.8 pd=6.4 ps=12.6 $ 8 fingers: same count and L as a switch
xmrb vrep vrep vss vss sky130_fd_pr__nfet_01v8 w=6 l=0.15 ad=1.2 as=1.8 pd=6.4 ps=12.6
xmrc vrep vrep vss vss sky130_fd_pr__nfet_01v8 w=6 l=0.15 ad=1.2 as=1.8 pd=6.4 ps=12.6
xmrd vrep vrep vss vss sky130_fd_pr__nfet_01v8 w=6 l=0.15 ad=1.2 as=1.8 pd=6.4 ps=12.6
xmre vrep vrep vss vss sky130_fd_pr__nfet_01v8 w=6 l=0.15 ad=1.2 as=1.8 pd=6.4 ps=12.6
xmrf vrep vrep vss vss sky130_fd_pr__nfet_01v8 w=6 l=0.15 ad=1.2 as=1.8 pd=6.4 ps=12.6
xmrg vrep vrep vss vss sky130_fd_pr__nfet_01v8 w=6 l=0.15 ad=1.2 as=1.8 pd=6.4 ps=12.6
xmrh vrep vrep vss vss sky130_fd_pr__nfet_01v8 w=6 l=0.15 ad=1.2 as=1.8 pd=6.4 ps=12.6

* end dummies
xmd1 vss vss vss vss sky130_fd_pr__nfet_01v8 w=6 l=0.15 ad=1.74 as=1.74 pd=12.58 ps=12.58 $ row ends see the same neighbours
xmd2 vss vss vss vss sky130_fd_pr__nfet_01v8 w=6 l=0.15 ad=1.74 as=1.74 pd=12.58 ps=12.58

.ends kobolt_pair
