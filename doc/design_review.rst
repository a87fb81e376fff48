Design review
=============

The plan was reviewed before any circuit was designed, by reviewers who had only the
specification and the plan. Each finding below is a failing case that they worked through
by hand, with its severity, what was done about it and the test or run that now covers it.
A second set of cases came from a later reading of the plan and the specification. The last
group are faults that the first-cut design itself showed and that changed the plan; they
got the same treatment. Figures are from the schematic unless a row says otherwise.

First review
------------

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 30 26

   * - Id
     - Failing case
     - Severity
     - Fix, or reason for none
     - Covered by
   * - DR1
     - The CMFB sense midpoint (250 kOhm with 40 to 120 fF) puts a pole between 5 and
       16 MHz inside a 20 MHz common-mode loop, so the margin falls to 3 to 34 degrees,
       worst at slow_cold and at the smallest node.
     - serious
     - Each sense resistor (now 1 MOhm) is bridged by 200 fF of cap_cmim. The loops cross
       between 8 and 13 MHz with at least 59 degrees of margin at every corner and at
       codes 0, 15 and the trimmed code, on the extracted core. The band-pass loop leaves
       the core on cmfb_out and returns on cmfb_in, so it is broken on the extracted core
       too.
     - cmloop bench (double injection at both loop breaks, codes 0, 15 and the trimmed
       code, every corner, rows cm_loop_bp and cm_loop_lp); startup bench; make
       cmstep-range (input common-mode steps at slow_cold and fast_hot).
   * - DR2
     - A bank sized as 2 pF of cap_cmim on top of the node's own 0.3 to 0.5 pF lands
       typical on code 2 and cannot reach F0 at slow_hot.
     - serious
     - The fixed part is a count of unit capacitors sized against the whole extracted
       node, so typical lands on code 7. It is 11 units of 75 fF a side.
     - ac bench at every corner prints the chosen code and f0_untrimmed_mhz. On the
       extracted core the codes run from 2 (slow_hot) to 13 (fast_cold), and from 2 to
       12 at the crossings (make crossings), none at an end.
   * - DR3
     - Q moves as Q / (1 - Q phi), so one degree of excess phase in the loop moves Q by
       about 10%, and the plan budgeted none.
     - serious
     - Gm3 is a scaled replica of gm_large whose strips are set on the closed loop with
       the measured excess phase included. The phase bench reads each integrator as it is
       and with its gate-drain feedforward removed. Both the gate-drain lag and the source
       lead are now a few tenths of a degree, and the closed loop with the core extracted
       carries 0.44 to 0.62 degrees of excess lag.
     - make phase and make loop_phase (doc/runs.md); ac.q at every corner.
   * - DR4
     - Thirty seeds cannot resolve a true 3.5 mV offset against the 4 mV limit.
     - serious
     - The design aims near 3 mV. Gm1's pair and tails and the buffer followers dominate.
       Over the 30 seeds of CI the sigma is 2.58 mV with the core extracted, and over
       200 seeds on the schematic 2.92 mV.
     - mismatch bench, 30 seeds in CI; make mismatch200, recorded in doc/runs.md.
   * - DR5
     - The 0.3 V output common mode cannot bias a second section's Gm5, so the
       fourth-order cascade collapses.
     - serious
     - Gm5 is AC-coupled through 1 pF of cap_cmim a side, its gates held at vcm through
       500 kOhm of rhigh.
     - make cascade (two sections at typical, slow_cold and fast_hot), recorded in
       doc/runs.md.
   * - DR6
     - Gm1 and Gm2 carry Q times Gm5's signal current, so their distortion arrives about
       14 dB higher than the plan assumed.
     - minor
     - Budget corrected. Headroom under the cascoded pair turned out to set IM3 (see the
       last table).
     - im3 bench at every corner; make im3-slope (6 dB lower tones at typical and
       slow_hot); make im3-mismatch.
   * - DR7
     - The separate tails dominate the noise through Rs/2.
     - minor
     - Budget corrected, no circuit change for noise. The noise is 177 nV/rtHz at typical
       on the extracted core. Gm1 and Gm2 give 85% of the output noise power, their
       tails 7% each.
     - noise bench at typical (row noise_stretch); make noise-parts (each cell's and
       device's part, doc/runs.md).
   * - DR8
     - The follower with 1 pF on its source loads the band-pass node with a negative
       conductance of 0.5 to 1.5 uS.
     - minor
     - Counted in the loss budget with its sign. Gm3 is set on the closed loop, which
       includes it.
     - ac.q at every corner.
   * - DR9
     - An off trim switch leaves its capacitor's bottom plate floating, so the first code
       change gives a common-mode step of about -0.15 V.
     - minor
     - None needed, the step is transient and hits no row.
     - make trimstep (code 7 to 8 and back after a supply ramp, at typical, slow_cold and
       fast_hot), recorded in doc/runs.md.

Second reading
--------------

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 30 26

   * - Id
     - Failing case
     - Severity
     - Fix, or reason for none
     - Covered by
   * - R1
     - A single-cell phase bench sees gate-drain feedforward lag that is said to cancel in
       the loop, and so hides a source-capacitance lead that pulls Q towards 4.
     - serious
     - Held for the plan. The bench now reports the phase with the feedforward removed as
       well, and the closed-loop excess phase is measured directly, with Gm1 and Gm2 in
       place. In this circuit the feedforward does not cancel in the loop, because the
       cascodes pass it one way only, so neither single-cell reading equals the loop's
       (1.1 and -2.2 degrees against 0.7). Q is therefore set and checked on the closed
       loop.
     - make phase and make loop_phase; ac.q at every corner.
   * - R2
     - The model's response to the trim pins is undefined, and a model compared only at
       the best code hides a chip that drives the wrong code.
     - serious
     - The model takes the four trim pins and looks F0 up in a per-code table that the
       model bench fills from an AC search of the filter over all 16 codes at each corner.
       The bench measures the model's F0 at the best code and at the code farthest from it
       whose bit pattern is not its own reversal, and reports the worse error. X or Z on a
       trim pin makes the model's outputs NaN.
     - model_f0 at every corner (bench model); the model's testbench checks two codes
       that catch any swap of two trim pins, and the X pin.
   * - R3
     - A signed f0_error_pct lets a model that is far too low pass the upper limit.
     - serious
     - f0_error_pct is 100 * abs(model - filter) / filter.
     - tests/test_model_bench.py runs the model 3% above and 3% below the filter's
       table in Icarus, and both read 3.0%, over the 2% limit.

Found in the first cut
----------------------

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 30 26

   * - Id
     - Failing case
     - Severity
     - Fix, or reason for none
     - Covered by
   * - F1
     - With separate tails of ordinary output conductance, a rise of the low-pass common
       mode raises Gm2's tail current, lowers the band-pass common mode, lowers Gm1's
       tail current and raises the low-pass node again. With the low-pass CMFB opened
       this positive loop exceeds unity, so the loop gain read by double injection starts
       at -180 degrees and the margin cannot be read.
     - serious
     - Every tail is cascoded by a device of the pair's own type and density on a new
       line vbnc, and the CMFB controls a third of Gm1's and Gm2's load current.
     - cmloop bench at every corner.
   * - F2
     - A common mode (vcm) from a divider on vdd leaves the pair and its cascode about
       0.2 V together at fast_hot, where the pair's Vgs is smallest, so raising vcasn for
       IM3 at typical pushed the cascode into triode and Q fell to 3.8 at fast_hot.
     - serious
     - vcm now comes from a replica of the pair stacked on the tail level, so it tracks
       the pair's Vgs. The pair is 0.2 um long, where its threshold is higher, to gain
       stack height.
     - ac and im3 benches at every corner.
   * - F3
     - The kit's mismatch model draws 2 nm of length error on every device, which is 1.3%
       of a 0.15 um pair and gave more than 4 mV of output offset.
     - serious
     - The pair, the tail cascodes and their replicas are 0.2 um long. The followers,
       whose threshold mismatch reaches the output whole, went to 48 um / 0.6 um.
     - mismatch bench; make mismatch200.
   * - F4
     - The CMFB's sense-side NMOS drained into a dummy PMOS diode, so a node far above vcm
       drove it into triode and the loop latched with both nodes near 0.97 V.
     - serious
     - The sense-side drain goes straight to vdd.
     - startup bench at every corner; make cmstep.

Review of the first cut
-----------------------

A reviewer who had no part in the design read the landed netlists, benches, sign-off
configuration and documents of the first cut, with an operating point at fast_hot, and
worked cases by hand. Each case was checked by simulation of that schematic before it was
kept. The figures in the fix column are from the schematic of the present cut unless the
row names the extracted core, and doc/runs.md names the run behind each.

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 30 26

   * - Id
     - Failing case
     - Severity
     - Fix, or reason for none
     - Covered by
   * - AR1
     - The pair and its cascode share only the pair's Vgs, and the replica put the tail
       level near 0.25 V. At typical the tails sat 24 mV and the tail cascodes 48 mV short
       of saturation. At fast_hot every device of the stack was 14 to 61 mV short, and IM3
       was -37.6 dBc with the worst of 10 seeds at -37.0 dBc.
     - serious
     - The pair runs at 2.5 uA per 1 um finger, whose narrow-width threshold gives the pair
       and cascode about 0.37 V at fast_hot. The tails are weak-inversion 8 um / 2 um
       fingers, the tail level is about 0.36 V, and the cascode has wide 4 um fingers so
       that vcasn stays low enough for its mirror. Every device is now in saturation at
       every corner and crossing. The stacks keep at least 30 mV at the five corners and
       15 mV at the worst crossing (ff, wcs passives, 85 C). The aim of 40 mV is not met
       at the fast and hot corners (three attempts in doc/design_notes.md). IM3 is
       -43.1 dBc at the worst corner, fast_hot.
     - make headroom (every corner and crossing); im3 bench at every corner in CI;
       make im3-mismatch (30 seeds at fast_hot); make crossings.
   * - AR2
     - The start-up bench had no signal, so it could not show that the signal path works
       after the ramp. The band-pass CMFB controlled only Gm2's third of the loads, less
       than Gm5's tail current, so a 1.1 V to 0.1 V input common-mode step lifted the
       band-pass node by 0.54 V at fast_hot, and the tone took 3 to 4 us to recover.
     - serious
     - Gm3 and Gm5 now have CMFB-controlled loads too, so the band-pass CMFB controls
       13 load fingers (32 uA a side) against Gm5's 6-finger (15 uA) tail at every corner,
       by construction. The start-up bench carries a 20 mV pp tone at 20 MHz through the
       1 kOhm source and waits until the tone's amplitude at the output is within 1% of
       its final value. It prints the Gm5 gate common mode.
     - startup bench at every corner in CI (row startup); make cmstep-range at slow_cold
       and fast_hot.
   * - AR3
     - The 2/gm share of 1/Gm was 17 to 21% in Gm1 and Gm2 but 7 to 10% in Gm3, so Q ran
       from 4.56 to 5.63 and the gain reached +1.20 dB. The loop's excess phase was small
       only because a 1.95 degree lead cancelled a 1.88 degree lag. Gm1 stayed a schematic
       in extracted runs.
     - serious
     - Gm3 and Gm5 are scaled replicas of gm_large: the same 1 um finger at 2.5 uA, the
       same unit strip, with products of current and Rs within 25% of gm_large's, so the
       2/gm shares are 20 to 25%. The cascode gate-drain feedforward and the source lead
       are each a few tenths of a degree now, not two balanced degrees. LP wiring is kept
       off Gm2's pair drains in the layout, and Gm1 carries the wire loads that its drawn
       twin shows.
     - ac at every corner in CI (extracted core); make loop_phase and make phase at
       typical, slow_hot and fast_cold; make crossings.
   * - AR4
     - The crossings needed code 1 and code 14 on the schematic, and drawing the core adds
       node capacitance, so code 0 might not reach 19.4 MHz.
     - serious
     - The fixed capacitor is a count of unit capacitors, re-centred on the extracted node.
       No corner or crossing picks code 0 or 15 on the extracted core.
     - ac bench (f0_untrimmed_mhz and code) at every corner in CI; make crossings.
   * - AR5
     - The nodes sat 18 to 33 mV below vcm because the CMFB's sense side drains to vdd and
       its vcm side into the diode.
     - minor
     - The error pair is 1 um long, which cuts the drain-induced offset, and the CMFB tail
       is seven fingers so that its copy error matches the loads. The nodes sit 4 to
       17 mV below vcm (typical, slow_cold and fast_hot).
     - make cascade prints the node common modes and vcm.
   * - AR6
     - The cascade and the trim step were run at typical only, while the trim step's
       -184 mV dip meets the thinnest stacks at fast_hot.
     - minor
     - Both now run at typical, slow_cold and fast_hot with the code that each corner's
       search picks.
     - make cascade; make trimstep.
   * - AR7
     - In the bias cell M3 and M0 had different drain voltages, so every PMOS load ran
       about 3% high at fast_hot.
     - minor
     - The reference is a plain diode and the load line a cascoded copy. Both see the DIBL
       of a copy at a lower drain voltage in the same way, so the fixed loads and the tails
       keep their ratio, and the CMFB output sits at its designed current at every corner.
     - make headroom; cmloop at every corner.
   * - AR8
     - The review table gave slow_hot code 2 where the README gave 3.
     - minor
     - Both documents now take their codes from the same run.
     - README and doc/runs.md.

Review of the second cut
------------------------

A reviewer who had no part in this cut read the specification, the plan, the first-cut
review and this cut's netlists, benches and documents, and ran its own simulations of the
filter with the core extracted. The findings and what became of them:

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 30 26

   * - Id
     - Failing case
     - Severity
     - Fix, or reason for none
     - Covered by
   * - S1
     - With 86 fF units on shared per-bit bottom-plate nets, the drawn bank's off-state
       parasitics (23 to 80 fF a bit) made the bank non-binary. Adjacent codes stepped
       F0 by 2.6% to 6.4%, against a 6.2% wide F0 window, and ff_wcs_hot trimmed to
       +2.5%, 0.1 MHz inside the row.
     - serious
     - The unit is 75 fF (7 um), and every unit capacitor has its own switch and bottom
       plate, drawn alike, so each bit's parasitic grows with its weight. The fixed part
       was re-centred (10 units).
     - ac bench (F0 at the best code) at every corner in CI; make crossings; make
       trimsweep (F0 at all 16 codes, doc/runs.md).
   * - M1
     - doc/runs.md and the outside-CI records were still those of the first cut.
     - minor
     - Every target was run again on this cut and doc/runs.md rewritten from those runs.
     - doc/runs.md.
   * - M2
     - The README gave the output common mode as 0.29 V; it is 0.49 to 0.53 V.
     - minor
     - Port table corrected from the cascade run.
     - make cascade (out_cm_v).
   * - M3
     - Node losses of 7 uS (typical) to 9 uS (slow_hot) against the plan's 5 uS budget
       leave Q at -10% and +8% of typical over the corners.
     - minor
     - No circuit change. The PMOS loads carry the whole tail current at 1.14 V, and more
       source degeneration would take the headroom that the stacks need at slow_hot
       (doc/design_notes.md). Gm3 itself tracks Gm exactly, so the spread is the loss's.
       Q stays within 4.5 to 5.4 at every corner and crossing, inside 4.0 to 6.0.
     - ac (row q) at every corner in CI; make loop_phase; make crossings.
   * - M4
     - The stretch IM3 row is missed at the crossing ff, 1.14 V, 85 C (-43.2 dBc), where
       the stacks have the least height.
     - minor
     - Listed in signoff/pending with its figure, together with fast_hot (-43.1 dBc in CI
       after the last adjustments). The binding row keeps 7 dB.
     - make crossings.
   * - M5
     - The integrator nets and vbnc had no estimated wire load outside the drawn core.
     - minor
     - 30 fF on each of bpp, bpn, lpp and lpn and 50 fF on vbnc in spice/biquad.spice.
     - ac at every corner in CI.

A second reading of the landed second cut, by a reviewer who had no part in it, found four
more faults. Each was checked again by simulation or by a run of the alternative before it
was kept: the sign-off configuration by a run of the alternative, the model bench by reading
it, the reference-current cases by runs at 8, 10 and 12 uA. Figures in the fix column name
their run; doc/runs.md holds the records.

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 30 26

   * - Id
     - Failing case
     - Severity
     - Fix, or reason for none
     - Covered by
   * - AR9
     - Every bias level was iref times an rppd resistance, so vcm moved about 3.5 mV for
       each percent of iref. At fast_hot with 9 uA the tail cascode kept 19 mV and IM3 was
       -39.9 dBc. At slow_hot with 11 uA the CMFB error pair kept 7.6 mV, and with 12 uA
       it was 17 mV into triode. Q moved from 5.65 to 4.64 at typical between 8 and 12 uA.
     - serious
     - The levels come from a weak-inversion beta multiplier (a PTAT current across rppd)
       and from a tap of vdd - vcm, and only the tail and load currents copy iref. With
       9 and 11 uA every binding row holds at every corner on the extracted core (Q 4.45
       to 5.30, IM3 -43.8 dBc at worst), and every stack device keeps at least 31.4 mV
       beyond saturation at the five corners (schematic). The aim of Q within 4.5 to 5.5
       is missed at slow_hot with 11 uA, 4.45 (three attempts in doc/design_notes.md). The datasheet states the range.
     - make iref (ac and im3 on the extracted core, headroom on the schematic, 9 and 11 uA
       at every corner); make headroom; the rows of the filter at 10 uA in CI.
   * - AR10
     - The drawn core coupled Gm2's inner nets to Gm3's by up to 18.5 fF and bpp to lpp by
       19.3 fF a side, its halves differed by up to 53%, Gm2 lagged 0.83 degrees in place
       while the undrawn Gm1 led, and Ca_p and Ca_n sat at opposite ends.
     - serious
     - Gm1 moved into the core and is drawn as Gm2's rows turned upside down, with the same
       neighbours. Each transconductor is its own shielded group with mirrored channels,
       and Ca and Cb interleave their p and n columns. From the extraction, the largest
       coupling between inner nets of two transconductors is 0.002 fF, the band-pass to
       low-pass coupling cancels to about 0.03 fF, the two nets of every differential pair
       agree within 2.34%, and the block is 56,094 um2. Gm1 and Gm2 sit within -0.15 to
       -0.28 degrees of -90 at four corners and at -0.35 at fast_hot, against an aim of
       +-0.3 (attempts in doc/design_notes.md).
     - signoff/core.toml (DRC, LVS, extraction, core_q at every corner, the planted layout
       fault) in CI; make core-report; make loop_phase.
   * - AR11
     - The model bench filled the model's F0 table from the filter's own AC search and
       compared the model with that table, so model_f0 could not fail on the model's
       accuracy, and nothing compared Q, gain or a3.
     - serious
     - The model takes its figures from block runs in place at each corner: the node
       admittances at every code and Gm1 and Gm2 with their phases from two current
       injections, Gm5 with its input coupling and the buffer from an input run, and each
       block's cubic term from its admittance at 13 offsets. It computes F0, Q and the gain
       from the two-integrator equations, and the bench compares them with the filter's
       own AC search (F0 at the best and a distant code, Q and gain at the best code).
       Tests scale Gm1 to make the model 3% high and 3% low, and both fail. In CI the model
       agrees within 0.053% on F0, 0.17% on Q and 0.002 dB on the gain at every corner.
     - model bench in CI (row model_f0, and rows of our own model_q, at most 1%, and
       model_gain, at most 0.1 dB); tests/test_model_bench.py.
   * - AR12
     - The core's own configuration listed the undrawn cells, so signoff judged core_q on
       the schematic, and the project had listed that as a fault of the tool.
     - serious
     - signoff/core.toml lists only biquad_core, with an LVS schematic that make builds
       from the core and its cells, and takes the other cells' netlists as includes, so
       core_q is judged on the extraction. The 'tool:' row is gone from signoff/pending.
     - signoff/core.toml in CI.
   * - M6
     - The reference pin was every tail's gate line and sat at 0.156 V at fast_hot, so 1 mV
       of ground difference between the bias diode and a tail moved that tail by about 3%.
     - minor
     - The tails' gate line vbn is now a net of its own, joined to the pin through the
       power-down switch. The ground return matters once the bias is drawn, and the bias
       is not drawn yet.
     - none yet; the drawing of the whole filter.
   * - M7
     - vcm, a node of about 33 kOhm, also biased Gm5's gates through 500 kOhm, so about 12%
       of an input common mode between 0.3 and 100 MHz reached the CMFB's reference.
     - minor
     - Not changed in this cut. vcm now also carries the 3.6 MOhm power-down divider, and
       its impedance was not measured again.
     - make cmstep-range (input common-mode steps), not rerun on this cut.
   * - M8
     - The degeneration strips come in three lengths (9.5, 9.9 and 10.1 um), so the Gm
       ratios also depend on the rppd end resistance.
     - minor
     - Not changed. The lengths set Q and the gain at F0 on the closed loop, and the rows
       hold at every corner and crossing.
     - ac (rows q and gain_f0) at every corner in CI.
   * - M9
     - At typical, code 7, chosen at 27 C, leaves F0 +3.4% at -20 C and -3.9% at 85 C
       (trimsweep with the temperature swept, extracted core).
     - minor
     - The static trim meets the F0 row only with the code chosen at the corner's
       temperature, and the datasheet says that the code is chosen again when the
       temperature moves. The fourth-order channel's tuning loop, which is not built yet,
       answers this.
     - The record of runs (trim code held over temperature); signoff/pending (channel).
   * - M10
     - Found after the redraw by make trimstep: a code change from 7 to 8 kicks the
       differential output by 25 to 30 mV (1.0 to 1.6 mV on the previous drawing). In the
       extraction trim0 couples about 32 fF to bpp and lpp but 1.4 to 1.6 fF to bpn and lpn,
       and trim3 the reverse, so an edge on those pins lands on one side of each node.
     - minor
     - Not mended in this cut. No row is hit, because the pins are static and the kick
       dies out with the code change, but it is a twin asymmetry: the trim0 and trim3 lines
       must be routed alike past both sides of each array, or shielded, and the core report
       must compare each twin's coupling to every third net.
     - make trimstep (doc/runs.md).

Review of the third cut
-----------------------

A reviewer who had no part in the third cut (the PTAT bias, power-down, Gm1 drawn as Gm2's
twin and the model from the filter's admittances) read it and ran short simulations of its
own, one corner at a time. Its serious finding was checked again here with its own deck on a
copy of that cut. Every row passed; the finding is a twin asymmetry that no row looked at.
The same reading found two gaps that a review would stop at, the sheets and the unwatched
bias, which are listed with it.

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 30 26

   * - Id
     - Failing case
     - Severity
     - Fix, or reason for none
     - Covered by
   * - R1
     - In the core's extraction trim0 coupled 31.9 fF to bpp and 31.8 fF to lpp but 1.4 and
       1.6 fF to bpn and lpn, and trim3 the reverse. With the trim pins driven from vdd, as
       a register on the same supply would drive them, the differential output at 20 MHz
       was -21.6 dB a volt at typical (code 7) and -21.9 to -22.2 dB at the other corners,
       against -47.3 to -48.6 dB with quiet pins.
     - serious
     - The layout script's channel code put a pair's whole tracks round the shared trim
       rails, so trim0 ran beside the p nodes and trim3 beside the n nodes. A vss rail now
       separates a pair's whole tracks from any shared rail, every shared spine takes both
       sides of its bundle column, and a vss column separates the trim spines from the bias
       spines, all in the shared procedures. The trim lines now couple 1.0 to 1.9 fF to
       every node net, the largest twin difference to a third net is 0.33 fF (aim 0.5 fF),
       and the psrr bench gives -48.7 to -49.2 dB at the five corners with the trim pins from vdd
       (-49.4 to -49.8 dB with quiet pins). The block
       grew to 59,452 um2.
     - psrr bench in CI at every corner (row of our own psrr_trim, at most -40 dB, which
       the previous drawing fails by 18 dB); make core-report (twin comparison); make
       trimstep; doc/runs.md.
   * - M10
     - A code change kicked the differential output by 25 to 30 mV.
     - minor
     - Closed by R1's fix: at most 0.17 mV at typical, slow_cold and fast_hot (aim 3 mV).
     - make trimstep (doc/runs.md).
   * - R2
     - Every leaf sheet was typed out by a script, or drawn as a grid of devices with a
       label on every pin and no wire. xschem netlisted them correctly, but the bias sheet
       showed forty devices in rows, with no beta multiplier, start-up or power-down switch
       to be found.
     - serious
     - The seven leaf sheets are wired schematics, read from left to right with vdd at the
       top and vss at the bottom, grouped by function with a title, and every device's size
       and reason beside it. The scripts are gone, and every leaf cell, biquad_core and
       biquad have symbols, the last two bringing in the hand-written SPICE. The netlists
       before and after agree device for device (runs/netlist_compare.py).
     - doc/runs.md (netlist comparison); tests/test_netlist_compare.py;
       tests/test_biquad_symbol.py (the filter's symbol in an xschem testbench); the rows
       in CI run on the new netlists.
   * - M11
     - No row read the PTAT generator. With its loop broken, vcm fell by 57 to 73 mV, which
       the filter's rows might not catch.
     - minor
     - A bench of the filter (bias), 3.5 us from a supply ramp and from pd falling, prints
       the PTAT drop after each, judged by rows of our own at every corner (50 to 115 mV;
       the corners give 61 to 98 mV). A planted fault puts the start-up device's drain on
       the wrong gate line and must fail ptat_wake.
     - bias bench and the fault ptat_startup_drain in CI; make iref-loops (9 and 11 uA).
   * - M12
     - vcm follows vdd at 0.55 V/V, so the output common mode follows the supply at about
       -4.8 dB at 1 MHz.
     - minor
     - Not changed. The locked corners pair each process with its worst supply, and every
       stack keeps its margin there.
     - psrr bench (vdd_cm_1mhz_db, printed at every corner); make headroom.
   * - M13
     - After pd falls, the band-pass common mode dips to 0.445 V (typical, code 7) before
       settling in 0.86 us, because the nodes rest at vdd in power-down.
     - minor
     - Not changed; the wake-up stays inside its 2 us aim.
     - startup bench in CI (the worse of the ramp and the wake-up).
   * - M14
     - The datasheet said the model's parameters came from runs of single blocks; they are
       the closed filter's node admittances at 20 MHz and a breakdown of one driven run.
     - minor
     - The datasheet now says so.
     - model bench in CI; tests/test_model_bench.py.
   * - M15
     - make iref ran ac, im3 and headroom at 9 and 11 uA, but not the common-mode loops or
       the start-up.
     - minor
     - make iref-loops, which make iref runs first, adds cmloop, startup and the bias bench
       at 9 and 11 uA at every corner.
     - make iref (doc/runs.md).
