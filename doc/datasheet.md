# savanna-biquad datasheet

savanna-biquad is a fully differential second-order gm-C band-pass filter for the receive channel of an ultrasound imaging chip in IHP SG13G2. It is centred at 20 MHz with a Q of 5 and unity gain at the centre, runs from one 1.2 V supply and a 10 uA reference current (9 to 11 uA), drives 1 pF a side and has a power-down pin. A 4-bit trim code on static pins sets F0 against process and temperature; the code must be chosen at the temperature where the filter works, and chosen again when that temperature moves. The filter contains no logic and no clock.

Every transconductor is a cascoded NMOS pair with rppd degeneration, so F0 follows an rppd-times-cap_cmim product and Q and the gain follow ratios of rppd strips. The trim switches binary-weighted cap_cmim units onto both integrating capacitors.

## Block diagram

```
            +------ Gm2 (gm_large, inverting) <-------+
            |                                         |
 in -||-> Gm5 ---> [bp node, Ca] ---> Gm1 (gm_large) ---> [lp node, Cb]
 (1 pF a side) ^        |
 (AC coupled)  +- Gm3 (gm_small, bp to bp), damping
                        |
                     buffer (NMOS followers) ---> out, 1 pF a side

 drawn core (biquad_core): Gm1, Gm2, Gm3, the band-pass CMFB, Ca and Cb with their banks
 each node: CMFB amplifier (cmfb) on part of every load on that node
 bias: iref -> tail line vbn and load line vbp; PTAT beta multiplier -> vbnc, vcm, vcasn; pd
```

The transfer function at the buffered output is

    H(s) = A_buf * Gm5 * s * Cb / (s^2 * Ca * Cb + s * Cb * Gd + Gm1 * Gm2)

with Gd the damping of Gm3 plus the node losses, so w0 = sqrt(Gm1 Gm2 / (Ca Cb)), Q = w0 Ca / Gd and the gain at F0 is A_buf Gm5 / Gd.

## Ports

| Port | Direction | Description |
|---|---|---|
| inp, inn | input | differential input, AC-coupled through about 1 pF a side, any common mode from 0.1 to 1.1 V |
| outp, outn | output | buffered band-pass output, 0.48 to 0.64 V common mode over the corners (model bench), for 1 pF a side |
| trim0 to trim3 | input | static binary trim code, trim3 most significant, high at vdd; a higher code adds capacitance and lowers F0. The pins may come from a register on the filter's own supply: with every high pin taken from vdd, vdd reaches the differential output at 20 MHz at -48.7 dB at worst over the codes and corners, within 0.8 dB of quiet pins (psrr bench, extracted core, and a row of our own at -40 dB) |
| iref | input | 10 uA reference current flowing into the pin, from a PMOS mirror output; held at vdd in power-down |
| pd | input | power-down, static, high at vdd: off |
| vdd, vss | supply | 1.2 V nominal |

## Operating conditions

| Condition | Range |
|---|---|
| supply | 1.14 to 1.26 V |
| temperature | -20 to 85 C |
| reference current | 9 to 11 uA into iref (10 uA nominal) |
| load | 1 pF a side |
| input level | 100 mV peak-to-peak differential a tone for the IM3 row |
| source | 1 kOhm a side in every bench, like a follower output |

The corners of every table are those of the specification: typical (tt, 1.20 V, 27 C), slow_cold (ss, 1.14 V, -20 C, wcs passives), slow_hot (ss, 1.14 V, 85 C, wcs passives), fast_cold (ff, 1.26 V, -20 C, bcs passives) and fast_hot (ff, 1.26 V, 85 C, bcs passives).

## Figures

Every figure in this section comes from one sign-off run, `signoff run signoff/biquad.toml`, named below the table. Its benches simulate the filter in ngspice with the core (Gm1, Gm2, Gm3, the band-pass CMFB, Ca and Cb) drawn and extracted, and every other cell as a schematic with junction areas and estimated wire loads. The mismatch rows use 30 fixed seeds at typical, in the same netlist. The model row compares the model with those transistor runs, and the Source column says which netlist each figure comes from.

<!-- tables.py: results -->
| Row | Limit | Source | typical | slow_cold | slow_hot | fast_cold | fast_hot |
|---|---|---|---|---|---|---|---|
| F0 at the best code (MHz) | at least 19.4, at most 20.6 | extracted core | 20.07 | 20.12 | 20.21 | 19.79 | 19.96 |
| best trim code | | extracted core | 7 | 4 | 2 | 14 | 11 |
| F0 before trim, code 7 (MHz) | | extracted core | 20.07 | 17.97 | 16.68 | 24.29 | 22.54 |
| Q | at least 4, at most 6 | extracted core | 4.95 | 4.77 | 4.61 | 5.14 | 4.98 |
| gain at F0 (dB) | at least -1.5, at most 1.5 | extracted core | -0.04 | -0.29 | -0.93 | 0.46 | -0.11 |
| sigma of Q over its mean (%) | at most 4, typical | extracted core | 0.50 |  |  |  |  |
| sigma of output offset (mV) | at most 4, typical | extracted core | 2.30 |  |  |  |  |
| IM3, 19 and 21 MHz at 100 mV pp each (dBc) | at most -36 | extracted core | -47.5 | -47.6 | -43.5 | -48.1 | -46.8 |
| supply power (mW) | at most 1, typical | extracted core | 0.585 |  |  |  |  |
| model against filter on F0 (%) | at most 2 | model against extracted core | 0.019 | 0.049 | 0.057 | 0.040 | 0.014 |
| 20 MHz tone gain, transient (dB) | at least -1.5, at most 1.5, typical | extracted core | -0.05 |  |  |  |  |
| 40 MHz rejection, transient (dB) | at least 15 | extracted core | 17.7 | 17.3 | 17.1 | 18.1 | 17.9 |
| band-pass CM loop margin (deg) | at least 45 | extracted core | 64.2 | 64.8 | 68.3 | 61.6 | 64.0 |
| low-pass CM loop margin (deg) | at least 45 | extracted core | 60.7 | 61.5 | 65.3 | 57.4 | 60.7 |
| start-up with a 20 MHz pilot tone (us) | at most 5 | extracted core | 1.22 | 1.65 | 1.70 | 0.74 | 0.88 |
| IM3, stretch (dBc) | at most -44 (stretch) | extracted core | -47.5 | -47.6 | -43.5 | -48.1 | -46.8 |
| input noise at F0, stretch (nV/rtHz) | at most 200 (stretch), typical | extracted core | 180 |  |  |  |  |
| supply current in power-down (uA) | at most 1, typical | extracted core | 0.58 |  |  |  |  |
| supply current in power-down, fast_hot (uA) | at most 10, fast_hot | extracted core |  |  |  |  | 7.30 |
| vdd to differential output at 20 MHz, trim pins from vdd (dB) | at most -40 | extracted core | -49.2 | -49.0 | -49.2 | -48.7 | -49.0 |
| PTAT drop after a supply ramp (mV) | at least 50, at most 115 | extracted core | 77.8 | 61.4 | 89.0 | 68.6 | 98.1 |
| PTAT drop after a wake-up (mV) | at least 50, at most 115 | extracted core | 77.8 | 61.4 | 89.0 | 68.6 | 98.1 |
| model against filter on Q (%) | at most 1 | model against extracted core | 0.046 | 0.001 | 0.142 | 0.012 | 0.127 |
| model against filter on gain at F0 (dB) | at most 0.1 | model against extracted core | 0.0002 | 0.0001 | 0.0019 | 0.0010 | 0.0005 |
<!-- end -->

Run: `signoff run signoff/biquad.toml` in `.ci/run` on a clean clone of commit 118fe98 with an empty HOME (SIGNOFF PASS, every binding row and every row of our own met, the stretch IM3 row missed at slow_hot as listed in signoff/pending, and all three planted circuit faults caught). The commits that carry these tables differ from it in documents, plots and one outside-CI setting. The last rows are rows of our own: the supply current in power-down, the supply's path to the output with the trim pins from vdd, the PTAT generator's drop after a ramp and after a wake-up, and the model's agreement with the filter on Q and gain.

The loop margins are the worst over codes 0, 15 and the corner's trimmed code. The start-up time is the worse of two runs: from the end of a 1 us supply ramp, and from pd falling with the supply up. Each runs until both node common modes, the output offset and a 20 MHz pilot tone's amplitude at the output have settled. Noise is referred to the input at F0 and is judged at typical only, as is power.

![AC response at every corner](ac_response.png)

The stretch IM3 row (-44 dBc) is missed at slow_hot, where the transconductor stacks keep the least height at rest. The two-tone spectrum there shows third-order products at 17 and 23 MHz, and on the model IM3 falls by 2 dB for every dB of tone level (make model-sweep, in the record of runs). The bins beside each tone (16, 18, 20, 22 and 24 MHz) hold the Hann window's spill, not distortion.

![two-tone spectrum at the worst corner](two_tone.png)

## Trim

The chip chooses the trim code. A code holds F0 within 3% of 20 MHz only near the temperature at which it was chosen, and a code chosen at 27 C cannot be relied on at -20 C or at 85 C. At a fixed code F0 falls by about 7% from -20 C to 85 C, about one code step for every 50 C (7.0 to 7.2% at every code at typical, trimsweep bench with the temperature swept, extracted core, in the record of runs; 7.2% at code 7 from slow_cold to slow_hot and from fast_cold to fast_hot, table of figures). At typical process and supply, code 7, the nearest at 27 C, misses the 3% at both ends: 20.69 MHz (+3.4%) at -20 C and 19.22 MHz (-3.9%) at 85 C, where codes 8 and 6 are the nearest (same run). In the sign-off benches a search picks the code whose band-pass peak lies nearest to 20 MHz, and every corner lands well inside the range of codes.

<!-- tables.py: trim -->
| Corner | F0 at code 7, before trim (MHz) | chosen code | F0 at the chosen code (MHz) |
|---|---|---|---|
| typical | 20.07 | 7 | 20.07 |
| slow_cold | 17.97 | 4 | 20.12 |
| slow_hot | 16.68 | 2 | 20.21 |
| fast_cold | 24.29 | 14 | 19.79 |
| fast_hot | 22.54 | 11 | 19.96 |
<!-- end -->

F0 at every code at typical, from the model bench's AC search:

<!-- tables.py: codes -->
| Code | 0 | 1 | 2 | 3 | 4 | 5 | 6 | 7 |
|---|---|---|---|---|---|---|---|---|
| F0 (MHz) | 26.37 | 25.24 | 24.18 | 23.24 | 22.38 | 21.57 | 20.78 | 20.07 |
| Code | 8 | 9 | 10 | 11 | 12 | 13 | 14 | 15 |
| F0 (MHz) | 19.41 | 18.80 | 18.23 | 17.69 | 17.17 | 16.69 | 16.23 | 15.80 |
<!-- end -->

Adjacent codes are 2.7 to 4.5% apart at typical (the table above, extracted core), so the error after the search stays within about 2.2%. The search that picks the code must see the peak to better than half a step.

![gain at every trim code, typical](trim_response.png)

## Power-down

With pd high the bias holds the tails' gate line at vss, so every tail, CMFB amplifier and buffer sink is off, and the iref pin at vdd, so the reference that feeds it carries no current. The loads' gate line is tied to vcm, which turns the PMOS loads into pull-ups, so every integrator node sits at vdd. The tail cascode line vbnc is held at vss and the level chain is opened at both ends, so vcasn settles at vcm, and a rhigh divider from vdd to vss (about 4.3 MOhm in the kit's model at 27 C) keeps vcm and Gm5's gates near 0.89 V, which shortens the wake-up. The supply current in power-down is a row of the table of figures (at most 1 uA at typical, and a bound of our own of 10 uA at fast_hot, where it is leakage of the large tails and followers).

The levels in power-down, from an operating point with pd high (make pd-levels, schematic, typical):

| Net | Level |
|---|---|
| bpp, bpn, lpp, lpn, the CMFB outputs | 1.20 V (vdd) |
| outp, outn | 1.03 V (followers with their sinks off) |
| vcm, vcasn, vbp, Gm5's gates | 0.89 V |
| the transconductors' pair drains and sources | 0.75 to 0.84 V |
| vbn, vbnc, the tails' drains | vss |
| iref | vdd |

After pd falls the filter is back within 1% of its pilot tone in the start-up row's time (the figure is the worse of a supply ramp and a wake-up). The trim pins may stay at their code in power-down.

## Power, noise and area

Power and noise are in the table of figures. The drawn core (Gm1, Gm2, Gm3, the band-pass CMFB, Ca and Cb) measures 182.2 um by 326.3 um (59,452 um2), and its extraction puts 4.4 pF of wiring capacitance on its nets. The other cells (Gm5 with its input coupling, the low-pass CMFB, the buffer and the bias) are not drawn, so the area of the whole filter is not known yet.

![layout of biquad_core](core_layout.png)

## Model

`model/biquad.sv` is a timed real-number SystemVerilog model of the filter with the ports of `biquad`: the inputs and outputs and the supply as reals (iref in amperes), the trim pins and pd as logic. It is built from figures measured on the filter's blocks in place, not from the filter's response. The band-pass node (Ca, damped by Gm3 and the node's loss) and the low-pass node (Cb, with its loss) are two integrators joined by Gm1 and Gm2, fed by Gm5 through the input coupling, and read out through the buffer:

    Ca dv1/dt = k Gm5 u - Gd v1 - Gm2 v2,   Cb dv2/dt = Gm1 v1 - G_lp v2,   y = A_buf v1

with k the input coupling ratio, so w0 = sqrt((Gm1 Gm2 + Gd G_lp) / (Ca Cb)), Q = w0 Ca Cb / (Ca G_lp + Cb Gd) and H(j w0) = A_buf k Gm5 (j w0 Cb + G_lp) / ((j w0 Ca + Gd)(j w0 Cb + G_lp) + Gm1 Gm2), each with Ca, Cb, Gd and G_lp taken at the code. With G_lp small these are the architecture's w0 = sqrt(Gm1 Gm2 / (Ca Cb)), Q = w0 Ca / Gd and A_buf Gm5 / Gd. Every transconductor, both nodes and the buffer carry their own cubic term, so distortion arises inside the loop as in the filter. The loop's excess phase (the phases of Gm1 and Gm2 at 20 MHz) enters as the conductance that gives the same Q at the code's F0, Q / (1 - Q phi). The state is stepped every `STEP_NS` by the trapezoidal rule.

The model bench writes a parameter file at every corner (build/signoff/biquad/spec/model/CORNER/model.params) from runs of the whole filter with the core extracted, not from runs of single blocks on their own benches. Two differential current injections at 20 MHz, one into each node of the closed filter, give the node admittances in place at all 16 codes and Gm1 and Gm2 with their phases. One run driven from the input is broken down into Gm5, the input coupling and the buffer's gain. Each block's admittance at 13 offsets from its operating point gives its cubic term. Give the file as the parameter `PARAM_FILE` or the plusarg `+params=FILE`; the step is the parameter `STEP_NS` (0.1 ns by default). The model stops with a message on a bad file or step. An X or Z on a trim pin or on pd makes both outputs NaN, and below `VDD_MIN` (1.0 V) or `IREF_MIN` (5 uA) the outputs sit at vss. With pd high both integrators are cleared and both outputs sit at the output common mode; the transistor filter's outputs go to about 1.03 V instead, and its wake-up time is not modelled (the model runs from rest at the next step after pd falls).

The bench then compares the model, simulated in Icarus, with the filter's own AC search: F0 at the best code and at the code farthest from it whose bit pattern is not its own reversal (row model_f0), Q and the gain at the best code (rows of our own, model_q and model_gain). The model's IM3 at the im3 bench's tones is printed beside the filter's, and gates nothing.

<!-- tables.py: model -->
| Corner | best code | filter F0 (MHz) | model F0 (MHz) | distant code | filter F0 (MHz) | model F0 (MHz) | worse F0 error (%) | filter Q | model Q | filter gain (dB) | model gain (dB) | filter IM3 (dBc) | model IM3 (dBc) |
|---|---|---|---|---|---|---|---|---|---|---|---|---|---|
| typical | 7 | 20.073 | 20.072 | 14 | 16.233 | 16.236 | 0.019 | 4.954 | 4.952 | -0.039 | -0.039 | -47.5 | -48.3 |
| slow_cold | 4 | 20.115 | 20.114 | 14 | 14.434 | 14.441 | 0.049 | 4.767 | 4.767 | -0.293 | -0.293 | -47.6 | -48.8 |
| slow_hot | 2 | 20.211 | 20.209 | 14 | 13.412 | 13.420 | 0.057 | 4.607 | 4.600 | -0.926 | -0.927 | -43.5 | -44.7 |
| fast_cold | 14 | 19.793 | 19.792 | 1 | 30.254 | 30.241 | 0.040 | 5.135 | 5.134 | 0.464 | 0.463 | -48.1 | -48.7 |
| fast_hot | 11 | 19.962 | 19.960 | 1 | 28.049 | 28.045 | 0.014 | 4.979 | 4.973 | -0.108 | -0.108 | -46.8 | -47.5 |
<!-- end -->

The model has no noise, no mismatch, no common-mode loops and no start-up time, and its offset is the systematic one, below 0.1 uV in a circuit with no mismatch, while the random offset is the mismatch row's. Runs on the model alone (make model-sweep) are in the record of runs.

## Runs outside CI

These runs are too long for CI or need device names, and are recorded with their commands in the record of runs (doc/runs.md), where each says whether it used the schematic or the extracted core. The first group was run on the present design, with the trim lines shielded in the drawing; the schematic runs (headroom, pd-levels) are unchanged by that drawing, since the cell netlists did not change. The second group was run on the previous cut (the bias whose levels followed iref, with Gm1 undrawn) and was not repeated, so its figures belong to that cut.

| Run | Result |
|---|---|
| make iref | with 9 and 11 uA every binding row holds at every corner (Q 4.42 to 5.26, gain -1.24 to +0.63 dB, IM3 -44.4 dBc at worst, extracted core; the two-tone run at slow_cold with 9 uA takes 38 minutes alone), every stack device keeps at least 31.4 mV (schematic), every common-mode loop keeps at least 57.2 degrees, the start-up settles within 1.79 us and the PTAT drop does not move (extracted core) |
| make headroom | every stack device keeps at least 33.8 mV beyond saturation at rest at the five corners and 29.9 mV at the eight crossings (schematic, 10 uA) |
| make pd-levels | with pd high every net sits at a rail or a held level; 0.60 uA at typical and 7.25 uA at fast_hot (schematic) |
| make core-report | largest coupling between two transconductors 0.002 fF, every differential net pair within 2.17%, the largest difference between twins' couplings to a third net 0.33 fF, each trim line within 0.2 fF alike on both sides of each node, 59,452 um2 (extracted core) |
| loop_phase at five corners | Gm1 and Gm2 within -0.10 to -0.315 degrees of -90 in place, the twins within 0.019 degrees of each other (extracted core) |
| make crossings | codes 3 to 13 at the eight crossings, every binding row met, IM3 -45.3 dBc at worst (extracted core), every stack device at least 29.9 mV beyond saturation (schematic) |
| make cascade | two filters in series keep their bias at typical, slow_cold and fast_hot, and lose at most 0.69 dB at 20 MHz (extracted core) |
| make trimstep | a code step moves the node common modes by up to 0.30 V for under 0.08 us and kicks the differential output by at most 0.17 mV (extracted core) |
| make cmstep-range | an input common-mode step from 1.1 V to 0.1 V and back: the tone is back within 1% after 3.2 us at slow_cold and 1.5 us at fast_hot (extracted core) |
| make model-sweep | on the model: IM3 reaches -36 dBc at about 155 mV pp a tone at slow_hot and 193 mV at typical; F0 within 0.006% of the closed form at all 16 codes |
| make im3-mismatch (previous cut) | IM3 at fast_hot over 30 seeds: mean -43.4 dBc, worst -42.7 dBc (schematic) |
| make mismatch200 (previous cut) | 200 seeds: offset sigma 2.92 mV, Q sigma 0.68% (schematic) |
| make noise-parts (previous cut) | Gm1 and Gm2 make 85% of the output noise, mostly in their tails |

## Known limits

The stretch IM3 row (-44 dBc) is missed at slow_hot by 0.5 dB (-43.5 dBc in CI, extracted core, 10 uA); it holds at the other corners, at every corner with 9 and 11 uA of reference current (-44.4 dBc at worst, make iref) and at the eight crossings (-45.3 dBc at worst, make crossings). It gates nothing, and the binding -36 dBc row keeps 7.5 dB. Two design aims of the present cut were missed after their attempts: Q within 4.5 to 5.5 with the reference current anywhere from 9 to 11 uA (4.42 at slow_hot with 11 uA), and each integrator within 0.3 degrees of -90 at 20 MHz (Gm1 at -0.315 degrees at fast_hot). The design notes (doc/design_notes.md) give the attempts. The binding rows hold at every corner and at 9 and 11 uA of reference current. A change of the trim code moves both node common modes by up to 0.30 V for under 0.08 us, while the differential output moves by at most 0.17 mV (make trimstep), so the code can change between receive windows without a visible step, and it must change when the temperature moves, since a code holds F0 within 3% only near the temperature at which it was chosen.
