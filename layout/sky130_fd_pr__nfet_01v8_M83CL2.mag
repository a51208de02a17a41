magic
tech sky130A
magscale 1 2
timestamp 1797807519
<< checkpaint >>
rect -1545 -1594 1545 1594
<< pwell >>
rect -285 -334 285 334
<< nmos >>
rect -89 -186 -29 124
rect 29 -186 89 124
<< ndiff >>
rect -147 112 -89 124
rect -147 -174 -135 112
rect -101 -174 -89 112
rect -147 -186 -89 -174
rect -29 112 29 124
rect -29 -174 -17 112
rect 17 -174 29 112
rect -29 -186 29 -174
rect 89 112 147 124
rect 89 -174 101 112
rect 135 -174 147 112
rect 89 -186 147 -174
<< ndiffc >>
rect -135 -174 -101 112
rect -17 -174 17 112
rect 101 -174 135 112
<< psubdiff >>
rect -249 264 -153 298
rect 153 264 249 298
rect -249 202 -215 264
rect 215 202 249 264
rect -249 -264 -215 -202
rect 215 -264 249 -202
rect -249 -298 -153 -264
rect 153 -298 249 -264
<< psubdiffcont >>
rect -153 264 153 298
rect -249 -202 -215 202
rect 215 -202 249 202
rect -153 -298 153 -264
<< poly >>
rect -92 196 -26 212
rect -92 162 -76 196
rect -42 162 -26 196
rect -92 146 -26 162
rect 26 196 92 212
rect 26 162 42 196
rect 76 162 92 196
rect 26 146 92 162
rect -89 124 -29 146
rect 29 124 89 146
rect -89 -212 -29 -186
rect 29 -212 89 -186
<< polycont >>
rect -76 162 -42 196
rect 42 162 76 196
<< locali >>
rect -249 264 -153 298
rect 153 264 249 298
rect 215 202 249 264
rect -92 162 -76 196
rect -42 162 -26 196
rect 26 162 42 196
rect 76 162 92 196
rect -135 112 -101 128
rect -135 -190 -101 -174
rect -17 112 17 128
rect -17 -190 17 -174
rect 101 112 135 128
rect 101 -190 135 -174
rect 215 -264 249 -202
rect -249 -298 -153 -264
rect 153 -298 249 -264
<< viali >>
rect -249 202 -215 264
rect -249 -202 -215 202
rect -76 162 -42 196
rect 42 162 76 196
rect -135 -174 -101 112
rect -17 -174 17 112
rect 101 -174 135 112
rect -249 -264 -215 -202
<< metal1 >>
rect -255 264 -209 276
rect -255 -264 -249 264
rect -215 -264 -209 264
rect -88 196 -30 202
rect -88 162 -76 196
rect -42 162 -30 196
rect -88 156 -30 162
rect 30 196 88 202
rect 30 162 42 196
rect 76 162 88 196
rect 30 156 88 162
rect -141 112 -95 124
rect -141 -174 -135 112
rect -101 -174 -95 112
rect -141 -186 -95 -174
rect -23 112 23 124
rect -23 -174 -17 112
rect 17 -174 23 112
rect -23 -186 23 -174
rect 95 112 141 124
rect 95 -174 101 112
rect 135 -174 141 112
rect 95 -186 141 -174
rect -255 -276 -209 -264
<< properties >>
string FIXED_BBOX -232 -281 232 281
string gencell sky130_fd_pr__nfet_01v8
string library sky130
string parameters w 1.55 l 0.3 m 1 nf 2 diffcov 100 polycov 100 guard 1 glc 1 grc 1 gtc 1 gbc 1 tbcov 100 rlcov 100 topc 1 botc 0 poverlap 0 doverlap 1 lmin 0.15 wmin 0.42 class mosfet compatible {sky130_fd_pr__nfet_01v8 sky130_fd_pr__nfet_01v8_lvt  sky130_fd_bs_flash__special_sonosfet_star  sky130_fd_pr__nfet_g5v0d10v5 sky130_fd_pr__nfet_05v0_nvt  sky130_fd_pr__nfet_03v3_nvt} full_metal 1 viasrc 100 viadrn 100 viagate 100 viagb 0 viagr 0 viagl 100 viagt 0
<< end >>
