# savanna-biquad datasheet

savanna-biquad is a fully differential second-order gm-C band-pass filter for the receive channel of an ultrasound imaging chip in IHP SG13G2. It is centred at 20 MHz with a Q of 5 and unity gain at the centre, runs from one 1.2 V supply and a 10 uA reference current, and drives 1 pF a side. A 4-bit trim code on static pins sets F0 against process and temperature. The filter contains no logic and no clock.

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

 drawn core (biquad_core): Gm2, Gm3, the band-pass CMFB, Ca and Cb with their banks
 each node: CMFB amplifier (cmfb) on part of every load on that node
 bias: iref -> tail line vbn, tail cascode line vbnc, load line vbp, vcasn and vcm
```

The transfer function at the buffered output is

    H(s) = A_buf * Gm5 * s * Cb / (s^2 * Ca * Cb + s * Cb * Gd + Gm1 * Gm2)

with Gd the damping of Gm3 plus the node losses, so w0 = sqrt(Gm1 Gm2 / (Ca Cb)), Q = w0 Ca / Gd and the gain at F0 is A_buf Gm5 / Gd.

## Ports

| Port | Direction | Description |
|---|---|---|
| inp, inn | input | differential input, AC-coupled through about 1 pF a side, any common mode from 0.1 to 1.1 V |
| outp, outn | output | buffered band-pass output, 0.49 to 0.53 V common mode over the corners, for 1 pF a side |
| trim0 to trim3 | input | static binary trim code, trim3 most significant, high at vdd; a higher code adds capacitance and lowers F0 |
| iref | input | 10 uA reference current flowing into the pin |
| vdd, vss | supply | 1.2 V nominal |

## Operating conditions

| Condition | Range |
|---|---|
| supply | 1.14 to 1.26 V |
| temperature | -20 to 85 C |
| reference current | 10 uA into iref |
| load | 1 pF a side |
| input level | 100 mV peak-to-peak differential a tone for the IM3 row |
| source | 1 kOhm a side in every bench, like a follower output |

The corners of every table are those of the specification: typical (tt, 1.20 V, 27 C), slow_cold (ss, 1.14 V, -20 C, wcs passives), slow_hot (ss, 1.14 V, 85 C, wcs passives), fast_cold (ff, 1.26 V, -20 C, bcs passives) and fast_hot (ff, 1.26 V, 85 C, bcs passives).

## Figures

Every figure in this section comes from one sign-off run, `signoff run signoff/biquad.toml`, named below the table. Its benches simulate the filter in ngspice with the core (Gm2, Gm3, the band-pass CMFB, Ca and Cb) drawn and extracted, and every other cell as a schematic with junction areas and estimated wire loads. The mismatch rows use 30 fixed seeds at typical, in the same netlist. The model row compares the model with those transistor runs, and the Source column says which netlist each figure comes from.

<!-- tables.py: results -->
| Row | Limit | Source | typical | slow_cold | slow_hot | fast_cold | fast_hot |
|---|---|---|---|---|---|---|---|
| F0 at the best code (MHz) | at least 19.4, at most 20.6 | extracted core | 19.66 | 20.31 | 19.72 | 19.94 | 20.15 |
| best trim code | | extracted core | 7 | 3 | 2 | 13 | 10 |
| F0 before trim, code 7 (MHz) | | extracted core | 19.66 | 17.48 | 16.29 | 23.89 | 22.15 |
| Q | at least 4, at most 6 | extracted core | 5.19 | 4.62 | 4.65 | 5.49 | 5.40 |
| gain at F0 (dB) | at least -1.5, at most 1.5 | extracted core | 0.36 | -0.59 | -0.85 | 1.02 | 0.55 |
| sigma of Q over its mean (%) | at most 4, typical | extracted core | 0.68 |  |  |  |  |
| sigma of output offset (mV) | at most 4, typical | extracted core | 2.58 |  |  |  |  |
| IM3, 19 and 21 MHz at 100 mV pp each (dBc) | at most -36 | extracted core | -47.9 | -46.6 | -46.3 | -45.0 | -43.1 |
| supply power (mW) | at most 1, typical | extracted core | 0.571 |  |  |  |  |
| model against filter on F0 (%) | at most 2 | model against extracted core | 0.010 | 0.013 | 0.005 | 0.010 | 0.016 |
| 20 MHz tone gain, transient (dB) | at least -1.5, at most 1.5, typical | extracted core | 0.22 |  |  |  |  |
| 40 MHz rejection, transient (dB) | at least 15 | extracted core | 18.3 | 16.8 | 17.5 | 18.7 | 18.5 |
| band-pass CM loop margin (deg) | at least 45 | extracted core | 77.4 | 79.5 | 80.8 | 75.1 | 74.2 |
| low-pass CM loop margin (deg) | at least 45 | extracted core | 64.8 | 66.8 | 69.3 | 61.2 | 63.7 |
| start-up with a 20 MHz pilot tone (us) | at most 5 | extracted core | 1.52 | 2.16 | 1.87 | 1.08 | 0.88 |
| IM3, stretch (dBc) | at most -44 (stretch) | extracted core | -47.9 | -46.6 | -46.3 | -45.0 | -43.1 |
| input noise at F0, stretch (nV/rtHz) | at most 200 (stretch), typical | extracted core | 179 |  |  |  |  |
<!-- end -->

Run: `signoff run signoff/biquad.toml` in `.ci/run` on a clean clone of commit 9b7d6a0 with an empty HOME (SIGNOFF PASS, 13 of 13 rows and both planted circuit faults caught). That commit and the one that carries these tables differ only in documents, plots, comments and size notes, and in a check of the model bench that refuses a two-tone record without its tones.

The loop margins are the worst over codes 0, 15 and the corner's trimmed code. The start-up time runs from the end of a 1 us supply ramp until both node common modes, the output offset and a 20 MHz pilot tone's amplitude at the output have settled. Noise is referred to the input at F0 and is judged at typical only, as is power.

![AC response at every corner](ac_response.png)

The stretch IM3 row (-44 dBc) is missed at fast_hot, where the transconductor stacks keep the least height at rest. The two-tone spectrum there shows third-order products at 17 and 23 MHz, and a run at half the tone level (make im3-slope, in the record of runs) falls by 2 dB for every dB. The bins beside each tone (16, 18, 20, 22 and 24 MHz) hold the Hann window's spill, not distortion.

![two-tone spectrum at the worst corner](two_tone.png)

## Trim

The chip chooses the trim code. In the sign-off benches a search picks the code whose band-pass peak lies nearest to 20 MHz, and every corner lands well inside the range of codes.

<!-- tables.py: trim -->
| Corner | F0 at code 7, before trim (MHz) | chosen code | F0 at the chosen code (MHz) |
|---|---|---|---|
| typical | 19.66 | 7 | 19.66 |
| slow_cold | 17.48 | 3 | 20.31 |
| slow_hot | 16.29 | 2 | 19.72 |
| fast_cold | 23.89 | 13 | 19.94 |
| fast_hot | 22.15 | 10 | 20.15 |
<!-- end -->

F0 at every code at typical, from the model bench's AC search:

<!-- tables.py: codes -->
| Code | 0 | 1 | 2 | 3 | 4 | 5 | 6 | 7 |
|---|---|---|---|---|---|---|---|---|
| F0 (MHz) | 25.87 | 24.74 | 23.71 | 22.76 | 21.90 | 21.10 | 20.35 | 19.66 |
| Code | 8 | 9 | 10 | 11 | 12 | 13 | 14 | 15 |
| F0 (MHz) | 19.00 | 18.39 | 17.84 | 17.31 | 16.80 | 16.33 | 15.89 | 15.48 |
<!-- end -->

Adjacent codes are 2.8 to 4.4% apart at typical, slow_hot and fast_cold (make trimsweep, extracted core), so the error after the search stays within about 2.2%. The search that picks the code must see the peak to better than half a step.

![gain at every trim code, typical](trim_response.png)

## Power, noise and area

Power and noise are in the table of figures. The drawn core measures 251.3 um by 240.2 um (60,343 um2), and its extraction puts 3.4 pF of wiring capacitance on its nets. The other cells (Gm1, Gm5, the low-pass CMFB, the buffer and the bias) are not drawn, so the area of the whole filter is not known yet.

![layout of biquad_core](core_layout.png)

## Model

`model/biquad.sv` is a timed real-number SystemVerilog model of the filter with the ports of `biquad`: the inputs and outputs and the supply as reals (iref in amperes), the trim pins as logic. It steps two integrators by the trapezoidal rule with w0 prewarped, so the discrete peak lies exactly at the table's F0, and adds a cubic term, the offset and the common mode at the output:

    dx1/dt = (w0/Q) (K u - x1) - w0 x2,   dx2/dt = w0 x1,   y = x1 + a3 x1^3

The parameter file of a corner holds the F0 of every code, Q, the gain at F0, the output offset, a3 and the output common mode. The model bench writes one at every corner from runs of the filter (build/signoff/biquad/spec/model/CORNER/model.params). Give it as the parameter `PARAM_FILE` or the plusarg `+params=FILE`; the step is the parameter `STEP_NS` (0.1 ns by default, at least 20 steps a period at the highest F0). The model stops with a message on a bad file or step. An X or Z on a trim pin makes both outputs NaN, and below `VDD_MIN` (1.0 V) or `IREF_MIN` (5 uA) the outputs sit at vss.

The bench compares the model's F0, measured from its own output in Icarus, with the filter's at the best code and at the code farthest from it whose bit pattern is not its own reversal:

<!-- tables.py: model -->
| Corner | best code | filter F0 (MHz) | model F0 (MHz) | distant code | filter F0 (MHz) | model F0 (MHz) | worse error (%) | Q | gain (dB) | a3 (1/V2) | filter IM3 (dBc) |
|---|---|---|---|---|---|---|---|---|---|---|---|
| typical | 7 | 19.658 | 19.660 | 14 | 15.893 | 15.891 | 0.010 | 5.19 | 0.36 | -2.27 | -47.9 |
| slow_cold | 3 | 20.308 | 20.307 | 14 | 14.082 | 14.080 | 0.013 | 4.62 | -0.59 | -3.08 | -46.6 |
| slow_hot | 2 | 19.716 | 19.716 | 14 | 13.127 | 13.127 | 0.005 | 4.65 | -0.85 | -3.55 | -46.3 |
| fast_cold | 13 | 19.935 | 19.933 | 1 | 29.878 | 29.877 | 0.010 | 5.49 | 1.02 | -2.93 | -45.0 |
| fast_hot | 10 | 20.149 | 20.150 | 1 | 27.690 | 27.694 | 0.016 | 5.40 | 0.55 | -3.86 | -43.1 |
<!-- end -->

a3 is set from the worse of the two-tone products of the transistor run at the corner's best code, and the model then repeats that IM3. Its sign is taken as compressive and is not measured, because in the filter the distortion arises inside the loop and the phases of the two products fit no memoryless cubic. The model has no noise, no mismatch, no common-mode behaviour and no start-up time, and its offset is the systematic one, below 0.1 uV at every corner in a circuit with no mismatch, while the random offset has a sigma of 2.58 mV (mismatch row). Runs on the model alone (make model-sweep) are in the record of runs.

## Runs outside CI

These runs are too long for CI or need device names, and are recorded with their commands in the record of runs (doc/runs.md), where each says whether it used the schematic or the extracted core.

| Run | Result |
|---|---|
| make headroom | every device is in saturation at rest at every corner and crossing; the stacks keep at least 15 mV (pair cascode at ff, wcs passives, 85 C) and the bias 8.8 mV (schematic) |
| make crossings | every binding row holds at the eight crossings of process, supply and temperature, with codes 2 to 12 (extracted core) |
| make im3-mismatch | IM3 at fast_hot over 30 seeds: mean -43.4 dBc, worst -42.7 dBc (schematic) |
| make mismatch200 | 200 seeds: offset sigma 2.92 mV, Q sigma 0.68% (schematic) |
| make cascade | two filters in series keep their bias and gain at slow_cold and fast_hot |
| make trimstep | a code step disturbs the nodes for at most 1 us and the output by 1.6 mV |
| make cmstep-range | an input common-mode step from 1.1 V to 0.1 V and back: the tone is back within 1% after 3.2 us at slow_cold |
| make noise-parts | Gm1 and Gm2 make 85% of the output noise, mostly in their tails |
| make model-sweep | on the model: IM3 rises 2 dB for every dB of tone level and reaches -36 dBc at 149 mV pp a tone at fast_hot (192 mV at typical); F0 follows the table within 0.002% at all 16 codes |

## Known limits

The stretch IM3 row is missed at fast_hot and at ff, 1.14 V, 85 C, by 0.1 to 0.9 dB. Two design aims were missed after three attempts each: 40 mV of saturation margin in every stack at the fast and hot corners, and a gain at F0 within 0.75 dB at every corner. The design notes (doc/design_notes.md) give the attempts. The binding rows hold at every corner.
