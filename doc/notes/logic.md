# Loop logic

The logic of the loop is one top, `hemclock_logic`. Its datapath (`loop_logic`: the PI filter with its acquisition gears, the MASH 1-1, the DTC path and the divider control) runs on CKL, the falling edge of FB, which in lock comes about 4 ns after each comparison, so the BBPD sign has settled and the DTC chain is idle whenever the logic moves. The LMS, the gain control and the CKL half of the lock detector run on CKL as well. The register block, the sequencer, the band search and the watchdog run on CKREF. The CKL side reads one applied copy of the settings, which changes only while restart holds FB, and status comes back through two-flop synchronisers.

Every comparison is handled the same way. At CKL the sign (`early`) is registered once (`sign`), the proportional code decoded from it leaves the logic, and the MASH steps once. The next CKL moves the integral and the fine code by that sign. The modulus of that step is registered on the next FB rising edge as P<3:0> and the group g. The transistor divider reads P before its re-timer (TO_RT), so a value registered on an FB rising edge is counted from the following FB rising edge on. The residual of the same step is scaled into the DTC code and registered on the next CKL, so that the DTC moves CKD on the same reference edge at which the divider moves FB. The DTC code and the modulus that belong to reference edge k+1 both come from the MASH step at CKL of cycle k-2.

For MASH step j, with FB rise k compared against CKD k and CKL k following FB rise k:

| edge | modulus m(j) | residual r(j) |
|---|---|---|
| CKL j | computed by the MASH | computed by the MASH |
| FB rise j+1 | registered as P and g | |
| CKL j+1 | | DTC code registered, leaves the logic |
| FB rise j+2, CKD j+2 | read by the divider, counted until FB rise j+3 | code captured by the DTC |
| FB rise j+3, CKD j+3 | FB carries the phase of m(j) | CKD delayed by r(j) |
| CKL j+3 | | the sign of this comparison is registered |
| CKL j+4 | | that sign meets r(j) in the LMS |

The proportional code acts on the DCO at the CKL after the comparison, and the integral and fine code one CKL later. The LMS, the gain control and the lock detector read the same sign register.

## Ports of hemclock_logic

| port | direction | clock | meaning |
|---|---|---|---|
| ckref | in | | 125 MHz reference, the clock of the register block, sequencer, band search and watchdog |
| fb | in | | divider output; CKL is ~fb |
| early | in | CKL | BBPD sign, 1 when FB came before CKD |
| rst_n | in | | asynchronous reset, active low |
| reg_write | in | CKREF | writes reg_wdata to reg_address on a rising CKREF edge |
| reg_address[3:0] | in | CKREF | register address, for writes and reads |
| reg_wdata[15:0] | in | CKREF | write data |
| reg_rdata[15:0] | out | none | the register at reg_address, combinational |
| p[3:0], g[1:0] | out | FB rising | divider modulus N - 16 and Gray group |
| restart | out | CKREF falling | holds the divider |
| dtc[10:0] | out | CKL | DTC code |
| fine[10:0], prop[4:0] | out | CKL | DCO fine and proportional codes |
| band[4:0] | out | CKREF | DCO coarse band |
| locked | out | CKREF | lock flag |
| cal_failed | out | CKREF | the band search found no band for the target |

## Register map

The register table is in the datasheet (Registers).

Some reset values changed after the first issue of this map: DTC_OFFSET from 0 to 633 (so that the LMS shift of the DTC code is not clipped, see DTC gain LMS), lock_windows from 2 to 1 (the flag came 4 us after tracking, where 2 us is enough with 256-sign windows), and ki_shift from 5 to 6 with the sigma-delta (see Loop filter and gears). Fields were added in bits that used to read 0: CONTROL.aid, CONTROL.sigma_delta and ACQ_STEP.lms_gear. GAIN_TARGET held the lag-one correlation's target and dead band (reset 0 and 8) until the gain control below replaced it.

Reads of 0x5, 0x6 and 0xD come from a CKREF copy of a snapshot that the CKL side takes every 16 CKL (see Clock crossings), so the two halves of the DTC gain can come from different snapshots while the LMS runs.

## Sequencer

The sequencer runs on CKREF. It leaves reset in START and brings the loop up in this order.

| state | code | divider | loop | leaves after | next |
|---|---|---|---|---|---|
| START | 0 | held | open | one cycle; in direct mode it restarts the divider as RESTART does | BIAS_WAIT, or ACQUIRE in direct mode |
| BIAS_WAIT | 1 | held | open | 63 cycles (0.5 us), released on the falling edge of the last | BAND_SEARCH, or RESTART when band_search is 0 |
| BAND_SEARCH | 2 | runs at N_int | open | the search (2.8 us) and the refine (3.1 us a count, one to three counts) | RESTART, or FAILED |
| REFINE | 3 | runs at N_int | open | the refine alone, after a write | RESTART, or FAILED |
| RESTART | 4 | held | closed | the clear and restart_cycles rising edges, released on the next falling edge | ACQUIRE |
| ACQUIRE | 5 | runs | closed | 4 cycles and the gear at gear_stop | TRACK |
| TRACK | 6 | runs | closed | an apply, or the watchdog | |
| FAILED | 7 | runs at N_int | open | an apply, or reset | |
| APPLY | 8 | held | open | the refine decision, then the clear for a refine | RESTART, or REFINE |
| IDLE | 9 | held | open | enable set | START |

CONTROL.enable at 0 sends every state to IDLE, where restart holds FB. In the directed testbench (see Verification) a cold start reached the lock flag after 16.2 us. Most of it is the band search with two refine counts, and the gears wait in gear 5 until the LMS has converged.

Every applied write goes through a restart of the divider, so the CKL side only ever sees settings that were still while its clock was stopped (see Settings crossing). A write in ACQUIRE or TRACK drops the lock flag and goes to APPLY, where restart holds FB. On the second CKREF edge there, the sequencer decides whether the band must be refined. The distance is `(fine - 1024) + (new word - applied word) / 512` in fine LSB, where fine is the live fine code, which restart holds still by then. For example, a write from 25.60 to 25.64 while the fine code sits at 1040 gives 16 + 80 = 96, so no refine, while a write to 26.24 gives 1296. A refine is needed beyond 256 LSB, and only when the word changed, the band search is on and direct mode is off.

- Without a refine, the copy takes the written settings with the loop closed and, in place of the fine preset, the live fine code (unless PRESET was written), and RESTART follows. The DCO therefore keeps its frequency through the restart, and the loop re-acquires from gear_start at the phase that the release sets. The fine code taken carries the gain control's dither of up to 2 LSB.
- With a refine, the copy takes the settings with the loop open, the CKL side is cleared, and the divider is released into REFINE, which counts at the new word from the present band. RESTART then closes the loop from the fine preset.

A write in BAND_SEARCH, REFINE or FAILED starts again from START. In direct mode no band search runs, so every write restarts without a refine. A write while restart is held (START, BIAS_WAIT, RESTART, APPLY, IDLE) is taken by the copy on the next edge and delays the release until then.

The CKL side (filter, MASH, gears, the LMS's steps and convergence, the gain control's windows, the lock detector) is cleared for two CKREF cycles by datapath_clear. The sequencer raises the clear only on an edge where restart already holds FB, so the DCO codes never move while FB runs, and it releases restart at least one falling edge after the clear ends. The LMS gain and Kp are kept.

Restart is a falling-edge flop that drives only the port, which gets half a CKREF period less its 2 ns outside. The CKREF logic never reads it: at every rising edge it equals the present hold_divider, which the sequencer uses instead.

The wait and restart counters run behind the clock gate, which stops them in TRACK until a write, the watchdog or a cleared enable moves the state.

The lock output is high only in TRACK, and only while the CKL side holds its flag and no write waits. cal_failed is high in FAILED.

## Band search and refine

FB rising edges are counted on FB by a 2-bit Johnson counter (`fb_gray`), whose four states are a Gray code, so one bit moves an edge. CKREF reads it through two flops (`gray_first`, then `gray_second`) and a third register keeps the previous read, so the difference of two reads is the number of edges in that reference cycle. FB stays below 240 MHz (3.6 GHz over an N_int of 16 or more), so a difference of 3 never arises, though it is counted correctly. The MASH is stopped while the loop is open, so the divider counts N_int. After each band change four cycles pass before the window opens.

Each window counts DCO cycles: every reference cycle adds N_int for each FB edge it saw. The count starts from minus its target minus one, so at the end of a window of W reference cycles it holds e - 1, where

e = C x N_int - T,

C is the number of FB edges and T the target in DCO cycles. A positive e means the DCO is fast, and the sign bit of the count gives the comparison with no further step. The count is 15 bits and spans e from -16384 to 16383, which holds every DCO below twice its target, and a dead DCO (e = -T) as well.

The targets are taken from the word, which is static while the search runs. Only the band step needs an adder.

| target | bits | formed as | at 25.6 |
|---|---|---|---|
| T over 64 cycles | 11 | word[24:14] | 1638 |
| T over 384 cycles | 14 | word[24:12] + word[24:13], the second added in the second settle cycle | 9829 |
| S, one band step of 0.55 % over 384 cycles | 7 | word[24:19] + word[24:23] | 54 |
| N_int | 5 | word[24:20] | 25 |

The search is a 5-bit successive approximation. It starts with band 16 and tries each bit from bit 4 down, counting over W = 64. The bit on trial is the lowest set bit of the band. When e > 0 the DCO is fast and the bit is cleared, otherwise it stays set. For example, 66 edges at 25.6 give e = 66 x 25 - 1638 = 12, and the bit is cleared. A count over 64 cycles resolves about 1.5 %, so the result can be two or three bands off, which the refine corrects.

The refine counts over W = 384 at the band found and moves by k bands against the sign of e, where k is the nearest whole number of steps in |e| with a tie rounding down, at most 7. It uses the same adder as the count, one step a cycle: the count is turned into |e|, then |e| - S/2 - 1 is formed (S/2 rounded down), and S is taken away while the result stays at or above zero. Each subtraction also moves the band by one, and the rounding stops at band 0 or 31. A count of 397 edges at 25.6 gives e = 9925 - 9829 = 96, so 96 - 27 - 1 = 68, then 68 - 54 = 14 and 14 - 54 < 0, and the band moves down by 2. The refine counts again at the new band, and once more if that count still moved it. It keeps the count with the smallest |e| (held to 511 in 9 bits; a kept value of 511 gives way to any later count, and an equal one stays) and ends at its band. It fails (FAILED, cal_failed high, no lock claimed) when the band kept is 0 with e > 2S, or 31 with e < -2S, that is when the target lies more than two band steps beyond the end bands.

A search count takes 69 cycles (settle, window and decision). A refine count takes 388 + 4 + k cycles: settle and window, then the magnitude, the offset by S/2 with the comparison against the kept count, the last rounding test and the decision, with k the moves made.

The CKREF registers run on the clock gate `gate` (`clock_gate`), enabled while the search runs and whenever start, refine or abort is high, so the first edge of a start is never lost. The kept count has a gate of its own (`kept_gate`), which opens only on the cycle that replaces it. The FB counter advances only while bit 2 of the phase is high (the windows and the decisions). It samples that flop directly. This is safe because the bit changes only outside the windows, where a missed or doubled edge is never counted.

| register | clock | bits | note |
|---|---|---|---|
| search.fb_gray | FB | 2 | the only registers on FB |
| search.gray_first | CKREF, gated | 2 | first stage of the synchroniser, named in the SDC |
| search.gray_second, seen_previous | CKREF, gated | 4 | |
| search.count | CKREF, gated | 15 | |
| search.phase, timer, pass, band, fast, failed | CKREF, gated | 21 | |
| search.kept_magnitude, kept_fast, kept_band | CKREF, kept_gate | 15 | |

The path from `search.phase[2]` to `search.fb_gray` crosses from CKREF to FB and needs an exception of its own in the SDC, as does the FB to CKREF path into `search.gray_first`.

Compared with the form before it, which summed the error in sixteenths of a DCO cycle, the sign of e is the same, because C x N_int is a whole number. The changes are in the refine. The error is in whole DCO cycles, T over 384 cycles is up to one cycle below 384 x word / 2^20, S is 2.125 times N + alpha rounded down (2.109 before), ties of the rounding go down, and the kept magnitude is held to 511. A refine count also takes two cycles more, and at an end band it takes only the moves it made. On the cases of tests/test_band_search_rtl.py every band and verdict is the same as before. The cold starts and refines took 2 to 6 cycles more, and the four targets beyond the end bands 5 cycles fewer or 1 cycle fewer.

With `yosys -p "read_slang rtl/clock_gate.sv rtl/band_search.sv --top band_search; synth -top band_search; dfflibmap -liberty LIB; abc -liberty LIB; stat -liberty LIB"` on the typical Liberty of the kit (Yosys 0.69) the module went from 1271 cells (143 flip-flops) to 540 cells (59 flip-flops and the two latches of the clock gate models). That is above its budget of 400 cells. The shared adder with its five operand sources takes about 220 of them. The timing at slow has not been checked.

tests/test_band_search_rtl.py runs the module in Icarus around a behavioural DCO (0.55 % bands) for cold starts, refines and targets beyond both end bands, two of them far out (a word of 16.2 and of 31.9). It feeds the FB edges that the RTL counted in each window to the model's search and requires the same target and error at every window, the same band step, band, verdict and number of cycles.

## Lock detector and watchdog

The CKREF side keeps an 8-bit Gray count of reference cycles that is never cleared. The CKL side reads it through two flops and subtracts its own count of CKL edges. In lock CKL comes about 5 ns after CKREF, well away from every CKREF edge, so the difference is exact and constant, and any slip changes it. A CKL within about 1 ns of a CKREF edge would read the count on either side of that edge.

The CKL side judges windows of 256 signs. A window is good when the difference did not change during it, |2 x early - 256| <= balance, and the gear is at gear_stop. The flag rises after lock_windows good windows in a row. It drops at once when the difference changes, at the end of a window that is not good, and with the clear of every restart. fine_limit is raised while the fine code is below Kp or above 2047 - Kp.

A change of the difference by exactly one is also registered as slip_ahead (down by one, so FB gained a reference cycle and the DCO is fast) or slip_behind (up by one), high for one CKL. A larger jump means a stopped or held divider and raises neither. The frequency aid uses them.

The CKL count moves by one on every CKL, so the change of the difference is the reference count's advance since the CKL before, less one. The logic keeps the last reference count rather than the last difference and compares that advance alone (1 when nothing slipped, 0 for slip_ahead, 2 for slip_behind), which takes one subtraction off the slip's path. Only bit 0 of the CKL count is left, for the watchdog. The slip flags' next values are outputs too, for the aid's register in the top.

The watchdog on CKREF follows bit 0 of the CKL count through two flops. When that bit has not changed for 8 reference cycles while the divider runs, the sequencer drops the flag and starts again from START, which clears the CKL side once restart holds FB. A write that waits meanwhile is taken by the copy during that restart. In direct mode it only drops the flag and sends the sequencer back to ACQUIRE, without a clear or a restart, because the divider benches hold the divider from outside.

## DTC path

The DTC code of MASH step j is formed from the MASH's own residual register, r(j) after CKL j, and registered on CKL j+1 with the offset, the LMS shift and the clamp included. It therefore leaves the logic on the same CKL as the modulus of that step reaches the divider, as in the table above. The residual enters the product with 12 of its 20 fraction bits (1.12, 13 bits) and the gain as 10.3 (13 bits), so the product has 15 fraction bits and is rounded at bit 14:

`code = clamp(((r[20:8] x gain + 2^14) >> 15) + dtc_offset + ((centre - gain + 4) >> 3), 0, 2047)`

Here centre is the written gain at 10.3. The 8 dropped residual bits are worth at most 0.1 LSB at a gain of 400, well below the code's own rounding. For example, r = 1.25 periods at 390.625 LSB per period gives 5120 x 3125 = 16 000 000, which rounds to 488 before the offset.

The residual's upper nine digits (from the MASH's next residual, so they equal the residual register after the same edge), a copy of the gain and three times the gain are registered one CKL ahead of the code, and so is the sum of the offset plus the shift, the rounding bit and the partial products of the two lowest digits (`low_terms`). The product and the shift therefore always use the same gain. A code registered on CKL k-2 for CKD k carries the gain from before CKL k-3. What is left between the CKL registers and the code register is the radix-4 product's other five partial products, which the digits select from the gain copies, a carry-save tree of six terms (three levels), one adder and the clamp. Registering the digits in place of the selected partial products saves flip-flops and puts the selection (a 4-to-1 mux) in front of the tree. With all seven partial products and the offset the tree had eight terms and four levels, which missed the slow corner by 0.17 ns in the routed logic (flow note, attempt 20).

Until the second CKL after reset the port shows the code of one period, `((gain + 4) >> 3) + offset + shift` held to 0 to 2047, so the DTC holds the same code from the restart to the first CKD that the pipeline serves. The gain input must therefore be the gain that the LMS holds after the next CKL. A DTC_GAIN write applied during a restart reloads the LMS on the first CKL, so the top feeds the written gain while the LMS reloads, and the LMS gain otherwise. From the second CKL on the port is the register. The path from the LMS gain through the start code to the port is live only before the second CKL.

Cells of the modules alone, mapped with `yosys -q -p "read_slang rtl/hemclock_pkg.sv rtl/mash11.sv rtl/dtc_path.sv rtl/modulus_reg.sv rtl/gear_control.sv rtl/pi_filter.sv rtl/loop_logic.sv rtl/lms.sv rtl/gain_control.sv --top MODULE; synth -top MODULE; dfflibmap -liberty LIB; abc -liberty LIB; stat"` with the typical Liberty (sg13g2_stdcell_typ_1p20V_25C), 2026-12-23:

| module | commit 292ca47 | commit 040fccc |
|---|---|---|
| dtc_path | 2348 | 1080 |
| lms | 355 | 319 |
| gain_control | 1112 | 1105 |
| loop_logic (with dtc_path) | 4577 | 3168 |

The logic bench (`python3 benches/logic_bench.py`, after `make logic`) passed all 19 cases on commit 040fccc with no unknown output, in 4.2 CPU minutes (2026-12-23).

A quick mapping of the whole logic at the slow Liberty, with a rough placement and flow/constraint.sdc, met 6 ns on every path from the CKL registers to the code register and to the offset register. It is an estimate, not a run of the flow. Two paths of these modules still missed there. The first is the start code's path from the settings copy and the LMS gain to the dtc port. The copy's part is now a false path in the SDC, and the same estimate then put the dtc port at -2.39 ns instead of -3.17 ns, all of it from the LMS gain, which can change on the first CKL (see Where the timing contract is not followed). The second runs inside the gain control, from Kp through the 4 by 18 product and the threshold comparison back to Kp.

## DTC gain LMS

The LMS is sign-sign. At every CKL from gear lms_gear on (reset 5, or gear_stop if that is lower) it takes the registered sign and the residual r that delayed the CKD of that comparison (see the table above), and the gain moves by mu in the direction `early XOR (r > 1 period)`, so that a gain that is too low rises. A residual within 1/16 period of 1 gives no step. The step starts fast, mu = 2 DTC LSB per period, and drops to mu = 1/8 LSB per period after two 64-comparison windows in a row in which the steps up and down differ by 8 or less. The gain is kept as 10 integer and 3 fraction bits and held to 0 to 1023.875. Ten integer bits reach the whole code range at a residual of two periods, and three fraction bits hold the slow step exactly, where a 12-bit gain would have had to double it. The loop_logic output carries only the two flags (r above one period, r within 1/16 of it) through three flops, not the residual.

The residual averages one period, so a gain change alone would also move the mean CKD delay, by one LSB for each LSB per period. At the fast step that is a phase ramp of about 1 ps a cycle, which the tracking gear can't follow, and the lock windows then fail on their balance. The DTC code is therefore shifted by the difference between the written gain and the LMS gain, `code = r x gain + dtc_offset + round(dtc_gain register - gain)`, so the mean code stays at the register's gain plus dtc_offset. The reset values put it at 1024, which leaves room for the full swing of r x gain at any gain up to 1023 LSB per period. With the LMS off the shift is zero and the code is the one of the loop benches.

Until the LMS has converged, the gears stop at lms_gear rather than gear_stop, so the loop reaches tracking and the lock detector only with a settled DTC gain. The LMS then goes on at the slow step in every gear from lms_gear up. Starting it in gear 5 rather than in tracking brought the model's worst cold start from 17.4 to 14.7 us on its development set and from 20.5 to 18.6 us on the fast set that the model bench saved. On the fast set the lock flag now comes 2.4 to 4.6 us after that lock, because it waits for tracking, where before it could rise while the LMS was still on its fast step. With the LMS off, or with lms_gear at gear_stop or above, the gears run to gear_stop as before.

The gain leaves reset at 390.625 LSB per period at every corner, and is reloaded from DTC_GAIN only when that register is applied. A RESTART keeps the gain and starts the fast step again. With the LMS off the DTC path uses the register. The register keeps its 20-bit format with 8 fraction bits, and hemclock_logic cuts it to 10.3 where it enters the LMS and the DTC path. Reads of DTC_GAIN give the LMS gain with five zero bits below it, or the register itself with the LMS off.

The LMS and the gain control's correlation take the sign from a CKL register, so they act on comparison k at CKL k+1. The residual flags and the LMS run condition are held one CKL longer to match, and the gain control takes the dither that a sign answers from its LFSR, so every sign still meets the residual and the dither that it answers. The LMS therefore settles and hands over to the gain control one CKL later than before.

## Gain control

The gain control sets Kp from a measurement of the loop gain. A 15-bit LFSR (x^15 + x^14 + 1, seed 0x4A3B) steps on every CKL and gives d = +-1 from its bit 0. While the gain control runs, the fine code carries the first difference of d on top of the filter's own value, an offset of -2, 0 or +2 LSB. The phase of FB therefore moves by d fine-LSB steps of one cycle each, and the sign of the next comparison answers it. That sign reaches the gain control through the sign register, two CKL after the dither that it answers, which is bit 2 of the LFSR by then. The mean c of the agreements (an early sign after a raised code counts +1, otherwise -1) is

c = (1 - fb_duty) K F T_ref / f_c,

where K is the BBPD gain at whatever noise the loop has, F the fine LSB and f_c the carrier. The loop gain a cycle of the proportional path is G = Kp K u T_ref / f_c with u the proportional unit, so Kp c = (1 - fb_duty) G F / u. Kp is set to the value that puts Kp c nearest target / 1024, held to 1 to 15.

Each window counts W = 512 << field signs. Two 14-bit counters do the work. The position counts the signs, and the window ends when its low 9 + field bits are all ones. The excess starts at -8192 and steps by 2^(5 - field) for each agreement, so that at the end of every window it holds (agreements - W / 2) x 2^(5 - field) on the same scale of 8192 for c = 1. The window's last sign is left out of the excess, which keeps it below 8192 even when every sign agrees, at a cost of one sign in W. A divisor of zero or less means no correlation and gives the largest Kp.

After the window the position holds the remainder, which starts at the target, and a restoring division by the excess takes one quotient bit a CKL for five CKL. Each step subtracts the excess where it fits and doubles the remainder, so no shifter is needed, and one adder serves both the position's count and the division. The quotient is Q = floor(16 target / excess), and Q / 2 is the Kp at which Kp c equals target / 1024. On the sixth CKL after the window Kp takes round(Q / 2), held to 1 to 15, and the next window's first sign is counted on the seventh. For example, a full window of 16384 signs with 8683 agreements among its first 16383 gives an excess of 491, so at the reset target of 368 Q = floor(5888 / 491) = 11 and Kp = 6, which matches c of about 0.06 times 6 against 368 / 1024 = 0.36.

| register | bits | clear | holds |
|---|---|---|---|
| lfsr | 15 | ckl_rst_n (seed 0x4A3B) | the dither sequence; bit 0 is d, bit 1 the last d, bit 2 the d that the sign answers |
| position | 14 | ckl_rst_n, a stop, a reload, the end of a division | signs counted, then the remainder |
| excess | 14 | the same, to -8192 | agreements less half the window, scaled, then the divisor |
| quotient | 6 | the same | quotient bits behind a marker bit, zero while counting |
| window | 3 | rst_n, to 7 | the present field |
| kp | 4 | rst_n, to 4 | Kp |
| epoch_seen | 1 | rst_n | kp_epoch of the last CKL, so that a write of GAIN is seen as a change |

The first window is 2048 signs (window_start 2) and each following one is twice as long, up to 16384 (window_final 5). After a short window Kp goes straight to the nearest value. From the first full window on it moves one step a window towards the nearest value, because a full window's scatter would otherwise move it by several steps at high Kp. Window fields above 5 count as 5, so the counters fit 14 bits. The window register takes min(window_start, window_final, 5) on a reload and steps by one after each short window. It leaves reset at 7, which no schedule reaches and whose step is zero, and takes the start on the first CKL, so a sign counted then adds nothing. A write of GAIN_TARGET alone therefore changes the windows only from the next write of GAIN or reset, when the schedule starts again.

The schedule starts again after reset and after a write of GAIN (kp_epoch), and Kp and the schedule are kept over a restart or a frequency write. The gain control runs only while the loop tracks, the LMS has converged and the loop is not held. A stop clears the window, so a measure still being divided is dropped, and the first two signs counted after it answer CKL that carried no dither. With CONTROL.gain_control at 0 there is no dither and Kp is the register's.

Synthesised alone on the typical Liberty (Yosys 0.69, the command of the module budget), the module holds 433 cells and 57 flip-flops, against 1306 cells and 160 flip-flops at commit 44f492d. A quick mapping at the slow Liberty with OpenSTA, ideal clock and no wire load, a CKL of 6.0 ns, the 5 % derate and 0.5 ns of input delay on the settings and the sign, left 1.19 ns of slack on the worst path. It is an estimate, not a run of the flow.

`tests/cases/model_gain_sequence.json` (made by `model/gain_reference.py`) is an Icarus run of 12000 CKL behind a sign register, with signs that follow the dither partly, wholly and against it and a stop of 100 CKL. The model's `GainControl` gives the same dither and Kp on every CKL, and tb/calibration_tb.sv checks the dither, the jump after a short window, the limits, a single step after a full window, a hold near the target, a window field of 6 and 7, the freeze and the reload directly.

The target of 368 aims at G of about 0.125 a cycle. With fb_duty 0.5 and F / u = 5.79, 6.15 and 5.42 at tt, slow and fast, it gives G = 0.124, 0.117 and 0.133. On the linearised loop 2 MHz falls at G of about 0.065 and 5 MHz at about 0.165 at every corner (loop model notes, Attempts toward the bandwidth and peaking rows). Because c is measured through the BBPD, K is the one that the whole noise at its input sets, and that is what the lag-one correlation before it could not see.

The dither goes on the fine code rather than the proportional code so that the proportional code has room for both. Kp reaches 15 at slow with 0.7 times the DCO gain, and 16 +- 15 already fills the 5-bit code, while a dither of 3 units in the first-difference form needs 6 more codes on each side. A sixth proportional bit would have meant a new bank in the DCO. The fine code sits within about 256 LSB of mid-range after the band search, and fine_limit rises within Kp of either end, so two LSB of swing fit everywhere. One fine LSB is 5.4 to 6.2 proportional units, so the dither is larger than the 3 units that the model tried first and its correlation is about twice as strong for the same window. Its share of the output jitter is 0.15 to 0.17 ps rms (loop model notes). Note that the fine bank's step at its unary carries (511 to 512 and 1023 to 1024) is about half the usual one, so a loop parked within two codes of a carry reads c low and settles at a Kp up to about 1.5 times too high.

## Frequency aid

A bang-bang detector can't tell a frequency error from a phase error. If the loop closes about half a reference period off with the DCO further off than the gear-0 step can pull, the phase slides through the comparison, and the signs come out early for half of each slip and late for the other half. The 16-sign windows that straddle a crossing look balanced, the gears climb, the steps shrink, and the loop never catches up. The loop model met this at 24.96 with the DCO 0.84 % fast, where the gear-0 step is 0.72 %.

A slip says which way the frequency is off, and the lock detector already counts it. When slip_ahead or slip_behind is high while the loop is closed, not held, with CONTROL.aid set and the gear below gear_stop, the next CKL moves the integral by acq_step >> gear_start fine LSB against the slip (down when FB gained a cycle) and clears the gears back to gear_start. The gears start again because the phase is lost. In the model, a push without the restart left the loop in a slow gear with the frequency still off. The aid never acts in tracking, where a slip only drops the flag as before. At 24.96 the push (400 LSB at 56 kHz, 0.72 %) leaves 0.12 % of a 0.84 % error, and the loop locks one slip later.

The latency is three CKL edges from the cycle in which CKL passed a CKREF edge. Two come from the Gray count's synchronising flops and one from the registered slip. The slip and the gear test meet in one CKL register in the top (`push_down`, `push_up`, from the next slip and the next gear test), and the settings (closed, aid, hold) gate it after, so the push selects the filter's terms almost straight from a flop. The push enters the same sums as Ki and the fine step, so no adder lies in front of another on the integral's path. Where the pushed base would pass an end of the range it is pinned there, as a clamp of the push alone would leave it, and those sums, formed apart from the integral, are selected instead (pi_filter.sv).

We chose the aid over a restart of the divider on a CKREF edge. A restart would need the sequencer to see the slip through a synchroniser and would still leave the frequency error to the gears, while the aid works on the CKL side alone with a count that was already there. The shell for d_cosim keeps it off with the other calibrations, so the loop benches run exactly as before. With the aid forced on in a copy of that shell, 13 of the 14 runs of `make shell-compare` still matched the shell before hemclock_logic (2026-12-22). The one that differed starts from gear 0 at 26.24 with the testbench's CKV fixed at 3.2 GHz, so its FB slips against CKREF about every 40 cycles.

## Clock crossings

| signal | from | to | how |
|---|---|---|---|
| applied settings (word, presets, gains, gears, enables, loop open or closed) | CKREF | CKL | loaded only while restart holds FB, read directly |
| datapath clear | CKREF | CKL reset | raised and released while restart holds FB still |
| reference cycle count | CKREF | CKL | 8-bit Gray code, two flops |
| live fine code | CKL | CKREF | read for the refine decision and the copy's fine preset only while restart holds FB |
| FB edge count | FB rising | CKREF | Gray code, two flops |
| tracking, lock flag, fine_limit, LMS converged | CKL | CKREF | two flops each |
| fine, LMS gain, Kp | CKL | CKREF | snapshot every 16 CKL with a toggle, copied on CKREF once the toggle has passed two flops |
| CKL count bit 0 (watchdog) | CKL | CKREF | two flops |

The read-back of fine, Kp and the LMS gain holds 28 bits twice, once on each side (64 flops with the toggle and its synchroniser). A single copy read straight across the crossing can't be made whole, because the register port reads combinationally at any CKREF edge and the CKL edges have no fixed phase to it outside lock, so the status block misses its budget of 40 flops (see the size table under Verification).

## Settings crossing

The register block keeps what was written and one applied copy of the settings that the loop reads (`hemclock_pkg::settings_t`: the word, the presets, the DTC gain cut to 10.3, the offset and start trim, Kp, Ki, the gears, the LMS gear, the enables, the gain control's target and windows, the lock criteria and the closed flag). The copy loads only at a CKREF rising edge where restart holds FB and has held it since the falling edge before. Restart is a falling-edge flop of hold_divider, and hold_divider follows rising-edge registers only, so at each rising edge restart equals the present hold_divider, and the copy's load is formed from that (design review, R30). A write raises apply, which falls on the next edge that loads the copy. A write on that same edge is not in the copy, so apply stays raised, and the sequencer does not release restart while apply is raised.

Since the copy changes only while CKL is stopped, the CKL side reads it directly and no CKL edge sees a mix of old and new settings (design review, R32). The SDC gives the copy one bound of a CKREF period to the CKL registers and ports. The release comes half a CKREF period after the last load at the earliest, and the first CKL after it waits for the divider's first count as well.

The shell for d_cosim forces the copy as well as the registers, because the copy loads only on a CKREF edge and the outputs must show the plusargs from time zero (see Simulation shell).

The registers and the copy sit behind the platform's clock gate (rtl/clock_gate.sv). Each register has its own gate enabled by a write to its address, and the copy's gate is enabled by its load, so the gates are their only enables. The register block holds 314 flops against its budget of 150: the written registers alone are 183, of which 32 stage the low halves of the word and the DTC gain, and the copy is 128 after the gain is cut to 10.3 and the fields that only CKREF reads (band preset, restart cycles, enable, band search and direct) are left out. In lock none of them is clocked.

## Modules

| module | clock | function |
|---|---|---|
| hemclock_logic | all | the top |
| hemclock_pkg | none | the settings bundle and the sequencer states |
| clock_gate | any | the platform's clock gate, a latch and AND in Icarus |
| register_block | CKREF | registers, the applied copy, read mux and the apply request |
| sequencer | CKREF | start-up and write sequence, the copy's load, band and restart outputs, lock and cal_failed flags |
| band_search | CKREF, FB | FB edge count, DCO cycle count from minus the target in 15 bits, successive approximation and refine |
| lock_detector | CKL, CKREF | cycle difference, single slips with their direction, sign balance, fine_limit and the watchdog |
| lms | CKL | sign-sign DTC gain calibration |
| gain_control | CKL | LFSR dither of the fine code and Kp from its correlation with the next sign |
| status_snapshot | CKL, CKREF | fine code, DTC gain and Kp for reading on CKREF |
| sync2 | any | two-flop synchroniser |
| loop_logic | CKL | the datapath, with the residual flags for the LMS on CKL |
| mash11 | CKL | MASH 1-1, 20-bit fraction, one-LSB LFSR dither in the first accumulator, gives N (N_int - 1 to N_int + 2, kept as its offset from N_int) and the residual phase in DCO periods (formed from acc1 and carry2, with no register of its own) |
| dtc_path | CKL | residual times the DTC gain (13 by 13 bits), rounded, plus the offset and the LMS shift, held to 0 to 2047 and registered |
| modulus_reg | FB rising | P = N - 16 and the Gray group (00 for N 16 to 23, 01 for 24 to 27, 11 for 28 to 31, whose low bit is p[3]), with the start trim before the first FB edge |
| gear_control | CKL | steps the gear up by one after a window of 16 registered signs whose early and late counts differ by 4 or less, and back to gear_start on a clear |
| pi_filter | CKL | integral and fine code from the registered sign, with the frequency aid, sigma-delta and dither; proportional code decoded from the sign; Ki and the step registered from Kp and the gear |
| loop_cosim | none | simulation shell for d_cosim that puts the plusargs into the registers |

The residual is `1 + acc2(old) - acc2(new)` periods, between 0 and 2. The DTC code is the residual times the gain in LSB per period, rounded, plus `dtc_offset` and the LMS shift, and the sum is held to 0 to 2047 (see DTC path). With a gain of 390.625 (0.8 ps LSB at 3.2 GHz), no offset and the LMS off, the code runs from 0 to 781. It sits at 391 after reset, because the residual resets to one period.

## Loop filter and gears

The sign is registered once on CKL, in loop_logic, and nothing else takes `early`, because its input delay leaves it about 2 ns before CKL. On the next CKL the filter moves the integral and the fine code by that registered sign. In the tracking gear (gear 8) the proportional code is 16 - Kp after an early sign and 16 + Kp after a late one, decoded from the sign register with the Kp and gear in use, so it changes on the CKL that takes the sign. The integral moves by Ki = Kp x 223 >> ki_shift in units of 1/1024 fine LSB. The value 223/1024 is the plan's proportional unit over its fine LSB (12 kHz over 55 kHz). The built DCO's fine LSB is 6.40, 6.49 and 6.48 proportional units at tt, slow and fast in the model bench's units (sign-off run of commit 711630f), so Ki in frequency is 1.39 to 1.41 times Kp / 2^ki_shift (hemclock datasheet, Registers). The integral keeps 10 fraction bits. A first-order sigma-delta carries the fraction onto the fine bank: the residue left by the last code is added to the next sum, and only the carry reaches the code. Without it the integer part toggled in slow patterns that acted as a second bang-bang path, and the loop ran at up to 2.5 times its linear bandwidth with up to 5.9 dB of peaking (loop model notes). With the sigma-delta, ki_shift 6 rather than 7 keeps the cold start inside 20 us.

In gears 0 to 7 the proportional bank stays at 16 and the proportional step is added to the fine code instead. The step is `acq_step >> gear` fine LSBs, so with acq_step = 400 it runs 400, 200, 100, 50, 25, 12, 6 and 3 LSB, and gear 0 is about 0.7 % of 3.2 GHz. Ki is again the step over 2^ki_shift. The gear starts at `gear_start` and climbs by one after every window of 16 registered signs whose early and late counts differ by 4 or less, until it reaches `gear_stop`. A window whose signs all point one way keeps the gear, because the phase is still being pulled in. Setting `gear_start = gear_stop` holds one gear, which is how the lock test runs. The gears go back to gear_start on the CKL side's reset, on an open loop and on a frequency aid, and while the LMS has not converged they stop at lms_gear.

Every code raises the DCO frequency as it rises, so a late sign (FB after CKD) raises the fine and proportional codes. Both codes saturate at their ends instead of wrapping.

| register | bits | loads on every CKL |
|---|---|---|
| sign (loop_logic) | 1 | `early`, while hold is low |
| closed | 1 | low with the loop open, high from the first CKL after that |
| integral | 21 | the preset `{fine_preset, 0x200}` on the first CKL, then clamp(integral + term) |
| fine_reg | 11 | fine_preset on the first CKL, then clamp((integral + term + residue + dither x 1024 +- step x 1024) >> 10) |
| residue | 10 | the low ten bits of that sum with the sigma-delta on, 0 otherwise |
| ki | 21 | Kp x 223 >> ki_shift in tracking, (step << 10) >> ki_shift otherwise, from the Kp and gear before the edge |
| ki_step | 22 | ki + (step << 10), with step = acq_step >> gear below gear 8 and 0 from gear 8, from the same edge |
| push_with_step, push_less_step | 12, 11 | (acq_step >> gear_start) + step and - step, from the same edge |

The term is +Ki after a late sign and -Ki after an early one. Both sums are formed from registers, so each path holds one adder and its clamp. The step is kept only added to Ki and to the push, so the fine sum adds three words: the integral, the residue with the dither, and +-ki_step, or +-(push + step) and +-(push - step) on an aid's CKL, where the push's way and the sign choose. Each negative term is a complement with a carry. The push's registers read the settings of the CKL before, which is exact because the copy changes only while CKL is stopped and the CKL side is cleared before it runs again, and the first CKL after a clear loads the preset. Ki and the step follow Kp and the gear one CKL later, and no register holds both outcomes of the sign or of the gear window. The sign taken on CKL k therefore meets the Ki of the gear and Kp before CKL k, as it did when the filter took the sign directly, and only the whole update is one CKL later. The first CKL after a reset or an open loop has no registered sign, so it loads the preset and the filter acts from the second. The gear window does not count on that first CKL either.

The frequency aid's push (`acq_step >> gear_start` fine LSB against the slip) takes Ki's place in both sums on its CKL, so the integral there is clamp(integral +- push), pinned at an end as a clamp of the push alone leaves it, and the fine code still takes the gear's step of the registered sign. The form before this one added the push and Ki in one CKL through separate pinned sums, which cost about 300 cells. The Ki given up is 1/2^ki_shift of the gear-start step (6 LSB of 400 at the reset values) once per aid.

Taking the update a CKL later changed the model's cold starts little (below), but one case of the model tests moved. From 3.9 ns late at 24.96 with the DCO 0.84 % fast, the loop without the aid used to keep slipping and now locks after one slip (17.1 us, seeds 201 to 204), while from 3.5 ns late it still slips 18 to 20 times without the aid and locks after one slip with it. The test of that case fails and stays in.

The model bench at tt on commit 4f87b2e (`signoff sim signoff/hemclock.toml model --corner tt`, 2026-12-24) gave jitter 0.539 ps, spur -46.2 dBc, bandwidth 2.79 MHz, peaking 1.76 dB and cold start 18.49 us, against 0.529 ps, -45.9 dBc, 2.85 MHz, 1.82 dB and 18.2 us with the sign taken directly.

Cells and flip-flops of the modules alone (Yosys 0.69, `read_slang`, `synth`, `dfflibmap` and `abc` with the typical Liberty, 2026-12-24), against the budgets of the lean logic:

| modules | cells, flip-flops | budget |
|---|---|---|
| pi_filter, gear_control | 880 + 100 = 980, 75 + 13 = 88 | 800, 90 |
| dtc_path | 1 048, 66 | 1 000, 100 |
| mash11, modulus_reg | 512 + 40 = 552, 74 + 6 = 80 | 500, 80 |

About 220 cells of the filter go to forming Ki (the table of Kp x 223, the shifts by the gear and by ki_shift), which is why the pair misses its budget.

## Simulation shell

In d_cosim the settings are plusargs on the model line, read once at start by loop_cosim, so a run changes them without a rebuild. The shell forces them into the registers of hemclock_logic and into the applied copy at time zero, with CONTROL set to enable and direct (band search, LMS, gain control and frequency aid off), because a write through the port would need CKREF edges and the loop must start on the same edge as before the register block. The sigma-delta and ki_shift keep their reset values (on and 6) unless a plusarg sets them. Forced registers hold through any reset. Icarus prints a "sorry" note for each force, since it evaluates the value once, which is what the shell needs.

| plusarg | register field | default | meaning |
|---|---|---|---|
| n_frac | word | 25.6 | N + alpha, rounded to 20 fraction bits |
| band | band_preset | 16 | coarse band, loaded on CKREF rising while restart is asserted |
| fine | fine_preset | 1024 | fine code until the first CKL, and the integral's start |
| dtc_gain | dtc_gain | 390.625 | DTC LSB per DCO period, 8 fraction bits in the register, cut to 3 in the DTC path |
| dtc_offset | dtc_offset | 0 | DTC LSB added to the scaled residual |
| start_trim | start_trim | 0 | signed trim (-4 to 3) of the modulus shown before the first FB edge |
| kp | kp | 4 | proportional units in the tracking gear |
| gear | gear_start | 0 | first gear |
| gear_stop | gear_stop | 8 | last gear (8 and above is tracking) |
| acq_step | acq_step | 400 | gear 0 step in fine LSB |
| restart_cycles | restart_cycles | 4 | restart falls on the first CKREF falling edge after this many rising edges |
| hold | CONTROL.hold | 0 | 1 freezes the filter and the gears (open loop) |
| open_cycles | | 0 | K above 0 freezes the filter and the gears for the first K CKL edges |
| ki_shift | ki_shift | 6 | Ki = Kp x 223/1024 fine LSB / 2^ki_shift |
| sigma_delta | CONTROL.sigma_delta | 1 | 0 truncates the integral's fraction |

The start trim moves every FB edge after the first by whole DCO periods, and `dtc_offset` places CKD within one period, so the two together set the phase at which a run starts. The transistor loop bench takes both from its open-loop pilot run.

Restart is released only after a rising CKREF edge has loaded the band preset, so `restart_cycles` = 0 still starts in the right band.

`open_cycles` is counted in loop_cosim on FB falling edges, and the filter first moves on CKL K + 1 (with K = 3, at the fourth CKL). The shell forces the datapath's hold input for it, since a register write would reach CKL only through a restart.

In direct mode the watchdog only drops the flag, so a divider held from outside (the retimer bench holds it with its own restart) counts on exactly as before.

## Using the logic in ngspice

`make logic` builds two Icarus images into build/logic: loop_cosim.vvp for the transistor loop, and loop_behavioural.vvp, which adds the behavioural divider for the deck below. d_cosim passes the inputs first and then the outputs, each in the order of the module's ports, and every vector goes most significant bit first. The instance for the transistor loop is

```
alogic [ckref_d fb_d early_d rst_n] [p3 p2 p1 p0 g1 g0 restart
+ dtc10 dtc9 dtc8 dtc7 dtc6 dtc5 dtc4 dtc3 dtc2 dtc1 dtc0
+ f10 f9 f8 f7 f6 f5 f4 f3 f2 f1 f0 q4 q3 q2 q1 q0 b4 b3 b2 b1 b0] logic
.model logic d_cosim simulation="ivlng" delay=1e-12
+ sim_args=["build/logic/loop_cosim.vvp" "+n_frac=25.6" "+band=16" "+fine=1024"
+ "+dtc_gain=390.625" "+dtc_offset=0" "+start_trim=0" "+kp=4" "+gear=6" "+gear_stop=6"
+ "+acq_step=400" "+restart_cycles=4" "+hold=0" "+open_cycles=0"]
```

with ngspice started in the project's root so that the image path resolves. The analog FB, CKREF and BBPD output reach the digital inputs through an adc_bridge at vdd/2. Every output bit goes through a dac_bridge into a kit sg13g2_buf_1 (pins X A VDD VSS, output first), and the buffer output is the control pin. The d_cosim delay must be set, because it defaults to 1 ns. Only one d_cosim instance of Icarus can run in an ngspice process, so any other Verilog of a deck belongs in the same top (as tb/loop_behavioural_top.sv does).

The Verilog has no delays. A code therefore leaves d_cosim 1 ps after the CKL event and reaches the buffer output after the bridge ramp (20 ps) and the buffer. At the fine-code pins with a 5 fF wire load this took 66.6 ps at tt, 90.6 ps at slow and 51.0 ps at fast (median over the lock runs below).

## Start after restart

Restart holds the divider and is released on a CKREF falling edge. The transistor divider's first FB edge comes 17 to 18 CKV cycles (about 5.5 ns) after the release, which puts it close to the next CKD. The restart count and the band load stay on rising edges.

After its first FB edge the divider counts two periods that the MASH does not account for. The first counts the modulus that P shows before that edge (N_int + start_trim, since the MASH has not stepped yet), and the second counts the value registered on that edge (N_int). With no trim, every FB edge from the third on is therefore 2 alpha x T_DCO earlier against CKD than the first (375 ps at 25.6), which is one alpha x T_DCO (187 ps) more than before the divider's extra pipeline cycle. The offset is constant, and the loop would have to pull it in. The benches place CKD for it instead. The behavioural deck does so with its DTC offsets and judges the loop from the third FB edge on, and the transistor loop bench sets start_trim and dtc_offset from its pilot run. In the behavioural lock run at tt below, the first three FB edges came 397, 208 and 19 ps after their CKD.

## Behavioural loop

benches/loop_behavioural.sp closes the loop on behavioural blocks, and `make loop-behavioural` (benches/logic_loop.py) runs it and prints the figures. The DCO is an XSPICE d_osc whose frequency is 3.2 GHz x (1 + 0.0055 (band - 16)) + 55 kHz (fine - 1024) + 12 kHz (prop - 16), set by a B-source from the kit buffers' outputs. The divider is the Verilog model tb/divider_model.sv. It takes P from the buffered pins as FB rises, as the transistor cells do, and holds FB high for half the count. Its first FB edge comes on CKV edge `first_rise` after restart falls, whatever P is. The deck uses 25 rather than the transistor divider's 17 to 18, because an earlier edge would put FB about 2 ns ahead of CKD, out of the behavioural DTC's reach. The DTC is a chain of eleven binary stages of XSPICE gates (0.8 ps LSB) behind a fixed 483 ps delay, with its code register on CKD rising, and the BBPD is a d_dff clocked by CKD with FB as data. The reference is an ideal 125 MHz d_osc, because an adc_bridge would add up to a time step of jitter to a real edge. Every edge time in this deck is exact event arithmetic, which is what the lock test needs.

The lock test starts at N + alpha = 25.6, band 16 and fine code 1025, so the DCO starts one fine LSB (55 kHz) fast, as the transistor bench starts. With dtc_offset = 391 (one DCO period, so the code runs from 391 to 1172) and a fixed DTC delay of 495.8 ps, the first compared FB edge comes about 11 ps from the lock point, and the run is judged from the first changed decision on. The run lasts 300 reference cycles in gear 6 held. Per design review R12 the gear is chosen so that one proportional step moves the FB edge by far more than the simulator's own cycle-to-cycle FB spread. The open-loop case (hold = 1, fixed codes) measures that spread as the rms change of the FB period less its count of DCO periods, where the count of each period is the P in force just before the FB edge that starts it. Here the spread is below 1e-9 ps, and gear 6 moves FB by 6 x 55 kHz / 3.2 GHz x 8 ns = 0.825 ps a cycle. The transistor loop has to measure its own spread and may need a coarser gear.

The acquisition case starts at fine code 1100 (4.2 MHz, 1300 ppm fast) in gear 0 and lets the gears climb to tracking (Kp = 4, 0.12 ps a cycle). It runs 500 cycles and is judged on the last 150. Its start error is larger than in the lock test. At its faster start frequency one CKV edge falls just before the release instead of just after it, which delays every FB edge by one DCO period.

A run counts as locked when there is no slip, the FB - CKD error stays within three proportional steps of the last gear plus one DTC LSB (the DTC rounding a noiseless loop can't remove) for the cycles judged, and both signs occur there. The bound is 3.3 ps in the lock test and 1.2 ps in tracking. Cycles are counted from the third FB edge after restart.

| figure | tt | slow | fast |
|---|---|---|---|
| lock test: start error at the third FB edge (ps) | 18.8 | 21.1 | 18.7 |
| lock test: settled from cycle | 34 | 36 | 34 |
| lock test: cycle slips | 0 | 0 | 0 |
| lock test: mean and peak error, last 200 cycles (ps) | 0.024, 1.32 | 0.007, 1.31 | 0.030, 1.27 |
| lock test: DCO frequency error, last 200 cycles (ppm) | 0.70 | 0.28 | 0.11 |
| open loop: FB spread (ps) | 3.7e-10 | 6.0e-10 | 5.5e-10 |
| acquisition: start error at the third FB edge (ps) | 181.6 | 184.1 | 181.5 |
| acquisition: settled in tracking from cycle | 154 | 144 | 144 |
| acquisition: cycle slips | 0 | 0 | 0 |
| acquisition: mean and peak error, last 150 cycles (ps) | -0.004, 0.43 | -0.005, 0.44 | 0.002, 0.44 |
| acquisition: DCO frequency error, last 150 cycles (ppm) | 0.19 | 0.22 | 0.20 |
| CPU time per reference cycle, lock test (s) | 0.40 | 0.36 | 0.41 |

These come from `python3 benches/logic_loop.py lock open acquire --corner C`, run on 2026-12-22 after `make logic`. The corner changes only the kit buffers (MOS section, supply and temperature), since the behavioural blocks have no corner. The three cases took 5.5 CPU minutes at tt and slow and 6.2 at fast, and wall-clock time was within 2 % of the CPU time. The CPU time per cycle follows the machine's load (0.31 to 0.41 s over the nine runs), so it is a rough figure.

With hemclock_logic inside loop_cosim, the three cases at tt gave every figure of the tt column again, to the digits shown (2026-12-22, the same command from a copy of benches/logic_loop.py whose image path pointed at an image built by `make LOGIC=build/logic_dev logic`, 5.0 CPU minutes).

With the acquisition terms registered a CKL ahead (commit cae5fce), `make loop-behavioural` printed every figure of the lock, open and acquisition cases at tt exactly as at commit 292ca47 (2026-12-23, about 2.5 CPU minutes each). That version of benches/logic_loop.py reports other figures than the table above, and in both runs its acquisition case ends unlocked (acquire_locked 0, tail peak 66.1 ps, start error 172.8 ps, no slip), while the lock case locks with a tail peak of 1.34 ps and the open case gives a spread of 5.2e-10 ps.

## Where the timing contract is not followed

- The plan has P, registered on FB rising, count the divider period that this edge starts. The transistor divider reads P before its re-timer, so the value counts from the next FB rising edge. The residual is delayed by one CKL to match, and the MASH step for reference edge k+1 is taken at CKL of cycle k-2 instead of k-1.
- Until the second CKL after a clear the DTC port shows the code of one period at the present settings, formed without a register from the applied copy and the LMS gain, because no CKL has run to register it. The copy's part reaches the port under the copy's bound (see Settings crossing).
- Before the first FB edge after a clear, P and g show N_int + start_trim from the MASH combinationally, so that the divider counts a valid modulus from its first edge. From the first FB rising edge on they come from the register. Restart holds FB low, so that rising edge comes before the first CKL, and the SDC sets the CKL registers to p and g as a false path.
- Restart is released on a CKREF falling edge, not a rising one, to put the transistor divider's first FB edge near a CKD.
- The band is loaded on CKREF rising while restart is asserted, not on CKL, because CKL does not run while the divider is held.
- The CKL side is reset by `rst_n` and by the sequencer's two-cycle clear, which comes from a CKREF flop. The clear is released only while restart holds FB still, so the flow must treat it as an asynchronous reset with no recovery check against CKL.
- Tracking and fine_limit are registered on CKL before their two-flop synchronisers, so that no logic lies in front of a synchroniser. The sequencer therefore sees tracking one CKL after the gears reach gear_stop.
- The sequencer's refine decision and the copy's fine preset read the live fine code, a CKL register, on CKREF. Both read it only from the second CKREF edge after restart rose, when the code has been still for more than a CKREF period, and the SDC bounds that path to 8 ns.
- The PI filter forms both outcomes of the sign a CKL period ahead, so the sign's own path from the BBPD is a select. Every other filter path is a full CKL period from CKL registers.
- The behavioural DTC moves its stage selects 1 ns after CKD falls, when every stage is low, so that a select never cuts an edge in flight. The code is still captured on CKD rising and applies from the following reference edge, as in the DTC.

The two false paths were checked with the quick estimate used for the RTL (Yosys and ABC at the slow Liberty, a rough placement with repair_design in OpenROAD, OpenSTA with flow/constraint.sdc and ideal clocks), which is a guide and not the stock flow. On commit 52ad735 the dtc port went from -3.17 to -2.39 ns at slow, and the worst path at fast from -1.18 ns (settings copy to g) to -1.02 ns (2026-12-23). What is left at fast on p and g starts at a CKL flag that synthesis shares with the DTC path (dtc_scale.stepped) and also reaches the ports only through the start modulus, but the SDC names no CKL register there yet.

## Verification

`make test-rtl` runs the Icarus testbenches below, and each prints PASS NAME when every check holds. `make reset-test` and `make shell-compare` run two of them alone.

| testbench | checks |
|---|---|
| mash11_tb | the modulator's moduli, residuals and mean |
| loop_logic_tb | datapath reset values, the registered sign, the preset loaded on the first CKL, filter signs and gears, Ki shift, Ki and the step following the gear, open loop, restart, the frequency aid's step, gear restart and saturation, the dither's offset, the sigma-delta's mean against truncation, divider control, DTC code and the LMS residual's timing |
| calibration_tb | LMS step signs and sizes, dead zone, end of the fast step and reloads; the dither's steps, Kp's jump after a short window, one step a full window, limits, reload and freeze |
| hemclock_logic_tb | the whole logic around a behavioural DCO (0.55 % bands, 55 kHz fine LSB), divider, DTC (0.6 ps LSB) and BBPD with 0.7 ps of seeded CKD jitter: cold start and the search steps, LMS, writes with and without a refine (the fine code kept through the restart, no slip after the release), the watchdog, targets outside every band, direct mode and the registers, with the reset values of CONTROL and ACQ_STEP; at every change of the applied copy, that restart holds FB |
| reset_test | every output and reg_rdata at every address known during and after reset, with the inputs known from the start and with every input unknown until reset; prints x_outputs |
| shell_compare_tb | loop_cosim against the shell before hemclock_logic (tb/loop_cosim_reference.sv, made by `make reference-shell`) on the same stimulus, at nine preset sets of the loop benches (among them the transistor loop's closed run, open for its first 3 CKL, at gears 2 and 5), two that drive the fine code into both ends, and three with the divider held from outside for 20 to 40 cycles, failing on any of p, g, restart, dtc and band that differs for 1 ps. The fine and proportional codes are counted but not judged, because the PI filter now answers each comparison one CKL later, from the registered sign. The runs pass ki_shift 5 and the sigma-delta off, the filter settings of that shell. The new dtc output is compared with the 13 by 13 formula applied to the old shell's own residual_delayed, which changes on the same CKL |

With the applied copy and every write through a restart (the PI filter acting from the registered sign, the band search counting against a per-word target, the gain control as counters and a division), `make test-rtl` passed every testbench on 2026-12-24. hemclock_logic_tb gave these figures.

| case | result |
|---|---|
| cold start at 25.6 | lock flag after 16.17 us, band 19 |
| LMS from 390.6 LSB a period | 520.25 after 32 us of lock (ideal 520.8) |
| Kp 32 us after the lock | 6 |
| phase error in lock, 200 cycles | 2.49 ps peak |
| write to 25.64 | no refine, a restart with the fine code kept, flag back after 5.45 us, no slip after the release |
| write to 26.24 | refine to band 23, flag back after 14.70 us |
| DCO stopped for 40 cycles, with a write pending | flag dropped, sequencer back to START, relocked after 11.56 us with the written word |
| direct mode, band preset 19 | lock flag after 6.84 us |
| direct mode, DCO stopped for 12 cycles | flag dropped, no restart, relocked after 4.10 us |
| direct mode, DTC_GAIN written during a restart | relocked after 6.26 us |

The transistor loop at tt (`signoff sim signoff/hemclock.toml loop --corner tt`, 2026-12-24, the logic image of commit e119061, which holds the applied copy and the filter from the registered sign) locked (locked = 1, first error 30.6 ps) at 12.5 mW. Its comparison with the loop model stopped with a TypeError ('int' object is not callable) in the model code of the filter's later commit a528159, which the comparison imported, so step_error_pct was not printed and model_agreement was not measured.

The logic bench (`python3 benches/logic_bench.py`, 2026-12-24, 4.35 CPU minutes, no unknown output) passed 17 of its 19 cases on the merged logic. write_25_04 and write_gain fail on one slip each from the write on, with no slip after the relock. That slip is the FB edges that the restart of the write holds back, which the bench's slip count still takes as a slipped cycle, so the two cases count as misses until the bench judges slips between FB edges with no restart between them. On commit ee4e577, where the bench does so and adds the cases of design review R30 and R32 (word_at_release, disable_at_release, gains_in_acquisition), all 22 cases passed with the same RTL (4.66 CPU minutes, no unknown output).

In the shell comparison every run matched exactly on p, g, restart, dtc and band. The fine and proportional codes differed at 1 557 to 2 997 of their changes in the eleven runs with the loop closed, and at one change in the three runs held open (hold 1). Before the filter was changed, the same comparison with the new register block and sequencer around the old filter matched on every output, the fine and proportional codes included.

Cells and flip-flops of the CKREF side and the status crossing, each module synthesised alone with `yosys -p "read_slang rtl/hemclock_pkg.sv rtl/clock_gate.sv rtl/MODULE.sv --top MODULE; synth -top MODULE; dfflibmap -liberty LIB; abc -liberty LIB; stat -liberty LIB"` and the typical Liberty (2026-12-24). The clock gates appear there as Icarus's latch and AND, one latch each, and the flow maps them to sg13g2_lgcp_1.

| module | cells | flip-flops | clock gates | budget: cells, flip-flops |
|---|---|---|---|---|
| register_block with the applied copy | 771 | 314 | 13 | 600, 150 |
| sequencer | 536 | 36 | 1 | 450, 45 |
| lock_detector (the watchdog of R24 not built yet) | 427 | 76 | 0 | 350, 60 |
| status_snapshot (28 bits) and four sync2 | 87 | 72 | 2 | 150, 40 |
| hemclock_logic, every file of the Makefile's RTL list | 6 444 | 903 | 17 | 4 600, 600 |

The register block and the status crossing miss their flop budgets for the reasons given under Settings crossing and Clock crossings.

The figures below are older. Figures of hemclock_logic_tb from `make test-rtl`, 2026-12-23, at commit 040fccc (registered DTC code at 13 by 13 bits, the LMS and the gain control behind the sign register). The figures of commit 292ca47, before that change, are in parentheses. No slip occurs in this testbench, so the aid does not act.

| case | result |
|---|---|
| cold start at 25.6 | lock flag after 16.0 us (16.0), band 19, search steps 16, 24, 20, 18 |
| LMS from 390.6 LSB a period | 521.4 after 32 us of lock (520.1, ideal 520.8) |
| Kp 32 us after the lock | 6 (9) |
| phase error in lock, 200 cycles | 2.2 ps peak (2.5) |
| write to 25.64 | no refine, no restart, no slipped cycle, flag back after 4.7 us (4.5) |
| write to 26.24 | refine to band 23, flag back after 11.5 us (11.5) |
| DCO stopped for 12 cycles, with a write pending | flag dropped, sequencer back to START, relocked after 12.5 us (12.0) with the written word |
| targets three band steps beyond band 31 and band 0 | FAILED at band 31 and band 0, cal_failed high, no lock |
| direct mode, band preset 19 | lock flag after 7.2 us (7.0), no band search |
| direct mode, DCO stopped for 12 cycles | flag dropped, no restart, relocked after 12.3 us (4.1) |

The testbench's only noise is 0.7 ps of white CKD jitter, so the gain control settles higher there than in the loop model's corners. Its Kp after 32 us is still in its short windows, and the one-CKL shift of the correlation moved it from 9 to 6. The relock in direct mode after the DCO stop now takes 12.3 us instead of 4.1 us. That case runs with the LMS, the gain control and the sigma-delta off, so only the dropped residual bits differ, and the DTC gain stays at 390.625 against an ideal 520.8. The BBPD then sees a large MASH residual, and the time until the lock windows balance again depends on the draw. It has not been traced further, and the testbench still passes.

These are behavioural figures of the logic's own sequence, not the specification's cold-start row, which the loop model judges.

`make logic-sweep` runs the same testbench with other DCO and DTC figures, and every run passed (2026-12-23, with the dither gain control, the sigma-delta and ki_shift 6). A run passes when the refined band's centre lies within one band step of the target, the LMS gain within 3 % of the ideal one, and the other checks hold as above. The band in parentheses is the one whose centre is nearest. Where they differ, the target lay within 0.1 band of the middle between two centres, inside the 0.26 % resolution of a 384-cycle count.

| band step | fine LSB | DTC LSB | DCO offset (bands) | cold start: flag, band (nearest) | LMS gain (ideal) | write to 26.24 |
|---|---|---|---|---|---|---|
| 0.45 % | 55 kHz | 0.600 ps | -3.00 | 16.00 us, band 19 (19) | 521.38 (520.8) | band 24, 14.63 us |
| 0.70 % | 55 kHz | 0.600 ps | -3.00 | 16.14 us, band 19 (19) | 521.12 (520.8) | band 23, 15.02 us |
| 0.55 % | 55 kHz | 0.600 ps | -3.45 | 16.13 us, band 20 (19) | 520.00 (520.8) | band 24, 11.76 us |
| 0.55 % | 55 kHz | 0.600 ps | +2.60 | 19.38 us, band 14 (13) | 521.50 (520.8) | band 18, 11.89 us |
| 0.55 % | 45 kHz | 0.600 ps | -3.00 | 16.25 us, band 19 (19) | 520.25 (520.8) | band 23, 11.63 us |
| 0.55 % | 70 kHz | 0.600 ps | -3.00 | 16.00 us, band 19 (19) | 520.12 (520.8) | band 23, 11.12 us |
| 0.55 % | 55 kHz | 0.389 ps | -3.00 | 17.66 us, band 19 (19) | 804.25 (803.3) | band 23, 11.76 us |
| 0.55 % | 55 kHz | 0.735 ps | -3.00 | 15.49 us, band 19 (19) | 424.88 (425.2) | band 23, 11.50 us |
| 0.70 % | 55 kHz | 0.735 ps | -6.40 | 18.12 us, band 22 (22) | 425.00 (425.2) | band 26, 15.02 us |
| 0.45 % | 69 kHz | 0.389 ps | +5.50 | 17.66 us, band 11 (10) | 804.62 (803.3) | band 16, 14.89 us |

The flags come 0.1 to 1.3 us later than with ki_shift 5 (14.9 to 18.6 us on 2026-12-22), since the integral moves half as fast in acquisition. Before the LMS started in gear 5 the flags of the same runs came 13.3 to 17.8 us after reset.

The RTL was synthesised with `yosys -p "read_slang <the RTL files of the Makefile>; synth -top hemclock_logic; check -assert; stat"` (Yosys 0.69 with its built-in read_slang, generic cells, 2026-12-22, 6 s of CPU). The top has 9974 cells, of which 1099 are flip-flops, and no latch. Each module alone, synthesised the same way with its own top: loop_logic 4454 cells (mostly the DTC path's multiplier), band_search 2519, sequencer 599, register_block 559, settings_handshake 561, lock_detector 420, lms 337 and gain_control 260. The frequency aid and the LMS gear added 420 cells and 17 flip-flops (the top had 9554 and 1082 before). The kit's OpenROAD flow has not been run yet.

A first timing estimate was made without placement or buffering: Yosys mapped the RTL to the slow Liberty (1.08 V, 125 C) with `dfflibmap` and `abc -D 6000`, and OpenSTA timed it with CKREF at 8 ns and FB at 6 ns as asynchronous clocks, ideal clocks and no wires (2026-12-22). Timed alone with its settings as false paths, the datapath before hemclock_logic missed 6 ns by 3.9 ns in the PI filter (sign to integral to fine code). With the variable Ki shift and the settings mux it missed by 7.1 ns, and by 5.0 ns once the fine code's step was added in the same adder as Ki (below). The whole logic misses by 9.1 ns on CKL and 10.6 ns on CKREF. Much of that is unbuffered fanout: the handshake's `loaded` flag drives 218 inputs (the settings mux) and restart 170 (the direct path and the shadow's enable). The rest of the CKL path is the gear's shift of acq_step and Ki in front of the PI filter's adder. The flow will have to buffer those nets and treat the settings copy as quasi-static. The shifted step and Ki are now registered on FB rising (see Loop filter and gears), so only one carry chain and its clamp lie between the sign and the fine code, and the shift, the product Kp x 223 and the residue's adder run in FB's low half.

That split does not meet timing yet. pi_filter alone was mapped the same way (`yosys -p "read_slang rtl/pi_filter.sv; synth -top pi_filter; dfflibmap -liberty LIB; abc -D 6000 -liberty LIB"` with the slow Liberty, 2026-12-23) and timed in OpenSTA with FB and CKL as one 6 ns clock in antiphase (3 ns halves), the sign arriving 0.15 ns after FB rising and the other inputs 0.3 ns after CKL, with ideal clocks and no wires. The sign's path to the fine code is the 25-bit adder as a ripple chain and its clamp, 6.3 ns, and misses its half by 3.6 ns. The low half, from CKL through the aid's adder, the residue's adder and the dither to the FB-rising registers, misses by 6.3 ns. Both halves together hold about the same logic as the full-period path before. The next step is to form both sums (plus and minus the step) and their clamps ahead of the sign, so that the sign only selects, and to take the aid and the residue into the integral's own register on CKL so that the low half holds one adder. The flow's timing-driven mapping should also give a faster adder than this ripple chain. We then formed both sums ahead of the sign and removed the FB-rising registers. Mapped and timed the same way (one 6 ns CKL clock, the sign 3.15 ns after CKL, 2026-12-23), pi_filter alone missed by 7.7 ns with the residue and dither added to the integral's base, and by 4.3 ns once the terms that do not come from the integral were summed first (the committed form). Forming each sum for every outcome of the aid as well made it 5.6 ns, because the chain of terms (Kp x 223, the shift, the step, the residue and the aid) then became the longest path, so that form was not kept. The remaining path is the closed mux, the aid's 21-bit adder and the 25-bit fine sum, mapped by ABC as ripple chains at about 0.2 ns a bit.

The acquisition terms registered a CKL ahead, the restart port's own flop and the start trim on the CKREF side were then checked with a quick estimate (2026-12-23): Yosys and ABC at the slow Liberty (`synth -flatten`, `dfflibmap`, `abc -D 6000`), a rough placement in OpenROAD with repair_design, and OpenSTA with flow/constraint.sdc at the slow and fast Liberty and ideal clocks. It is a guide for the RTL, not the stock flow. The figures below are the worst slack into each group of registers or ports at slow, before (commit 292ca47) and after (commit cae5fce). Runs of the same PI filter moved by up to 0.4 ns from one synthesis to the next, so smaller changes are noise.

| path (slow, ns) | before | after |
|---|---|---|
| whole logic at slow, at fast | -10.15, -2.76 | -9.93, -2.60 |
| settings (crossing.copy) to filter.integral | -4.80 | -4.05 (from filter.closed) |
| settings (crossing.copy) to filter.fine_reg | -5.04 | -4.23 (from filter.closed) |
| settings to the new acquisition registers | | -2.25 |
| crossing.copy to the MASH registers | -2.64 | -2.50 |
| crossing.copy to the p and g ports | -2.79 | -2.49 |
| restart register to the restart port | +1.29 | +1.67 |
| sign (early) to the gears | -0.35 | -0.34 |

The gear's adder and shifts have left the filter's worst paths. What remains is the integral's own chain (the closed mux, the aid's adder and clamp, then the adder with Ki or the fine sum and its clamp), two ripple carry chains at about 0.2 ns a bit. The new acquisition registers take the next gear's adder, two shifts and the step's adder in one CKL period. The paths to P, g and the MASH still pass the settings mux, and P and g still show the start modulus through the divider control's output mux before the first FB edge (see Settings crossing).

Cells after synthesis with the typical Liberty (`yosys -p "read_slang rtl/hemclock_pkg.sv <the other RTL files> --top MODULE; synth -top MODULE; dfflibmap -liberty LIB; abc -liberty LIB; stat"`, 2026-12-23), with flip-flops in parentheses:

| module | before (292ca47) | after (cae5fce) |
|---|---|---|
| pi_filter | 1240 (49) | 1830 (112) |
| gear_control | 94 (13) | 106 (13) |
| settings_handshake | 1115 (280) | 970 (277) |
| sequencer | 506 (35) | 505 (36) |
| loop_logic | 4577 (189) | 5175 (252) |
| hemclock_logic | 11864 (1172) | 12338 (1233) |

The filter grew by 590 cells, most of them the registers of both outcomes of a window (86 flops) and the terms formed for the first CKL after a release. The estimate's netlist had 12 389 cells against 11 845 before.

## Rules from the design review

Three rules of the design review's later findings shape the control logic, and each has its case in the logic bench.

- Cold start (R13). Every cold start begins from the same DTC gain (390.625 LSB per period) at every corner, the LMS takes its fast step first, and the gain control stays frozen until the LMS has converged. With the DTC gain 40 % off at slow the MASH residual reaches the BBPD as about 51 ps rms, the sign correlation turns negative, and a gain control left running would drive Kp to its minimum.
- Stopped FB (R14). The watchdog on CKREF drops the flag and restarts the sequencer when CKL has stopped, since the CKL side can't do it itself.
- Frequency writes (R5, R15, R20). Every write goes through the sequencer and re-acquires from gear_start. A write that moves the target more than 256 fine LSB (0.44 % at 55 kHz, about one coarse step) from the band's centre runs the refine first, so the fine bank keeps room for the drift over temperature at a steady supply. Writes that refine drop the flag and relock. Writes that do not refine must not slip.
