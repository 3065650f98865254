magic
tech sky130A
timestamp 1797972747
<< nmos >>
rect 29 0 129 100
rect 158 0 258 100
rect 287 0 387 100
<< ndiff >>
rect 0 94 29 100
rect 0 6 6 94
rect 23 6 29 94
rect 0 0 29 6
rect 129 94 158 100
rect 129 6 135 94
rect 152 6 158 94
rect 129 0 158 6
rect 258 94 287 100
rect 258 6 264 94
rect 281 6 287 94
rect 258 0 287 6
rect 387 94 416 100
rect 387 6 393 94
rect 410 6 416 94
rect 387 0 416 6
<< ndiffc >>
rect 6 6 23 94
rect 135 6 152 94
rect 264 6 281 94
rect 393 6 410 94
<< psubdiff >>
rect 446 -31 463 -14
rect 446 3 463 91
rect 446 108 463 125
rect 446 142 463 148
rect -47 179 1 196
rect 415 179 463 196
rect -47 148 -30 179
rect 446 148 463 179
rect -47 -79 -30 -48
rect 446 -79 463 -48
rect -47 -96 1 -79
rect 415 -96 463 -79
<< psubdiffcont >>
rect 1 179 415 196
rect -47 -48 -30 148
rect 446 -48 463 -31
rect 446 -14 463 3
rect 446 91 463 108
rect 446 125 463 142
rect 1 -96 415 -79
<< poly >>
rect 158 141 258 149
rect 158 124 166 141
rect 250 124 258 141
rect 29 100 129 113
rect 158 100 258 124
rect 287 100 387 113
rect 29 -24 129 0
rect 158 -13 258 0
rect 29 -41 37 -24
rect 121 -41 129 -24
rect 29 -49 129 -41
rect 287 -24 387 0
rect 287 -41 295 -24
rect 379 -41 387 -24
rect 287 -49 387 -41
<< polycont >>
rect 166 124 250 141
rect 37 -41 121 -24
rect 295 -41 379 -24
<< locali >>
rect -47 179 1 196
rect 415 179 463 196
rect -47 148 -30 179
rect 446 148 463 179
rect 158 124 166 141
rect 250 124 258 141
rect 6 94 23 102
rect 6 -24 23 6
rect 135 94 152 102
rect 135 -24 152 6
rect 6 -41 37 -24
rect 121 -41 152 -24
rect 264 94 281 102
rect 264 -24 281 6
rect 393 94 410 102
rect 393 -24 410 6
rect 264 -41 295 -24
rect 379 -41 410 -24
rect -47 -79 -30 -48
rect 446 -79 463 -48
rect -47 -96 1 -79
rect 415 -96 463 -79
<< viali >>
rect -47 -48 -30 148
rect 166 124 250 141
rect 135 6 152 94
rect 264 6 281 94
<< metal1 >>
rect -50 148 -27 154
rect -50 -48 -47 148
rect -30 -48 -27 148
rect 160 141 256 144
rect 160 124 166 141
rect 250 124 256 141
rect 160 121 256 124
rect 132 94 155 100
rect 132 6 135 94
rect 152 6 155 94
rect 132 0 155 6
rect 261 94 284 100
rect 261 6 264 94
rect 281 6 284 94
rect 261 0 284 6
rect -50 -54 -27 -48
<< labels >>
rlabel metal1 264 6 281 94 0 D
port 1 nsew default bidirectional
rlabel metal1 166 124 250 141 0 G
port 2 nsew default bidirectional
rlabel metal1 135 6 152 94 0 S
port 3 nsew default bidirectional
rlabel metal1 -47 -48 -30 148 0 B
port 4 nsew default bidirectional
<< end >>
