# Last DIV2/3 cell layout

layout/div23_static.py draws div23_static on SG13G2 as one NMOS row over the vss rail and one PMOS row under the vdd rail, with a channel of seven tracks between them. `make build/gds/div23_static.gds` writes build/gds/div23_static.gds, and layout/plot_layout.py turns it into doc/plots/layout_div23_static.png.

## Floorplan

The devices sit on the re-timer's grid of 0.255 um half pitches, with a gate in every odd column and a source or drain in every even one. They are drawn directly as diffusion strips, like the first cell. From left to right the row holds the clock inverter's PMOS with the restart pull-up xp2r beside it, the clock inverter's NMOS, the modulus latch, the swallow latch, the prescaler master and slave with the fo inverter, and last the slave's output inverter with the restart pull-down xn4r. Each latch is one strip in each row, in the order NAND, transmission gate, keeper and output inverter, so neighbouring devices share their source or drain. The stack nodes n1 to n3, uf1 to uf4 and tf1 to tf4 have no contacts. The two PMOS of each NAND put its output on both sides of their shared vdd region, and the two pieces meet on the local track.

In every latch the transmission gate and the keeper's clocked device share two columns, and the clock swaps between the rows there. Where the NMOS of the transmission gate takes clkb, the PMOS above it takes clk, and the other column is the other way round. Each such column has two gate pads, the NMOS one lower, so clk has a track at each edge of the channel and clkb runs between them. The two clk tracks are joined on Metal2 in column 4, over the uncontacted n1.

From the NMOS row up, the tracks carry clk, swb and fob, the local nodes, clkb, the other gate nets (mi, mo, p, a and rst), fo, and clk again. Gates have a contacted poly pad on their track, and drains cross the channel on Metal2 in their own column and drop onto their track through Via1. The cell uses Metal1 and Metal2 only. Each port is labelled on Metal1, the inputs on their gate pads.

No device is split into fingers, so the schematic keeps ng=1 throughout. Its block of estimated wire loads is gone, since the extracted netlist now carries the real loads.

## Failures met while drawing

The first complete draw passed DRC and LVS, so no layout failure was met. The traps listed for the first cell and the re-timer were designed out from the start, as follows.

- **Gat.d.** Where two widths share a region, the wider device's diffusion stops 80 nm short of the narrower gate, as in the first cell.
- **Contacts on a shared region (Cnt.c, CntB).** The contacts of a region stay within the narrower neighbour's width and are drawn once per region, so none sits in the 80 nm step and no two overlap into a bar.
- **M1.d.** Every Via1 pad on a diffusion region is 0.45 um long, which gives 0.0945 um² on the shortest strips.
- **pSD.j.** The NMOS row's top edge is 1.6 um up, so the widest NMOS (xn4r, 0.8 um) ends 0.32 um above the tie implant.

The one change after the first run was for wire capacitance, not for a check. The first draw had 0.31 um tracks in the order clk, local, gates, swb and fob, fo, clkb, clk, and its wiring came to 36.96 fF. The largest couplings were between neighbouring long tracks, 2.9 fF from clk to clkb, 2.3 fF from clkb to fo and 1.8 fF from fo to fob. We reordered the tracks so that clkb has a track of short pieces on each side, and narrowed the tracks to 0.21 um with the pads kept at 0.31 um. The wiring fell to 32.27 fF, with clk going from 9.6 to 7.6 fF, clkb from 8.9 to 6.2 fF and fo from 7.3 to 4.7 fF.

## Size and capacitance

The cell is 16.50 um wide and 7.30 um high, 120.45 um² (div23_static.area_um2), and its extracted wiring is 32.27 fF (div23_static.wiring_fF, vdd and vss included). Both figures come from `signoff run signoff/hemclock_divider.toml --only drawn` on 2026-12-22 at 21:31 UTC, which found no DRC violation in any of the three drawn cells and matched 50 devices and 10 ports of div23_static.

On the eight nets that used to carry estimated loads, build/extracted/div23_static.spice (`signoff extract signoff/hemclock_divider.toml div23_static`, same day) gives 6.2 fF on clkb, 2.3 fF on s1, 2.8 fF on mo, 5.0 fF on swb, 2.3 fF on s3, 2.7 fF on s4, 4.0 fF on fob and 4.7 fF on fo, with ground and coupling capacitance summed for each net, against 4.2 fF estimated in all. The clk port adds 7.6 fF of wire, couplings included, to the load of the cell that drives it.

With this extracted cell in place of its schematic, `signoff sim signoff/hemclock_divider.toml duty --corner tt` (2026-12-22) gave a worst FB duty of 3.33 % from one half, against at most 6 %. `signoff sim signoff/hemclock_divider.toml retimer --corner slow` on the same day counted every FB cycle right (stream_errors 0) and gave retimer_fmax 3.75 GHz, against at least 3.6 GHz. Both runs take the second and third cells from their schematic.
