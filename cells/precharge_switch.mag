magic
tech sky130A
timestamp 1798011514
<< nmos >>
rect 29 0 129 42
<< ndiff >>
rect 0 36 29 42
rect 0 6 6 36
rect 23 6 29 36
rect 0 0 29 6
rect 129 36 158 42
rect 129 6 135 36
rect 152 6 158 36
rect 129 0 158 6
<< ndiffc >>
rect 6 6 23 36
rect 135 6 152 36
<< psubdiff >>
rect -47 121 1 138
rect 157 121 205 138
rect -47 90 -30 121
rect 188 90 205 121
rect -47 -43 -30 -12
rect 188 -43 205 -12
rect -47 -60 1 -43
rect 157 -60 205 -43
<< psubdiffcont >>
rect 1 121 157 138
rect -47 -12 -30 90
rect 188 -12 205 90
rect 1 -60 157 -43
<< poly >>
rect 29 83 129 91
rect 29 66 37 83
rect 121 66 129 83
rect 29 42 129 66
rect 29 -13 129 0
<< polycont >>
rect 37 66 121 83
<< locali >>
rect -47 121 1 138
rect 157 121 205 138
rect -47 90 -30 121
rect 188 90 205 121
rect 29 66 37 83
rect 121 66 129 83
rect 6 36 23 44
rect 6 -2 23 6
rect 135 36 152 44
rect 135 -2 152 6
rect -47 -43 -30 -12
rect 188 -43 205 -12
rect -47 -60 1 -43
rect 157 -60 205 -43
<< viali >>
rect -47 -12 -30 90
rect 37 66 121 83
rect 6 6 23 36
rect 135 6 152 36
<< metal1 >>
rect -50 90 -27 96
rect -50 -12 -47 90
rect -30 -12 -27 90
rect 31 83 127 86
rect 31 66 37 83
rect 121 66 127 83
rect 31 63 127 66
rect 3 36 26 42
rect 3 6 6 36
rect 23 6 26 36
rect 3 0 26 6
rect 132 36 155 42
rect 132 6 135 36
rect 152 6 155 36
rect 132 0 155 6
rect -50 -18 -27 -12
<< labels >>
rlabel metal1 135 6 152 36 0 D
port 1 nsew default bidirectional
rlabel metal1 37 66 121 83 0 G
port 2 nsew default bidirectional
rlabel metal1 6 6 23 36 0 S
port 3 nsew default bidirectional
rlabel metal1 -47 -12 -30 90 0 B
port 4 nsew default bidirectional
<< properties >>
string GENERATOR cells/draw_leaf_cells.tcl, do not edit by hand
<< end >>
