# Re-timer layout

## Floorplan

The re-timer is drawn as one row by layout/retimer.py, with the NMOS devices below, the PMOS devices above and a channel of six gate tracks between them. From left to right it holds the group latches, the early-reset select, the bit2 select, the arm, the clear, the hold latch, the sampler, the output flip-flop and the FB gate. Every device is the kit's single-finger PCell at its schematic size, so no ng in spice/retimer.sp was changed. Devices in series or sharing a node are abutted on one diffusion strip.

Gates are contacted in the channel and joined there on Metal1. Source and drain strips reach the channel on Metal2. Only to_rt and clr cross the cell on Metal3. The four CKV gates of the sampler and the output flip-flop share their poly between the NMOS and the PMOS, so CKV is one straight Metal1 track of about 5 um with four contacts. The precharge nodes y5 and y7 are also on Metal1 tracks, with short Metal2 drops to their strips. The gate tracks are 0.28 um high on a 0.5 um pitch, so that none is wider than 0.3 um and neighbouring tracks are 0.22 um apart, which M1.e asks beside a wider line over a run of more than 1 um.

Two places in the script are kept for the planted faults in tests/faults. The restart pin is a Metal2 pad joined to the gate stub by one via, marked "restart pin via". The gates of xpe3 and xne3 reach the lp1 track through one via on a short Metal2 jumper, marked "early select decode", and lg1 runs on to the same column one track lower.

## Failures met and their fixes

### Sampler pull-down drawn on the wrong node

The first draw shared the y5 strip between xn52 and xn54, but xn54's drain is setb and its gate is y5. LVS found y5, setb and y7 unmatched. The sampler's NMOS row was split into two stacks, so that setb gets its own strip under the PMOS setb strip and the two are strapped on Metal2.

### Gate end too close to a wider diffusion (Gat.d)

Where two devices of different widths share a strip, the narrower device's poly end runs 0.18 um past its own diffusion and comes 0.04 um from the wider device's diffusion, against 0.07 um in Gat.d (18 places). Each such shared strip is now widened by 0.04 um, and the columns to its right move over by the same amount, in both rows so that shared gates stay aligned.

### Overlapping PCell contacts read as contact bars (CntB.a1, CntB.b, CntB.b2, CntB.h1)

On a strip shared by two widths the two PCells' contact columns overlap, and the deck takes the merged shapes for contact bars that are too short and too close. The script flattens the devices, deletes their diffusion contacts and draws one column of 0.16 um contacts on each strip at the wider device's position.

### Substrate implant too close to the NMOS gates (pSD.j)

The pSD of the VSS tap came 0.28 um from the gates of the 3 um NMOS devices, against 0.30 um. The tap implant now ends at 0.48 um, 0.03 um over the tap diffusion.

### Small Metal1 islands (M1.d)

The strip of a 0.4 um device with a via pad on it held less than 0.09 um2 of Metal1 (17 places). The via pads are now 0.45 um long and run on along the strip, away from the channel. The internal node ne2 has no via, so its strip was widened to 0.24 um.

### Gate tracks too close for their width (M1.e)

Cause: gate tracks and gate pads 0.31 um high on the 0.5 um pitch were wider than 0.3 um and left 0.19 um between neighbouring tracks over runs of 1.4 to 2.9 um, against 0.22 um in M1.e (15 places). The kit's DRC deck, as sign-off runs it and as run_drc.py runs it in full, did not report them.

Fix: tracks and gate pads are 0.28 um high, and the spaces 0.22 um. A track of one column runs 0.165 um past its contact instead of 0.155 um, so that it still holds 0.09 um2 of Metal1 (M1.d).

### Tap contacts past the tap diffusion (Cnt.c, Cnt.g2)

The last tap contact at the right end stuck out of the tap diffusion and its implant. The tap loop now stops where a contact still has 0.07 um of diffusion around it.

### Clear pulse too short at slow with the drawn wire

With the extracted layout at ss, 1.14 V and 125 C and CKV at 3.28 GHz, clrb only dipped to 0.28 V for about 130 ps. The state reached the clear NAND about 250 ps after out4 rose, late in the out1b window, because the drawn wire on match_b, state, the selects, hold and the clear nets came to about 3 to 6 fF each against the 0.3 to 1 fF we had estimated. Hold was never cleared and FB stuck high. A run of the same extracted netlist with the match NAND3, the match inverter, the select gates, the clear NAND and the clr inverter widened cleared hold fully, with clrb at 0 V for 330 ps, and FB fell on time. We took those widths into spice/retimer.sp and the layout. The NAND3 devices went from 1 to 2 um, the match inverter from 0.8 and 0.4 um to 1.6 and 0.8 um, the select gates from 0.6 to 1 um, the clear NAND stack from 1.5 to 2.5 um and the clr inverter from 2 and 1 um to 3 and 1.5 um. The cell keeps its size, since the widest new devices still fit the rows.

We also took some wire off the path. match_b now reaches the late arm on Metal3 instead of on the Metal1 track beside state, and the early inverter drives early from its left strip, so that the early strap no longer runs beside the match_b strap. early and earlyb are static for a whole FB period, so we let them take a little more wire in return. Moving hold onto Metal3 over the sampler saved 0.2 fF but put more of it on clr, which moves the other way during the clear, so hold stays on Metal1. The per-net sums over build/extracted/retimer.spice, couplings included, are below.

| Net | Before (fF) | After (fF) |
| --- | --- | --- |
| match_b | 4.53 | 4.02 |
| state | 3.63 | 3.45 |
| early | 3.42 | 3.57 |
| earlyb | 3.64 | 3.77 |
| hold | 5.78 | 5.81 |
| clr | 3.24 | 3.56 |
| clrb | 2.83 | 3.08 |

The wider devices bring larger strips and contact columns, which is why clr and clrb grew. On the new layout the retimer bench at slow (`signoff sim signoff/hemclock_divider.toml retimer --corner slow`, 2026-12-22) ran both streams with no error, kept every FB edge on its CKV edge up to 3.95 GHz in the chirp and read 3.74 GHz for the row, with 150 ps (49 %) of sampler slack and 121 ps (40 %) through the output flip-flop at 3.28 GHz.

### Hold latch too slow for a short clear pulse

At slow with mismatch, in two of eight samples of the whole extracted divider, the state reached the clear NAND late in the out1b window in the early-reset mode (N 26 and 27), and clrb fell for only about 140 ps. holdb rose too slowly on so short a pulse, so the hold latch did not flip before clrb returned, and FB fell for a moment and rose again, which gave an extra FB edge. A run of the extracted netlist with three widths doubled counted right, and we took those widths into spice/retimer.sp and the layout. The holdb pull-up on clrb (xp6bb) and the hold pull-down stack (xn6aa and xn6ab) went from 1.5 to 3 um, and no other device changed. The strips these devices share with narrower ones were already widened for Gat.d, so no column moved and the cell keeps its size. The wiring of the cell went from 62.41 to 63.24 fF.

### Early clear taken from the arm

The early clear no longer waits for a live match (see the divider failure notes), so the match NAND3, its inverter and the early or late select went, and out4 joined the clear stack. The arm's first stage now holds the match, with out3 on top of its NMOS stack and bit2 below, and bit2 comes from a PMOS pull-up on earlyb and a transmission gate for out2b. The region between the early-reset select and the clear was drawn again as three diffusion chains: the bit2 select, the arm's first stage with its out1 pull-up, and the arm's last two stages with the output inverter that drives armed. nm1 joins the two outer strips of the first stage over the top, as nd1 does in the clear, so those PMOS devices stay at 1 um. The clear chain took the out4 pair in the strip that was free before the clr inverter, and restart moved to the left end of the chain, so the restart pin is now at column 54. match_b and its Metal3 wire are gone.

The cell lost three devices and 0.5 um2, and the wiring went from 63.24 to 60.28 fF. The per-net sums over the extracted netlist, couplings included, are below (build/signoff/hemclock_divider/netlists/retimer.spice of the runs below and of commit 612c069).

| Net | Before (fF) | After (fF) |
| --- | --- | --- |
| match_b | 4.02 | gone |
| state | 3.45 | gone |
| armed | 1.34 | 2.33 |
| bit2 | | 2.30 |
| clrb | 3.11 | 3.89 |
| early | 3.57 | 1.72 |
| earlyb | 3.77 | 2.95 |

### Layout build lost a kit module in the fault check

Cause: the whole `.ci/run` on a clean clone of commit 9ec041c (2026-12-23) failed the divider configuration's
fault check, because the build of the patched re-timer stopped in the kit's PyCell library with
`FileNotFoundError: /tmp/pnpMPA_code_pre.py`. The library writes each preprocessed PCell module into the temporary
folder under a fixed name and deletes it after loading, so two KLayout runs started together (here the two re-timer
faults' builds) can delete each other's file. The run before it had passed the same check, so the race is
intermittent.

Fix: the Makefile's GDS rule gives each KLayout run its own TMPDIR, made by mktemp and removed afterwards.

### Tool notes

`make layout` builds build/gds/div23_tspc.gds and build/gds/retimer.gds, and both are needed for the drawn group. The re-timer alone is built with `make build/gds/retimer.gds`.

## Figures

These come from the whole `.ci/run` on a clean clone of commit 4224c3d (2026-12-26), whose `signoff run signoff/hemclock_divider.toml` ended SIGNOFF PASS (build/signoff/hemclock_divider/report.json). The other three divider cells passed DRC and LVS in the same run. The kit's run_drc.py in full, density rules left out, found nothing in the four cells of that clone; it did not report the re-timer's M1.e spaces either while they were 0.19 um (Failures met and their fixes, Gate tracks too close for their width).

| Figure | Value |
| --- | --- |
| drc | no violation of the kit's deck as sign-off runs it |
| lvs | 74 devices and 14 ports match |
| Size | 29.22 um x 12.20 um |
| retimer.area_um2 | 356.48 |
| retimer.wiring_fF | 58.62 |

The size was read with KLayout from the bounding box of build/gds/retimer.gds written by the same script, and it agrees with the area. Summed per net over build/signoff/hemclock_divider/netlists/retimer.spice from the same run, the fast path still carries 3.65 fF on y7, 3.47 fF on CKV, 3.33 fF on q7 and 2.58 fF on y5, couplings included.
