ENSIGN-DRIVE design review table
================================

The findings of the design reviews (Design review of the ENSIGN-DRIVE plan: R1 to R13 on the
plan, R14 to R19 on the first circuit, R20 and R21 on the repaired input stage, R22 to R25 on
the signed-off design, R27 and R29 to R32 on the plan beyond the specification) and of a
second reading of the plan (S1) and of the datasheet (S2), with the fix, what in this
project covers each, and its status. R26, R28, R33 and R34 belong to load range B and R35 to the drawn trim DAC, which are
not built yet (signoff/pending). Severity: *high*, a binding row or the buffer's function fails in an ordinary case;
*medium*, a margin, a mode change or a figure that can't be trusted; *low*, a fault of a bench
or a document with no effect on the circuit. Figures are from the whole sign-off run of
commit 81c6264 (CI on a clean clone, schematic with estimated wire loads) unless another run
is named. The rows on what the drawn core shows (R2, R4, R5, R13, R16, R17, R19, R20) give the
whole sign-off run of commit b36a349 (CI on a clean clone; ed_core drawn and extracted with
capacitances, ed_bias and ed_trim as schematics, the block benches blk_input, blk_slew and
blk_output's block under test on the schematic parts), as "drawn core". The model's figures
(R1, R4, R5, R13, R19) are the model bench's in the whole sign-off run of commit 7a4f6e9 (CI on a
clean clone, the same circuits and drawn core as b36a349), as "model". Each bench runs
alone as ``signoff sim signoff/ensign_drive.toml BENCH --corner C``.
The rows R22 to R32 give the whole sign-off run of commit 7ffce5e (CI on a clean clone; the
robust core drawn and extracted with capacitances, ed_bias and ed_trim as schematics), as
"robust core"; its earlier rows' figures are in the README.
"Covered" means that the named bench, row, test or make target runs and prints the figure.

.. list-table::
   :header-rows: 1
   :widths: 5 24 7 24 20 20

   * - finding
     - failing case
     - severity
     - fix, or the reason for none
     - covered by
     - status
   * - R1
     - weak-inversion pairs give I_tail/Gm of 67 mV, so the 2.5 V step slews for 6 us
     - high
     - degenerated pairs (I_d R_s about 72 mV), slew in two segments
     - settle (slew_rise_one_vus and the other three); blk_input, rows input_n_itail_gm and input_p_itail_gm (at least 0.2 V); the model bench (slew of both segments from the steered tails, row model_settling)
     - met: I_tail/Gm at least 0.205 V (N pair, ss_cold) against 0.2 V; slew at ss_cold 2.15 and 1.10 V/us rising (two pairs, one pair), 3.51 and 1.31 V/us falling, against the plan's 1.6 and 0.8 V/us. The model predicts 2.18 and 1.20 V/us rising at ss_cold from the tails over the Miller capacitors and the tail nodes that follow OUT (model), and the settling of each edge within 14.2% at every corner
   * - R2
     - the unity-gain ceiling taken from the output pole, not from phase margin
     - medium
     - f_u ceiling from phase margin at ff_cold; Miller capacitors to the cascode nodes
     - stability (f_u, phase and gain margin at INP 0.25, 1.5, 2.75 V) on the extracted core; row phase_margin
     - met with the drawn core's parasitics (drawn core): phase margin at least 68.2 deg (ff_hot); f_u at 1.5 V from 1.68 MHz (ss_hot) to 2.67 MHz (ff_cold), against 1.77 to 2.82 MHz on the schematic (commit 81c6264); gain margin at least 18.0 dB
   * - R3
     - the P pair's knee near 1.5 V at ss_cold, 3.0 V, and supply rejection with mismatch
     - high
     - P well on its common source, low-Vsd,sat tails; P pair W = 80 L = 2 after the crossing ss_cold_rclow
     - blk_input, rows input_p_pair_top and input_n_pair_bottom; rows psrr_vdd_dc_mismatch and psrr_vss_dc_mismatch (30 samples); ``make psrr-mismatch``; ``make crossings``
     - met: P pair on to 1.690 V and N pair on from 1.104 V at ss_cold, and 1.658 V at the crossing ss_cold_rclow (``make crossings``, commit 7a5122f); over 30 samples at ss_cold, DC supply rejection at least 71.8 dB (VDD) and 78.9 dB (VSS), at 100 kHz at least 30.7 dB (the command of ``make psrr-mismatch``, commit 7a5122f, 2026-12-25)
   * - R4
     - a fully steered tail cuts a summing branch off while slewing
     - medium
     - I_L at least 1.25 times the largest tail (the plan), set by the floating source
     - blk_slew (each cascode's least current while slewing and across the input edge, on the schematic parts: it reads devices by name); blk_input (branch_ua_cm*); settle on the extracted core
     - shown: I_L is 1.25 (ss_cold) to 1.33 (ff_hot) times the largest tail; at each input edge one NMOS cascode still falls under 0.1 uA, for at most 0.089 us (ss_cold), then every cascode carries current while slewing (blk_slew at the five corners, commit 81c6264 with its off-time figure; design notes, "Cascodes off for under 0.1 us at each input edge"). The cascodes' currents are not read on the drawn core, whose devices extraction renumbers; its settling, which the cut-off would slow, is at most 2.23 us (ss_cold, drawn core) against 2.15 us on the schematic. The model knows nothing of the cut-off and still predicts the settling within 14.2% (model: 2.34 us at ss_cold against the transistors' 2.23 us)
   * - R5
     - supply rejection at 100 kHz is set by the Miller capacitors and f_u
     - medium
     - equal capacitors, f_u at 1.5 V raised (0.66 pF each with a zero resistor)
     - psrr rows at every corner on the extracted core; the 30 dB stretch rows; f_u from stability
     - met, stretch met with the drawn core's parasitics (drawn core): at 100 kHz at least 30.62 dB (VDD, ss_hot; 30.98 dB on the schematic) against the 20 dB row and the 30 dB stretch. The review's estimate 20 log10(2 f_u / 100 kHz), f_u from the model bench's loop at 1.5 V, gives 30.08 to 34.05 dB over the corners (model) against the transistors' 30.62 to 35.03 dB
   * - R6
     - EN low leaves the class-AB driver on
     - high
     - ed_bias parks every line; SPR and SNR parked too (R16)
     - iq (iq_off_ua), row disabled_current; blk_bias, rows bias_parks_vfp and bias_parks_vfn
     - met: EN-low current 0.25 to 2.7 nA over corners (iq); every line within 3.3 uV of its rail (idac, the worst; blk_bias)
   * - R7
     - the output idle set by W/L ratios of unlike devices, off by the kit's binning
     - medium
     - unit fingers W = 4 L = 1 in both class-AB loops, ratios in finger count
     - idle (iout_ua), row output_idle; the planted fault classab_ratio_exchanged
     - met, fault caught (robust core): output idle 6.62 (ss_cold) to 14.48 uA (ff_hot) at 1.5 V; the planted fault (the NMOS driver's and floating half's finger counts exchanged) moves it to 3.90 uA at ss_cold and the faults check caught it
   * - R8
     - the function staircase's level 1 not timed from the EN edge
     - low
     - timed from the EN edge (specification, part 2)
     - function (settle_us_lv1); row function_corners
     - met at the five corners
   * - R9
     - trim range 0.8% over the 10 mV row
     - medium
     - DAC unit of about 4 nA (design step 0.40 mV), the procedure clamps and reports
     - offset bench (trim_range_mv, 30 samples), row trim_range; tests/test_trim.py; ``make offset-200``
     - met: least range 11.72 mV over 30 samples, 10.93 mV over 200 (the command of ``make offset-200``, commit 7a5122f, 2026-12-25); step 0.407 mV; no sample clamped
   * - R10
     - an analysis linearised with the bias loop off prints a dead circuit's figures
     - high
     - static start-up; every small-signal bench compares its operating point with a power-up transient
     - stability, psrr, swing, blk_input, blk_output (no figure when they differ); blk_bias, row bias_zero_state
     - met at the five corners
   * - R11
     - only one start-up case tried
     - medium
     - start-up cases a1, a2, b, c, and d (R16)
     - startup (t_start_us and each case's overshoot), rows startup and enable_overshoot
     - met: worst start-up 3.32 us (ss_hot, case b) against 10 us; case a2 settled when its 1 ms ramp ends
   * - R12
     - ngspice's default reltol wider than the 1 mV band
     - medium
     - reltol 1e-4 in the configuration's options
     - ``make accuracy`` (settle at tt with reltol and the time step halved)
     - met: 1.3362 us against 1.3371 us with reltol and the time step halved, 0.07% (``make accuracy``, commit 81c6264, 2026-12-25), inside 2%
   * - R13
     - the untrimmed offset's sigma over its 2.5 mV budget
     - medium
     - the trim covers it (no sample clamped); the P pair doubled in area (R3) lowers its share; the model splits it by device: the summing mirrors carry most of it, so a smaller sigma needs them larger (not tried: a change of the drawn core)
     - offset bench (vos_untrim_mv, 30 samples) on the extracted core, whose pairs are drawn as common-centroid units with dummies; ``make offset-200``; the model bench (Pelgrom from the drawn devices' areas and the kit's coefficients, model_vos_* by device)
     - over budget: on the drawn core, sigma 3.17 mV over 30 samples (drawn core) and 2.69 mV over 200 (the command of ``make offset-200`` on commit b36a349's circuits; least trim range 11.84 mV, trimmed -0.239 to +0.214 mV); on the schematic 2.68 mV over 30 and 2.80 mV over 200, against the 2.5 mV budget; every sample trims to within 0.24 mV and none is clamped. The model gives 2.64 mV at tt: top summing mirror 1.84, bottom mirror 1.61, each pair 0.66, each degeneration 0.17, the DAC 0.13 mV (model)
   * - R14
     - the floating source set nothing; the output idle followed the input level (3.87 uA at ss_cold, INP 0.25 V)
     - high
     - summing mirrors with inputs in the left branch; floating source and driver on their own replica lines
     - rows output_idle, output_idle_in025, output_idle_in275 (iq); row floating_share (blk_input); the W/L scaling run and the loop's equation (design notes); the planted fault re-based
     - met (robust core): idle 5.97 to 14.48 uA over the five corners and three input levels; each half of the floating source at least 36.0% (ff_hot); the W/L run lands within 0.4% of the loop's prediction (design notes, on the first circuit)
   * - R15
     - a 100 mV edge on either rail kicks OUT by about 50 mV
     - medium
     - the kicks balanced between the rails (equal capacitors with zero resistors); a smaller kick needs another return of the capacitors, not tried
     - supply_edge bench, rows supply_edge (60 mV) and supply_edge_recovery (1 us)
     - met: at most 54.9 mV (ss_cold), back within 1 mV in at most 0.82 us (ss_hot)
   * - R16
     - re-enable at 2.75 V overshot 60 mV; RB's node 0.35 V under VSS
     - high
     - SPR and SNR parked; start-up pull weakened; pc joined to pb while the start-up runs; RB's node parked; on the drawn core also vfp joined to pb while the start-up runs and diode clamps on SNL and SNR (without them case b overshot 69.8 mV at ff_hot, and 66.0 mV at the crossing ff, 85 C, 3.0 V)
     - startup cases b, c, d; rows enable_overshoot (10 mV) and enable_rail_excursion (300 mV)
     - met: worst overshoot 6.7 mV (ff_hot, case c); the bias lines at most 206.6 mV past a rail (vfn, ff_hot). Drawn core: 6.00 mV (ff_hot, case b), 142.0 mV past a rail (ff_hot); at the crossings ff 85 C 3.0 V and 3.6 V with high-R passives 6.09 and 4.14 mV (startup alone, commit b36a349's circuits); design notes, "OUT overshot 70 mV at enable on the extracted core" and the section after it
   * - R17
     - settle, iq and blk_input read devices inside ed_core, which extraction renumbers
     - high
     - iq and settle measure at ports (ed_output's own supply ports VDDO and VSSO); device probes only in schematic block benches (blk_input, blk_slew, blk_output's block)
     - every bench that holds ed_core, on its extraction at the five corners
     - done (drawn core): every such bench runs on the extracted core; blk_input, blk_slew and blk_output's block under test read devices by name and stay on the schematic parts ed_input and ed_output
   * - R18
     - a tiny figure (3e-4 uA) taken for a missing unit prefix
     - low
     - iq lists iq_off_ua in as_printed
     - row disabled_current, met at tt alone
     - met: 0.28 nA at tt, printed as 0.00028 uA and judged as printed
   * - R19
     - the P pair's well junction missing from the schematic
     - medium
     - Cwell_tp (229 fF, zero-bias estimate from the well's area) in the schematic, then the drawn wells' junctions from extraction
     - settle and psrr on the extracted core; the model bench (the tail nodes' capacitance in the slew)
     - done: the schematic's estimates are dropped; extraction (``signoff extract``, commit b36a349) gives tp 117.7 fF to VSS (191.5 fF in all) and FLT 37.8 fF to VSS (220.4 fF in all, mostly to VDD from the top mirror's gates). On each input step tp follows OUT and takes part of the P tail while the pair slews, and its charge kicks the falling edge; the model counts both, with tp's capacitance 0.65 pF at tt (devices and wiring, model; design notes, "The model against the transistors")
   * - R20
     - the vfp replica stack needs 3.02 V at ss_cold; PMOS half at 15%
     - high
     - floating PMOS halves in an n-well on FLT, their replica on its own diode node
     - blk_bias (each line's distance from its rail, sink margins), row replica_headroom; row floating_share; the drawn core's wells (layout/draw_core.py: the floating PMOS half in an n-well of its own on FLT, the P pair's on tp, each in its own n+ ring, 2 um apart)
     - met: least replica margin 0.306 V (vap's sink, ss_cold); vfp 0.589 V above VSS there; floating_share at least 35.9%; the wells pass DRC and LVS as drawn (ed_core's own sign-off, drawn core)
   * - R21
     - the plan's quiescent items summed to 32.5 uA against 30 uA
     - medium
     - recounted at 30.0 uA; replica stacks at 0.5 uA
     - iq (i_bias_ua, i_input_ua, i_output_ua, i_dac_ua beside iq_ua); rows quiescent and quiescent_stretch
     - met (robust core): 29.82 uA at tt: bias 4.12, input stage with the replica lines 15.51, output 9.94, DAC 0.25 uA (the first circuit: bias with the replicas 5.87, input stage 13.42, output 10.26), against 5.5, 14, 10 and 0.5
   * - S1
     - no gated row checked that OUT equals INP away from tt
     - high
     - no settling figure when \|OUT - INP\| exceeds 1 mV at the end of a level; a tracking row at every corner
     - function and settle; row tracking_corners
     - met: \|OUT - INP\| at most 0.49 mV (ff_hot) at the five corners

   * - R22
     - output noise quoted in a cut band (1 Hz-1 MHz); the summing mirrors, undegenerated, carry most of the noise and of the offset
     - medium
     - noise quoted at OUT over 1 Hz-100 MHz by a bench and by the model; degenerated summing mirrors tried (a 0.1 V drop, pc, nc and the replicas moved with it) and not kept: they stalled the enable (136 mV at ff_hot, three workarounds recorded)
     - noise bench, row output_noise (300 uV); the model bench (model_noise_out_*); ``make noise-table``; offset bench (row offset_untrimmed_sigma)
     - open: 407 to 461 uV rms at OUT (robust core), pending with three attempts; untrimmed offset sigma 2.64 mV over 30 samples against the 2.5 mV budget (pending); design notes, "Degenerated summing mirrors stalled the enable" and "Output noise over the full band"
   * - R23
     - no current limit: a shorted pin drew 10-11.5 mA at ff_cold
     - high
     - a sensed copy of MP and of MN returns to OUT through a resistor; its drop turns on a device that pulls GP up or GN down through a 1:1 mirror; output wires sized for 5 mA by the kit's current densities
     - short bench, rows short_source and short_sink (2 to 5 mA); settle bench's peaks ip_peak_*, in_peak_*
     - met: 2.93 to 3.73 mA sourcing, 2.81 to 3.61 mA sinking (robust core)
   * - R24
     - the output idle current spreads with mismatch (sigma 7.5% at tt); its replicas single fingers in ed_bias
     - medium
     - the replica stacks in ed_lines inside the core, drawn beside the devices that they copy, each replica finger four unit fingers
     - idle bench over 30 samples at tt and ss_cold, row output_idle_mismatch
     - met: 5.85 to 11.24 uA over the 60 samples (robust core); the 2 x 2 replicas cut the spread only to 6.4% at tt (schematic; design notes, "The replica lines in the core")
   * - R25
     - light loads straight on OUT oscillate; the specification's 300 ohm hides it
     - high
     - a 0.30 pF bypass across each zero resistor, so the Miller path is capacitive again above about 15 MHz
     - loads bench (13 loads, three levels, every -180 degree crossing), rows load_gain_margin and load_phase_margin; settle_light, row light_settling
     - partly met: light loads no longer ring (light_settling 0.92 to 2.19 us); 50 pF straight on OUT keeps only 21.7 to 32.0 deg and 3.84 to 4.88 dB, and 20 pF straight 44.3 deg and 5.71 dB at ff_cold (robust core); pending with three attempts (design notes, "50 pF straight on OUT")
   * - R27
     - degenerated summing mirrors leave the right-branch cascodes no room at ff_hot
     - medium
     - the drop sized at 0.1 V from both ends; then not kept (R22)
     - blk_input prints each right-branch cascode's saturation margin and the replicas'; stability prints the open-loop gain
     - met without the degeneration: XMNCR at least 0.20 V and XMPCR 0.27 V over their knees at ff_hot (blk_input on the schematic parts, robust core run); replica margin at least 0.297 V at ss_cold; open-loop gain under the 80 dB budget at ss_hot, INP 2.75 V (75.5 dB, pending as a budget, as in the signed-off circuits)
   * - R29
     - the noise budget of 250 uV did not add up
     - medium
     - a row of 300 uV and a table by contributor
     - ``make noise-table`` (noise_parts at tt); row output_noise
     - open: at tt the bias block's cascode legs (pc, nc) give 301 uV and the summing mirrors 251 uV of 423 uV on the schematic parts (``signoff sim ... noise noise_parts --corner tt``, commit 0192ea0); the design review's split had missed the legs
   * - R30
     - a 2 us recovery from a short is shorter than the slew back
     - medium
     - the recovery held to the settling row's 5 us, the limit's release included
     - short bench, row short_recovery
     - met: at most 2.54 us (ss_cold, robust core)
   * - R31
     - the load set's heaviest leg (2 kohm) was above the limit's floor
     - medium
     - the set's resistive leg is 5 kohm; the limit never acts on a settled load of the set
     - loads bench (5 kohm straight on OUT at every level, its power-up transient); short bench
     - met: the limit acts at 2.81 mA at least, against 0.55 mA into 5 kohm at 2.75 V; the loads bench's operating points with 50 pF and 5 kohm agree with their power-up transients
   * - R32
     - a 1 mA limit would act on the specification's load while slewing
     - high
     - the limit above 2 mA at every corner
     - settle bench, MP's and MN's peak current on each edge (ports VDDO, VSSO)
     - met: peaks at most 0.83 mA (ff_hot, falling edge) against a limit of at least 2.81 mA (robust core)
   * - S2
     - re-enable at INP 1.5 V or below, or 1 us power-up with EN high, overshoots OUT far past 10 mV
     - high
     - none yet; FLT, FLB stay unparked while EN is low
     - none: startup re-enables at 2.75 V
     - open (pending)

Also found with R19: one DAC trims both pairs at 1.5 V, so at the ends of the input range the
trimmed offset is several millivolts. The README and the datasheet state where the offset is
trimmed and print the trimmed offset over input level and temperature beside it (rows
offset_trimmed_cm and offset_trimmed_temp); the datasheet plots it against input level over
the 30 samples (fig_offset_cm.png, ``make datasheet`` at commit 7a4f6e9), and the model's
record gives its 3 sigma across the range: 4.45 mV at 0.25 V, 4.41 mV at 2.75 V.
