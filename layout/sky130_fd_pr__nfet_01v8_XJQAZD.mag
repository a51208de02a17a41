magic
tech sky130A
magscale 1 2
timestamp 1797811728
<< checkpaint >>
rect -1486 -1485 1486 1485
<< pwell >>
rect -226 -225 226 225
<< nmos >>
rect -30 -77 30 15
<< ndiff >>
rect -88 3 -30 15
rect -88 -65 -76 3
rect -42 -65 -30 3
rect -88 -77 -30 -65
rect 30 3 88 15
rect 30 -65 42 3
rect 76 -65 88 3
rect 30 -77 88 -65
<< ndiffc >>
rect -76 -65 -42 3
rect 42 -65 76 3
<< psubdiff >>
rect -190 155 -94 189
rect 94 155 190 189
rect -190 93 -156 155
rect 156 93 190 155
rect -190 -155 -156 -93
rect 156 -155 190 -93
rect -190 -189 -94 -155
rect 94 -189 190 -155
<< psubdiffcont >>
rect -94 155 94 189
rect -190 -93 -156 93
rect 156 -93 190 93
rect -94 -189 94 -155
<< poly >>
rect -33 87 33 103
rect -33 53 -17 87
rect 17 53 33 87
rect -33 37 33 53
rect -30 15 30 37
rect -30 -103 30 -77
<< polycont >>
rect -17 53 17 87
<< locali >>
rect -190 155 -94 189
rect 94 155 190 189
rect -33 53 -17 87
rect 17 53 33 87
rect -76 3 -42 19
rect -76 -81 -42 -65
rect 42 3 76 19
rect 42 -81 76 -65
rect -190 -189 -94 -155
rect 94 -189 190 -155
<< viali >>
rect -190 93 -156 155
rect -190 -93 -156 93
rect 156 93 190 155
rect -17 53 17 87
rect -76 -65 -42 3
rect 42 -65 76 3
rect -190 -155 -156 -93
rect 156 -93 190 93
rect 156 -155 190 -93
<< metal1 >>
rect -196 155 -150 167
rect -196 -155 -190 155
rect -156 -155 -150 155
rect 150 155 196 167
rect -29 87 29 93
rect -29 53 -17 87
rect 17 53 29 87
rect -29 47 29 53
rect -82 3 -36 15
rect -82 -65 -76 3
rect -42 -65 -36 3
rect -82 -77 -36 -65
rect 36 3 82 15
rect 36 -65 42 3
rect 76 -65 82 3
rect 36 -77 82 -65
rect -196 -167 -150 -155
rect 150 -155 156 155
rect 190 -155 196 155
rect 150 -167 196 -155
<< properties >>
string FIXED_BBOX -173 -172 173 172
string gencell sky130_fd_pr__nfet_01v8
string library sky130
string parameters w 0.46 l 0.3 m 1 nf 1 diffcov 100 polycov 100 guard 1 glc 1 grc 1 gtc 1 gbc 1 tbcov 100 rlcov 100 topc 1 botc 0 poverlap 0 doverlap 1 lmin 0.15 wmin 0.42 class mosfet compatible {sky130_fd_pr__nfet_01v8 sky130_fd_pr__nfet_01v8_lvt  sky130_fd_bs_flash__special_sonosfet_star  sky130_fd_pr__nfet_g5v0d10v5 sky130_fd_pr__nfet_05v0_nvt  sky130_fd_pr__nfet_03v3_nvt} full_metal 1 viasrc 100 viadrn 100 viagate 100 viagb 0 viagr 100 viagl 100 viagt 0
<< end >>
