# DIV2/3 cell layout

layout/div23.py draws div23, the cell of divider stages 2 and 3, in the same style as the first cell (see div23_tspc_layout.md). The PMOS devices form one row over the NMOS devices, with a channel of gate tracks between them and the vdd and vss rails with their ties on the outer edges. `make layout` writes build/gds/div23.gds, and layout/plot_layout.py turns it into doc/plots/layout_div23.png.

## Floorplan

Every gate of both rows sits on one grid of 0.55 um, so a gate net used in both rows gets one poly column from the NMOS row to the PMOS row. Where a strip ends and another begins, one grid column stays empty. From left to right the cell holds the swallow latch with its sw and swb inverters, the modulus latch and its mo stage, the fo inverter, the third and second stages of the prescaler flip-flop and its first stage. The swallow latch is mirrored so that its mo gates face the modulus latch, which keeps the mo track to about 2.2 um. The fo inverter sits between the modulus latch, which takes fo, and the prescaler, which makes fob.

The channel has four pad rows. clk has the lowest row to itself, since its eight gates in seven columns span the whole cell. Each other gate net has its pad and a Metal2 track in one of the other three rows, and the single-gate port nets mi, p, rst and rstb get only a pad with their label. All drains cross the channel on Metal3, stacked on Via1 and Via2 at the channel edge of each row, with a Via2 down to their track. swb runs from the left end to the first stage on Metal3 over the NMOS row and rises to its pad in the empty column left of its gates, so it needs no channel row of its own. The n11 and n31 nodes each join three PMOS devices, more than one strip region can take, so their two pieces are joined by a Metal2 jumper inside the PMOS row.

No device is split into fingers, so the schematic keeps ng=1 throughout. Its block of estimated wire loads is gone, since the extracted netlist carries the real loads and LVS refuses the ideal capacitors.

## Failures met while drawing

- **mo shorted to x2 (LVS).** After the swallow latch was mirrored, the Metal3 jog of mo at the PMOS edge, from its NMOS drain over to its PMOS drain one column left, ran across the x2 vertical. LVS reported x1 and x2 unmatched, with the mo port carrying the x2 devices. x2 now rises at its PMOS drain and jogs at the NMOS edge instead, away from the mo jog.

The first draw, with the swallow latch the other way round and swb on a fifth channel row, passed DRC and LVS at once. The traps listed for the first cell and the re-timer were avoided from the start. A wider gate stops its diffusion 80 nm short of a narrower neighbour for Gat.d, a contacted region between two widths is 0.42 um wide so the contact keeps its 0.07 um of diffusion, single-contact straps are lengthened to 0.42 um for M1.d, and pads get a via only where they join a track.

## Size and capacitance

The cell is 13.53 um wide and 7.23 um high, 97.82 um² (div23.area_um2), and its extracted wiring is 17.69 fF (div23.wiring_fF, vdd and vss included). Both figures come from `signoff run signoff/hemclock_divider.toml --only drawn` on 2026-12-22 at 21:21 UTC, which found no DRC violation and matched 33 devices and 10 ports. The two other drawn cells passed in the same run. The mirrored swallow latch and swb on Metal3 took the cell down from 108.56 um² and 19.42 fF in the first draw.

Summed per net over build/extracted/div23.spice (`signoff extract signoff/hemclock_divider.toml div23`, same run), with ground and coupling capacitance counted for each net, the nets carry the following.

| Net | Estimated (fF) | Extracted (fF) |
| --- | --- | --- |
| clk | | 3.95 |
| fob | 0.6 | 2.75 |
| swb | 0.4 | 2.42 |
| x1 | 0.3 | 2.28 |
| fo | 1.2 | 2.01 |
| y | 0.4 | 1.91 |
| mo | 0.8 | 1.88 |
| xa | 0.4 | 1.83 |
| x2 | 0.3 | 1.64 |
| sw | 0.3 | 1.08 |

The drain diffusion stays with the devices, whose ad and as the extraction takes from the drawn strips, so both columns count wire alone. On the nine nets that had estimates the drawn wire comes to 17.8 fF, a coupling between two of them counted on both, against 4.7 fF estimated. The drawn cell now stands for stages 2 and 3 in the divider benches, which simulate the extracted netlist. We have not run those benches on it yet.
