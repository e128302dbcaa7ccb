magic
tech sky130A
magscale 1 2
timestamp 0
<< checkpaint >>
rect -1260 -1308 1352 2328
<< nwell >>
rect 0 510 92 1020
<< pwell >>
rect 0 0 92 510
<< locali >>
rect 0 1037 92 1054
rect 0 1003 29 1037
rect 63 1003 92 1037
rect 0 986 92 1003
rect 0 17 92 34
rect 0 -17 29 17
rect 63 -17 92 17
rect 0 -34 92 -17
<< viali >>
rect 29 1003 63 1037
rect 29 -17 63 17
<< metal1 >>
rect 0 1037 92 1068
rect 0 1003 29 1037
rect 63 1003 92 1037
rect 0 972 92 1003
rect 0 17 92 48
rect 0 -17 29 17
rect 63 -17 92 17
rect 0 -48 92 -17
<< labels >>
flabel metal1 0 -48 92 48 0 FreeSans 160 0 0 0 VGND
port 1 nsew ground bidirectional
flabel metal1 0 972 92 1068 0 FreeSans 160 0 0 0 VPWR
port 2 nsew power bidirectional
flabel pwell 29 20 63 54 0 FreeSans 160 0 0 0 VNB
port 3 nsew ground bidirectional
flabel nwell 29 966 63 1000 0 FreeSans 160 0 0 0 VPB
port 4 nsew power bidirectional
<< properties >>
string MASKHINTS_NSDM 0 152 92 510 0 868 92 1020
string MASKHINTS_PSDM 0 0 92 152 0 510 92 868
string MASKHINTS_LVTN 0 152 92 510
string FIXED_BBOX 0 0 92 1020
string LEFclass CORE SPACER
string LEFsite eflab15t
string LEFsymmetry X Y
<< end >>
