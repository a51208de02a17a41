magic
tech sky130A
magscale 1 2
timestamp 1797809578
<< checkpaint >>
rect -1745 -1689 1745 1689
<< pwell >>
rect -485 -429 485 429
<< nmos >>
rect -289 -281 -29 219
rect 29 -281 289 219
<< ndiff >>
rect -347 207 -289 219
rect -347 -269 -335 207
rect -301 -269 -289 207
rect -347 -281 -289 -269
rect -29 207 29 219
rect -29 -269 -17 207
rect 17 -269 29 207
rect -29 -281 29 -269
rect 289 207 347 219
rect 289 -269 301 207
rect 335 -269 347 207
rect 289 -281 347 -269
<< ndiffc >>
rect -335 -269 -301 207
rect -17 -269 17 207
rect 301 -269 335 207
<< psubdiff >>
rect -449 359 -353 393
rect 353 359 449 393
rect -449 297 -415 359
rect 415 297 449 359
rect -449 -359 -415 -297
rect 415 -359 449 -297
rect -449 -393 -353 -359
rect 353 -393 449 -359
<< psubdiffcont >>
rect -353 359 353 393
rect -449 -297 -415 297
rect 415 -297 449 297
rect -353 -393 353 -359
<< poly >>
rect -289 291 -29 307
rect -289 257 -273 291
rect -45 257 -29 291
rect -289 219 -29 257
rect 29 291 289 307
rect 29 257 45 291
rect 273 257 289 291
rect 29 219 289 257
rect -289 -307 -29 -281
rect 29 -307 289 -281
<< polycont >>
rect -273 257 -45 291
rect 45 257 273 291
<< locali >>
rect -449 359 -353 393
rect 353 359 449 393
rect -289 257 -273 291
rect -45 257 -29 291
rect 29 257 45 291
rect 273 257 289 291
rect -335 207 -301 223
rect -335 -285 -301 -269
rect -17 207 17 223
rect -17 -285 17 -269
rect 301 207 335 223
rect 301 -285 335 -269
rect -449 -393 -353 -359
rect 353 -393 449 -359
<< viali >>
rect -449 297 -415 359
rect -449 -297 -415 297
rect 415 297 449 359
rect -273 257 -45 291
rect 45 257 273 291
rect -335 -269 -301 207
rect -17 -269 17 207
rect 301 -269 335 207
rect -449 -359 -415 -297
rect 415 -297 449 297
rect 415 -359 449 -297
<< metal1 >>
rect -455 359 -409 371
rect -455 -359 -449 359
rect -415 -359 -409 359
rect 409 359 455 371
rect -285 291 -33 297
rect -285 257 -273 291
rect -45 257 -33 291
rect -285 251 -33 257
rect 33 291 285 297
rect 33 257 45 291
rect 273 257 285 291
rect 33 251 285 257
rect -341 207 -295 219
rect -341 -269 -335 207
rect -301 -269 -295 207
rect -341 -281 -295 -269
rect -23 207 23 219
rect -23 -269 -17 207
rect 17 -269 23 207
rect -23 -281 23 -269
rect 295 207 341 219
rect 295 -269 301 207
rect 335 -269 341 207
rect 295 -281 341 -269
rect -455 -371 -409 -359
rect 409 -359 415 359
rect 449 -359 455 359
rect 409 -371 455 -359
<< properties >>
string FIXED_BBOX -432 -376 432 376
string gencell sky130_fd_pr__nfet_01v8
string library sky130
string parameters w 2.5 l 1.3 m 1 nf 2 diffcov 100 polycov 100 guard 1 glc 1 grc 1 gtc 1 gbc 1 tbcov 100 rlcov 100 topc 1 botc 0 poverlap 0 doverlap 1 lmin 0.15 wmin 0.42 class mosfet compatible {sky130_fd_pr__nfet_01v8 sky130_fd_pr__nfet_01v8_lvt  sky130_fd_bs_flash__special_sonosfet_star  sky130_fd_pr__nfet_g5v0d10v5 sky130_fd_pr__nfet_05v0_nvt  sky130_fd_pr__nfet_03v3_nvt} full_metal 1 viasrc 100 viadrn 100 viagate 100 viagb 0 viagr 100 viagl 100 viagt 0
<< end >>
