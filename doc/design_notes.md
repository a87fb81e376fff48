# Design notes

Each entry is a failure met while the first-cut filter was brought up, in the order it was met, with its cause and the fix that went in. Figures are from the schematic, at typical (tt, 1.2 V, 27 C) unless an entry names a corner, from `signoff sim` runs of the benches or from short hand-run decks of single cells.

## Plain degenerated pair loads the nodes too much

A first gm_large without cascodes gave an integrator phase of -34 degrees at 1 MHz into 2 pF a side. That is a node conductance near 9 uS differential for one cell, against a budget of 5 uS for both nodes together. The SG13G2 low-voltage NMOS at a drain-source voltage of 0.3 V has a gm/gds of only about 19 at L = 0.4 um and 28 at L = 1.5 um near 60 uA, and degeneration divides gds only by the inverse of the 2/gm share. We added an NMOS cascode on each branch and lengthened the PMOS loads to 2 um with a 0.12 V source drop.

## Common-mode loops latch with the band-pass node at 0.96 V

With PMOS diodes of 4 um / 2 um at 12 uA in the CMFB amplifier, the diode drop was 0.86 V. The drain of the sense-side NMOS sat at 0.34 V and that transistor fell into triode, so the band-pass loop lost its gain and settled at 0.96 V, which starved Gm2's tails through the low-pass node at 0.37 V. The diodes were widened and the error pair was made wider for a lower Vgs. The same latch came back later (see below) and was then removed at its root.

## Tail and load currents disagree by 8%

Tails of 6 um fingers copied the 4 um reference finger 8% high (65 uA against 60 uA). The CMFB loop, whose DC gain is only about 15, left both node common modes 60 to 90 mV below vcm. Every NMOS current device is now made of one unit finger and every PMOS one of one unit, and gm_small's whole load comes from the bias line so that each node's fixed currents balance its tails.

## F0 at code 7 came out at 17.8 MHz

The node's own capacitance (drains, gates, sense bridges, buffer gate, off switches and wire loads) was 0.53 pF a side, above the 0.3 to 0.5 pF that the fixed capacitor had been sized for. A trim sweep at codes 0, 7 and 15 gave the node capacitance from the F0 ratio, and the fixed capacitor was resized. Every later change of the cells moved the node capacitance again, and the fixed capacitor was re-centred each time (now 0.82 pF a side).

## Q came out at 11.7 with Gm3 near 12 uS

The first Gm3 was sized for the plan's damping less the node losses, but the closed loop showed an effective damping of only about 10 uS. The integrators' excess phase lag at 20 MHz outweighs the node losses. Phase runs on a later cut showed about 2 degrees of lag an integrator, almost all from gate-drain coupling of the pair that the cascode passes to the output and that does not cancel between Gm1 and Gm2. In the present cut the tail cascodes' drain capacitance adds a lead that nearly cancels it (0.7 degrees in the loop, see doc/runs.md). Gm3 was raised by moving gm_small to 20 uA a side, and its segment count is set on the closed loop.

## Positive common-mode loop through both nodes

With the low-pass CMFB opened for double injection, the loop gain started at -180 degrees, so no margin could be read. A rise of the low-pass common mode moves Gm2's sources up, and the tails' output conductance (20 uS each at 0.38 V, gm/gds about 30) turns that into more tail current, which pulls the band-pass common mode down. That in turn lowers Gm1's tail current and raises the low-pass node again. A run with ideal tail current sources confirmed the path (both margins near 70 degrees). Doubling the CMFB's share of the load current helped only while the tails had 0.38 V, so every tail is now cascoded by a device of the pair's own type and density, biased on a new line vbnc.

## IM3 of -35 dBc at typical, then low Q at fast_hot

With vcasn 0.12 V above a vcm from a divider, the pair had only about 0.12 V across it and left saturation under the 50 mV swing, which gave IM3 of -34.8 dBc. Raising vcasn to 0.22 V above vcm fixed IM3 (-46 dBc) but, at fast_hot, where the pair's Vgs is smallest, it pushed the cascode into triode, and Q fell to 3.8 with the gain at -2.7 dB. The height between the pair's source and its drain node is only the pair's Vgs, because each node drives the next cell's gates at the same common mode. We now make vcm from a replica of the pair stacked on the tail level, so vcm tracks the pair's Vgs over process and temperature, and we use a 0.2 um pair, whose higher threshold gives more height. IM3 is -52 dBc at typical and -37 dBc at fast_hot.

## Output offset of 4 to 5 mV

The first tracking-bias cut used 0.15 um pairs and small followers and gave a 30-seed offset sigma of 4.1 to 5.2 mV. A gate-offset sensitivity run put the followers (1.8 mV) and Gm1's pair (1.6 mV) first, but the sampled sigma was well above that sum. The kit's mismatch model also draws a 2 nm length error on every device, which is 1.3% of a 0.15 um channel. A 0.3 um pair brought the sigma to 1.7 mV (100 seeds), and the 0.2 um pair that IM3 needs gives 2.6 mV. The followers are now 48 um / 0.6 um.

## CMFB latch at high common mode, again

After the tails were cascoded and the PMOS units halved in gate area for the CMFB's diode pole, the operating point was found with both nodes near 0.97 V. The sense-side NMOS of the CMFB drained into a dummy PMOS diode near 0.41 V and sat in triode, so the vcm side kept its share of the tail current and the loop held the nodes high. That dummy diode only matched the two drain voltages, so we removed it and took the sense-side drain straight to vdd, which keeps the error pair monotonic for any node voltage.

## Stacks below saturation at rest (the review's first case)

An operating point of the first cut showed the tails 24 mV and the tail cascodes 48 mV short of saturation at typical, and every device of the transconductor stacks 14 to 61 mV short at fast_hot. Two limits meet here. The pair and its cascode share exactly the pair's Vgs, because each node drives the next cell's gates at its own common mode, and at fast_hot that Vgs was only 0.25 V against two saturation voltages near 0.15 V each. The tail level came from one bias resistor that had been sized for a lower saturation voltage. We now run the pair at 2.5 uA per 1 um finger. The narrow fingers raise its threshold by about 70 mV, which gives the pair and cascode about 0.37 V at fast_hot. The tails became 8 um / 2 um fingers in weak inversion, whose saturation voltage stays near 0.15 V at 85 C, and the tail level was raised to about 0.36 V. The `make headroom` run now shows every device in saturation at every corner and crossing (doc/runs.md).

## Current raised for headroom, then the PMOS loads ate Q

The first resizing ran gm_large at 100 uA a side with 40 narrow fingers. The pair and cascode kept 30 mV each at fast_hot, but the node loss grew to 5.6 uS on the low-pass node at typical and 12 uS at slow_cold, and Q fell to 1.9 at slow_hot. The PMOS loads carried the whole current with only 40 mV of source degeneration, and at 1.14 V they sat 5 to 25 mV beyond saturation, where the kit's PMOS output conductance rises steeply (0.56 uS per 2.5 uA finger at 0.20 V against 0.36 uS at 0.25 V, slow_cold). Loss scales with current at a fixed Gm, so we went back to 70 uA (28 fingers), gave the loads 16 um / 2 um fingers for a lower saturation voltage and took 40 mV off the tail level. The PMOS loads now keep 85 mV at slow_hot, and the loss on the low-pass node is 3.3 uS at typical and 4.2 uS at slow_hot (make loop_phase, schematic).

## A long cascode made Q follow the cascode's gm

A 1 um long cascode (240 um wide) put its gate-source capacitance of about 1.3 pF on the pair's drain. Its pole near 300 MHz gave about 2 degrees of lag in each integrator, so Q depended on the cascode's gm and moved from 3.6 (slow) to 6.4 (fast). The cascode is now 0.3 um long with 4 um fingers. The wide fingers keep its Vgs about 0.1 V below the pair's, which is what lets vcasn stay low, and Gm1 and Gm2 each lag by 0.31 to 0.37 degrees in place (make loop_phase).

## vcasn too close to the supply for its mirror

With vcasn 0.12 to 0.19 V above vcm, the PMOS that feeds the bias chain had only 70 to 90 mV at slow_cold and slow_hot and sat in triode. A divider from vdd to vcm was tried in its place. It needs no headroom, but its step grows with vdd minus vcm, which is smallest exactly at the slow corners where the pair needs its share, and the pair fell to 21 mV at slow_hot. The current mirror came back once the wide-finger cascode had brought vcasn down to about vcm + 0.12 V. Its PMOS now keeps 9 mV beyond saturation at slow_hot, which is the smallest margin in the design. It is a bias current source, so a small margin only shifts the chain current slightly.

## Reference cascode out of saturation at fast_hot

The low-voltage cascode on the reference diode needs the tail's Vgs to exceed the tail's drain voltage plus a saturation voltage. With the tails in weak inversion their Vgs is only 0.16 V at fast_hot, so that cascode sat 79 mV in triode. The reference is now a plain diode. Its drain sits at Vgs instead of at the tails' 0.2 V, and DIBL makes every copy about 8% low at slow_cold. The fixed loads come from a copy with the same error, so the loads still balance the tails and the common-mode loops see no change.

## CMFB error pair in triode with the new vcm

With vcm near 0.9 V at the slow corners, the vcm side of the CMFB pair had 20 to 30 mV across it, because its drain sits on the PMOS output diode. A narrow, short pair gave it a higher Vgs and enough room, but its drain-induced barrier lowering against the sense side, which drains to vdd, put the nodes up to 18 mV off vcm. The pair is now 4 um / 1 um, and the CMFB tail is seven fingers in place of eight. The tail runs at a higher drain voltage than the reference and copies about 20% high, and seven fingers bring it back to twice the diode current. The nodes now sit 4 to 17 mV below vcm (make cascade).

## Common-mode loop margin of 34 degrees

Controlled loads built from the fixed loads' 16 um / 2 um finger put about 3 pF of gate on the CMFB output. The diode pole moved near 12 MHz, and the low-pass loop's margin fell to 34 degrees at fast_cold. The controlled loads and the diode are now 8 um / 1 um fingers, a quarter of the gate area, and the margins are 62 degrees or more at every corner.

## Trim steps of up to 6.4% in the drawn bank

The first drawing of the bank used 86 fF units and one bottom-plate net and switch for each bit. The extraction put 23 to 80 fF on those nets, which stays in series with each bit's capacitors when it is off, so the bits were no longer binary. Adjacent codes moved F0 by 2.6% to 6.4%, and one crossing trimmed only to +2.5%. Every unit capacitor now has its own switch right beside it and its own short bottom-plate wire, so each bit's parasitic grows with its weight (5 to 6 fF a unit). The unit went down to 75 fF with 11 fixed units. The steps are now 2.8% to 4.4%, falling smoothly over the codes (make trimsweep).

## Aims of the second cut that were not met

Three aims of this cut stand short of their targets after the attempts recorded above.

| Aim | Best figure | Attempts |
|---|---|---|
| every stack device 40 mV beyond saturation at rest | 31 mV at fast_hot, 15 mV at ff with wcs passives and 85 C | narrow-finger pair at 100 uA with a long cascode; at 70 uA with a vdd-to-vcm divider for vcasn; at 70 uA with wide-finger cascodes and the mirror chain |
| gain at F0 within 0.75 dB | -0.85 to +1.02 dB (extracted core, CI) | Gm3 strips 11, 12 and 12 of 9.9 um; Gm5 strips of 9.9, 10.4 and 10.1 um |
| stretch IM3 at most -44 dBc at every corner and crossing | -43.1 dBc at fast_hot, -43.9 dBc at ff, 1.14 V, 85 C | the same three stack sizings as the first row |

The stack margin is bounded by the pair's Vgs at fast_hot, which the pair and its cascode must share, against the headroom the PMOS loads need at slow_hot. The gain spread follows the spread of Q, which the PMOS loads' loss sets.

## Gm1's estimated wire loads pulled Q down by 10%

Gm1 is not drawn, so its inner nets get the wiring capacitance that its drawn twin Gm2 extracts. Taking Gm2's whole capacitance on each net as capacitance to ground (105 fF on each source) put a source lead into Gm1 that Gm2 does not show, and Q fell from 5.09 to 4.60 at typical. Most of Gm2's capacitance couples nets of the same cell that move together. Gm1 now gets Gm2's couplings between its own nets as couplings, and only Gm2's capacitance to ground as ground (18 fF on each source), which moves Q by about +1% against the schematic.

## The model's third-order coefficient has no measurable sign

The model bench first took a3's sign from the phase of the larger two-tone product against 2 phi1 - phi2. At typical the products at 17 and 23 MHz sit at -38 and -145 degrees against that reference, and the output's own tones move in opposite directions (+0.4% at 19 MHz, -1.2% at 21 MHz against the small-signal gain). The distortion arises inside the loop and shifts the peak, so no memoryless cubic fits its phase. The bench now takes a3 as compressive and sets its size from the worse product, after taking the cubic's own compression of the tones back out. The model then repeats the filter's IM3 figure, and the datasheet says that the sign is not measured.

## A model testbench at codes 7 and 12 missed swapped trim pins

The model's first testbench checked F0 at codes 7 and 12. Both codes have trim0 equal to trim1, so a model that swapped those two pins passed. It now uses codes 6 and 12, which together catch a swap of any two pins, and the model bench compares the filter and the model at a code whose bit pattern is not its own reversal.

## Model bench bring-up

Three faults of the model bench itself showed on its first runs at typical. ngspice read `code$c.dat` in a `wrdata` line as the variable `c.dat`, so every code's response went to one file named `code`; the name is now written `code{$c}.dat`. The first estimate of a3 read 2.31 against a true 2.40 in a synthetic test, because the cubic also compresses the output's own tones; the bench now takes that compression back out before it divides. A two-tone run that fails would leave the offset run's record in place, so the bench now refuses output tones below a tenth of the input tones instead of fitting a3 to noise. The planted faults were checked with `signoff run --only faults`, which also reruns the whole clean spec on one core and stopped at signoff's time-out after 60 minutes; in the whole run the faults check reuses the clean figures and takes about 3 minutes.

## Bias levels that follow the reference current

Every level of the second cut's bias was a copy of iref across an rppd resistor, so vcm moved about 3.5 mV for each percent of iref while the saturation voltages stayed where they were. With 9 uA at fast_hot the tail cascode kept 19 mV and IM3 fell to -39.9 dBc, and with 11 uA at slow_hot the CMFB error pair kept 7.6 mV. The levels now come from a weak-inversion beta multiplier (a PTAT current of about 6 uA through rppd) and from a tap of vdd - vcm, so they no longer follow iref. Four tries went before that:

- Drops that were purely PTAT could not hold both fast_cold, where the tails need their room, and slow_hot, where the CMFB error pair does. The 30 mV margin is fixed while the saturation voltages are PTAT, and a prototype missed by 5 to 25 mV. The chain now mixes a PTAT share with the tap of vdd - vcm.
- A current of (vdd - Vgs) / R moved the wrong way with process (low at slow) and was dropped.
- vcasn fed from a PMOS PTAT source had 0.15 V across that source at slow_hot against about 0.13 V of saturation voltage. vcasn is now a resistor tap from vdd, and the PTAT source feeds vcm, which has 0.25 V of room.
- Once the multiplier's NMOS ran deep in weak inversion, the start-up device (gate on the multiplier's gate line) could not pull its node low, so the start-up stayed half on at slow_cold and lifted vcm by about 40 mV. The start-up now compares a copy of one multiplier finger against a long PMOS pull-up.

The multiplier's drop is not Ut ln 8 (54 mV at typical) but 61 to 78 mV, because its mirror's two sides sit at different drain voltages, and it moves with process. Its resistor was set by simulation, and the start-up bench prints the drop after each start so that a dead loop shows.

## Power-down current and wake-up

The first power-down drew 1.4 uA at typical. The tails leaked with vbnc held at vcm, the keep-alive divider for vcm took 0.5 uA, and the loads' gates leaked with vbp at vss. vbnc is now pulled to vss with the level chain opened below vcm, the keep-alive is 3.6 MOhm of rhigh (0.33 uA), and vbp is tied to vcm, which leaves 0.58 uA at typical. With vbp at vss the wake-up took 2.4 us, because the load gate line (about 17 pF) recovered through the degenerated replica diode. Holding vbp at vcm in power-down brought it to 0.86 us at typical.

## Drawing Gm1 as Gm2's twin

Six faults of the redrawn core showed on the way to the present drawing.

- A rail reached from the rows above and below made their Metal1 drops overlap, which shorted gm_large's tail drains to vss (LVS). Only one shared net per channel now takes such a rail, and a pair whose rails fall in different halves of the channel gets a short track that joins its two spines.
- Rails ordered as p nets, shared nets and n nets gave the two nets of a pair different neighbours (source nets up to 17% apart). The channels now hold mirrored half-tracks, with each row's first nets placed nearest to that row.
- Reversing Gm1's channels put its output rails beside its gate rails, which coupled the nodes directly by 11 fF and left Gm1 at +0.01 degrees against -0.49 for Gm2. The order "nearest to its own row" lets Gm1's direct coupling cancel Gm2's crossed one.
- The first 0.26 um rails failed the via end rules (M2.c1, V1.c1). Drops now run 0.15 um past the rail centre and rails 0.05 um past the drops.
- A vss shield between Gm2 and Ca unbalanced bpp against bpn by 9%, so it was left out there. Ca has no transconductor on its far side.
- Moving the node spines onto the axis saved only about 20 fF of node wiring and worsened the balance of the pairs to 5.4%, so it was undone.

The fixed capacitor went from 11 to 8 units a side for the new node. Seven sent fast_cold to code 15.

## Model from block runs

The model's cubic terms first came from a DC sweep of each cell in place. At slow_hot that left the model 6.9 dB optimistic on IM3, because it missed the nonlinearity of the node capacitance (+0.8% at 0.1 V offset) and a strongly expansive loss on the low-pass node. The bench now measures each block's admittance at 20 MHz at 13 offsets from its operating point and fits the cubic to that. Icarus also needed two workarounds in the model and its testbench: real-array locals in an automatic task crashed vvp, and two reads of the model's arrays in one expression stopped its code generator.

## Integrators lag 0.35 degrees at fast_hot

Drawn as twins, Gm1 and Gm2 lag -0.25 degrees in place at typical and -0.35 at fast_hot (make loop_phase and the same bench at slow_cold and fast_hot, extracted core), against an aim of +-0.3 degrees. make phase splits one gm_large integrator's phase on the schematic. The pair's gate-drain feedforward through the cascode lags about 0.46 degrees at every corner, the tail cascodes' drain capacitance at the sources leads by 0.35 (typical) to 0.30 (fast_hot), and the poles at the pair drains and sources lag about 0.25 to 0.29 more. fast_hot has the lowest Rs, so the least lead. Resizing the stack would move height from one device to the next where the stacks keep only 32 to 40 mV, so the attempts added capacitance that carries no current.

- A floating cap_cmim across the two sources gave +0.15 to +0.43 degrees on the schematic. Magic's cap_cmim generator draws nothing under 2 um, so one small capacitor cannot be drawn symmetrically, and a symmetric pair over-corrects.
- A 3 um cap_cmim (about 14 fF) from each source to vss, drawn at the ends of the tail rows, brought fast_hot to -0.13/-0.02 degrees but pushed Gm2 to +0.30 at slow_cold.
- A 2 um cap_cmim (6.3 fF) from each source to vss put every corner within -0.22 to +0.16 degrees, with Q about 3.5% lower and the gain at F0 0.33 dB lower at every corner (this was run on the earlier bias). It was not kept. It holds the loop's phase by a lead that cancels a lag, which the architecture's revision after the first cut rules out because the two terms track different parameters (Rs C against Cgd / Gm), and Gm3 and Gm5 would need 1 to 2 fF for the same lead, below the smallest cap_cmim, so the three cells would no longer be scaled replicas. With the present bias it would also take the gain at slow_hot with 11 uA of reference current to about -1.49 dB (make iref gives -1.16 dB there without the capacitors), at the edge of the -1.5 dB limit.

## Trim lines beside one side of each node

The core's extraction showed trim0 coupling about 32 fF to bpp and lpp and 1.4 to 1.6 fF to bpn and lpn, and trim3 the reverse. With the trim pins driven from vdd, as a register on the same supply would drive them, the differential output at 20 MHz was -21.6 to -22.2 dB a volt at the five corners against -47.3 to -48.4 dB with quiet pins (psrr bench), and a code change kicked the output by 25 to 30 mV (make trimstep). The cause was the channel code of the layout script. A pair that reaches both halves of a channel gets two whole tracks nested round the shared nets, so in Cb's channel the rails ran lpp, trim0, trim1, vss, trim2, trim3, lpn from the bottom, and Ca's channel the same order reversed. trim0 therefore ran beside the p node and trim3 beside the n node over the whole width. We now put a vss rail between a pair's whole tracks and any shared rail they run along, in the shared procedures, so that a second drawing from the same script gets it too.

## Shared spines paired with different twins

The core report's new twin comparison found a second, smaller asymmetry of the same kind. The spine bundle on the axis put two different shared nets in each column, one on each side, so a twin's spine ran beside a different bias net from its twin's spine: about 1.1 fF for Gm3's pair drains to vbnc and vbn, and 0.97 fF for Gm1's and Gm2's to vbp and vcasn. A vss column between the paired columns and the twins' columns still left 0.54 fF through rails that cross the bundle. Every shared net now takes both sides of its column. That put trim3 beside vbp (34.9 fF), which slowed the common-mode settling after a code change to 0.12 to 0.14 us, so a vss column now separates the trim spines from the bias spines. The bundle grew from 11.0 to 14.2 um a side, and the arrays' middle was widened from 21.0 to 30.4 um to hold it. The block grew from 56,094 to 59,452 um2.

## A start-up slip that the ramp hides

The first slip tried for the planted bias fault, the start-up device M36 with its gate on ng instead of st, takes the start-up out of the loop. The beta multiplier still started from the supply ramp at all five corners, and from pd falling at four of them, and stayed at zero current only after the wake-up at slow_cold (0.03 mV across its resistor against 61 mV). The generator therefore needs its start-up mainly when it wakes from power-down. The planted fault is the drain slip instead (M36's drain on ng instead of pg), which actively holds the loop off and leaves the PTAT drop at 0.03 to 6.3 mV after the wake-up at four corners and after the ramp at slow_cold.

## The keep-alive divider's stated value

The bias sheet's old size note gave the power-down divider R7 and R8 as 3.6 MOhm and 0.33 uA, the count of drawn squares times the nominal rhigh sheet resistance. Read again while the sheet was redrawn, the kit's model gives 4.3 MOhm and 0.28 uA at 27 C (3.75 MOhm at 85 C), with vcm at 0.74 of vdd. The circuit did not change; the sheet, the README and the datasheet now give the model's figure.

## A two-tone run that outlasts its time limit

In the reference-current sweep on the present drawing the im3 run at slow_cold with 9 uA did not finish within signoff's 30 minutes, twice, while the same bench at 10 uA takes about 10 minutes. A hand run of its first 0.4 us ran at about a third of the 10 uA rate. The cause was not found. The sweep's copy of the bench (crossing_im3 in runs/crossings.toml) now has an hour, and the run took 38 minutes and gave -47.35 dBc. CI's im3 bench at 10 uA is unchanged and took 10.2 minutes at slow_cold.

## Aims of the present cut that are not met

Two aims of the present cut stand short after the attempts recorded above. The binding rows hold everywhere.

| Aim | Best figure | Attempts |
|---|---|---|
| Q within 4.5 to 5.5 at every corner with iref at 9, 10 and 11 uA | 4.42 at slow_hot with 11 uA on the present drawing (make iref, extracted core), 4.45 before the trim lines were shielded; 4.46 on the schematic | R2 46 um with R6 78 um (Q 4.55 on the schematic, but the tail at slow_hot with 11 uA kept 27.4 mV and the cascode at fast_hot with 9 uA 29.5 mV); R2 44 um with R6 76 um (4.505, tail 29.6 mV); R2 45 um with R6 74 um (4.494, 30.0 mV). The kept R2 44 um with R6 72 um keeps every margin at 31.4 mV or more |
| Gm1 and Gm2 within +-0.3 degrees of -90 at 20 MHz in place | -0.315 and -0.300 at fast_hot on the present drawing (loop_phase, extracted core); -0.347 and -0.339 before the trim lines were shielded | a floating capacitor across the sources (cannot be drawn small and symmetric); 14 fF from each source to vss (+0.30 at slow_cold); 6.3 fF from each source to vss (met, not kept, see above) |

At slow_hot with 11 uA, Q trades directly against the tail's margin there and the cascode's margin at fast_hot, because both follow the height that vcasn leaves the pair. The excess phase at fast_hot is the pair's own gate-drain feedforward, which only a lead that cancels it could meet.
