# ENSIGN-DRIVE design review table

The findings of the design review of the plan (R1..R13), and of a second review of the plan
(S1), with what in this project shows each and its status today. "Shown" means the named
bench, test or make target runs and prints the figure; the figures quoted are from the runs
named beside them (schematic, estimated wire loads, 2026-12-24); figures without a run
named are from the whole sign-off run of commit a5a7d40, CI on a clean clone. Benches are run by
`signoff sim signoff/ensign_drive.toml BENCH --corner C`, and all of them, at all five
corners, by `make` (the whole sign-off run).

| finding | what shows it | status |
|---|---|---|
| R1 slew per bandwidth | settle bench: slew of both segments (slew_rise_two_vus, slew_rise_one_vus, slew_fall_*); block bench blk_input: Gm of each pair against common mode; the project's rows input_n_itail_gm and input_p_itail_gm (I_tail/Gm >= 0.2 V, every corner) | shown. ss_cold: 1.54 / 0.79 V/us rising (two pairs / one pair), 1.71 / 0.91 falling; I_tail/Gm >= 0.205 V (blk_input, ss_cold), against >= 0.2 V. The one-pair slew at ss_cold is 0.79 V/us against the 0.8 V/us budget; settling is 3.0 us there, inside the 5 us row |
| R2 unity-gain ceiling from the right pole | stability bench: f_u, phase and gain margin at INP 0.25, 1.5 and 2.75 V, every corner | shown. Phase margin >= 76 deg at every corner (worst ff_hot); f_u at 1.5 V is 1.5 MHz at tt and 1.2 MHz at ss_cold and ss_hot, under the 1.6 MHz floor that R5 sets (the PSRR stretch rows, pending) |
| R3 P pair's knee at 1.5 V, 3.0 V | blk_input (p_pair_top_v, n_pair_bottom_v, P-tail slope), gated by the project's rows input_p_pair_top (>= 1.65 V) and input_n_pair_bottom (<= 1.35 V) at every corner; `make psrr-mismatch` (psrr bench, 30 samples, ss_cold) | shown. P pair on to 1.660 V and N pair from 1.104 V at ss_cold (budget 1.65 / 1.35 V: 10 mV to spare on the P side). `make psrr-mismatch`, 2026-12-24: worst of 30 samples 82.4 dB (VDD, DC), 65.2 dB (VSS, DC), 27.3 dB (100 kHz); all over the 60 / 20 dB rows |
| R4 summing branches cut off while slewing | settle bench: lowest current of each cascode over each edge (icas_min_ua), and over the input edge itself (icas_edge_min_ua) | shown, with little to spare at ff_cold. Lowest cascode current while slewing: 0.023 uA at ff_cold, 0.21 uA at ss_cold, 0.24 uA at tt, 0.65 to 0.70 uA at the hot corners; across the 20 ns input edge one falls to 8 nA at tt for about 20 ns (design notes, "A cascode almost cuts off at the falling input edge") |
| R5 supply rejection at 100 kHz | psrr rows at every corner; f_u from the stability bench | shown. 27.6 dB worst (ss_hot) against the 20 dB row: met. The 30 dB stretch is missed at tt, ss_cold and ss_hot (pending) |
| R6 disable leaves the driver on | iq bench: iq_off_ua, gated by the project's row disabled_current (< 1 uA, every corner); blk_bias: every line's parked voltage, vfp and vfn gated by rows bias_parks_vfp and bias_parks_vfn (within 50 mV) | shown. EN-low current 0.2 to 2 nA over corners (iq); every bias line within 3.3 uV of its rail (idac, the worst; blk_bias) |
| R7 quiescent sum and class-AB ratio | iq bench: iout_ua at every corner; the project's row output_idle (5 to 20 uA, every corner); the planted fault classab_ratio_exchanged | shown. iout 6.0 (ss_cold) to 17.0 uA (ff_hot); the planted fault moves it to 29.5 uA at ff_hot (`signoff sim` on a patched copy) and the faults check of the whole run passes (output_idle fails under the fault). MP, MN, driver and replicas are unit fingers with ratios in finger count |
| R8 where the function staircase starts | function bench: level 1 timed from the EN edge (settle_us_lv1) | shown. Level 1 settles 2.5 to 3.6 us after the EN edge over corners |
| R9 trim range margin | offset bench: trim_range_mv over 30 samples; pytest tests/test_trim.py: samples above and below the range are clamped and reported | shown. Least range 11.77 mV over 30 samples, 11.46 mV over 200 (`make offset-200`, 2026-12-24); design step 0.40 mV (design notes, "Trim step off its design value") |
| R10 linearising at the zero state | stability, psrr, swing: operating point against a power-up transient (bias within 1%, OUT within 0.1 mV, else no figure); offset bench the same; blk_bias, gated by the project's row bias_zero_state | shown. Agreement within 1e-5 % at every corner run |
| R11 start-up cases | startup bench: cases a1, a2, b, c, each printed | shown. Worst 3.46 us (ss_hot, case c) against the 10 us row; case a2 (1 ms ramp) is settled when the ramp ends at every corner |
| R12 simulator accuracy | `make accuracy`: the settle bench at tt again with reltol and the time step halved | shown. 1.9345 us against 1.9351 us, 0.03% (2026-12-24), inside 2% |
| R13 offset sigma budget | offset bench: vos_untrim_mv sigma over 30 samples; `make offset-200` | shown, over budget: sigma 3.15 mV (30 samples), 2.98 mV (200 samples, 2026-12-24) against the 2.5 mV budget. Every sample still trims to within 0.23 mV and none is clamped (worst untrimmed 10.1 mV against 11.46 mV of range); the contributions are not yet split by device |
| S1 OUT equal to INP at every corner | settle and function benches print no settling figure when \|OUT - INP\| exceeds 1 mV at the end of any level; the project's row tracking_corners (function.track_err_mv <= 1 mV, every corner) | fixed. The case held for the plan: nothing but function_tt gated tracking. Simulated, it failed at ff_hot (1.08 mV at 0.25 V) through cascodes out of headroom, not at ss_cold; the circuit was fixed (design notes, "OUT misses INP by 1.08 mV at ff_hot"): 0.21 to 0.30 mV over the five corners |

## Second review of the plan, by case

S1. No gated row checked that OUT equals INP away from typical. The settling and
function_corners rows time OUT against its own final value, so a buffer that lost gain at
one corner and settled fast to a level tens of millivolts off would pass every row; PSRR,
phase margin and swing do not see it either. Rule now in both benches: no settling figure
when |OUT - INP| at the end of a level exceeds 1 mV; the tracking error is a gated row of
its own at every corner.
