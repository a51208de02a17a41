magic
tech sky130A
magscale 1 2
timestamp 1797811728
<< checkpaint >>
rect -1665 -1689 1665 1689
<< pwell >>
rect -405 -429 405 429
<< nmos >>
rect -209 -281 -29 219
rect 29 -281 209 219
<< ndiff >>
rect -267 207 -209 219
rect -267 -269 -255 207
rect -221 -269 -209 207
rect -267 -281 -209 -269
rect -29 207 29 219
rect -29 -269 -17 207
rect 17 -269 29 207
rect -29 -281 29 -269
rect 209 207 267 219
rect 209 -269 221 207
rect 255 -269 267 207
rect 209 -281 267 -269
<< ndiffc >>
rect -255 -269 -221 207
rect -17 -269 17 207
rect 221 -269 255 207
<< psubdiff >>
rect -369 359 -273 393
rect 273 359 369 393
rect -369 297 -335 359
rect 335 297 369 359
rect -369 -359 -335 -297
rect 335 -359 369 -297
rect -369 -393 -273 -359
rect 273 -393 369 -359
<< psubdiffcont >>
rect -273 359 273 393
rect -369 -297 -335 297
rect 335 -297 369 297
rect -273 -393 273 -359
<< poly >>
rect -209 291 -29 307
rect -209 257 -193 291
rect -45 257 -29 291
rect -209 219 -29 257
rect 29 291 209 307
rect 29 257 45 291
rect 193 257 209 291
rect 29 219 209 257
rect -209 -307 -29 -281
rect 29 -307 209 -281
<< polycont >>
rect -193 257 -45 291
rect 45 257 193 291
<< locali >>
rect -369 359 -273 393
rect 273 359 369 393
rect -209 257 -193 291
rect -45 257 -29 291
rect 29 257 45 291
rect 193 257 209 291
rect -255 207 -221 223
rect -255 -285 -221 -269
rect -17 207 17 223
rect -17 -285 17 -269
rect 221 207 255 223
rect 221 -285 255 -269
rect -369 -393 -273 -359
rect 273 -393 369 -359
<< viali >>
rect -369 297 -335 359
rect -369 -297 -335 297
rect 335 297 369 359
rect -193 257 -45 291
rect 45 257 193 291
rect -255 -269 -221 207
rect -17 -269 17 207
rect 221 -269 255 207
rect -369 -359 -335 -297
rect 335 -297 369 297
rect 335 -359 369 -297
<< metal1 >>
rect -375 359 -329 371
rect -375 -359 -369 359
rect -335 -359 -329 359
rect 329 359 375 371
rect -205 291 -33 297
rect -205 257 -193 291
rect -45 257 -33 291
rect -205 251 -33 257
rect 33 291 205 297
rect 33 257 45 291
rect 193 257 205 291
rect 33 251 205 257
rect -261 207 -215 219
rect -261 -269 -255 207
rect -221 -269 -215 207
rect -261 -281 -215 -269
rect -23 207 23 219
rect -23 -269 -17 207
rect 17 -269 23 207
rect -23 -281 23 -269
rect 215 207 261 219
rect 215 -269 221 207
rect 255 -269 261 207
rect 215 -281 261 -269
rect -375 -371 -329 -359
rect 329 -359 335 359
rect 369 -359 375 359
rect 329 -371 375 -359
<< properties >>
string FIXED_BBOX -352 -376 352 376
string gencell sky130_fd_pr__nfet_01v8
string library sky130
string parameters w 2.5 l 0.9 m 1 nf 2 diffcov 100 polycov 100 guard 1 glc 1 grc 1 gtc 1 gbc 1 tbcov 100 rlcov 100 topc 1 botc 0 poverlap 0 doverlap 1 lmin 0.15 wmin 0.42 class mosfet compatible {sky130_fd_pr__nfet_01v8 sky130_fd_pr__nfet_01v8_lvt  sky130_fd_bs_flash__special_sonosfet_star  sky130_fd_pr__nfet_g5v0d10v5 sky130_fd_pr__nfet_05v0_nvt  sky130_fd_pr__nfet_03v3_nvt} full_metal 1 viasrc 100 viadrn 100 viagate 100 viagb 0 viagr 100 viagl 100 viagt 0
<< end >>
