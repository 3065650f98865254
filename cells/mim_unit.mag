magic
tech sky130A
magscale 1 2
timestamp 1797973175
<< metal3 >>
rect -1186 1012 1186 1040
rect -1186 -1012 1102 1012
rect 1166 -1012 1186 1012
rect -1186 -1040 1186 -1012
<< via3 >>
rect 1102 -1012 1166 1012
<< mimcap >>
rect -1146 960 854 1000
rect -1146 -960 -1106 960
rect 814 -960 854 960
rect -1146 -1000 854 -960
<< mimcapcontact >>
rect -1106 -960 814 960
<< metal4 >>
rect 1086 1012 1182 1028
rect -1107 960 815 961
rect -1107 -960 -1106 960
rect 814 -960 815 960
rect -1107 -961 815 -960
rect 1086 -1012 1102 1012
rect 1166 -1012 1182 1012
rect 1086 -1028 1182 -1012
<< labels >>
rlabel metal4 -200 -200 200 200 0 TOP
port 1 nsew default bidirectional
rlabel metal4 1092 -200 1176 200 0 BOT
port 2 nsew default bidirectional
<< properties >>
string FIXED_BBOX -1186 -1040 894 1040
string GENERATOR cells/draw_leaf_cells.tcl, do not edit by hand
<< end >>
