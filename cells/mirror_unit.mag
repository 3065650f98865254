magic
tech sky130A
timestamp 1797990965
<< nwell >>
rect -65 -114 1181 214
<< pmoslvt >>
rect 29 0 129 100
rect 158 0 958 100
rect 987 0 1087 100
<< pdiff >>
rect 0 94 29 100
rect 0 6 6 94
rect 23 6 29 94
rect 0 0 29 6
rect 129 94 158 100
rect 129 6 135 94
rect 152 6 158 94
rect 129 0 158 6
rect 958 94 987 100
rect 958 6 964 94
rect 981 6 987 94
rect 958 0 987 6
rect 1087 94 1116 100
rect 1087 6 1093 94
rect 1110 6 1116 94
rect 1087 0 1116 6
<< pdiffc >>
rect 6 6 23 94
rect 135 6 152 94
rect 964 6 981 94
rect 1093 6 1110 94
<< nsubdiff >>
rect -47 179 1 196
rect 1115 179 1163 196
rect -47 148 -30 179
rect 1146 148 1163 179
rect -47 -79 -30 -48
rect 1146 -79 1163 -48
rect -47 -96 1 -79
rect 1115 -96 1163 -79
<< nsubdiffcont >>
rect 1 179 1115 196
rect -47 -48 -30 148
rect 1146 -48 1163 148
rect 1 -96 1115 -79
<< poly >>
rect 158 141 958 149
rect 158 124 166 141
rect 950 124 958 141
rect 29 100 129 113
rect 158 100 958 124
rect 987 100 1087 113
rect 29 -24 129 0
rect 158 -13 958 0
rect 29 -41 37 -24
rect 121 -41 129 -24
rect 29 -49 129 -41
rect 987 -24 1087 0
rect 987 -41 995 -24
rect 1079 -41 1087 -24
rect 987 -49 1087 -41
<< polycont >>
rect 166 124 950 141
rect 37 -41 121 -24
rect 995 -41 1079 -24
<< locali >>
rect -47 179 1 196
rect 1115 179 1163 196
rect -47 148 -30 179
rect 1146 148 1163 179
rect 158 124 166 141
rect 950 124 958 141
rect 6 94 23 102
rect 6 -24 23 6
rect 135 94 152 102
rect 135 -24 152 6
rect 6 -41 37 -24
rect 121 -41 152 -24
rect 964 94 981 102
rect 964 -24 981 6
rect 1093 94 1110 102
rect 1093 -24 1110 6
rect 964 -41 995 -24
rect 1079 -41 1110 -24
rect -47 -79 -30 -48
rect 1146 -79 1163 -48
rect -47 -96 1 -79
rect 1115 -96 1163 -79
<< viali >>
rect -47 -48 -30 148
rect 166 124 950 141
rect 135 6 152 94
rect 964 6 981 94
<< metal1 >>
rect -50 148 -27 154
rect -50 -48 -47 148
rect -30 -48 -27 148
rect 160 141 956 144
rect 160 124 166 141
rect 950 124 956 141
rect 160 121 956 124
rect 132 94 155 100
rect 132 6 135 94
rect 152 6 155 94
rect 132 0 155 6
rect 961 94 984 100
rect 961 6 964 94
rect 981 6 984 94
rect 961 0 984 6
rect -50 -54 -27 -48
<< labels >>
rlabel metal1 964 6 981 94 0 D
port 1 nsew default bidirectional
rlabel metal1 166 124 950 141 0 G
port 2 nsew default bidirectional
rlabel metal1 135 6 152 94 0 S
port 3 nsew default bidirectional
rlabel metal1 -47 -48 -30 148 0 W
port 4 nsew default bidirectional
<< properties >>
string GENERATOR cells/draw_leaf_cells.tcl, do not edit by hand
<< end >>
