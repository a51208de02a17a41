magic
tech sky130A
magscale 1 2
timestamp 1797811727
<< checkpaint >>
rect -1471 -1607 1471 1607
<< pwell >>
rect -211 -347 211 347
<< nmos >>
rect -15 -199 15 137
<< ndiff >>
rect -73 125 -15 137
rect -73 -187 -61 125
rect -27 -187 -15 125
rect -73 -199 -15 -187
rect 15 125 73 137
rect 15 -187 27 125
rect 61 -187 73 125
rect 15 -199 73 -187
<< ndiffc >>
rect -61 -187 -27 125
rect 27 -187 61 125
<< psubdiff >>
rect -175 277 -79 311
rect 79 277 175 311
rect -175 215 -141 277
rect 141 215 175 277
rect -175 -277 -141 -215
rect 141 -277 175 -215
rect -175 -311 -79 -277
rect 79 -311 175 -277
<< psubdiffcont >>
rect -79 277 79 311
rect -175 -215 -141 215
rect 141 -215 175 215
rect -79 -311 79 -277
<< poly >>
rect -33 209 33 225
rect -33 175 -17 209
rect 17 175 33 209
rect -33 159 33 175
rect -15 137 15 159
rect -15 -225 15 -199
<< polycont >>
rect -17 175 17 209
<< locali >>
rect -175 277 -79 311
rect 79 277 175 311
rect -33 175 -17 209
rect 17 175 33 209
rect -61 125 -27 141
rect -61 -203 -27 -187
rect 27 125 61 141
rect 27 -203 61 -187
rect -175 -311 -79 -277
rect 79 -311 175 -277
<< viali >>
rect -175 215 -141 277
rect -175 -215 -141 215
rect 141 215 175 277
rect -17 175 17 209
rect -61 -187 -27 125
rect 27 -187 61 125
rect -175 -277 -141 -215
rect 141 -215 175 215
rect 141 -277 175 -215
<< metal1 >>
rect -181 277 -135 289
rect -181 -277 -175 277
rect -141 -277 -135 277
rect 135 277 181 289
rect -29 209 29 215
rect -29 175 -17 209
rect 17 175 29 209
rect -29 169 29 175
rect -67 125 -21 137
rect -67 -187 -61 125
rect -27 -187 -21 125
rect -67 -199 -21 -187
rect 21 125 67 137
rect 21 -187 27 125
rect 61 -187 67 125
rect 21 -199 67 -187
rect -181 -289 -135 -277
rect 135 -277 141 277
rect 175 -277 181 277
rect 135 -289 181 -277
<< properties >>
string FIXED_BBOX -158 -294 158 294
string gencell sky130_fd_pr__nfet_01v8
string library sky130
string parameters w 1.68 l 0.15 m 1 nf 1 diffcov 100 polycov 100 guard 1 glc 1 grc 1 gtc 1 gbc 1 tbcov 100 rlcov 100 topc 1 botc 0 poverlap 0 doverlap 1 lmin 0.15 wmin 0.42 class mosfet compatible {sky130_fd_pr__nfet_01v8 sky130_fd_pr__nfet_01v8_lvt  sky130_fd_bs_flash__special_sonosfet_star  sky130_fd_pr__nfet_g5v0d10v5 sky130_fd_pr__nfet_05v0_nvt  sky130_fd_pr__nfet_03v3_nvt} full_metal 1 viasrc 100 viadrn 100 viagate 100 viagb 0 viagr 100 viagl 100 viagt 0
<< end >>
