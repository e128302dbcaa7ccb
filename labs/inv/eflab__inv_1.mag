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
rect 97 220 180 388
<< pmos >>
rect 124 580 154 668
<< ndiff >>
rect 36 372 97 388
rect 36 338 48 372
rect 82 338 97 372
rect 36 270 97 338
rect 36 236 48 270
rect 82 236 97 270
rect 36 220 97 236
rect 180 372 241 388
rect 180 338 195 372
rect 229 338 241 372
rect 180 270 241 338
rect 180 236 195 270
rect 229 236 241 270
rect 180 220 241 236
<< pdiff >>
rect 63 641 124 668
rect 63 607 75 641
rect 109 607 124 641
rect 63 580 124 607
rect 154 641 215 668
rect 154 607 169 641
rect 203 607 215 641
rect 154 580 215 607
<< ndiffc >>
rect 48 338 82 372
rect 48 236 82 270
rect 195 338 229 372
rect 195 236 229 270
<< pdiffc >>
rect 75 607 109 641
rect 169 607 203 641
<< poly >>
rect 124 668 154 698
rect 124 550 154 580
rect 122 513 156 550
rect 66 493 180 513
rect 66 459 80 493
rect 114 459 180 493
rect 66 439 180 459
rect 97 388 180 439
rect 97 190 180 220
<< polycont >>
rect 80 459 114 493
<< locali >>
rect 0 1037 276 1054
rect 0 1003 29 1037
rect 63 1003 121 1037
rect 155 1003 213 1037
rect 247 1003 276 1037
rect 0 986 276 1003
rect 71 641 113 986
rect 71 607 75 641
rect 109 607 113 641
rect 71 572 113 607
rect 165 641 247 676
rect 165 607 169 641
rect 203 607 247 641
rect 165 572 247 607
rect 28 493 134 513
rect 28 459 80 493
rect 114 459 134 493
rect 28 439 134 459
rect 44 372 86 396
rect 44 338 48 372
rect 82 338 86 372
rect 44 270 86 338
rect 44 236 48 270
rect 82 236 86 270
rect 44 34 86 236
rect 191 372 247 572
rect 191 338 195 372
rect 229 338 247 372
rect 191 270 247 338
rect 191 236 195 270
rect 229 236 247 270
rect 191 212 247 236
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
string MASKHINTS_NPC 56 435 138 517
string FIXED_BBOX 0 0 276 1020
string LEFclass CORE
string LEFsite eflab15t
string LEFsymmetry X Y
<< end >>
