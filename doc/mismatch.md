# Shaper mismatch

<!-- Written by tools/mismatch_report.tcl from the signoff sim run in build/mc. Generated file, committed with its generator. Do not edit by hand. -->

The shaper's benches were run at 300 mismatch samples with fixed seeds at the tt corner, on the schematic netlist. Each sample draws its own device mismatch from the PDK's models, and every figure below is taken from that one run.

## 1 Run

The run that made every figure of this datasheet is given in the following table.

| item | value |
|---|---|
| command | `signoff sim signoff/shaper.toml ac noise thd startup --schematic --corner tt --samples 300 -j 5 --out build/mc` |
| date | 2026-12-23 (values.csv written) |
| commit | c4443b1, work tree with uncommitted changes |
| corner | tt |
| samples | 300 |
| benches | ac, noise, thd, startup |
| netlist | schematic |
| results | build/mc/spec/values.csv and each run's log under build/mc/spec |

## 2 Rows under mismatch

The rows of the specification that carry samples are judged at every sample in the following table. The least and greatest values and the worst against the limit are given with the sample number in parentheses.

| row | figure | limit | unit | yield | mean | sigma | least | greatest | worst |
|---|---|---|---|---|---|---|---|---|---|
| supply_current_mc | ac.idd_na | at most 8 | nA | 300/300 (100.0 %) | 3.9316 | 0.11222 | 3.628 (116) | 4.2405 (64) | 4.2405 (64) |
| centre_frequency_mc | ac.fc_hz | 750 to 1250 | Hz | 300/300 (100.0 %) | 1096.5 | 32.191 | 1015.3 (299) | 1185.2 (64) | 1185.2 (64) |
| midband_gain_mc | ac.k_db | at least -4 | dB | 300/300 (100.0 %) | -2.3202 | 0.024469 | -2.3774 (259) | -2.2481 (49) | -2.3774 (259) |
| linear_input_mc | thd.vin_1pct_mv | at least 15 | mV | 300/300 (100.0 %) | 29.644 | 0.79766 | 25.204 (114) | 30.34 (193) | 25.204 (114) |
| start_up_mc | startup.t_settle_ms | at most 3 | ms | 300/300 (100.0 %) | 1.3292 | 0.45191 | 0.52068 (157) | 2.3667 (266) | 2.3667 (266) |
| section_match_mc | ac.f0_ratio | 0.9 to 1.1 | - | 297/300 (99.0 %) | 1.0289 | 0.027525 | 0.96307 (298) | 1.1139 (252) | 1.1139 (252) |

The samples outside the limits of each row are listed in the following table.

| row | samples outside |
|---|---|
| section_match_mc | 64, 252, 254 |

## 3 Figures without a sampled row

The following figures have no row with samples, so they are read from the log of every sample run. Where a row judges the figure at the corners, its limit is applied to each sample as well.

| figure | description | unit | mean | sigma | least | greatest | corner row | limit | inside |
|---|---|---|---|---|---|---|---|---|---|
| noise.vin_uvrms | input-referred noise over the -3 dB band | uV | 81.02 | 0.23027 | 80.448 (49) | 81.672 (55) | input_noise | at most 150 | 300/300 (100.0 %) |
| thd.dr_db | rms input at 1 % THD over the input-referred noise | dB | 48.253 | 0.24196 | 46.854 (114) | 48.454 (157) | dynamic_range (stretch) | at least 45 | 300/300 (100.0 %) |

## 4 Method

The yield is the number of samples inside the row's limits, the limits included, over the 300 samples run. A row with samples is met in sign-off only when every sample holds, so any yield under 100 % is a miss at that count. Sigma is the sample standard deviation, with n - 1 in the denominator.

The worst sample is the greatest for a row with a max only, the least for a row with a min only, and for a row with both the one nearest to or furthest past either limit, in the unit of the figure. Ties go to the lower sample number.

No row of the noise bench carries samples. signoff sim ran it at every sample all the same, because the command names it, and its figures are read from the logs of those runs.

values.csv holds the figures of rows only, so the figures of Section 3 are read from the log of every sample run: noise (build/mc/spec/noise/tt_sample_N/run.log), thd (build/mc/spec/thd/tt_sample_N/run.log).
