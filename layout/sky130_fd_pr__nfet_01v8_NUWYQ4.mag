magic
tech sky130A
magscale 1 2
timestamp 1797811728
<< checkpaint >>
rect -1663 -1639 1663 1639
<< pwell >>
rect -403 -379 403 379
<< nmos >>
rect -207 -169 -147 231
rect -89 -169 -29 231
rect 29 -169 89 231
rect 147 -169 207 231
<< ndiff >>
rect -265 219 -207 231
rect -265 -157 -253 219
rect -219 -157 -207 219
rect -265 -169 -207 -157
rect -147 219 -89 231
rect -147 -157 -135 219
rect -101 -157 -89 219
rect -147 -169 -89 -157
rect -29 219 29 231
rect -29 -157 -17 219
rect 17 -157 29 219
rect -29 -169 29 -157
rect 89 219 147 231
rect 89 -157 101 219
rect 135 -157 147 219
rect 89 -169 147 -157
rect 207 219 265 231
rect 207 -157 219 219
rect 253 -157 265 219
rect 207 -169 265 -157
<< ndiffc >>
rect -253 -157 -219 219
rect -135 -157 -101 219
rect -17 -157 17 219
rect 101 -157 135 219
rect 219 -157 253 219
<< psubdiff >>
rect -367 309 -271 343
rect 271 309 367 343
rect -367 247 -333 309
rect 333 247 367 309
rect -367 -309 -333 -247
rect 333 -309 367 -247
rect -367 -343 -271 -309
rect 271 -343 367 -309
<< psubdiffcont >>
rect -271 309 271 343
rect -367 -247 -333 247
rect 333 -247 367 247
rect -271 -343 271 -309
<< poly >>
rect -207 231 -147 257
rect -89 231 -29 257
rect 29 231 89 257
rect 147 231 207 257
rect -207 -191 -147 -169
rect -89 -191 -29 -169
rect 29 -191 89 -169
rect 147 -191 207 -169
rect -210 -207 -144 -191
rect -210 -241 -194 -207
rect -160 -241 -144 -207
rect -210 -257 -144 -241
rect -92 -207 -26 -191
rect -92 -241 -76 -207
rect -42 -241 -26 -207
rect -92 -257 -26 -241
rect 26 -207 92 -191
rect 26 -241 42 -207
rect 76 -241 92 -207
rect 26 -257 92 -241
rect 144 -207 210 -191
rect 144 -241 160 -207
rect 194 -241 210 -207
rect 144 -257 210 -241
<< polycont >>
rect -194 -241 -160 -207
rect -76 -241 -42 -207
rect 42 -241 76 -207
rect 160 -241 194 -207
<< locali >>
rect -367 309 -271 343
rect 271 309 367 343
rect -253 219 -219 235
rect -253 -173 -219 -157
rect -135 219 -101 235
rect -135 -173 -101 -157
rect -17 219 17 235
rect -17 -173 17 -157
rect 101 219 135 235
rect 101 -173 135 -157
rect 219 219 253 235
rect 219 -173 253 -157
rect -210 -241 -194 -207
rect -160 -241 -144 -207
rect -92 -241 -76 -207
rect -42 -241 -26 -207
rect 26 -241 42 -207
rect 76 -241 92 -207
rect 144 -241 160 -207
rect 194 -241 210 -207
rect -367 -343 -271 -309
rect 271 -343 367 -309
<< viali >>
rect -367 247 -333 309
rect -367 -247 -333 247
rect 333 247 367 309
rect -253 -157 -219 219
rect -135 -157 -101 219
rect -17 -157 17 219
rect 101 -157 135 219
rect 219 -157 253 219
rect -194 -241 -160 -207
rect -76 -241 -42 -207
rect 42 -241 76 -207
rect 160 -241 194 -207
rect -367 -309 -333 -247
rect 333 -247 367 247
rect 333 -309 367 -247
<< metal1 >>
rect -373 309 -327 321
rect -373 -309 -367 309
rect -333 -309 -327 309
rect 327 309 373 321
rect -259 219 -213 231
rect -259 -157 -253 219
rect -219 -157 -213 219
rect -259 -169 -213 -157
rect -141 219 -95 231
rect -141 -157 -135 219
rect -101 -157 -95 219
rect -141 -169 -95 -157
rect -23 219 23 231
rect -23 -157 -17 219
rect 17 -157 23 219
rect -23 -169 23 -157
rect 95 219 141 231
rect 95 -157 101 219
rect 135 -157 141 219
rect 95 -169 141 -157
rect 213 219 259 231
rect 213 -157 219 219
rect 253 -157 259 219
rect 213 -169 259 -157
rect -206 -207 -148 -201
rect -206 -241 -194 -207
rect -160 -241 -148 -207
rect -206 -247 -148 -241
rect -88 -207 -30 -201
rect -88 -241 -76 -207
rect -42 -241 -30 -207
rect -88 -247 -30 -241
rect 30 -207 88 -201
rect 30 -241 42 -207
rect 76 -241 88 -207
rect 30 -247 88 -241
rect 148 -207 206 -201
rect 148 -241 160 -207
rect 194 -241 206 -207
rect 148 -247 206 -241
rect -373 -321 -327 -309
rect 327 -309 333 309
rect 367 -309 373 309
rect 327 -321 373 -309
<< properties >>
string FIXED_BBOX -350 -326 350 326
string gencell sky130_fd_pr__nfet_01v8
string library sky130
string parameters w 2 l 0.3 m 1 nf 4 diffcov 100 polycov 100 guard 1 glc 1 grc 1 gtc 1 gbc 1 tbcov 100 rlcov 100 topc 0 botc 1 poverlap 0 doverlap 1 lmin 0.15 wmin 0.42 class mosfet compatible {sky130_fd_pr__nfet_01v8 sky130_fd_pr__nfet_01v8_lvt  sky130_fd_bs_flash__special_sonosfet_star  sky130_fd_pr__nfet_g5v0d10v5 sky130_fd_pr__nfet_05v0_nvt  sky130_fd_pr__nfet_03v3_nvt} full_metal 1 viasrc 100 viadrn 100 viagate 100 viagb 0 viagr 100 viagl 100 viagt 0
<< end >>
