# Loop model

The loop model in `model/` is a sampled model of hemclock that takes one step per reference cycle. The sign-off's model bench fits its parameters to the block benches at each corner and calls `loop_figures`, which gives the jitter, spur, bandwidth, peaking and cold-start rows. The loop bench calls `phase_step` on the same parameters and compares the result with the transistor loop. Wherever the model stands in for logic it follows `rtl/` bit for bit, and it is checked against Icarus runs of the RTL.

## How a cycle is computed

We keep the FB edge time relative to the ideal reference grid. Each step goes through the blocks in the order the silicon uses them.

1. CKD k is the reference edge k, plus its timing noise, plus the DTC delay `table[code]`. The code comes from the MASH residual r through `dtc_code`, which implements `dtc_path.sv`. The residual keeps 12 of its 20 fraction bits and the gain is the 10.3 code (`gain_code` cuts the 8-fraction register to it), so the product is 13 by 13 bits and is rounded at its 15th bit. The LMS shift `(written gain - gain + 4) >> 3` and dtc_offset are added before the clamp to 0 to 2047. The code for CKD k carries the gain from before CKL k - 3, because the DTC path copies the gain one CKL before it registers the code.
2. The error is e = t_FB - t_CKD, so a late FB is positive. The BBPD says early when FB rose within its high time (fb_duty of a period) before CKD. It adds its input noise, and it decides at its offset, so early means e + noise < offset. Inside the metastable window a seeded coin decides. Because the decision looks at where CKD falls within FB's high phase, a slipped cycle behaves as it does in the circuit.
3. At CKL the PI filter, the gears and the lock detector take the sign (`pi_filter.sv`, `gear_control.sv`). The LMS and the gain control's correlation take it one CKL later, through the sign register of `hemclock_logic.sv`, together with the residual, the run condition and the dither that belong to it. As in the RTL, a new Kp reaches the filter on the next CKL, and a new LMS gain reaches CKD four comparisons later. A single slip in acquisition moves the integral three CKL later (the frequency aid).
4. The FB period is the modulus times the DCO period. The old codes hold for the first fb_duty of the period and the new codes for the rest, since the codes change at CKL. The DCO frequency is `band_hz[band] + fine_lsb (fine - 1024) + prop_unit (prop - 16)`. When the bench gives no per-band table, both gains scale as (f_band / dco_gain_reference_hz)^3, because a fixed capacitor step moves f by an amount proportional to f^3.

The MASH pipeline is lined up the way the logic lines it up. Period i counts the modulus of MASH step i - (divider_latency - 2), and CKD k is delayed by the residual of step k - 1, where step 0 is the first step after reset. With the measured latency of two CKL cycles, FB and CKD therefore carry the same MASH step, and a run starts with no 2 alpha offset.

We track the DCO's own phase alongside FB: it is the FB time less the time that an ideal DCO at N + alpha would need for the same moduli. Jitter and spurs are read from that phase, so the MASH pattern on FB does not count as output jitter.

## Parameters

`model/parameters.py` holds one set per corner (`LoopParameters`). The model bench fills the original fields. The fields added since have defaults, so an older set still loads.

| field | unit | meaning |
|---|---|---|
| fine_lsb_band_hz, prop_unit_band_hz | Hz | per-band gains at mid code, if measured (32 entries or none) |
| dco_gain_reference_hz | Hz | frequency at which fine_lsb_hz and prop_unit_hz were measured (3.2 GHz) |
| bbpd_gain_scale | | measured BBPD slope over sqrt(2/pi)/sigma (1.0) |
| refbuf_flicker_corner_hz | Hz | flicker corner of the refbuf jitter (0) |
| fb_duty | | FB high time over its period, where CKL falls (0.5) |

Every numeric field must be a finite number, and gains and LSBs must be positive. A set that is missing a field, has a list of the wrong length, or holds text where a number belongs fails at load time.

`bbpd_offset_s` is the error e at which P(early) = 0.5, with FB late counted positive. The bbpd bench's skew is CKD - FB, so its centre enters with the opposite sign.

## Logic in the model

The logic's register settings are a `Settings` dataclass at their reset values (`register_block.sv`). These include kp 4, ki_shift 6, the sigma-delta on, DTC gain 390.625, dtc_offset 633, gears 0 to 8, acq_step 400, the LMS from gear 5, the frequency aid on, gain-control target 368 with windows from 2048 to 16384 signs, lock balance 64 and one lock window.

| part | model | RTL source |
|---|---|---|
| MASH 1-1 with LFSR dither | `Mash11`, bit for bit | mash11.sv |
| PI filter, gears | `PiFilter`, `GearControl`, bit for bit, the aid, the sigma-delta, the dither and the gear limit included | pi_filter.sv, gear_control.sv, loop_logic.sv |
| DTC path and LMS shift | `dtc_code`, bit for bit | dtc_path.sv, loop_logic.sv |
| band search and refine | `band_search`: SAR from 16 over 64 cycles, refine over 384 moving round(\|e\|/S) bands (at most 7), up to three counts keeping the smallest \|e\|, 4 settle cycles, fails beyond 2S at band 0 or 31 | band_search.sv |
| LMS | sign-sign on the 10.3 gain, early XOR (r > 1), no step within 1/16 period of 1, 2 then 1/8 LSB a period after two balanced 64-windows (spread 8 or less), from lms_gear on, one CKL after the sign, with the gears held there until it has converged | lms.sv, hemclock_logic.sv |
| frequency aid | a single slip before tracking moves the integral by acq_step >> gear_start the way the slip shows, three CKL after the slipped cycle, and clears the gears | lock_detector.sv, hemclock_logic.sv |
| gain control | `GainControl`, bit for bit with the sign register in front: LFSR dither of the fine code, its correlation with the next sign one CKL later, Kp nearest target / 1024 over windows of 2048 to 16384 signs, 1 to 15, frozen until tracking and the LMS has converged | gain_control.sv |
| lock detector | 256-sign windows, balance, no slip, flag after lock_windows good windows, dropped at once on a slip | lock_detector.sv |

`tests/cases/model_mash_sequence.json` (made by `model/mash_reference.py`), `tests/cases/model_filter_sequence.json` (made by `model/filter_reference.py`), `tests/cases/model_gain_sequence.json` (made by `model/gain_reference.py`) and `tests/cases/model_slip_sequence.json` (made by `model/slip_reference.py`) are Icarus runs of the RTL, the last three through `model/icarus_reference.py`. The tests hold the model to them step by step: 300 MASH steps at each of four words, 1000 filter steps of loop_logic through every gear with aids at both ends of the integral, a gear limit of 5, the sigma-delta and a dither of -2 to 2 from step 300 on, 9000 CKL of the gain control with signs that follow its dither more or less closely and a stop in the middle, and the slip outputs of the lock detector over 541 CKL edges that cross CKREF edges both ways and stop once for 20 cycles. A test regenerates each file and fails if the RTL no longer gives it.

Here is where the model still differs from the RTL, and why:

- The sequencer is reduced to its timing. START, BIAS_WAIT (63 cycles), the band search as counted and RESTART (4.5 cycles) add up to the time at which the loop closes. Register writes, APPLY, the handshake, the watchdog and FAILED beyond the cal_failed decision are not modelled, so the model has no frequency-write case.
- The loop closes with the MASH and pipeline already aligned, at the swept start phase. The restart's trimmed first counts are left to that sweep.
- Clock-domain crossings are left out (the two-flop delays on status and the Gray counts). The lock detector's reference-minus-CKL count is replaced by counting wraps of e, which is the same thing whenever CKL is clear of CKREF.
- For the frequency aid the same wraps stand in for the count. The RTL sees a slip when CKL passes a CKREF edge, which happens where e is about half a period less the CKD delay (refbuf and DTC), rather than at exactly half a period. The slip is the same one with the same sign, seen some cycles earlier or later, and the model keeps the RTL's latency of three CKL edges from the slipped cycle to the aid.
- The bandwidth and quantisation runs hold Kp and keep the dither running (`Loop(..., dither=True)`), a mode that the RTL does not have. It stands for the settled loop, whose dither never stops.

## Figures

`loop_figures(params, seed=1, settings=None)` returns a flat dict of numbers. `python3 -m model.figures SET.json` prints them.

Bandwidth, peaking and jitter come from five operating cases. These are 3.12, 3.2 and 3.28 GHz in the band that the band search picks, plus 3.12 GHz in the lowest band and 3.28 GHz in the highest band that reach them with 128 fine codes to spare. Each case runs the time-domain loop from the gears through the LMS and the gain control, with device noise, for 4096 settling cycles and 16384 measured cycles. The settling part is doubled until the DTC gain stops drifting (the halves of the record within 1 LSB per period). The settled Kp is the most frequent Kp of the record, and the jitter is taken there.

- Random jitter is an estimate from simulated sensitivities and device noise, never from a noisy transient. Each source goes through its transfer function of the loop linearised at the BBPD gain sqrt(2/pi) x bbpd_gain_scale / sigma, where sigma is the rms at the BBPD input that these same sources produce (solved by iteration). The reference, refbuf, DTC, BBPD input noise and the MASH residual go through H. The DCO goes through 1 - H. The BBPD's own slicing noise (1 - K^2 sigma^2 per sign) goes through H / K. Every share is integrated from 10 kHz to 62.5 MHz. jitter_ps is the root sum of squares for the case with the most jitter, and the shares are those of that case.
- The residual modulator noise comes from the time-domain run. We take the CKD error that the DTC leaves on the MASH residual (code rounding, INL, and the gain that the LMS held cycle by cycle), form its PSD, and pass it through H.
- The fine-code quantisation share also comes from the time domain. The integral's integer part toggles in a slow pattern rather than as white noise, and a white estimate came out at a third of the real figure. We run the loop twice on the same draws at the settled Kp, once as built and once with the exact integral on the bank. The difference of the two output jitters is the share.
- jitter_time_domain_ps is the integrated output jitter of the as-built run (from 15 kHz, white sources only). It is printed as a check on the linear estimate.
- bw_mhz and peaking_db are measured on the time-domain loop as built. For each case it is run at the lowest and at the highest Kp that the gain control held for a tenth of the record or more, with the LMS gain frozen, twice on their own draws for 131072 cycles each. The closed-loop transfer from the CKD timing noise to the DCO phase is taken by cross-spectrum (8192-cycle Hann segments). Its magnitude is averaged over the two runs and over log bins of 8 a decade, each holding at least 16 spectral points. We take the -3 dB point above its peak and the peak itself. bw_mhz is the case farthest from 3.5 MHz, the middle of 2 to 5 MHz, with bw_low_mhz and bw_high_mhz beside it, and peaking_db is the largest. On a linear loop stepped cycle by cycle the same estimate reads back the closed form within 5 % and 0.3 dB. Repeated runs with other seeds scatter by about 0.2 dB in peaking. The linearised loop's figures are printed beside them as bw_linear_mhz and peaking_linear_db, for each case.
- spur_dbc is the strongest line at the first six harmonics of the fractional frequency in the DCO phase after the LMS has converged. It is measured over 15 words from 24.96 to 26.24, including 24.999, 25.0005, 25.001, 25.9995 and 26.001 near the integers. A line of amplitude A (s) reads as 20 log10(pi f0 A) dBc. Lines closer than 8 bins (61 kHz) to the carrier are not resolved from a 16384-cycle record.
- lock_us is the worst cold start over 24.96, 25.6 and 26.24, start phases from -4 to +3.5 ns in 0.5 ns steps, and frequency errors of -0.84, -0.42, 0, +0.42 and +0.84 %, which is 240 runs. Each run starts from reset (DTC gain 390.625), waits for the bias, searches and refines the band by counting, and closes the loop with the DCO moved by the frequency error. It then goes through the gears, the LMS and the gain control. Its lock time is the later of two points: the end of the last 32-cycle window whose mean DCO frequency is more than 50 ppm off, and the LMS leaving its fast step. A run still unlocked 1600 cycles after closing counts as inf, and lock_misses counts those runs.

`phase_step(params, *, word, band, fine_start, dtc_gain, dtc_offset, kp, gear, acq_step, start_error_s, reference_noise_s, cycles, fb_spread_s=0.0, seed=0)` runs the loop as the transistor loop bench does. The gear is held, the MASH runs, the LMS and gain control are off, and the only device noise is the BBPD's. `word` is N + alpha (a raw 25-bit word is taken when it is 32 or more). `dtc_gain` is in LSB per period. reference_noise_s is one offset per reference edge. The first element is start_error_s less the first reference offset, and fb_spread_s adds white timing noise to every FB edge. The DCO runs at the frequency that `band_hz`, `fine_lsb_hz` and `prop_unit_hz` give, so a bench whose deck runs off the fitted table (the pilot's drift) must correct the set before the call.

`python3 -m model.plot_noise SET.json --output PNG` plots the output phase noise by source for the case with the most jitter. The run that wrote the set is named in the title, taken from `--run` or from `sources["run"]`, and the plot fails without it.

## Results at the development parameters

`tests/cases/model_development.json` (made by `model/development_case.py`) uses the tt block figures of the first closed loop's benches (fine LSB 60.8 kHz, proportional unit 13.1 kHz, DTC LSB 0.511 ps, INL scaled to 0.77 ps) and assumed noise values, each labelled in its `sources`. It is a test input, and none of its figures is a sign-off figure. The figures below are from `python3 -m model.figures tests/cases/model_development.json`, run on 2026-12-22 at the RTL's reset settings, with the frequency aid and the LMS from gear 5. The column before them is the same command on the logic before those two changes (same date).

| figure | development set | before the aid | limit |
|---|---|---|---|
| jitter_ps (estimate, worst case 3.28 GHz in band 22) | 0.69 | 0.67 | 2.0 |
| of which BBPD slicing, residual, reference, quantisation (ps) | 0.39, 0.35, 0.28, 0.24 | 0.39, 0.33, 0.28, 0.23 | |
| jitter_time_domain_ps (check, same case) | 0.62 | 0.61 | |
| spur_dbc (worst word, offset) | -62.5 (24.99, 1.25 MHz) | -61.6 (25.0005, 62 kHz) | -40 (stretch -45) |
| bw_mhz (low, high), with Kp held at 12 to 15 | 21.1 (16.8, 21.1) | 21.3 (17.0, 21.3) | 2 to 5 |
| peaking_db | 2.07 | 1.98 | 2 |
| lock_us (runs not locked 1600 cycles after closing) | 14.5 (0 of 240) | inf (2 of 240), worst locked run 17.4 | 20 |
| lock_flag_us, worst run | 19.0 | 18.3 over the locked runs | |
| CPU time of loop_figures, one core | 28 s | 26 s | 90 s |

The same command at the reset settings of the dither gain control, the sigma-delta and ki_shift 6 (2026-12-23, commit 0a3d830) gave jitter_ps 0.44 (dither share 0.17), spur_dbc -62.8, bw_mhz 3.87 to 5.09 with Kp 4 in the worst-jitter case, peaking_db 1.52 and lock_us 15.7 (0 of 240 missed), in 47 s of CPU. This set is a test input, so its 5.09 MHz is no sign-off figure. It shows that on a set with little noise at the BBPD input (0.68 ps) the top of the range has no margin, at 3.12 GHz and in the low band with Kp 5.

The jitter, spur, bandwidth and peaking move by the scatter of the tracking runs, not by the aid, which fires in no tracking run. The peaking shows how large that scatter is. With the aid off and the LMS in gear 8 (`--settings frequency_aid=0 lms_gear=8`) the model differs from the one before only in that the gain control now starts one CKL after the LMS converges, as the RTL does, and the peaking of the same run went from 1.98 to 2.35 dB.

The cold-start sweep was also run on the parameter sets that the model bench saved at each corner (`signoff sim signoff/hemclock.toml model --corner C` on the committed tree, 2026-12-22). The figures before the change are that bench's own printout, and the others come from `python3 -m model.figures` on each saved model_parameters.json (same date). These sets are not kept in the tree.

| corner | lock_us before (misses) | lock_us now (misses) | worst flag now (us) | jitter_ps, spur_dbc, bw_mhz, peaking_db now |
|---|---|---|---|---|
| tt | inf (1), worst locked 17.6 | 15.7 (0) | 19.5 | 0.84, -46.0, 10.1, 3.09 |
| slow | inf (4), worst locked 15.3 | 14.5 (0) | 18.1 | 0.92, -54.1, 7.67, 2.47 |
| fast | inf (1), worst locked 20.5 | 18.2 (0) | 22.2 | 0.74, -55.5, 16.7, 2.29 |

With the LMS from gear 5 the lock flag waits for the LMS to converge before the gears reach tracking, so on the fast set it now rises 2.4 to 4.6 us after the lock that the row measures. Before, it could rise while the LMS was still on its fast step. The flag is not a row of the specification.

For the lag-one gain control that the logic had then, its target mapped to Kp and bandwidth as follows. These figures are from `python3 -m model.figures tests/cases/model_development.json --targets 4 8 12 16 20 24`, run on 2026-12-22. The gain control keeps moving Kp, so each case gives the lowest and highest Kp held for a tenth of the record or more, and the bandwidth and peaking are judged at both. The five cases are taken in the order 3.12, 3.2 and 3.28 GHz, then the low and high band.

| target (1/128) | Kp held (five cases) | bandwidth (MHz) | worst peaking (dB) |
|---|---|---|---|
| 4 | 15, 11-15, 12-15, 4-7, 14-15 | 4.5 to 21.3 | 2.4 |
| 8 | 11-14, 5-9, 4-6, 3-5, 8-10 | 3.7 to 17.8 | 3.4 |
| 12 | 7-9, 4-6, 3-5, 1-4, 5-7 | 2.3 to 11.7 | 4.3 |
| 16 | 4-6, 2-4, 1-3, 1-2, 4-5 | 2.3 to 8.9 | 5.0 |
| 20 | 3-6, 1-3, 1-2, 1-2, 2-4 | 2.3 to 8.7 | 6.3 |
| 24 | 1-3, 1-3, 1-2, 1-2, 1-3 | 2.3 to 6.5 | 7.6 |

No single target holds 2 to 5 MHz and 2 dB at all five cases, even at one corner.

## Cost of the 13 by 13 DTC path

The DTC code is now formed from 13 bits of residual and a 10.3 gain, registered on CKL, and the LMS and the gain control's correlation act one CKL after the sign. We ran the model bench on the logic before that change (commit 292ca47) and after it (the model of commit f5b292c) with `make build` and then `signoff sim signoff/hemclock.toml model --corner C --out DIR` at each corner, 2026-12-23. Commit 040fccc changed only the RTL's adders and cut rather than rounded the written gain, which gives the same 10.3 gain for the reset value of 390.625 used by every run of the bench.

| corner | spur_dbc before | spur_dbc after | jitter_ps before | jitter_ps after | lock_us before | lock_us after |
|---|---|---|---|---|---|---|
| tt | -46.13 | -45.83 | 0.528 | 0.537 | 18.21 | 18.22 |
| slow | -53.29 | -53.30 | 0.726 | 0.739 | 15.05 | 15.06 |
| fast | -55.11 | -55.88 | 0.454 | 0.447 | 16.59 | 16.21 |

The residual share of the jitter moved from 0.345, 0.490 and 0.287 ps to 0.347, 0.500 and 0.275 ps at tt, slow and fast. The dropped residual bits are worth 0.1 DTC LSB at most, well below the code's own rounding, so the changes are of the size of the runs' scatter. The peaking moved from 1.90, 1.31 and 1.70 dB to 1.93, 1.69 and 1.47 dB and the settled Kp from 5, 8 and 4 to 6, 8 and 4, again within the scatter that repeated runs show. Every row stays within its limit.

## Failures met, and open findings

- LMS left its fast step while the phase sat off the residual pattern. Before the LMS shift was added to the DTC code, a gain error also moved the mean CKD delay, so the signs went one way for hundreds of cycles. A one-sided window shows no correlation with r, so it passed as balanced, and the gain then crawled at the slow step. The RTL now shifts the code by the gain's distance from the written gain and needs two balanced windows. The model follows both changes.
- DTC codes clipped at 0. With the shift and dtc_offset = 0, the mean code stays near 391 while the swing of r x gain reaches +-611 at tt, so codes below 0 were held there. The spur came out at -34 dBc. The RTL's reset offset of 633 centres the mean code at 1024, and the model uses it.
- Fine-code quantisation was first estimated as white noise, which gave about a third of what the time-domain loop shows (0.24 ps in the table above), because the integral's integer part toggles slowly. The share now comes from the time domain. A first-order sigma-delta on the integral's 10 fraction bits (model setting `fine_sigma_delta`) brought it to 0.03 ps on the development set (`--settings fine_sigma_delta=1`, 2026-12-22). The RTL has it now, on at reset.
- Open: the fine code's quantisation raises the loop's bandwidth and peaking. The fine LSB (60.8 kHz) is 4.6 proportional units, and the integral's integer part toggling by one LSB acts as a second bang-bang path. At 3.2 GHz the loop as built measured 4.8, 5.7, 6.6 and 8.6 MHz with 4.7, 4.6, 3.4 and 2.8 dB of peaking at Kp 2, 3, 4 and 6, where the linearised loop gives 2.4 to 7.4 MHz and 1.7 to 0.8 dB. With the exact integral on the bank the loop follows the linearised one within about 1 dB. A first-order sigma-delta on the integral's fraction (model setting `fine_sigma_delta`) gives 2.5 to 6.7 MHz with 2.2 to 1.5 dB. Adding ki_shift 7 gives 2.2 to 6.3 MHz with 1.3 to 1.0 dB. The command was `python3 -m model.figures tests/cases/model_development.json --responses 2 3 4 6`, with `--settings fine_sigma_delta=1` and `--settings ki_shift=7 fine_sigma_delta=1` (2026-12-22). The peaking row cannot be met as built at the Kp that 2 to 5 MHz needs. The sigma-delta and ki_shift 6, now in the logic, close this finding (see The gain control in the logic).
- Open: the lag-one sign correlation does not measure loop gain here. It follows the colour of the noise at the BBPD input. The reference and BBPD noise are white and pull the correlation towards 0 at any Kp, while the DCO noise and the fine code's slow toggling push it up. The correlation therefore changes little with Kp, less than a 256-sign window's own scatter of about 8/128. This is why the target table above spreads so widely, and why Kp wanders between windows. We also tried a 4096-sign window, a dead band of 4, the sigma-delta and a target of 8. With these, Kp followed a DCO gain of 0.7, 1.0 and 1.4 times the set's (Kp 2 to 5, 2 to 4 and 1 to 2 over the cases), but the peaking stayed at 1.5 to 3.4 dB because Kp settled low. Kp fell to 1 or 2 when the BBPD noise rose from 0.3 to 0.8 ps (1.3 to 2.0 MHz, up to 5.7 dB), and it rose to 5 to 8 when the DCO noise rose by 6 dB (6.2 to 8.8 MHz), both the wrong way. The command was `python3 -m model.figures tests/cases/model_development.json --settings gain_window=4096 fine_sigma_delta=1 dead_band=4 --targets 8`, alone and with `--set fine_lsb_hz=42560 prop_unit_hz=9170`, `--set fine_lsb_hz=85120 prop_unit_hz=18340`, `--set bbpd_sigma_s=0.8e-12` or `--set dco_noise_dbc_1mhz=-106` (2026-12-22). Until the gain control measures gain rather than colour, the bandwidth row depends on the corner's noise figures. The attempts with a gain control that measures the loop gain itself are listed at the end of this section, and the logic now has one of them.
- A cold start half a reference period off (-4 ns) with the DCO 0.84 % fast at 24.96 never locked. FB left the BBPD's window in the first cycle, so the first sign was late and pushed the DCO the wrong way. The loop then slid with its signs balanced, because a bang-bang detector on a sliding phase says early for half of each slip and late for the other half. Each time the phase crossed zero at speed, a 16-sign window straddled the crossing with balanced signs, and the gear climbed. Each climb halved the step and the integral's slew, and the integral never caught up with the error. At 24.96 the gear-0 step (0.72 % of the carrier) is also below the 0.84 % error. The model bench's saved sets missed 1 run at tt, 4 at slow (-0.84 % as well as +0.84 %) and 1 at fast.
  The fix is a frequency aid in acquisition. A single slip says which way the DCO is off, since FB has gained or lost a reference cycle. The lock detector's reference-minus-CKL count already sees it, so a change of exactly one moves the integral by acq_step >> gear_start (400 fine LSB) that way, and returns the gears to gear_start. The aid acts only while the gear is below gear_stop, and it is a CONTROL bit (see the logic's notes). We tried it first without the gear return (with the LMS in gear 8). That fixed every miss of the development set but left one at the tt set (25.6, -3.5 ns, -0.84 %). After the push the loop sat in gear 2 with a slow integral and reached tracking with the frequency still off. Stopping the gears from climbing for the rest of a window with a slip, instead of returning them, also fixed the development set, but its worst run took 18.4 us against 17.4. With the return to gear_start, every corner's set locks in every run. A push of half the step (200 LSB) did as well on the development set, and the full step was kept because it needs fewer slips for a larger error. A restart of the divider on a CKREF edge was not tried, since it would need the sequencer to see the slip through a synchroniser and would still leave the frequency error to the gears.
  These figures come from the lock sweep that `python3 -m model.figures SET.json` runs (`lock_sweep`), on the development set and the three saved sets, at the reset settings and with `--settings frequency_aid=0 lms_gear=8`, `frequency_aid=1 lms_gear=8` and `frequency_aid=0`, 2026-12-22. The same sweep with the cold-start seeds 7 and 13 in place of 201 missed no run on any of the four sets (worst locked run 12.6 to 18.3 us). With the frequency errors replaced by +-1.2 and +-1.5 %, the tt set missed 12 of 192 runs with the aid and 34 without. The 12 are the -1.5 % starts at 25.6, where the fine code ends at 2047, so the fine range and not the aid limits them. The logic bench's case slide_start shows the same kind of start on the RTL.
- The LMS now runs from gear 5 on (register field lms_gear) and holds the gears there until it has converged, which was the model setting `lms_hold_gear` before. It removes no miss by itself, but it brings the worst locked start from 17.4 to 14.7 us on the development set and from 20.5 to 18.6 us on the fast set. The fast set needs it, since its worst start takes 20.6 us with the aid alone.
- The model's gain control started on the CKL at which the LMS converged, one CKL before the RTL's, because the model updated the LMS before it looked at the LMS state. Every block of the model now sees the LMS state from before the edge, as the registers do.

### Attempts toward the bandwidth and peaking rows: a gain control that measures loop gain

The logic does not have this gain control yet. It is a study in the model only, made with the model settings `gain_dither`, `dither_target` and `dither_difference`, and `gain_window` as its window. At their defaults (0, 0, off) the model is the RTL.

In tracking, once the LMS has converged, a 15-bit LFSR (x^15 + x^14 + 1) gives a dither d = +-1 at every CKL. The proportional code moves by gain_dither x d, or by gain_dither x (d less the dither of the CKL before) with `dither_difference`, and it is held to 0 to 31. The sign of the next comparison is correlated with that dither (an early sign after a raised code counts +1, otherwise -1) over gain_window signs. A raised code shortens the rest of the period, so FB comes earlier by (1 - fb_duty) a u T_ref / f_c, where a is gain_dither, u the band's proportional unit and f_c the carrier. The mean correlation is therefore

c = (1 - fb_duty) a K u T_ref / f_c,

where K is the BBPD gain. The loop gain a cycle of the proportional path is G = Kp K u T_ref / f_c, so Kp c = (1 - fb_duty) a G measures G whatever the colour of the noise. At the end of a window Kp moves one step towards the value that brings Kp c nearest dither_target / 1024. It falls when (2 Kp - 1) c is above 2 dither_target / 1024, rises when (2 Kp + 1) c is below it, and is held to 1 to 15. In logic this is an up/down counter, a product of Kp with the count and a comparison, with no divider. For example, a = 4, fb_duty 0.5 and G = 0.125 give a target of 0.5 x 4 x 0.125 x 1024 = 256.

The first difference is used because a plain dither is white in frequency, so its phase walks until the loop pulls it back. The difference leaves each phase step for one cycle only. Its jitter share is estimated like the DCO's, as the dither's phase PSD through 1 - H of the linearised loop (`dither_psd` in model/noise.py), and it is printed as jitter_dither_ps and added to jitter_ps. In attempts 1 and 2 the share was still taken from two time-domain runs with and without the dither. That difference was too noisy (it read 0 for a dither of 2 on the development set), so it was dropped.

The target comes from the linearised loop at 3.2 GHz in the band that the band search picks (`loop_at` and `bandwidth_and_peaking` in model/figures.py and model/noise.py, ki_shift 5, Kp 1 to 15 on the three sets, 2026-12-22). K is the one solved from the whole rms at the BBPD input (0.9, 1.3 and 0.7 ps at tt, slow and fast).

| set | Kp | G a cycle | bandwidth (MHz) | peaking (dB) |
|---|---|---|---|---|
| tt | 3, 5, 6, 8 | 0.065, 0.117, 0.142, 0.189 | 2.11, 3.51, 4.22, 5.72 | 2.46, 1.67, 1.46, 1.20 |
| slow | 5, 8, 10, 12 | 0.069, 0.111, 0.139, 0.165 | 2.26, 3.40, 4.18, 4.99 | 2.51, 1.83, 1.58, 1.40 |
| fast | 2, 3, 4, 5 | 0.065, 0.107, 0.146, 0.184 | 2.06, 3.17, 4.29, 5.46 | 2.29, 1.66, 1.34, 1.15 |

At every corner 2 MHz falls at a G of about 0.065 and 5 MHz at about 0.165, which agrees with the 0.07 to 0.17 that the logic bench uses, and 3.5 MHz falls at 0.11 to 0.12. The linear loop needs G above about 0.09 for 2 dB. We aimed at G = 0.12 to 0.14. Note that the logic bench takes K as 0.8 / bbpd_sigma_s, from the BBPD's own noise alone. In these sets the whole rms at the BBPD input is 8 to 16 times bbpd_sigma_s, so the two definitions of G agree only for a loop with no other noise.

Every attempt below ran `python3 -m model.figures tests/cases/logic_parameters_C.json --settings S` on 2026-12-22, with `--set fine_lsb_hz=F prop_unit_hz=P` for the DCO gain times 0.7 and 1.4, with F and P (Hz) as below.

| set | F, P at 0.7 | F, P at 1.4 |
|---|---|---|
| tt | 42270, 7301 | 84540, 14602 |
| slow | 39389, 6400 | 78778, 12800 |
| fast | 48525, 8960 | 97050, 17920 |

 The bandwidth is given over the five cases, jitter_ps is followed by the dither's share, and lock_us counts as missed above 20 us.

| attempt | settings S besides dither_difference=1 |
|---|---|
| 1 | gain_dither=4 dither_target=240 gain_window=8192 |
| 2 | as 1, with fine_sigma_delta=1 ki_shift=7 |
| 3a | gain_dither=4 dither_target=280 gain_window=8192 fine_sigma_delta=1 ki_shift=7 |
| 3b, 4 | gain_dither=4 dither_target=280 gain_window=8192 fine_sigma_delta=1 ki_shift=6 |
| 5 | gain_dither=4 dither_target=256 gain_window=32768 fine_sigma_delta=1 ki_shift=6 |
| 6 | gain_dither=3 dither_target=192 gain_window=32768 fine_sigma_delta=1 ki_shift=6 |

| attempt | set | DCO gain | Kp held (five cases) | bandwidth (MHz) | peaking (dB) | jitter_ps (dither) | spur_dbc | lock_us |
|---|---|---|---|---|---|---|---|---|
| 1 | tt | 1.0 | 6, 5, 6, 6-7, 5-6 | 4.99 to 6.76 (missed) | 5.04 (missed) | 0.71 (0.11) | -45.6 | 15.7 |
| 1 | slow | 1.0 | 9-10, 10-11, 7-8, 10-11, 6-7 | 4.61 to 5.60 (missed) | 3.96 (missed) | 0.90 (0.13) | -53.6 | 14.5 |
| 1 | fast | 1.0 | 3-4, 3, 3-4, 3-4, 3 | 3.82 to 7.57 (missed) | 5.94 (missed) | 0.67 (0.15) | -53.6 | 18.2 |
| 2 | tt | 1.0 | 5, 4-5, 6-7, 6-7, 5 | 2.21 to 4.04 | 1.80 | 0.66 (0.06) | -46.5 | 17.4 |
| 2 | slow | 1.0 | 7-8, 11-12, 8, 7-8, 8-9 | 2.35 to 3.89 | 1.07 | 0.77 (0.09) | -54.9 | 16.8 |
| 2 | fast | 1.0 | 3-4, 3-4, 3, 3-4, 2-3 | 1.86 to 2.73 (missed) | 0.96 | 0.56 (0.07) | -57.3 | 20.8 (missed) |
| 3a | fast | 1.0 | 4, 3-4, 3, 5-6, 3 | 2.73 to 5.17 (missed) | 0.96 | 0.54 (0.13) | -57.0 | 20.8 (missed) |
| 3b | fast | 1.0 | 4-5, 3-4, 4, 4, 3 | 2.93 to 4.59 | 1.32 | 0.50 (0.15) | -56.2 | 19.7 |
| 3b | tt | 1.0 | 6-7, 6-7, 6-7, 6-7, 5-6 | 3.15 to 4.26 | 1.79 | 0.61 (0.12) | -46.9 | 15.8 |
| 4 | tt | 0.7 | 11-12, 9-10, 10-11, 9-10, 12-13 | 3.81 to 5.39 (missed) | 1.40 | 0.61 (0.08) | -46.6 | 17.6 |
| 4 | tt | 1.0 | 6-7, 6-7, 6-7, 6-7, 5-6 | 3.15 to 4.26 | 1.79 | 0.61 (0.12) | -46.9 | 15.8 |
| 4 | tt | 1.4 | 5-6, 4, 4, 6-7, 4-5 | 3.24 to 5.82 (missed) | 1.59 | 0.64 (0.15) | -46.7 | 14.7 |
| 4 | slow | 0.7 | 15, 15, 15, 15, 13 | 3.24 to 3.81 | 1.42 | 0.79 (0.07) | -54.9 | 15.9 |
| 4 | slow | 1.0 | 14-15, 10-11, 9-10, 9-10, 8-9 | 2.98 to 4.95 | 1.16 | 0.81 (0.09) | -54.2 | 14.8 |
| 4 | slow | 1.4 | 7-8, 7-8, 6-7, 6-7, 6 | 2.89 to 4.25 | 1.18 | 0.78 (0.13) | -55.3 | 14.3 |
| 4 | fast | 0.7 | 5-6, 5, 5, 7-8, 6 | 3.10 to 4.95 | 1.28 | 0.48 (0.09) | -56.8 | 19.9 |
| 4 | fast | 1.0 | 4-5, 3-4, 4, 4, 3 | 2.93 to 4.59 | 1.32 | 0.50 (0.15) | -56.2 | 19.7 |
| 4 | fast | 1.4 | 3, 3, 2-3, 3-4, 3 | 2.73 to 4.75 | 1.16 | 0.55 (0.19) | -56.2 | 18.6 |
| 5 | tt | 0.7 | 9, 8, 11, 14, 11 | 3.48 to 5.34 (missed) | 1.41 | 0.59 (0.08) | -45.8 | 17.6 |
| 5 | tt | 1.0 | 6, 6, 6, 7, 6 | 3.57 to 4.13 | 1.79 | 0.61 (0.11) | -46.8 | 15.8 |
| 5 | tt | 1.4 | 4, 4, 5, 5, 4 | 3.20 to 4.44 | 1.70 | 0.60 (0.15) | -46.3 | 14.7 |
| 5 | slow | 0.7 | 15, 15, 15, 15, 15 | 3.24 to 3.91 | 1.23 | 0.78 (0.06) | -54.1 | 15.9 |
| 5 | slow | 1.0 | 13, 11, 13, 9, 9 | 3.10 to 4.70 | 1.32 | 0.79 (0.10) | -52.6 | 14.8 |
| 5 | slow | 1.4 | 8, 6, 6, 7, 6 | 3.19 to 4.01 | 1.29 | 0.78 (0.13) | -53.4 | 14.3 |
| 5 | fast | 0.7 | 5, 5, 4, 5, 5 | 2.78 to 3.83 | 1.31 | 0.51 (0.10) | -55.6 | 19.9 |
| 5 | fast | 1.0 | 4, 4, 3, 4, 3 | 2.85 to 3.89 | 1.21 | 0.51 (0.14) | -55.9 | 19.7 |
| 5 | fast | 1.4 | 3, 3, 2, 3, 2 | 2.62 to 4.14 | 1.39 | 0.55 (0.19) | -57.3 | 18.6 |
| 6 | tt | 0.7 | 7, 9, 9, 10, 10 | 2.91 to 4.85 | 1.46 | 0.62 (0.05) | -46.3 | 17.6 |
| 6 | tt | 1.0 | 6, 6, 6, 7, 6 | 3.44 to 4.19 | 1.82 | 0.59 (0.08) | -46.7 | 15.8 |
| 6 | tt | 1.4 | 4, 5, 5, 5, 4 | 3.20 to 4.41 | 1.63 | 0.60 (0.11) | -46.0 | 14.7 |
| 6 | slow | 0.7 | 15, 13, 15, 15, 14 | 3.35 to 3.90 | 1.40 | 0.79 (0.05) | -53.7 | 15.9 |
| 6 | slow | 1.0 | 13, 9, 9, 9, 8 | 3.11 to 4.49 | 1.21 | 0.79 (0.07) | -54.5 | 14.8 |
| 6 | slow | 1.4 | 9, 6, 6, 6, 6 | 2.89 to 4.59 | 1.40 | 0.78 (0.09) | -54.2 | 14.3 |
| 6 | fast | 0.7 | 5, 5, 4, 5, 4 | 2.73 to 3.35 | 1.28 | 0.51 (0.07) | -55.7 | 19.9 |
| 6 | fast | 1.0 | 4, 4, 3, 3, 3 | 2.59 to 3.90 | 1.32 | 0.53 (0.09) | -55.9 | 19.7 |
| 6 | fast | 1.4 | 3, 3, 2, 3, 2 | 2.69 to 4.11 | 1.06 | 0.53 (0.15) | -56.4 | 18.6 |

Attempt 1 shows that the estimator works. Kp now follows the loop gain of each set (5 to 7 at tt, 6 to 11 at slow, 3 to 4 at fast, close to the linear figures above), where the lag-one correlation drove Kp to 15 at slow and fast. The loop as built still ran 1.3 to 2.5 times the linear bandwidth at the same Kp with up to 5.9 dB of peaking, which is the fine code's second bang-bang path of the finding above. The sigma-delta with ki_shift 7 (attempt 2) brought every peaking under 2 dB, but the fast set's high band fell to 1.86 MHz, and its cold start took 20.8 us, most likely because the slower integral takes longer over the last of the frequency error. With ki_shift 6 the cold start came back to 19.7 us (attempt 3b).

In attempt 4 a window of 8192 signs left a scatter in c of about 1/sqrt(8192), 18 % of c at Kp 5, so Kp wandered by one step around its target and the bandwidth is judged at the far end. A window of 32768 (attempt 5) held one Kp in every case. What was left is the tt set at 0.7 times the DCO gain, whose low band settled at Kp 14 and 5.34 MHz. With a dither of 4 in the difference form the code swings by up to 8, so above Kp 7 the held code is clipped at 0 or 31 in some cycles. The clipped dither moves the phase less, c reads low, and Kp climbs further. A dither of 3 with the target scaled to 192 (attempt 6) clips above Kp 9 and gave 2.91 to 4.85 MHz on that case.

Attempt 6 meets the bandwidth, peaking, jitter, spur and cold-start rows in all 45 cases (five cases, three sets, three DCO gains), with one register setting. Its bandwidth spans 2.59 to 4.85 MHz, its peaking is at most 1.82 dB, jitter_ps is 0.51 to 0.79 ps, the spur is -46.0 dBc or lower and lock_us is at most 19.9 us. The margins are thin in places: 1.82 dB at tt, 4.85 MHz at tt with 0.7 times the DCO gain, and 19.9 us at fast. At slow with 0.7 times the DCO gain Kp sits at its limit of 15 in three cases, so a weaker DCO there would leave the range. Each figure is from one seed.

A second seed on the tt set at attempt 5's settings (`--seed 2`) gave Kp 5 to 6, 3.01 to 3.88 MHz and at most 1.40 dB, against 3.57 to 4.13 MHz and 1.79 dB with seed 1.

The cost in jitter is the dither's share, 0.05 to 0.19 ps rms over every attempt from 3a on (0.05 to 0.15 ps in attempt 6). It adds in quadrature to totals of 0.5 to 0.8 ps, well inside 2 ps. The jitter_ps of these attempts is lower than the sign-off run's figures because the sigma-delta removes most of the quantisation share. The dither itself does not move the spur or the cold start. Attempt 1 gives the same lock_us as the sign-off run's model bench (15.7, 14.5 and 18.2 us). The dither starts only after the LMS has converged, and Kp moves one step a window (262 us at 32768 signs), so from its reset value of 4 it can take up to 2.9 ms to reach 15. Each run of these settings took 60 to 175 s of CPU against about 25 s, because the settling part of a tracking run is 16 windows.

Open points for the logic: the proportional code needs room for Kp and the dither together (a sixth bit, or a separate dither capacitor), since Kp reaches 15 at slow with 0.7 times the DCO gain, and the result depends on the sigma-delta on the integral's fraction and on ki_shift 6 as well as on the dither.

### The gain control in the logic

The logic now has this gain control, and the model's defaults are the RTL's (see Logic in the model and the logic notes, Gain control). Three things differ from attempt 6.

- The dither is one fine LSB in the first-difference form, on the fine code, rather than 3 proportional units on the proportional code. At Kp 15 the proportional code already spans 1 to 31, so it had no room left for the dither. A fine LSB is 5.4 to 6.2 proportional units at the three corners, so the target becomes 368 for the same G of about 0.125 (G = 0.124, 0.117 and 0.133 at tt, slow and fast).
- The windows start at 2048 signs and double up to 16384. After each short window Kp goes straight to the value nearest the target, one step every other CKL from five CKL after the window (as rtl/gain_control.sv does since the flow note's attempt 12), and from the first full window on it moves one step a window. The fine dither correlates about twice as strongly as the 3-unit one, so a 16384-sign window scatters about as little as the 32768 of attempt 6. In the logic bench's dco_gain cases Kp made its last move 113 and 244 us after the lock claim, where one step a 32768-sign window from reset took up to 2.9 ms.
- A tracking run settles for the short windows and four full ones (79 872 cycles) rather than 16 windows, so loop_figures takes 43 to 51 s of CPU at a corner.

Attempt 7 is this design at the reset settings, run as `python3 -m model.figures tests/cases/logic_parameters_C.json` on 2026-12-23 (commit 0a3d830), and the model bench then gave the same figures on its own fits (`signoff sim signoff/hemclock.toml model --corner C --out DIR`, 2026-12-23, same model). Every case held one Kp over its measured record.

| corner | Kp (five cases) | bandwidth (MHz) | peaking (dB) | jitter_ps (dither) | spur_dbc | lock_us | model bench CPU (min) |
|---|---|---|---|---|---|---|---|
| tt | 7, 5, 6, 7, 5 | 2.95 to 4.09 | 1.60 | 0.64 (0.15) | -46.3 | 15.8 | 4.47 |
| slow | 8, 8, 8, 11, 7 | 2.86 to 3.87 | 1.26 | 0.78 (0.16) | -53.1 | 14.8 | 4.25 |
| fast | 3, 4, 3, 4, 3 | 2.79 to 3.89 | 1.16 | 0.53 (0.17) | -55.6 | 19.7 | 4.47 |

Every row that the model bench judges is met at every corner: bandwidth 2 to 5 MHz, peaking 2 dB, jitter 2 ps, spur -40 dBc and its stretch goal of -45, and cold start 20 us with no run missed of 240. The thin margins are the cold start at fast (19.7 us, as in attempts 3b to 6, set by ki_shift 6) and the spur's stretch goal at tt (-46.3 dBc). The DCO gain was not scaled in these runs. At tt with the DCO gain at 0.7 and 1.4 times, the logic bench's dco_gain cases settle the RTL at Kp 7 and 4, and the model measures 3.0 and 3.4 MHz with 1.2 and 1.0 dB there (logic bench notes, Results).

## What the model leaves out

- Flicker noise of the DCO, DTC and refbuf appears only in the linear estimate, and the time-domain runs use white sources.
- DCO phase noise is one 1/f^2 level and corner for every band, in time units independent of the carrier.
- The code path from CKL to the banks and to the DTC is taken as settled at CKL (66 ps at tt), and the DCO retunes at once.
- The band search counts with the DCO at fine code 1024. The DCO is not moved by temperature or supply during a run.
- The cold start's frequency error is a step in the DCO at loop close, standing for whatever error the counts leave.
- Jitter shares other than the residual and the quantisation go through the linearised loop, whose bandwidth is lower than the loop's as built (see the findings). On the development set the time-domain run gave 0.62 ps against the estimate's 0.69 ps, and both are printed.
