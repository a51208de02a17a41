magic
tech sky130A
magscale 1 2
timestamp 1797811728
<< checkpaint >>
rect -1496 -1639 1496 1639
<< pwell >>
rect -236 -379 236 379
<< nmos >>
rect -40 -231 40 169
<< ndiff >>
rect -98 157 -40 169
rect -98 -219 -86 157
rect -52 -219 -40 157
rect -98 -231 -40 -219
rect 40 157 98 169
rect 40 -219 52 157
rect 86 -219 98 157
rect 40 -231 98 -219
<< ndiffc >>
rect -86 -219 -52 157
rect 52 -219 86 157
<< psubdiff >>
rect -200 309 -104 343
rect 104 309 200 343
rect -200 247 -166 309
rect 166 247 200 309
rect -200 -309 -166 -247
rect 166 -309 200 -247
rect -200 -343 -104 -309
rect 104 -343 200 -309
<< psubdiffcont >>
rect -104 309 104 343
rect -200 -247 -166 247
rect 166 -247 200 247
rect -104 -343 104 -309
<< poly >>
rect -40 241 40 257
rect -40 207 -24 241
rect 24 207 40 241
rect -40 169 40 207
rect -40 -257 40 -231
<< polycont >>
rect -24 207 24 241
<< locali >>
rect -200 309 -104 343
rect 104 309 200 343
rect -40 207 -24 241
rect 24 207 40 241
rect -86 157 -52 173
rect -86 -235 -52 -219
rect 52 157 86 173
rect 52 -235 86 -219
rect -200 -343 -104 -309
rect 104 -343 200 -309
<< viali >>
rect -200 247 -166 309
rect -200 -247 -166 247
rect 166 247 200 309
rect -24 207 24 241
rect -86 -219 -52 157
rect 52 -219 86 157
rect -200 -309 -166 -247
rect 166 -247 200 247
rect 166 -309 200 -247
<< metal1 >>
rect -206 309 -160 321
rect -206 -309 -200 309
rect -166 -309 -160 309
rect 160 309 206 321
rect -36 241 36 247
rect -36 207 -24 241
rect 24 207 36 241
rect -36 201 36 207
rect -92 157 -46 169
rect -92 -219 -86 157
rect -52 -219 -46 157
rect -92 -231 -46 -219
rect 46 157 92 169
rect 46 -219 52 157
rect 86 -219 92 157
rect 46 -231 92 -219
rect -206 -321 -160 -309
rect 160 -309 166 309
rect 200 -309 206 309
rect 160 -321 206 -309
<< properties >>
string FIXED_BBOX -183 -326 183 326
string gencell sky130_fd_pr__nfet_01v8
string library sky130
string parameters w 2 l 0.4 m 1 nf 1 diffcov 100 polycov 100 guard 1 glc 1 grc 1 gtc 1 gbc 1 tbcov 100 rlcov 100 topc 1 botc 0 poverlap 0 doverlap 1 lmin 0.15 wmin 0.42 class mosfet compatible {sky130_fd_pr__nfet_01v8 sky130_fd_pr__nfet_01v8_lvt  sky130_fd_bs_flash__special_sonosfet_star  sky130_fd_pr__nfet_g5v0d10v5 sky130_fd_pr__nfet_05v0_nvt  sky130_fd_pr__nfet_03v3_nvt} full_metal 1 viasrc 100 viadrn 100 viagate 100 viagb 0 viagr 100 viagl 100 viagt 0
<< end >>
