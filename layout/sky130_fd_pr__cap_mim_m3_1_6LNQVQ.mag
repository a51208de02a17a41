magic
tech sky130A
magscale 1 2
timestamp 1797807519
<< checkpaint >>
rect -2096 -1950 2242 1950
<< metal3 >>
rect -836 662 836 690
rect -836 -662 752 662
rect 816 -662 836 662
rect -836 -690 836 -662
<< via3 >>
rect 752 -662 816 662
<< mimcap >>
rect -796 610 504 650
rect -796 -610 -756 610
rect 464 -610 504 610
rect -796 -650 504 -610
<< mimcapcontact >>
rect -756 -610 464 610
<< metal4 >>
rect 736 662 832 678
rect -757 610 465 611
rect -757 -610 -756 610
rect 464 -610 465 610
rect -757 -611 465 -610
rect 736 -662 752 662
rect 816 -662 832 662
rect 736 -678 832 -662
<< properties >>
string FIXED_BBOX -836 -690 544 690
string gencell sky130_fd_pr__cap_mim_m3_1
string library sky130
string parameters w 6.5 l 6.5 val 8.0 carea 2.00 cperi 0.19 class capacitor nx 1 ny 1 dummy 0 square 0 lmin 2.00 wmin 2.00 lmax 30.0 wmax 30.0 dc 0 bconnect 1 tconnect 1 ccov 100
<< end >>
