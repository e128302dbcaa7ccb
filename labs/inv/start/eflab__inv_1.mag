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
rect 36 220 97 308
rect 185 220 246 308
<< pdiff >>
rect 63 580 124 700
rect 154 580 215 700
<< poly >>
rect 124 700 154 730
rect 124 550 154 580
rect 122 513 156 550
rect 97 308 185 513
rect 97 190 185 220
<< locali >>
rect 0 1037 276 1054
rect 0 1003 29 1037
rect 63 1003 121 1037
rect 155 1003 213 1037
rect 247 1003 276 1037
rect 0 986 276 1003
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
flabel metal1 0 -48 276 48 0 FreeSans 160 0 0 0 VGND
port 1 nsew ground bidirectional
flabel metal1 0 972 276 1068 0 FreeSans 160 0 0 0 VPWR
port 2 nsew power bidirectional
flabel pwell 29 20 63 54 0 FreeSans 160 0 0 0 VNB
port 3 nsew ground bidirectional
flabel nwell 29 966 63 1000 0 FreeSans 160 0 0 0 VPB
port 4 nsew power bidirectional
<< properties >>
string MASKHINTS_NSDM 0 152 276 510 0 868 276 1020
string MASKHINTS_PSDM 0 0 276 152 0 510 276 868
string MASKHINTS_LVTN 0 152 276 510
string FIXED_BBOX 0 0 276 1020
string LEFclass CORE
string LEFsite eflab15t
string LEFsymmetry X Y
<< end >>
