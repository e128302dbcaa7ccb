magic
tech sky130A
magscale 1 2
timestamp 0
<< checkpaint >>
rect -1260 -1308 1444 2328
<< nwell >>
rect 0 510 184 1020
<< pwell >>
rect 0 0 184 510
<< psubdiff >>
rect 40 93 144 112
rect 40 59 75 93
rect 109 59 144 93
rect 40 40 144 59
<< nsubdiff >>
rect 40 953 144 972
rect 40 919 75 953
rect 109 919 144 953
rect 40 900 144 919
<< psubdiffcont >>
rect 75 59 109 93
<< nsubdiffcont >>
rect 75 919 109 953
<< locali >>
rect 0 1037 184 1054
rect 0 1003 29 1037
rect 63 1003 121 1037
rect 155 1003 184 1037
rect 0 986 184 1003
rect 71 953 113 986
rect 71 919 75 953
rect 109 919 113 953
rect 71 899 113 919
rect 71 93 113 113
rect 71 59 75 93
rect 109 59 113 93
rect 71 34 113 59
rect 0 17 184 34
rect 0 -17 29 17
rect 63 -17 121 17
rect 155 -17 184 17
rect 0 -34 184 -17
<< viali >>
rect 29 1003 63 1037
rect 121 1003 155 1037
rect 29 -17 63 17
rect 121 -17 155 17
<< metal1 >>
rect 0 1037 184 1068
rect 0 1003 29 1037
rect 63 1003 121 1037
rect 155 1003 184 1037
rect 0 972 184 1003
rect 0 17 184 48
rect 0 -17 29 17
rect 63 -17 121 17
rect 155 -17 184 17
rect 0 -48 184 -17
<< labels >>
flabel metal1 0 -48 184 48 0 FreeSans 160 0 0 0 VGND
port 1 nsew ground bidirectional
flabel metal1 0 972 184 1068 0 FreeSans 160 0 0 0 VPWR
port 2 nsew power bidirectional
flabel pwell 29 20 63 54 0 FreeSans 160 0 0 0 VNB
port 3 nsew ground bidirectional
flabel nwell 29 966 63 1000 0 FreeSans 160 0 0 0 VPB
port 4 nsew power bidirectional
<< properties >>
string MASKHINTS_NSDM 0 152 184 510 0 868 184 1020
string MASKHINTS_PSDM 0 0 184 152 0 510 184 868
string MASKHINTS_LVTN 0 152 184 510
string FIXED_BBOX 0 0 184 1020
string LEFclass CORE WELLTAP
string LEFsite eflab15t
string LEFsymmetry X Y
<< end >>
