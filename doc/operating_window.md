# Operating window of the section stack

<!-- Written by tools/window_report.tcl from build/model/model.tcl, specs/section_plain.tcl
and specs/section_ladder.tcl (make window). Do not edit by hand. -->

## 1 Limits

Every M1 and M2 of the cascade runs with V_SD equal to its own V_SG, because the
output level of a section is the input level of the next and VCM copies it.
Both must keep V_SG of at least 4 U_T, which binds hot and fast. Under the stack of
a section, MB is left with V_SD = VDD - V_SG1 - V_SG2, which must also be at least
4 U_T and binds cold and slow. VDD is 0.6 V. Each MB carries I_B, which follows absolute
temperature from its value at 27 C.

Every V_SG below is read off the device model of build/model/model.tcl (`husgen model
build/model`, sweeps at V_SD = 0.2 V) for strings as they are tiled, either of the
1/1 unit pfet or of the 1/8 mirror unit. Each size is given as W/L in um with the unit it is built from. A
diode whose V_SG falls under 4 U_T is out of saturation and in fact needs more V_SG
than the model gives, so a negative V_SG margin is larger than it reads, but its sign
holds. Margins are in volts, and a negative margin is a miss.

## 2 Plain sizes of the section

The sizes of specs/section_plain.tcl (M1 1/2, M2 1/2, MB 2/16, I_B = 0.79 nA) are built as M1 2 units of the 1/1 unit pfet in series, M2 2 units of the 1/1 unit pfet in series and MB 2 strings of 16 units of the 1/1 unit pfet. They give the following window (`husgen model window 7.9e-10 1/2 1/2 2/16`).

| corner | T (C) | I_B (nA) | V_SG M1 (V) | V_SG M2 (V) | V_SG MB (V) | 4 U_T (V) | V_SG margin (V) | V_SD MB (V) | V_SD margin (V) |
|---|---|---|---|---|---|---|---|---|---|
| tt | 27 | 0.790 | 0.199 | 0.199 | 0.270 | 0.103 | 0.096 | 0.201 | 0.098 |
| ss | 27 | 0.790 | 0.297 | 0.297 | 0.366 | 0.103 | 0.193 | 0.007 | -0.097 |
| ff | 27 | 0.790 | 0.102 | 0.102 | 0.173 | 0.103 | -0.001 | 0.395 | 0.292 |
| tt_cold | -20 | 0.666 | 0.302 | 0.302 | 0.367 | 0.087 | 0.214 | -0.003 | -0.091 |
| tt_hot | 85 | 0.943 | 0.077 | 0.077 | 0.155 | 0.123 | -0.047 | 0.446 | 0.323 |
| ss_cold | -20 | 0.666 | 0.398 | 0.398 | 0.463 | 0.087 | 0.311 | -0.197 | -0.284 |
| ff_hot | 85 | 0.943 | -0.021 | -0.021 | 0.058 | 0.123 | -0.144 | 0.641 | 0.518 |

The least V_SG margin is -144 mV (at ff_hot) and the least V_SD margin of MB is -284 mV (at ss_cold), so the window is closed.

## 3 Sizes of the remedy study

The architecture's study of remedy 2 uses M1 and M2 of 5/1 (5 strings of 1 unit of the 1/1 unit pfet) with MB of 2/16 (2 strings of 16 units of the 1/1 unit pfet) at I_B = 0.6 nA. With the diode tie it gives the following window (`husgen model window 6e-10 5/1 5/1 2/16`).

| corner | T (C) | I_B (nA) | V_SG M1 (V) | V_SG M2 (V) | V_SG MB (V) | 4 U_T (V) | V_SG margin (V) | V_SD MB (V) | V_SD margin (V) |
|---|---|---|---|---|---|---|---|---|---|
| tt | 27 | 0.600 | 0.086 | 0.086 | 0.257 | 0.103 | -0.017 | 0.427 | 0.324 |
| ss | 27 | 0.600 | 0.184 | 0.184 | 0.353 | 0.103 | 0.081 | 0.231 | 0.128 |
| ff | 27 | 0.600 | -0.011 | -0.011 | 0.160 | 0.103 | -0.115 | 0.623 | 0.519 |
| tt_cold | -20 | 0.506 | 0.200 | 0.200 | 0.355 | 0.087 | 0.112 | 0.201 | 0.113 |
| tt_hot | 85 | 0.716 | -0.052 | -0.052 | 0.140 | 0.123 | -0.175 | 0.704 | 0.580 |
| ss_cold | -20 | 0.506 | 0.297 | 0.297 | 0.451 | 0.087 | 0.210 | 0.005 | -0.082 |
| ff_hot | 85 | 0.716 | -0.150 | -0.150 | 0.043 | 0.123 | -0.273 | 0.900 | 0.776 |

The least V_SG margin is -273 mV (at ff_hot) and the least V_SD margin of MB is -82 mV (at ss_cold), so the window is closed.

## 4 Best plain sizing

M1 and M2 were searched over every string length of the 1/1 unit pfet in the model and 1, 2, 3, 4, 5, 6, 8 or 10 strings, with MB at 2/16 and I_B at 0.79 nA. The search keeps the pair whose least margin over the corners is largest, trying pairs of fewer units first and taking a larger pair only where it gains more than 1 mV (`husgen::sizing::best_plain`).

| corners searched | M1 | M2 | least margin (mV) |
|---|---|---|---|
| tt, ss, ff, tt_cold, tt_hot | 4/5 | 4/5 | -66 |
| tt, ss, ff, tt_cold, tt_hot, ss_cold, ff_hot | 3/2 | 3/2 | -200 |

The best pair over the five corners of the specification gives the following window at those corners (`husgen model window 7.9e-10 4/5 4/5 2/16`, which prints the crossings too).

| corner | T (C) | I_B (nA) | V_SG M1 (V) | V_SG M2 (V) | V_SG MB (V) | 4 U_T (V) | V_SG margin (V) | V_SD MB (V) | V_SD margin (V) |
|---|---|---|---|---|---|---|---|---|---|
| tt | 27 | 0.790 | 0.184 | 0.184 | 0.270 | 0.103 | 0.080 | 0.233 | 0.130 |
| ss | 27 | 0.790 | 0.281 | 0.281 | 0.366 | 0.103 | 0.177 | 0.039 | -0.065 |
| ff | 27 | 0.790 | 0.086 | 0.086 | 0.173 | 0.103 | -0.017 | 0.427 | 0.324 |
| tt_cold | -20 | 0.666 | 0.288 | 0.288 | 0.367 | 0.087 | 0.201 | 0.024 | -0.063 |
| tt_hot | 85 | 0.943 | 0.058 | 0.058 | 0.155 | 0.123 | -0.066 | 0.485 | 0.361 |

The least V_SG margin is -66 mV (at tt_hot) and the least V_SD margin of MB is -65 mV (at ss), so the window is closed.

The best pair with the crossings ss_cold and ff_hot gives the following window (`husgen model window 7.9e-10 3/2 3/2 2/16`).

| corner | T (C) | I_B (nA) | V_SG M1 (V) | V_SG M2 (V) | V_SG MB (V) | 4 U_T (V) | V_SG margin (V) | V_SD MB (V) | V_SD margin (V) |
|---|---|---|---|---|---|---|---|---|---|
| tt | 27 | 0.790 | 0.153 | 0.153 | 0.270 | 0.103 | 0.049 | 0.295 | 0.191 |
| ss | 27 | 0.790 | 0.250 | 0.250 | 0.366 | 0.103 | 0.147 | 0.100 | -0.004 |
| ff | 27 | 0.790 | 0.055 | 0.055 | 0.173 | 0.103 | -0.048 | 0.489 | 0.386 |
| tt_cold | -20 | 0.666 | 0.259 | 0.259 | 0.367 | 0.087 | 0.172 | 0.081 | -0.006 |
| tt_hot | 85 | 0.943 | 0.023 | 0.023 | 0.155 | 0.123 | -0.100 | 0.553 | 0.430 |
| ss_cold | -20 | 0.666 | 0.357 | 0.357 | 0.463 | 0.087 | 0.269 | -0.113 | -0.200 |
| ff_hot | 85 | 0.943 | -0.074 | -0.074 | 0.058 | 0.123 | -0.198 | 0.749 | 0.625 |

The least V_SG margin is -198 mV (at ff_hot) and the least V_SD margin of MB is -200 mV (at ss_cold), so the window is closed.

No pair of the search opens the window over the five corners, and the best falls 66 mV short. V_SG of its M1 spreads by 230 mV from tt_cold to tt_hot, while the two limits leave 133 mV for a device that equals its partner (from 4 U_T at 85 C up to half of VDD less 4 U_T at -20 C). The sizing step therefore takes up remedy 2, a gate bias for M2 that raises the output levels when hot.

## 5 Ladder sizes of the sections

The sizes of specs/section_ladder.tcl bias M2 of each section from a ladder of diode strings that hangs from VDD, at I_B = 0.9 nA (27 C, PTAT). They are built as given in the following table.

| device | W/L (um) | built as |
|---|---|---|
| ladder diode | 1/16 | 2 units of the 1/8 mirror unit in series |
| MB of section 1 | 2/16 | 2 strings of 2 units of the 1/8 mirror unit |
| M1 of section 1 | 4/2 | 4 strings of 2 units of the 1/1 unit pfet |
| M2 of section 1 | 4/2 | 4 strings of 2 units of the 1/1 unit pfet |
| MB of section 2 | 2/16 | 2 strings of 2 units of the 1/8 mirror unit |
| M1 of section 2 | 4/2 | 4 strings of 2 units of the 1/1 unit pfet |
| M2 of section 2 | 4/2 | 4 strings of 2 units of the 1/1 unit pfet |

Each ladder diode carries I_B/4 with its well on its own source. VCM and the M2 gate levels VG1 and VG2 sit one, two and three diodes under VDD, and a level that the diodes cannot hold is clipped at VSS (0 V) by its nfet sink. In section s the source of M1 sits at SP = IN + V_SG(M1) and the output at OUT = VG_s + V_SG(M2), where IN is VCM for section 1 and the output of section 1 for section 2. MB is then left with V_SD = VDD - SP, M1 with SP - OUT and M2 with OUT. M1, M2 and MB carry I_B. The model holds V_SD at 0.2 V, so a device near or under 4 U_T is not modelled well, and a negative margin shows a miss but not its size (`husgen::sizing::ladder_window`).

Note that strings of different lengths do not mirror in the ratio of their W/L. MB of 2/16 mirrored from the 1/32 reference (4 units of the 1/8 mirror unit in series) carries 0.904 to 0.924 of I_B over the corners in the model (`husgen::sizing::mirror_ratio`), while the tables below take I_B.

The levels at each corner are given in the following table.

| corner | T (C) | I_B/4 (nA) | V_SG diode (V) | VCM (V) | VG1 (V) | VG2 (V) | 4 U_T (V) |
|---|---|---|---|---|---|---|---|
| tt | 27 | 0.225 | 0.271 | 0.329 | 0.058 | 0.000 | 0.103 |
| ss | 27 | 0.225 | 0.361 | 0.239 | 0.000 | 0.000 | 0.103 |
| ff | 27 | 0.225 | 0.182 | 0.418 | 0.237 | 0.055 | 0.103 |
| tt_cold | -20 | 0.190 | 0.370 | 0.230 | 0.000 | 0.000 | 0.087 |
| tt_hot | 85 | 0.268 | 0.154 | 0.446 | 0.292 | 0.139 | 0.123 |
| ss_cold | -20 | 0.190 | 0.460 | 0.140 | 0.000 | 0.000 | 0.087 |
| ff_hot | 85 | 0.268 | 0.064 | 0.536 | 0.471 | 0.407 | 0.123 |

The V_SD of each device (V) is given in the following table.

| corner | MB s1 | M1 s1 | M2 s1 | MB s2 | M1 s2 | M2 s2 |
|---|---|---|---|---|---|---|
| tt | 0.125 | 0.271 | 0.204 | 0.250 | 0.204 | 0.146 |
| ss | 0.117 | 0.239 | 0.244 | 0.113 | 0.244 | 0.244 |
| ff | 0.133 | 0.182 | 0.286 | 0.265 | 0.230 | 0.104 |
| tt_cold | 0.116 | 0.230 | 0.254 | 0.093 | 0.254 | 0.254 |
| tt_hot | 0.138 | 0.154 | 0.308 | 0.276 | 0.170 | 0.155 |
| ss_cold | 0.109 | 0.140 | 0.351 | -0.102 | 0.351 | 0.351 |
| ff_hot | 0.146 | 0.064 | 0.389 | 0.292 | -0.017 | 0.325 |

The margins of V_SD over 4 U_T (V) are given in the following table.

| corner | MB s1 | M1 s1 | M2 s1 | MB s2 | M1 s2 | M2 s2 |
|---|---|---|---|---|---|---|
| tt | 0.022 | 0.168 | 0.100 | 0.146 | 0.100 | 0.043 |
| ss | 0.014 | 0.136 | 0.140 | 0.009 | 0.140 | 0.140 |
| ff | 0.029 | 0.078 | 0.182 | 0.162 | 0.127 | 0.001 |
| tt_cold | 0.029 | 0.143 | 0.166 | 0.005 | 0.166 | 0.166 |
| tt_hot | 0.014 | 0.030 | 0.185 | 0.152 | 0.046 | 0.031 |
| ss_cold | 0.022 | 0.053 | 0.264 | -0.189 | 0.264 | 0.264 |
| ff_hot | 0.023 | -0.059 | 0.266 | 0.169 | -0.141 | 0.202 |

The least margin is -189 mV (MB of section 2 at ss_cold) over the seven corners and +1 mV (M2 of section 2 at ff) over the five corners of the specification, so every device keeps V_SD of at least 4 U_T at the five corners and the crossings miss.

The density of the ladder diode sets how far the levels sit under VDD, so it is a sizing variable. The following table gives the least margin for each candidate diode, with the other sizes of specs/section_ladder.tcl (`husgen::sizing::ladder_candidates`).

| diode W/L (um) | built as | least margin, five corners (mV) | where | least margin, seven corners (mV) | where |
|---|---|---|---|---|---|
| 1/8 | one 1/8 mirror unit | -15 | MB of section 1 at tt_hot | -189 | MB of section 2 at ss_cold |
| 1/16 | 2 units of the 1/8 mirror unit in series | +1 | M2 of section 2 at ff | -189 | MB of section 2 at ss_cold |
| 1/24 | 3 units of the 1/8 mirror unit in series | -49 | M2 of section 2 at ff | -189 | MB of section 2 at ss_cold |
| 1/32 | 4 units of the 1/8 mirror unit in series | -67 | M2 of section 2 at tt_hot | -189 | MB of section 2 at ss_cold |

Of the candidates, 1/16 gives the largest least margin over the five corners and keeps every device over 4 U_T at the five corners. It is the diode of the sizing file.
