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
<< pmos >>
rect 124 580 154 700
<< nmoslvt >>
rect 97 220 185 308
<< ndiff >>
rect 36 281 97 308
rect 36 247 48 281
rect 82 247 97 281
rect 36 220 97 247
rect 185 281 246 308
rect 185 247 200 281
rect 234 247 246 281
rect 185 220 246 247
<< pdiff >>
rect 63 657 124 700
rect 63 623 75 657
rect 109 623 124 657
rect 63 580 124 623
rect 154 657 215 700
rect 154 623 169 657
rect 203 623 215 657
rect 154 580 215 623
<< ndiffc >>
rect 48 247 82 281
rect 200 247 234 281
<< pdiffc >>
rect 75 623 109 657
rect 169 623 203 657
<< poly >>
rect 124 700 154 730
rect 124 550 154 580
rect 122 513 156 550
rect 66 493 185 513
rect 66 459 80 493
rect 114 459 185 493
rect 66 439 185 459
rect 97 308 185 439
rect 97 190 185 220
<< polycont >>
rect 80 459 114 493
<< locali >>
rect 0 1037 276 1054
rect 0 1003 29 1037
rect 63 1003 121 1037
rect 155 1003 213 1037
rect 247 1003 276 1037
rect 0 986 276 1003
rect 71 657 113 986
rect 71 623 75 657
rect 109 623 113 657
rect 71 603 113 623
rect 165 657 247 677
rect 165 623 169 657
rect 203 623 247 657
rect 165 603 247 623
rect 25 493 134 513
rect 25 459 80 493
rect 114 459 134 493
rect 25 421 134 459
rect 44 281 86 301
rect 44 247 48 281
rect 82 247 86 281
rect 44 34 86 247
rect 196 281 247 603
rect 196 247 200 281
rect 234 247 247 281
rect 196 227 247 247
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
flabel locali 25 421 134 513 0 FreeSans 160 0 0 0 A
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
string MASKHINTS_LVTN 0 152 276 510
string MASKHINTS_NPC 56 435 138 517
string FIXED_BBOX 0 0 276 1020
string LEFclass CORE
string LEFsite eflab15t
string LEFsymmetry X Y
<< end >>
