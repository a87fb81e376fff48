# Recorded runs

Runs made outside CI, with their figures and the command that made them. Each target runs `signoff sim` on the project's decks, so signoff supplies the models, temperature and supply of each corner. Unless a section says otherwise, the filter is simulated with the core drawn and extracted and every other cell as a schematic, exactly as in CI. Single-cell benches and runs that read device operating points by name use the schematic and say so. The targets of `mk/extra.mk` keep each corner's run in `build/extra/corners/NAME` and fail when a figure is missing or not a number.

The first part holds the runs made on the present design: the bias whose levels do not follow iref, power-down, and the core redrawn with Gm1 as Gm2's twin. The second part holds runs of the previous cut (the iref-proportional bias, with Gm1 undrawn), which were not repeated on the present design. They are kept as they were, because no later run replaces them, and each of their figures belongs to that cut only.

# Runs on the present design

## Reference current

`make iref` runs the ac and im3 benches on the extracted core and the headroom bench on the schematic, with the reference current at 9 and 11 uA, at each of the five corners (the 10 uA figures are CI's), on the present drawing. Every binding row holds at both currents and every corner: F0 at the best code 19.64 to 20.36 MHz, Q 4.42 to 5.26, gain -1.24 to +0.63 dB, IM3 -44.4 dBc at worst, and every stack device keeps at least 31.4 mV beyond saturation. The aim of Q within 4.5 to 5.5 is missed at slow_hot with 11 uA (4.42). The worst headroom column is the least margin of any device group at rest, with its group.

| corner | iref_ua | code | f0_untrimmed_mhz | f0_mhz | q | gain_db | im3_dbc | worst_headroom_mv | worst_group |
|---|---|---|---|---|---|---|---|---|---|
| typical | 9 | 7 | 19.75 | 19.75 | 5.08 | 0.15 | -47.14 | 63.18 | gm5_pair |
| typical | 11 | 8 | 20.35 | 19.68 | 4.82 | -0.24 | -49.52 | 61.82 | gm5_pair |
| slow_cold | 9 | 4 | 17.71 | 19.83 | 4.92 | -0.05 | -47.35 | 53.25 | gm2_tail_cascode |
| slow_cold | 11 | 4 | 18.19 | 20.36 | 4.63 | -0.53 | -47.22 | 46.51 | gm2_tail |
| slow_hot | 9 | 2 | 16.42 | 19.90 | 4.78 | -0.64 | -44.68 | 39.48 | gm3_tail_cascode |
| slow_hot | 11 | 3 | 16.90 | 19.64 | 4.42 (missed) | -1.24 | -44.54 | 31.99 | gm3_tail |
| fast_cold | 9 | 13 | 23.91 | 20.01 | 5.26 | 0.63 | -45.86 | 82.52 | gm5_pair |
| fast_cold | 11 | 14 | 24.62 | 20.06 | 5.04 | 0.32 | -48.62 | 81.18 | gm5_pair |
| fast_hot | 9 | 10 | 22.15 | 20.19 | 5.10 | 0.05 | -44.44 | 31.41 | gm3_cascode |
| fast_hot | 11 | 11 | 22.88 | 20.27 | 4.89 | -0.24 | -46.13 | 35.83 | gm3_cascode |

In the sweep the two-tone run at slow_cold with 9 uA did not finish within signoff's 30 minutes, twice, the second time alone on a core. A hand run of its first 0.4 us took 264 s, about a third of the rate of the 10 uA run. Why the solver slows there was not found, and the waveforms of that hand run were not read. The crossing_im3 bench of runs/crossings.toml now has an hour, and the run alone took 38 minutes and gave -47.35 dBc, which stands in the table.

`make iref-loops`, which `make iref` runs first, adds the common-mode loops (the worst margin over codes 0, 15 and the trimmed code), the start-up (the worse of the supply ramp and the wake-up, with the pilot tone) and the bias bench's PTAT drop at the same corners and currents, all on the extracted core. Every loop keeps at least 57.2 degrees, every start-up settles within 1.79 us, and the PTAT drop does not move with the reference current, because the generator runs from its own loop:

| corner | iref_ua | pm_bp_deg | pm_lp_deg | settle_us | ptat_ramp_mv | ptat_wake_mv |
|---|---|---|---|---|---|---|
| typical | 9 | 64.28 | 60.86 | 1.05 | 77.76 | 77.76 |
| typical | 11 | 64.15 | 60.62 | 1.29 | 77.76 | 77.76 |
| slow_cold | 9 | 64.76 | 61.60 | 1.55 | 61.40 | 61.40 |
| slow_cold | 11 | 64.81 | 61.51 | 1.77 | 61.40 | 61.40 |
| slow_hot | 9 | 68.03 | 65.19 | 1.58 | 89.03 | 89.03 |
| slow_hot | 11 | 68.70 | 65.59 | 1.79 | 89.03 | 89.03 |
| fast_cold | 9 | 61.73 | 57.55 | 0.76 | 68.64 | 68.64 |
| fast_cold | 11 | 61.47 | 57.22 | 0.71 | 68.64 | 68.64 |
| fast_hot | 9 | 64.17 | 60.89 | 1.00 | 98.12 | 98.12 |
| fast_hot | 11 | 63.93 | 60.58 | 0.81 | 98.12 | 98.12 |

The previous bias, with every level a copy of iref across rppd, left the tail cascode 19 mV at fast_hot with 9 uA (IM3 -39.9 dBc) and the CMFB error pair 7.6 mV at slow_hot with 11 uA, on the schematic.

## Operating-point headroom

`make headroom` prints vds - vdss of the worst device of each group at rest (trim code 7, 10 uA), at the five corners of the limits and the eight crossings of `runs/crossings.toml`, on the schematic. The crossings are ss with bcs passives at -20 C and 1.14 V, ff with wcs passives at 85 C and 1.26 V, ff at 1.14 V and 85 C, ss at 1.26 V and -20 C, and sf and fs at 1.14 V at -20 C and 85 C. The bias group holds the bias devices that are not diodes (their vds equals their vgs). Every device keeps at least 33.8 mV at the five corners and 29.9 mV at the crossings (the cascodes at ff with wcs passives at 85 C). The run was repeated on the redrawn sheets, whose netlists are unchanged, and gave the same worst margin at every corner and crossing.

| Group (mV) | typical | slow_cold | slow_hot | fast_cold | fast_hot | ss_bcs_cold | ff_wcs_hot | ff_low_hot | ss_high_cold | sf_low_cold | sf_low_hot | fs_low_cold | fs_low_hot |
|---|---|---|---|---|---|---|---|---|---|---|---|---|---|
| gm1_pair | 70.6 | 83.4 | 55.2 | 86.4 | 52.9 | 81.7 | 55.5 | 38.8 | 98.2 | 77.1 | 47.2 | 76.7 | 45.8 |
| gm1_cascode | 141.8 | 242.9 | 144.2 | 129.6 | 34.0 | 245.3 | 30.1 | 41.3 | 235.0 | 219.5 | 121.7 | 159.8 | 61.2 |
| gm1_tail | 82.9 | 51.6 | 38.3 | 125.1 | 117.9 | 57.1 | 109.8 | 83.8 | 84.9 | 63.8 | 52.6 | 78.7 | 68.8 |
| gm1_tail_cascode | 67.6 | 51.2 | 37.1 | 99.1 | 84.1 | 49.7 | 85.6 | 54.8 | 80.7 | 56.8 | 42.9 | 63.0 | 47.7 |
| gm1_load | 145.5 | 117.3 | 80.6 | 207.7 | 169.4 | 120.9 | 166.9 | 121.3 | 165.4 | 124.9 | 87.7 | 150.7 | 114.6 |
| gm1_controlled_load | 148.5 | 119.1 | 83.9 | 210.6 | 173.1 | 122.6 | 171.0 | 124.4 | 168.1 | 126.9 | 90.9 | 152.7 | 117.9 |
| gm2_pair | 70.5 | 83.4 | 55.1 | 86.3 | 52.7 | 81.7 | 55.4 | 38.6 | 98.2 | 77.1 | 47.0 | 76.7 | 45.7 |
| gm2_cascode | 141.6 | 243.0 | 144.0 | 129.5 | 33.8 | 245.3 | 29.9 | 41.1 | 235.0 | 219.5 | 121.5 | 159.8 | 61.0 |
| gm2_tail | 82.9 | 51.6 | 38.3 | 125.1 | 118.0 | 57.1 | 109.9 | 83.8 | 84.9 | 63.8 | 52.6 | 78.7 | 68.8 |
| gm2_tail_cascode | 67.7 | 51.1 | 37.2 | 99.2 | 84.3 | 49.7 | 85.7 | 55.0 | 80.7 | 56.8 | 43.1 | 63.0 | 47.9 |
| gm2_load | 145.6 | 117.3 | 80.7 | 207.9 | 169.7 | 120.9 | 167.1 | 121.5 | 165.4 | 124.9 | 87.9 | 150.7 | 114.8 |
| gm2_controlled_load | 148.5 | 119.1 | 84.0 | 210.6 | 173.3 | 122.6 | 171.1 | 124.5 | 168.1 | 126.9 | 91.0 | 152.7 | 118.0 |
| gm3_pair | 70.6 | 83.4 | 55.2 | 86.4 | 52.9 | 81.7 | 55.5 | 38.8 | 98.2 | 77.1 | 47.1 | 76.7 | 45.8 |
| gm3_cascode | 141.6 | 243.0 | 144.0 | 129.5 | 33.8 | 245.3 | 29.9 | 41.1 | 235.0 | 219.5 | 121.5 | 159.8 | 61.0 |
| gm3_tail | 82.9 | 51.6 | 38.3 | 125.1 | 117.9 | 57.1 | 109.8 | 83.8 | 84.9 | 63.8 | 52.6 | 78.7 | 68.8 |
| gm3_tail_cascode | 67.6 | 51.2 | 37.1 | 99.1 | 84.1 | 49.7 | 85.6 | 54.8 | 80.7 | 56.8 | 42.9 | 63.0 | 47.7 |
| gm3_load | 145.7 | 117.4 | 80.9 | 208.0 | 169.8 | 121.0 | 167.3 | 121.7 | 165.6 | 125.0 | 88.0 | 150.8 | 114.9 |
| gm3_controlled_load | 148.6 | 119.2 | 84.1 | 210.7 | 173.4 | 122.7 | 171.2 | 124.6 | 168.2 | 127.0 | 91.1 | 152.8 | 118.1 |
| gm5_pair | 62.5 | 72.6 | 42.9 | 81.9 | 47.0 | 71.0 | 49.2 | 30.1 | 90.5 | 69.7 | 38.8 | 66.1 | 33.1 |
| gm5_cascode | 141.7 | 243.0 | 144.0 | 129.5 | 33.8 | 245.4 | 30.0 | 41.1 | 235.0 | 219.5 | 121.5 | 159.8 | 61.0 |
| gm5_tail | 83.5 | 52.2 | 39.3 | 125.4 | 118.4 | 57.8 | 110.3 | 84.5 | 85.3 | 64.2 | 53.3 | 79.4 | 69.8 |
| gm5_tail_cascode | 75.1 | 61.2 | 48.3 | 103.3 | 89.5 | 59.7 | 91.4 | 62.8 | 87.9 | 63.6 | 50.5 | 72.8 | 59.3 |
| gm5_load | 145.6 | 117.3 | 80.8 | 207.9 | 169.7 | 120.9 | 167.2 | 121.6 | 165.5 | 125.0 | 88.0 | 150.7 | 114.9 |
| gm5_controlled_load | 148.6 | 119.2 | 84.1 | 210.7 | 173.4 | 122.7 | 171.2 | 124.6 | 168.2 | 127.0 | 91.1 | 152.8 | 118.1 |
| cmfb_bp_pair | 111.0 | 73.5 | 44.1 | 182.4 | 152.9 | 79.0 | 147.6 | 95.5 | 131.3 | 132.4 | 104.0 | 63.2 | 33.8 |
| cmfb_bp_tail | 342.0 | 294.5 | 280.7 | 400.4 | 389.5 | 298.8 | 382.7 | 328.0 | 355.5 | 309.8 | 297.5 | 324.2 | 311.0 |
| cmfb_bp_diode | 290.4 | 372.5 | 283.8 | 280.3 | 190.5 | 371.2 | 192.3 | 189.8 | 373.1 | 302.1 | 212.2 | 350.9 | 262.3 |
| cmfb_lp_pair | 111.1 | 73.5 | 44.2 | 182.5 | 153.0 | 79.0 | 147.7 | 95.6 | 131.3 | 132.5 | 104.1 | 63.2 | 33.8 |
| cmfb_lp_tail | 342.0 | 294.4 | 280.8 | 400.4 | 389.7 | 298.8 | 382.8 | 328.1 | 355.5 | 309.8 | 297.6 | 324.2 | 311.1 |
| cmfb_lp_diode | 290.4 | 372.5 | 283.7 | 280.2 | 190.4 | 371.1 | 192.3 | 189.8 | 373.1 | 302.1 | 212.1 | 350.9 | 262.2 |
| buffer_follower | 526.3 | 565.2 | 472.5 | 572.4 | 476.7 | 560.8 | 483.7 | 421.4 | 621.3 | 547.8 | 453.7 | 532.0 | 439.3 |
| buffer_sink | 433.8 | 371.5 | 386.7 | 481.0 | 499.3 | 375.8 | 492.4 | 434.4 | 435.5 | 387.6 | 404.2 | 401.7 | 417.0 |
| bias | 102.1 | 67.1 | 57.5 | 144.0 | 140.7 | 73.0 | 132.2 | 104.2 | 102.4 | 81.9 | 74.8 | 93.3 | 86.4 |
| worst | 62.5 | 51.1 | 37.1 | 81.9 | 33.8 | 49.7 | 29.9 | 30.1 | 80.7 | 56.8 | 38.8 | 63.0 | 33.1 |
| worst group | gm5_pair | gm2_tail_cascode | gm3_tail_cascode | gm5_pair | gm3_cascode | gm1_tail_cascode | gm3_cascode | gm5_pair | gm1_tail_cascode | gm3_tail_cascode | gm5_pair | gm2_tail_cascode | gm5_pair |

## Power-down levels

`make pd-levels` takes an operating point with pd high at typical and fast_hot, on the schematic, and prints the supply current and the level of every named net. The supply current is 0.60 uA at typical and 7.25 uA at fast_hot (the power bench's transient gives 0.58 uA at typical).

| Net | typical (V) | fast_hot (V) |
|---|---|---|
| bpp, bpn, lpp, lpn | 1.200 | 1.260 |
| outp, outn | 1.034 | 1.093 |
| vcm, vcasn, vbp, Gm5's gates | 0.891 | 0.914 |
| Gm2's pair drain and source | 0.837 | 0.858 |
| Gm5's pair source | 0.752 | 0.768 |
| the band-pass CMFB's tail node | 0.969 | 1.011 |
| iref pin | 1.219 | 1.275 |
| vbn, vbnc, the tails' drains | below 1 mV | below 1 mV |

The iref pin sits slightly above vdd because the bench's ideal 10 uA source keeps pushing its current through the pull-up. The tails' drains are held only by the off tails and their off cascodes, at leakage level.

## Wiring of the drawn core

`make core-report` extracts the core (`signoff extract`) and reads the netlist with layout/core_report.py. These figures are from the present drawing, with the trim lines shielded. The block is 182.2 um by 326.3 um, 59,452 um2 (56,094 um2 before the shielding), with 4,371 fF of wiring (3,929 fF before). The largest coupling between inner nets of two different transconductors is 0.002 fF (the aim is below 2 fF). The largest coupling of the CMFB to a transconductor is 2.09 fF (its sense midpoint to Gm3's controlled load). The band-pass and low-pass nodes couple by 2.129 fF p to p and n to n and 2.104 fF crossed, so about 0.03 fF differentially.

Each trim line now couples 1.0 to 1.9 fF to each of the four node nets. On the drawing before, trim0 coupled 31.93 fF to bpp and 31.81 fF to lpp but 1.38 and 1.61 fF to bpn and lpn, and trim3 0.84 and 1.01 fF to bpp and lpp but 30.36 and 30.11 fF to bpn and lpn:

| Line | bpp (fF) | bpn (fF) | lpp (fF) | lpn (fF) |
|---|---|---|---|---|
| trim0 | 1.68 | 1.87 | 1.70 | 1.90 |
| trim1 | 1.08 | 0.99 | 1.01 | 0.93 |
| trim2 | 1.04 | 0.94 | 0.96 | 0.86 |
| trim3 | 1.10 | 1.10 | 1.00 | 1.01 |

The report compares, for every differential pair of the core, the pair's coupling to every third net other than vss. A third net that has a twin of its own is compared mirrored (p to it against n to its twin), and an unnamed net is named in brackets by the named nets that its devices reach. The largest difference is 0.33 fF (Gm1's controlled load resistor nets to vdd), inside the aim of 0.5 fF; on the drawing before it was 30.55 fF (bpp and bpn to trim0). The eight largest:

| twins | third net | p side (fF) | n side (fF) | difference (fF) |
|---|---|---|---|---|
| xgm1_lcp/lcn | vdd | 6.30 | 5.97 | 0.33 |
| xgm2_lcp/lcn | vdd | 6.30 | 5.97 | 0.33 |
| lpp/lpn | [vdd xgm1_lbn]/[vdd xgm1_lbp] | 0.01 | 0.34 | 0.32 |
| lpp/lpn | [vdd xgm1_lbp]/[vdd xgm1_lbn] | 0.01 | 0.34 | 0.32 |
| bpp/bpn | [vdd xgm2_lbn]/[vdd xgm2_lbp] | 0.01 | 0.34 | 0.32 |
| bpp/bpn | [vdd xgm2_lbp]/[vdd xgm2_lbn] | 0.01 | 0.34 | 0.32 |
| xgm2_dn/dp | cmfb_in | 0.71 | 0.39 | 0.32 |
| xgm3_sp/sn | xgm3_dp/xgm3_dn | 1.86 | 2.09 | 0.23 |

Totals of the two nets of each differential pair:

| pair | p total (fF) | n total (fF) | mismatch (%) |
|---|---|---|---|
| bpp/bpn | 289.01 | 290.13 | 0.39 |
| lpp/lpn | 245.84 | 246.97 | 0.46 |
| xgm1_sp/sn | 40.28 | 40.09 | 0.47 |
| xgm1_dn/dp | 32.77 | 33.17 | 1.20 |
| xgm1_ta/tb | 47.41 | 47.41 | 0.00 |
| xgm1_lbp/lbn | 38.43 | 38.43 | 0.00 |
| xgm1_lcp/lcn | 17.24 | 17.29 | 0.29 |
| xgm2_sp/sn | 40.99 | 41.20 | 0.53 |
| xgm2_dn/dp | 33.36 | 32.91 | 1.34 |
| xgm2_ta/tb | 47.62 | 47.62 | 0.00 |
| xgm2_lbp/lbn | 38.43 | 38.43 | 0.00 |
| xgm2_lcp/lcn | 17.25 | 17.30 | 0.29 |
| xgm3_sp/sn | 24.65 | 24.85 | 0.81 |
| xgm3_dn/dp | 22.06 | 21.67 | 1.77 |
| xgm3_ta/tb | 11.95 | 11.95 | 0.00 |
| xgm3_lbp/lbn | 4.92 | 4.92 | 0.02 |
| xgm3_lcp/lcn | 8.52 | 8.52 | 0.00 |
| xcm sense | 5.37 | 5.37 | 0.00 |
| xgm1 rload mid | 4.49 | 4.49 | 0.00 |
| xgm1 rcm mid | 2.29 | 2.34 | 2.17 |
| xgm2 rload mid | 4.49 | 4.49 | 0.00 |
| xgm2 rcm mid | 2.29 | 2.34 | 2.17 |
| xgm3 rload mid | 0.72 | 0.72 | 0.00 |
| xgm3 rcm mid | 0.73 | 0.73 | 0.02 |

Every pair is within the 3% aim; the worst is the controlled load resistor midpoints of Gm1 and Gm2 (2.17%). The node pairs now differ by 0.39% and 0.46%, against 0.05% and 0.12% before, where the two one-sided trim couplings happened to cancel in the totals. The nested node tracks still face different things on their outer side (a load resistor row on the n side, the array on the p side), which gives the 0.32 fF rows above; a vss rail on the outer side of both would take about 3.4 um more height and was not added.

## Closed-loop excess phase

The loop_phase bench (`make loop_phase` at typical, slow_hot and fast_cold, and `benches/extra/run.sh --corners slow_cold,fast_hot loop_phase ...` for the other two) reads each integrator's phase in place from two current injections at code 7, with the core extracted, on the present drawing.

| Figure | typical | slow_cold | slow_hot | fast_cold | fast_hot |
|---|---|---|---|---|---|
| F0 at code 7 (MHz) | 20.07 | 17.97 | 16.68 | 24.29 | 22.54 |
| Q at code 7 | 4.95 | 4.70 | 4.49 | 5.30 | 5.07 |
| Gm1 in place (deg from -90) | -0.212 | -0.120 | -0.172 | -0.248 | -0.315 |
| Gm2 in place (deg from -90) | -0.194 | -0.101 | -0.153 | -0.233 | -0.300 |
| loop excess phase in place (deg) | 0.41 | 0.22 | 0.33 | 0.48 | 0.61 |
| band-pass node loss (uS) | 4.51 | 4.79 | 5.24 | 4.35 | 4.81 |
| low-pass node loss (uS) | 3.58 | 3.71 | 4.15 | 3.47 | 3.96 |

The twins agree within 0.019 degrees. Gm1 lags by 0.015 degrees more than the 0.3 degree aim at fast_hot (design notes); on the drawing before the trim lines were shielded both lagged 0.35 degrees there, and the whole loop's excess phase was 0.32 to 0.69 degrees against 0.22 to 0.61 now.

## Crossings

`make crossings` runs the ac and im3 benches at the eight crossings of the ranges on the extracted core and the headroom bench there on the schematic (it reads device parameters by name), at 10 uA, on the present drawing. Every crossing lands on codes 3 to 13, so none needs an end code, and every binding row holds: F0 at the best code 19.75 to 20.30 MHz, Q 4.65 to 5.02, gain -0.81 to +0.22 dB and IM3 -45.3 dBc at worst. The worst headroom column is the least margin of any device group at rest, with its group.

| corner | code | f0_untrimmed_mhz | f0_mhz | q | gain_db | im3_dbc | worst_headroom_mv | worst_group |
|---|---|---|---|---|---|---|---|---|
| ss_bcs_cold | 13 | 23.79 | 19.94 | 4.84 | -0.18 | -46.04 | 49.7 | gm1_tail_cascode |
| ff_wcs_hot | 3 | 17.06 | 19.87 | 4.93 | -0.16 | -48.70 | 29.9 | gm3_cascode |
| ff_low_hot | 11 | 22.30 | 19.75 | 4.79 | -0.52 | -45.78 | 30.1 | gm5_pair |
| ss_high_cold | 4 | 18.13 | 20.30 | 5.02 | 0.22 | -48.16 | 80.7 | gm1_tail_cascode |
| sf_low_cold | 8 | 20.61 | 19.93 | 4.82 | -0.19 | -47.42 | 56.8 | gm3_tail_cascode |
| sf_low_hot | 6 | 19.10 | 19.76 | 4.65 | -0.81 | -45.29 | 38.8 | gm5_pair |
| fs_low_cold | 8 | 20.67 | 19.99 | 4.91 | 0.00 | -47.97 | 63.0 | gm2_tail_cascode |
| fs_low_hot | 6 | 19.19 | 19.86 | 4.77 | -0.58 | -46.53 | 33.1 | gm5_pair |

On the drawing before the trim lines were shielded, ss_high_cold took code 5 (19.63 MHz) and the other crossings the same codes as now.

## Two filters in series

`make cascade` drives the first `biquad` through 1 kOhm a side from a 0.3 V common mode. Its outputs drive the second section's inputs directly, and the second section drives 1 pF a side. Each section has its own 10 uA reference, and both run at the code that a reference filter's search picks at that corner.

| Figure | typical | slow_cold | fast_hot |
|---|---|---|---|
| `code` | 7 | 4 | 11 |
| `gain_ref_db` | -0.045 | -0.306 | -0.109 |
| `gain1_db` | -0.131 | -0.390 | -0.197 |
| `gain2_db` | -0.162 | -0.685 | -0.285 |
| `tail1_ua_p`, `tail1_ua_n` | 14.74 | 13.39 | 16.17 |
| `tail2_ua_p`, `tail2_ua_n` | 14.74 | 13.39 | 16.17 |
| `bp1_cm_v`, `bp2_cm_v` | 0.873 | 0.860 | 0.887 |
| `lp1_cm_v`, `lp2_cm_v` | 0.872 | 0.859 | 0.886 |
| `gate2_cm_v` | 0.883 | 0.873 | 0.895 |
| `mid_cm_v`, `out_cm_v` | 0.556 | 0.476 | 0.644 |
| `vcm1_v`, `vcm2_v` | 0.883 | 0.873 | 0.895 |

Both sections bias alike, and the second Gm5's tails carry their full current at every corner, because its input is AC-coupled with its gates at its own vcm. The two sections in series lose at most 0.69 dB at 20 MHz (slow_cold; 0.59 dB on the drawing before the trim lines were shielded).

## Trim code held over temperature

`signoff sim benches/extra/corners.toml trimsweep --corner typical --at temp=-20,27,85 -j 3 --out build/extra/drift` runs the trimsweep bench (F0 at the band-pass peak of all 16 codes, 1 kOhm a side from the source, 1 pF a side on each output, 10 uA into iref) at the typical process and supply, with the temperature swept, on the present drawing. It took 5 minutes on three cores. Each printed line of the run was read; every code has a peak at every temperature.

| Code | 5 | 6 | 7 | 8 | 9 |
|---|---|---|---|---|---|
| F0 at -20 C (MHz) | 22.23 | 21.41 | 20.69 | 20.00 | 19.37 |
| F0 at 27 C (MHz) | 21.57 | 20.78 | 20.07 | 19.41 | 18.80 |
| F0 at 85 C (MHz) | 20.65 | 19.89 | 19.22 | 18.58 | 18.00 |

At 27 C the code nearest 20 MHz is 7, as in CI. Held at 7, F0 is 3.4% above 20 MHz at -20 C and 3.9% below it at 85 C, so that code misses the 3% band at both ends; there codes 8 and 6 are nearest. At a fixed code F0 falls by 7.0 to 7.2% from -20 C to 85 C (about 0.07% a degree, one code step for about every 50 C), and CI's table of F0 at code 7 shows the same 7.2% fall from slow_cold to slow_hot and from fast_cold to fast_hot. At 27 C all 16 figures agree to the printed digits with the datasheet's table of codes at typical, from CI.

## Trim code step

`make trimstep` ramps the supply, the reference and the trim pins up over 1 us, so that the plates of the units that are off float up with their node as at power-up. At 4 us the code steps from 7 to 8, which switches every bit, and at 8 us back to 7. The excursion is the largest deviation from the level before the edge, and the settling time runs from the edge until the node stays within 5 mV of its final value (0 where it never leaves that band).

| Figure | typical | slow_cold | fast_hot |
|---|---|---|---|
| `bp_peak1_mv` | -257 | -266 | -206 |
| `lp_peak1_mv` | -288 | -297 | -232 |
| `bp_settle1_us` | 0.071 | 0.069 | 0.073 |
| `lp_settle1_us` | 0.065 | 0.064 | 0.065 |
| `out_step1_mv` | -0.170 | -0.168 | -0.128 |
| `bp_peak2_mv` | 2.6 | 5.7 | -5.7 |
| `lp_peak2_mv` | 2.4 | 6.1 | -10.0 |
| `bp_settle2_us` | 0 | 0.002 | 0.009 |
| `lp_settle2_us` | 0 | 0.003 | 0.014 |
| `out_step2_mv` | 0.023 | 0.009 | 0.032 |

A code change now kicks the differential output by at most 0.17 mV, inside the aim of 3 mV, against 25 to 30 mV on the drawing before the trim lines were shielded (26.3 to 29.6 mV on the first edge and -24.8 to -30.0 mV on the second) and 1.0 to 1.6 mV on the drawing before that. The common modes still dip by 0.21 to 0.30 V when the units that were off are switched on, and come back within 5 mV in under 0.08 us.

## Supply rejection through the trim pins

The psrr bench (in CI, row psrr_trim) puts 1 V of AC on vdd, with the reference's mirror, the input source and every high trim pin taken from vdd, as a register on the filter's own supply would drive them. It runs all 16 codes, once with the trim pins from vdd and once with quiet pins at the same levels, and prints the worst differential output at 20 MHz of each, with its code, and the worst output common mode at 1 MHz. `signoff sim signoff/biquad.toml psrr` at the five corners, extracted core, on the drawing before the trim lines were shielded and on the present one:

| Figure | Drawing | typical | slow_cold | slow_hot | fast_cold | fast_hot |
|---|---|---|---|---|---|---|
| `vdd_diff_db` (code) | before | -21.65 (7) | -22.00 (5) | -21.86 (3) | -22.04 (14) | -22.18 (10) |
| `vdd_diff_quiet_db` (code) | before | -47.62 (7) | -47.39 (4) | -47.28 (2) | -48.38 (13) | -48.19 (11) |
| `vdd_diff_db` (code) | present | -49.16 (7) | -49.03 (3) | -49.24 (1) | -48.68 (13) | -49.00 (11) |
| `vdd_diff_quiet_db` (code) | present | -49.38 (7) | -49.37 (4) | -49.82 (2) | -49.39 (13) | -49.82 (11) |
| `vdd_cm_1mhz_db` | present | -4.82 | -4.69 | -4.69 | -5.01 | -5.05 |

The row's limit of our own, -40 dB, fails on the drawing before by about 18 dB at every corner and holds on the present one with 8.7 dB to spare. With the trim pins from vdd the output is now within 0.8 dB of the quiet case. The worst code is the one whose F0 lies nearest 20 MHz, where the filter's own gain from a node to the output is largest. The output common mode follows vdd at about -5 dB, through vcm (design review, M12).

## PTAT generator

The bias bench (in CI, rows ptat_ramp and ptat_wake) runs the filter from a 1 us supply ramp and, with the supply up, from pd falling at 0.5 us, and prints the drop across the PTAT generator's resistor and vcm at 3.4 us. `signoff sim signoff/biquad.toml bias` at the five corners, on the drawing before the trim lines were shielded (the bias is a schematic in both; CI's figures of the present drawing are in the datasheet):

| Figure | typical | slow_cold | slow_hot | fast_cold | fast_hot |
|---|---|---|---|---|---|
| `ptat_ramp_mv` | 77.76 | 61.40 | 89.03 | 68.64 | 98.12 |
| `ptat_wake_mv` | 77.76 | 61.40 | 89.03 | 68.64 | 98.12 |
| `vcm_ramp_v` | 0.882 | 0.871 | 0.866 | 0.897 | 0.895 |

Two slips in the start-up were run the same way on a copy of the bias netlist, to choose the planted fault. With M36's gate on ng instead of st, which takes the start-up out of the loop, the generator still started everywhere except after the wake-up at slow_cold (0.03 mV, vcm 0.818 V). With M36's drain on ng instead of pg, which holds the NMOS gate line at vss while st is high, the drop after the wake-up was 1.86, 0.03, 6.27 and 0.66 mV at typical, slow_cold, slow_hot and fast_cold, 98.1 mV at fast_hot, and 0.03 mV after the ramp at slow_cold, with vcm 55 to 72 mV low where the generator stayed off. The second slip is the planted fault (tests/faults/ptat_startup_drain.patch); the row's window of 50 to 115 mV lies well clear of both ends.

## Sheets redrawn as wired schematics

The seven leaf sheets were redrawn as wired schematics, and the scripts that had typed out five of them were removed. runs/netlist_compare.py compares two netlists of one cell device for device: the subcircuit's name and port order, and the multiset of devices with their models, terminals and every parameter (ad, as, pd and ps included), with instance names aside and inner nets matched by the devices on them where their names differ. Run on the netlists that xschem made from the sheets before and after (`make netlists`, the earlier ones kept from the previous commit):

| Cell | Result |
|---|---|
| gm_large | 18 devices, the same |
| gm_small | 28 devices, the same |
| gm_input | 23 devices, the same |
| cmfb | 10 devices, the same |
| cap_trim | 62 devices, the same |
| buffer | 4 devices, the same |
| bias | 36 devices, the same |

Every instance and net name was kept as well, because benches probe them. Six of the netlists are identical line for line apart from xschem's path comment. cap_trim lists its bank units in another order, because each bank bit is now one vector instance, and it sits inside the drawn core, so its extraction and not its schematic is simulated in every row. The fault patches were remade against the new sheets and change exactly the devices they name (the same comparison on the patched netlists).

## Input common-mode steps

`make cmstep-range` runs the filter with a 20 mV pp tone at 20 MHz on an input common mode that steps from 1.1 V to 0.1 V at 2 us and back at 10 us, with 10 ns edges, at slow_cold and fast_hot. The settling time runs from the step until the tone's amplitude at the output is within 1% of its amplitude over the last microsecond before the next step.

| Figure | slow_cold | fast_hot |
|---|---|---|
| `code` | 4 | 11 |
| `tone0_mv` | 9.650 | 9.862 |
| `settle1_us` | 2.688 | 1.292 |
| `bp_peak1_mv` | 94.5 | 119.4 |
| `gate_peak1_mv` | -971.0 | -959.4 |
| `settle2_us` | 3.162 | 1.465 |
| `bp_peak2_mv` | 34.6 | 55.6 |
| `gate_peak2_mv` | 965.9 | 952.7 |
| `settle_us` | 3.162 | 1.465 |

A starved Gm5 moves the band-pass common mode by at most 119 mV, and the tone is back within 1% after 3.2 us at slow_cold and 1.5 us at fast_hot, as on the drawing before the trim lines were shielded.

## Sweeps on the model

`make model-sweep` (runs/model_sweep.py) runs the real-number model under Icarus on the parameter files that the model bench wrote at each corner, here from the sign-off run of `.ci/run` on a clean clone of commit 74d6325 (block runs with the core extracted; that commit and the one of the README's tables differ only in the start-up bench and the documents). Every figure in this section is a model figure. The five corners took 499 s.

Two tones at 19 and 21 MHz at the code nearest 20 MHz, from 25 to 200 mV peak-to-peak differential a tone:

| Figure | typical | slow_cold | slow_hot | fast_cold | fast_hot |
|---|---|---|---|---|---|
| IM3 at 100 mV pp a tone (dBc) | -47.6 | -48.1 | -44.0 | -48.5 | -47.0 |
| IM3 at 25 mV pp a tone (dBc) | -71.5 | -71.9 | -67.7 | -72.5 | -70.9 |
| tone level where the closed form reaches -36 dBc (mV pp) | 193 | 198 | 155 | 205 | 186 |

IM3 rises by 1.9 to 2.0 dB for every dB of tone level, and the run agrees with the closed form of the cubic terms within 0.1 dB at 25 and 100 mV and within 0.3 dB at the -36 dBc level once the tones' own compression is included. So the specification's -36 dBc holds up to about 155 mV pp a tone at slow_hot and 190 mV at typical, on the model.

At every code and corner the model's measured F0 lies within 0.006% of the closed form of its block figures, with the same gain and Q, so the model follows the trim pins over all 16 codes.

# Runs on the previous cut

The runs were made on this cut before its last two adjustments: Gm1's estimated wire loads gained the couplings between its own nets that Gm2 extracts, and Gm5's strips went from 9.9 um to 10.1 um. Together these moved Q by about +1% and the gain by about -0.1 dB at every corner (ac bench, before and after). The closed-loop phase run, the trim step and the 200 mismatch seeds were made after them, and the other runs before. The single-cell phase run and the operating points do not depend on either. The figures of every row in CI come from CI's own run.

## Operating-point headroom

`make headroom` prints vds - vdss of the worst device of each group at rest (trim code 7), at the five corners of the limits and the eight crossings of `runs/crossings.toml`, on the schematic. Every device is in saturation everywhere. The crossings are ss with bcs passives at -20 C and 1.14 V, ff with wcs passives at 85 C and 1.26 V, ff at 1.14 V and 85 C, ss at 1.26 V and -20 C, and sf and fs at 1.14 V at -20 C and 85 C.

| Group (mV) | typical | slow_cold | slow_hot | fast_cold | fast_hot | worst crossing |
|---|---|---|---|---|---|---|
| gm1_pair | 75.6 | 105.0 | 81.3 | 70.0 | 38.3 | 37.3 (ff_low_hot) |
| gm1_cascode | 130.4 | 222.0 | 115.1 | 135.3 | 32.8 | 15.3 (ff_wcs_hot) |
| gm1_tail | 55.4 | 61.4 | 36.6 | 69.4 | 39.7 | 29.1 (ff_low_hot) |
| gm1_tail_cascode | 50.5 | 60.3 | 38.1 | 60.3 | 31.5 | 20.0 (ff_low_hot) |
| gm1_load | 198.8 | 98.2 | 85.6 | 316.3 | 320.2 | 124.8 (sf_low_hot) |
| gm1_controlled_load | 200.7 | 96.9 | 86.1 | 319.3 | 324.6 | 126.7 (sf_low_hot) |
| gm2_pair | 75.6 | 105.3 | 81.6 | 69.9 | 38.0 | 37.1 (ff_low_hot) |
| gm2_cascode | 130.4 | 222.3 | 115.3 | 135.2 | 32.4 | 15.2 (ff_wcs_hot) |
| gm2_tail | 55.4 | 61.4 | 36.5 | 69.4 | 39.7 | 29.2 (ff_low_hot) |
| gm2_tail_cascode | 50.4 | 60.0 | 37.9 | 60.4 | 31.8 | 20.2 (ff_low_hot) |
| gm2_load | 198.8 | 97.8 | 85.4 | 316.4 | 320.6 | 124.8 (sf_low_hot) |
| gm2_controlled_load | 200.7 | 96.7 | 86.0 | 319.4 | 324.9 | 126.7 (sf_low_hot) |
| gm3_pair | 75.6 | 105.0 | 81.4 | 70.0 | 38.3 | 37.3 (ff_low_hot) |
| gm3_cascode | 130.4 | 222.3 | 115.3 | 135.2 | 32.4 | 15.2 (ff_wcs_hot) |
| gm3_tail | 55.4 | 61.4 | 36.6 | 69.4 | 39.7 | 29.1 (ff_low_hot) |
| gm3_tail_cascode | 50.5 | 60.3 | 38.1 | 60.3 | 31.5 | 20.0 (ff_low_hot) |
| gm3_load | 198.9 | 97.9 | 85.5 | 316.5 | 320.7 | 124.9 (sf_low_hot) |
| gm3_controlled_load | 200.8 | 96.8 | 86.1 | 319.5 | 325.0 | 126.8 (sf_low_hot) |
| gm5_pair | 67.1 | 90.7 | 65.7 | 67.1 | 35.4 | 30.5 (ff_low_hot) |
| gm5_cascode | 130.5 | 222.4 | 115.4 | 135.2 | 32.5 | 15.2 (ff_wcs_hot) |
| gm5_tail | 56.0 | 62.3 | 37.8 | 69.6 | 39.9 | 29.7 (ff_low_hot) |
| gm5_tail_cascode | 58.3 | 73.7 | 52.5 | 63.1 | 34.2 | 26.2 (ff_low_hot) |
| gm5_load | 198.8 | 97.9 | 85.4 | 316.5 | 320.7 | 124.8 (sf_low_hot) |
| gm5_controlled_load | 200.8 | 96.8 | 86.1 | 319.5 | 325.0 | 126.8 (sf_low_hot) |
| cmfb_bp_pair | 157.2 | 49.2 | 41.8 | 282.2 | 291.8 | 90.2 (fs_low_hot) |
| cmfb_bp_tail | 299.1 | 312.7 | 279.3 | 309.7 | 264.5 | 241.8 (ff_low_hot) |
| cmfb_bp_diode | 289.8 | 374.0 | 284.9 | 278.3 | 187.1 | 187.5 (ff_low_hot) |
| cmfb_lp_pair | 157.2 | 49.0 | 41.7 | 282.3 | 292.0 | 90.2 (fs_low_hot) |
| cmfb_lp_tail | 299.1 | 312.5 | 279.2 | 309.8 | 264.7 | 242.0 (ff_low_hot) |
| cmfb_lp_diode | 289.8 | 374.1 | 284.9 | 278.2 | 187.0 | 187.4 (ff_low_hot) |
| buffer_follower | 571.0 | 547.8 | 475.6 | 665.6 | 604.9 | 484.2 (sf_low_hot) |
| buffer_sink | 389.4 | 388.7 | 383.6 | 388.5 | 372.3 | 337.2 (ss_bcs_cold) |
| bias | 77.1 | 25.1 | 8.8 | 92.8 | 16.3 | 16.3 (ff_low_hot) |
| worst | 50.4 | 25.1 | 8.8 | 60.3 | 16.3 | 15.2 (ff_wcs_hot) |

The bias group's least margin is the PMOS (M7) that feeds the vcasn and vcm chain, 8.8 mV at slow_hot. The stacks keep 30 to 40 mV at fast_hot and as little as 15 mV (the pair cascode) at ff with wcs passives and 85 C, short of the 40 mV aimed for (doc/design_notes.md gives the attempts).

## Crossings

`make crossings` runs the ac and im3 benches at the eight crossings on the extracted core, and the headroom run on the schematic.

| corner | code | f0_untrimmed_mhz | f0_mhz | q | gain_db | im3_dbc | worst_headroom_mv | worst_group |
|---|---|---|---|---|---|---|---|---|
| ss_bcs_cold | 12 | 23.56 | 20.23 | 5.07 | 0.31 | -44.21 | 33.5 | gm2_tail_cascode |
| ff_wcs_hot | 2 | 16.56 | 20.09 | 5.06 | 0.17 | -47.53 | 15.2 | gm3_cascode |
| ff_low_hot | 10 | 22.04 | 20.05 | 5.16 | 0.21 | -43.88 | 16.3 | bias |
| ss_high_cold | 4 | 17.61 | 19.68 | 4.99 | 0.31 | -50.71 | 78.5 | gm2_tail |
| sf_low_cold | 7 | 20.21 | 20.21 | 4.83 | -0.06 | -46.80 | 56.6 | gm2_tail_cascode |
| sf_low_hot | 5 | 18.81 | 20.19 | 4.89 | -0.28 | -46.02 | 33.0 | gm1_tail |
| fs_low_cold | 7 | 20.25 | 20.25 | 5.05 | 0.33 | -46.42 | 51.6 | gm2_tail_cascode |
| fs_low_hot | 5 | 18.85 | 20.23 | 5.04 | -0.00 | -45.56 | 26.6 | gm2_tail_cascode |

Every binding row holds at every crossing, with codes from 2 to 12. The stretch IM3 row (-44 dBc) is missed by 0.1 dB at ff, 1.14 V, 85 C, where the stacks have the least height. It is listed in signoff/pending, with fast_hot.

## IM3 against tone level

`make im3-slope` runs the CI two-tone bench at the specified level (25 mV a side, 100 mV peak-to-peak differential a tone) and 6 dB below it, at typical and slow_hot.

| Corner | IM3 at 100 mV pp | IM3 at 50 mV pp | Change | Fundamental at the output (mV peak) |
|---|---|---|---|---|
| typical | -47.9 dBc | -60.3 dBc | 12.4 dB | 42.7, 21.6 |
| slow_hot | -46.3 dBc | -58.9 dBc | 12.6 dB | 38.6, 19.6 |

Both fall by 2 dB for every dB of tone level, so the figure in CI is real third-order distortion and not a floor of the window or of the simulator.

## IM3 over mismatch

`make im3-mismatch` runs the CI two-tone bench at fast_hot over 30 fixed mismatch seeds. It runs on the schematic, because a two-tone run of the extracted core takes about ten minutes.

| Figure | Value |
|---|---|
| im3_dbc, mean | -43.42 dBc |
| im3_dbc, sigma | 0.36 dB |
| im3_dbc, worst seed | -42.72 dBc |

The worst seed keeps 6.7 dB to the -36 dBc row. The stretch row of -44 dBc is missed at fast_hot on the schematic by about 0.6 dB on average, and by 0.9 dB on the extracted core without mismatch (CI).

## Integrator phase

`make phase` drives one gm_large on the schematic at the bias cell's vcm, with a bias cell of its own from a 10 uA reference, at typical, slow_hot and fast_cold. In the voltage benches the cell drives a cap_trim at code 7 with the filter's 11 fixed units and the cmfb cell on its output. In the short benches its outputs are held at vcm, and the current into them gives Gm. The feedforward is removed by a capacitor from each input to the opposite output, sized from the operating point.

| Figure | typical | slow_hot | fast_cold |
|---|---|---|---|
| `phase_error_deg` | 1.021 | 1.3 | 0.9778 |
| `phase_error_nofeed_deg` | 1.354 | 1.656 | 1.288 |
| `gm_us` | 129.5 | 116 | 145.2 |
| `gm_phase_deg` | -0.3732 | -0.3556 | -0.3974 |
| `gm_phase_nofeed_deg` | -0.03233 | 0.00808 | -0.07872 |
| `gm_phase_nocdg_deg` | 0.1002 | 0.1433 | 0.05658 |
| `cgd_ff` | 12.26 | 11.72 | 12.85 |
| `cdg_ff` | 17.03 | 16.08 | 18.31 |
| `output_loss_us` | 3.266 | 4.238 | 2.935 |
| `output_cap_pf` | 1.068 | 1.167 | 0.973 |
| `rs_ohm` | 4881 | 5430 | 4362 |
| `source_cap_ff` | 50.27 | 49.24 | 52.23 |
| `lead_predicted_deg` | 0.8834 | 0.9625 | 0.8203 |
| `source_ground_ff` | 24.76 | 25.35 | 24.36 |
| `lead_ground_predicted_deg` | 0.4351 | 0.4955 | 0.3826 |
| `lead_ground_simulated_deg` | 0.3455 | 0.3913 | 0.3049 |
| `lead_model_deg` | 0.235 | 0.2788 | 0.1941 |

The narrow pair has 12 fF of gate-drain capacitance where the first cut had 52 fF, and 25 fF of its source capacitance goes to ground where the first cut had 106 fF. The gate-drain lag and the source lead are now a few tenths of a degree each, so Gm into a short lags by 0.36 to 0.40 degrees. Most of the voltage phase of +1.0 to +1.3 degrees is the loss on the bench output.

## Closed-loop excess phase

`make loop_phase` measures F0 and Q of `biquad` at code 7 as the ac bench does, then injects a differential test current into the band-pass and the low-pass node in turn at 20 MHz and inverts the impedance matrix. That gives each node's self-admittance with the loop open and Gm1 and Gm2 in place. Gm and Gm3's conductance come from single-cell benches into a short (schematic), and the filter runs with the core extracted.

| Figure | typical | slow_hot | fast_cold |
|---|---|---|---|
| `f0_mhz` | 19.66 | 16.29 | 23.89 |
| `q` | 5.193 | 4.533 | 5.661 |
| `gm_us` | 129.5 | 116 | 145.2 |
| `gm3_us` | 20.18 | 18.08 | 22.63 |
| `loss_bp_us` | 3.843 | 5.129 | 3.398 |
| `loss_lp_us` | 3.265 | 4.258 | 2.936 |
| `cap_bp_pf` | 1.11 | 1.201 | 1.026 |
| `cap_lp_pf` | 0.9984 | 1.084 | 0.917 |
| `q0` | 4.745 | 4.225 | 5.013 |
| `phi_deg` | 1.04 | 0.9238 | 1.307 |
| `q0_weighted` | 4.938 | 4.373 | 5.241 |
| `phi_weighted_deg` | 0.5682 | 0.4628 | 0.8117 |
| `gm1_phase_deg` | 0.2989 | 0.4175 | 0.1844 |
| `gm2_phase_deg` | -0.8277 | -0.8536 | -0.8084 |
| `phi_in_place_deg` | 0.5288 | 0.4361 | 0.6241 |
| `phi_bench_deg` | 0.7465 | 0.7112 | 0.7948 |
| `phi_bench_nofeed_deg` | 0.06465 | -0.01616 | 0.1574 |

Gm3 tracks gm_large exactly: Gm over Gm3 is 6.42 at all three corners. The node losses (7.1 uS together at typical, 9.4 uS at slow_hot) set the spread of Q. In place, the drawn Gm2 lags by 0.83 degrees, 0.5 degrees more than its schematic did, and Gm1 leads by 0.2 to 0.4 degrees. The layout couples Gm2's inner nets, which the low-pass node drives, to Gm3's, which the band-pass node drives (15 to 19 fF between neighbouring sources and drains), and such coupling between the two nodes does not cancel in the loop. Gm1 has no such neighbour, and its estimated loads give a small lead. The loop's excess lag is 0.44 to 0.62 degrees.

## Trim response

`make trimsweep` runs an AC sweep at every code and takes F0 at the peak.

| Figure | typical | slow_hot | fast_cold |
|---|---|---|---|
| `f0_code0_mhz` | 25.88 | 21.55 | 31.21 |
| `f0_code1_mhz` | 24.75 | 20.59 | 29.89 |
| `f0_code2_mhz` | 23.72 | 19.72 | 28.68 |
| `f0_code3_mhz` | 22.77 | 18.92 | 27.56 |
| `f0_code4_mhz` | 21.91 | 18.19 | 26.55 |
| `f0_code5_mhz` | 21.11 | 17.51 | 25.61 |
| `f0_code6_mhz` | 20.36 | 16.88 | 24.72 |
| `f0_code7_mhz` | 19.66 | 16.29 | 23.90 |
| `f0_code8_mhz` | 19.00 | 15.74 | 23.12 |
| `f0_code9_mhz` | 18.40 | 15.23 | 22.40 |
| `f0_code10_mhz` | 17.85 | 14.76 | 21.74 |
| `f0_code11_mhz` | 17.31 | 14.32 | 21.10 |
| `f0_code12_mhz` | 16.80 | 13.89 | 20.49 |
| `f0_code13_mhz` | 16.33 | 13.50 | 19.94 |
| `f0_code14_mhz` | 15.90 | 13.13 | 19.42 |
| `f0_code15_mhz` | 15.48 | 12.78 | 18.92 |
| `worst_step_pct` | 4.36 | 4.45 | 4.23 |

F0 falls monotonically over the codes. The largest step between adjacent codes is 4.4%, at code 0, and the steps between the codes that the corners and crossings use (2 to 13) are 2.8 to 4.2%, so the error after the search stays within about 2.1%.

## Two filters in series

`make cascade` drives the first `biquad` through 1 kOhm a side from a 0.3 V common mode. Its outputs drive the second section's inputs directly, and the second section drives 1 pF a side. Each section has its own 10 uA reference, and both run at the code that a reference filter's search picks at that corner.

| Figure | typical | slow_cold | fast_hot |
|---|---|---|---|
| `code` | 7 | 3 | 10 |
| `gain_ref_db` | 0.2429 | -0.6574 | 0.5343 |
| `gain1_db` | 0.1665 | -0.7353 | 0.4436 |
| `gain2_db` | 0.4233 | -1.383 | 0.9989 |
| `tail1_ua_p` | 14.44 | 13.51 | 15.35 |
| `tail1_ua_n` | 14.44 | 13.51 | 15.35 |
| `tail2_ua_p` | 14.44 | 13.51 | 15.35 |
| `tail2_ua_n` | 14.44 | 13.51 | 15.35 |
| `bp1_cm_v` | 0.8222 | 0.8805 | 0.7404 |
| `lp1_cm_v` | 0.8222 | 0.8801 | 0.7409 |
| `bp2_cm_v` | 0.8222 | 0.8805 | 0.7404 |
| `lp2_cm_v` | 0.8222 | 0.8801 | 0.7409 |
| `gate2_cm_v` | 0.8322 | 0.8971 | 0.744 |
| `mid_cm_v` | 0.5123 | 0.4935 | 0.5176 |
| `out_cm_v` | 0.5123 | 0.4935 | 0.5176 |
| `vcm1_v` | 0.8322 | 0.8971 | 0.744 |
| `vcm2_v` | 0.8322 | 0.8971 | 0.744 |

The second section's input is AC-coupled with its gates at its own vcm, so the first section's output common mode (0.49 to 0.52 V) does not reach it, and both sections bias alike. The second Gm5's tails carry their full current at every corner.

## Trim code step

`make trimstep` ramps the supply, the reference and the trim pins up over 1 us, so that the plates of the units that are off float up with their node as at power-up. At 4 us the code steps from 7 to 8, which switches every bit, and at 8 us back to 7. The excursion is the largest deviation from the level before the edge, and the settling time runs from the edge until the node stays within 5 mV of its final value.

| Figure | typical | slow_cold | fast_hot |
|---|---|---|---|
| `code_from` | 7 | 7 | 7 |
| `code_to` | 8 | 8 | 8 |
| `bp_peak1_mv` | -219 | -243 | -156 |
| `lp_peak1_mv` | -254 | -280 | -184 |
| `bp_settle1_us` | 0.652 | 0.97 | 0.407 |
| `lp_settle1_us` | 0.0824 | 0.0728 | 0.088 |
| `out_step1_mv` | 1.59 | 1.46 | 1.55 |
| `bp_peak2_mv` | 66.9 | 57.8 | 72.3 |
| `lp_peak2_mv` | -5.08 | -4.43 | -7.62 |
| `bp_settle2_us` | 0.662 | 0.948 | 0.419 |
| `lp_settle2_us` | 0.0505 | 0 | 0.0675 |
| `out_step2_mv` | 1.05 | 1.04 | 1.16 |

On the first change the switches of bit 3 pull their floating plates from the node voltage to ground, and the charge this takes drops the band-pass and low-pass common modes by 156 to 280 mV. The low-pass loop brings its node back within 5 mV in under 0.1 us and the band-pass loop within 0.4 to 1.0 us. The return to code 7 moves the band-pass node by 58 to 72 mV. The differential output steps by 1.0 to 1.6 mV, because the two sides of the drawn nodes differ by a few femtofarads. Both are transient, and no row is hit.

## Input common-mode steps

`make cmstep-range` runs the filter with a 20 mV pp tone at 20 MHz on an input common mode that steps from 1.1 V to 0.1 V at 2 us and back at 10 us, with 10 ns edges, at slow_cold and fast_hot. The settling time runs from the step until the tone's amplitude at the output is within 1% of its amplitude over the last microsecond before the next step.

| Figure | slow_cold | fast_hot |
|---|---|---|
| `code` | 3 | 10 |
| `tone0_mv` | 9.277 | 10.63 |
| `settle1_us` | 2.965 | 1.459 |
| `tone1_mv` | 9.278 | 10.64 |
| `bp_peak1_mv` | 96.02 | 132.6 |
| `gate_peak1_mv` | -971.1 | -959 |
| `settle2_us` | 3.188 | 1.607 |
| `tone2_mv` | 9.276 | 10.63 |
| `bp_peak2_mv` | 63.91 | 153.4 |
| `gate_peak2_mv` | 966.2 | 952.9 |
| `settle_us` | 3.188 | 1.607 |

The band-pass CMFB now controls part of Gm3's and Gm5's loads as well as Gm2's, so a starved Gm5 moves the band-pass common mode by at most 153 mV, against 544 mV in the first cut, and the tone is back within 1% after 3.2 us at slow_cold and 1.6 us at fast_hot.

## Noise contributions

`make noise-parts` runs the noise bench at typical on the schematic (device names are kept only there) and sums each device's part of the output noise power at F0.

| Cell | Share of output noise power |
|---|---|
| xgm1 | 44.0% |
| xcore.xgm2 | 41.0% |
| xgm5 | 8.8% |
| xcore.xgm3 | 5.8% |
| xbuf | 0.1% |
| xcml | 0.0% |
| xcore.xcm | 0.0% |
| xcore.xcb | 0.0% |
| xcore.xca | 0.0% |
| xrgn | 0.0% |
| xrgp | 0.0% |
| xbias | 0.0% |

| Device | Share of output noise power |
|---|---|
| xgm1.xm3 | 7.4% |
| xgm1.xm4 | 7.4% |
| xcore.xgm2.xm4 | 6.9% |
| xcore.xgm2.xm3 | 6.9% |
| xgm1.xm5 | 4.3% |
| xgm1.xm6 | 4.3% |
| xcore.xgm2.xm6 | 4.0% |
| xcore.xgm2.xm5 | 4.0% |
| xgm1.xr1_0 | 3.3% |
| xgm1.xr1_1 | 3.3% |
| xgm1.xr2 | 3.2% |
| xgm1.xr3 | 3.2% |

Gm1 and Gm2 make 85% of the output noise. In each, the two tails come first, then the fixed loads and the degeneration strips.

## Mismatch over 200 seeds

`make mismatch200` runs the CI mismatch bench (Q and output offset at code 7, typical) over 200 fixed seeds, on the schematic as the rows hold it.

| Figure | 200 seeds, schematic | 30 seeds in CI, core extracted | Limit |
|---|---|---|---|
| sigma of Q over its mean | 0.68% | 0.68% | 4% |
| sigma of the differential output offset | 2.92 mV | 2.58 mV | 4 mV |
| output offset, range | -7.14 to +8.29 mV | | |
| Q, range | 5.11 to 5.28 | | |

The 30 seeds of CI read 12% below the 200-seed sigma, inside the scatter of 30 samples. Any change of the netlist deals every sample new draws: an earlier state of this cut read 3.60 mV over the same 30 seeds.

## Sweeps on the model

`make model-sweep` runs the real-number model under Icarus on the parameter file that the model bench wrote at each corner, here from the sign-off run of `.ci/run` on a clean clone of commit 9b7d6a0 (filter runs with the core extracted). Every figure in this section is a model figure. The full tables are in build/model-sweep/table.md after the run, and took 257 s for the five corners.

Two tones at 19 and 21 MHz at the corner's best code, from 25 to 200 mV peak-to-peak differential a tone:

| Figure | typical | slow_cold | slow_hot | fast_cold | fast_hot |
|---|---|---|---|---|---|
| a3 (1/V2) | -2.27 | -3.08 | -3.55 | -2.93 | -3.86 |
| IM3 at 100 mV pp a tone (dBc) | -47.6 | -46.7 | -46.1 | -45.2 | -43.1 |
| IM3 at 25 mV pp a tone (dBc) | -71.8 | -70.8 | -70.3 | -69.4 | -67.4 |
| tone level where IM3 reaches -36 dBc (mV pp) | 192 | 182 | 176 | 167 | 149 |

IM3 rises by 2.00 to 2.08 dB for every dB of tone level, as a cubic must, and the model agrees with the closed form within 0.01 dB at 25 mV and at the -36 dBc level. At 100 mV the model repeats the filter's IM3 within 0.25 dB; the difference is the output tones, whose small-signal gains in the model come from the ideal band-pass. So the specification's -36 dBc holds up to about 150 mV pp a tone at fast_hot and 190 mV at typical, on the model.

At every code the model's measured F0 lies within 0.002% of its table at every corner, with the peak gain and Q of the parameter file, so the model follows the trim pins over all 16 codes and not only at the two codes that the model bench compares.
