magic
tech sky130A
magscale 1 2
timestamp 0
<< checkpaint >>
rect -1260 -1308 1536 2328
<< nwell >>
rect 0 510 276 1020
<< pwell >>
rect 0 0 276 510
<< nmos >>
rect 108 220 168 388
<< pmos >>
rect 123 580 153 664
<< ndiff >>
rect 47 376 108 388
rect 47 232 59 376
rect 93 232 108 376
rect 47 220 108 232
rect 168 376 229 388
rect 168 232 183 376
rect 217 232 229 376
rect 168 220 229 232
<< pdiff >>
rect 62 652 123 664
rect 62 592 74 652
rect 108 592 123 652
rect 62 580 123 592
rect 153 652 214 664
rect 153 592 168 652
rect 202 592 214 652
rect 153 580 214 592
<< ndiffc >>
rect 59 232 93 376
rect 183 232 217 376
<< pdiffc >>
rect 74 592 108 652
rect 168 592 202 652
<< poly >>
rect 123 664 153 694
rect 123 513 153 580
rect 66 493 168 513
rect 66 459 80 493
rect 114 459 168 493
rect 66 439 168 459
rect 108 388 168 439
rect 108 190 168 220
<< polycont >>
rect 80 459 114 493
<< locali >>
rect 0 1037 276 1054
rect 0 1003 29 1037
rect 63 1003 121 1037
rect 155 1003 213 1037
rect 247 1003 276 1037
rect 0 986 276 1003
rect 70 652 112 986
rect 70 592 74 652
rect 108 592 112 652
rect 70 572 112 592
rect 164 652 247 672
rect 164 592 168 652
rect 202 592 247 652
rect 164 572 247 592
rect 28 493 134 513
rect 28 459 80 493
rect 114 459 134 493
rect 28 439 134 459
rect 55 376 97 396
rect 55 232 59 376
rect 93 232 97 376
rect 55 34 97 232
rect 179 376 247 572
rect 179 232 183 376
rect 217 232 247 376
rect 179 212 247 232
rect 0 17 276 34
rect 0 -17 29 17
rect 63 -17 121 17
rect 155 -17 213 17
rect 247 -17 276 17
rect 0 -34 276 -17
<< viali >>
rect 29 1003 63 1037
rect 121 1003 155 1037
rect 213 1003 247 1037
rect 29 -17 63 17
rect 121 -17 155 17
rect 213 -17 247 17
<< metal1 >>
rect 0 1037 276 1068
rect 0 1003 29 1037
rect 63 1003 121 1037
rect 155 1003 213 1037
rect 247 1003 276 1037
rect 0 972 276 1003
rect 0 17 276 48
rect 0 -17 29 17
rect 63 -17 121 17
rect 155 -17 213 17
rect 247 -17 276 17
rect 0 -48 276 -17
<< labels >>
flabel locali 28 439 134 513 0 FreeSans 160 0 0 0 A
port 1 nsew signal input
flabel locali 213 408 247 544 0 FreeSans 160 0 0 0 Y
port 2 nsew signal output
flabel metal1 0 -48 276 48 0 FreeSans 160 0 0 0 VGND
port 3 nsew ground bidirectional
flabel metal1 0 972 276 1068 0 FreeSans 160 0 0 0 VPWR
port 4 nsew power bidirectional
flabel pwell 29 20 63 54 0 FreeSans 160 0 0 0 VNB
port 5 nsew ground bidirectional
flabel nwell 29 966 63 1000 0 FreeSans 160 0 0 0 VPB
port 6 nsew power bidirectional
<< properties >>
string MASKHINTS_NSDM 0 152 276 510 0 868 276 1020
string MASKHINTS_PSDM 0 0 276 152 0 510 276 868
string FIXED_BBOX 0 0 276 1020
string LEFclass CORE
string LEFsite eflab15t
string LEFsymmetry X Y
<< end >>
