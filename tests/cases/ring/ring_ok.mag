magic
tech sky130A
magscale 1 2
timestamp 0
<< nwell >>
rect 2059 359 3541 2141
<< nmos >>
rect 600 1000 700 1100
<< pmos >>
rect 2500 1000 2600 1100
<< psubdiff >>
rect -41 -41 4041 41
rect -41 2359 4041 2441
rect -41 -41 41 2441
rect 3959 -41 4041 2441
<< nsubdiff >>
rect 2159 459 3441 541
rect 2159 1959 3441 2041
rect 2159 459 2241 2041
rect 3359 459 3441 2041
<< psubdiffcont >>
rect 983 -17 1017 17
rect 1983 -17 2017 17
rect 2983 -17 3017 17
<< nsubdiffcont >>
rect 2783 1983 2817 2017
<< locali >>
rect -25 -25 4025 25
rect -25 2375 4025 2425
rect -25 -25 25 2425
rect 3975 -25 4025 2425
rect 2175 475 3425 525
rect 2175 1975 3425 2025
rect 2175 475 2225 2025
rect 3375 475 3425 2025
<< viali >>
rect 3783 -17 3817 17
rect 3383 1283 3417 1317
<< metal1 >>
rect 3770 -30 3830 500
rect 3370 1270 3700 1330
<< labels >>
rlabel metal1 3800 400 3800 400 0 VSS
port 1 nsew
rlabel metal1 3650 1300 3650 1300 0 VSTORE
port 2 nsew
<< end >>
