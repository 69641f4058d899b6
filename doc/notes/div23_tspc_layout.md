# First DIV2/3 cell layout

layout/div23_tspc.py draws div23_tspc on SG13G2 as one row of PMOS over one row of NMOS, with a routing channel between them and the vdd and vss rails on the outer edges. `make build/gds/div23_tspc.gds` writes build/gds/div23_tspc.gds, and layout/plot_layout.py turns it into doc/plots/layout_div23_tspc.png.

## Floorplan

From left to right the row holds the mo inverter and the third stage of the modulus flip-flop, its first and second stages, the fo and fol inverters, the third and second stages of the prescaler flip-flop, its first stage, and the inverter that makes pb. The fol inverter sits next to the modulus flip-flop's first stage, because the fol edge starts the x1 rise. The long net is tb, which reaches from the modulus flip-flop to the swallow branch of the prescaler, and that branch has a full CKV period.

The transistors are drawn as diffusion strips rather than as the kit's nmos and pmos PCells. A PCell is one device with a contact on each source and drain, so a series stack of PCells gets contacts and Metal1 on nodes such as n13, n15, n25 and n28. In a strip those nodes are shared diffusion without contacts, which keeps their capacitance low. Gates of the same net in both rows share one poly column, and neighbouring devices share their vdd or vss contact wherever the stack order allows. The ties are plain Activ strips under the rails. We did not use ntap1, which draws nBuLay and then needs to be at least 1 um wide for NBL.a.

The channel has four pad rows. Each gate net has its pad in one row and its Metal2 track along that row, and a pad moves 105 to 200 nm sideways where a neighbouring poly column or a drain comes too close. The drain pairs cross the channel on Metal3, stacked on Via1 and Via2 at the channel edge of each row. A pad beside a drain strap does not fit, since the gate-to-contact pitch is 0.255 um and a 0.30 um pad next to a 0.22 um strap needs 0.44 um. fol, fo and pb have no pad next to them, so their straps run straight across on Metal1. tb runs on Metal3 over the PMOS row and drops to its two pads, so it takes no channel track.

No device is split into fingers, and the schematic keeps ng=1 throughout. Its block of estimated wire loads is gone, since the extracted netlist now carries the real loads.

## Failures met while drawing

- **Short cell edge (NW.c, NW.d, NW.e, pSD.i, Cnt.g1).** The strip helper returned a position inside the strip rather than its end, so the cell edge was placed 340 nm too far left. pSD and NWell then stopped inside the last vdd contact of the pb inverter. The helper now returns the strip end.
- **Small Metal1 (M1.d).** The single-contact straps of the 0.3 um p21 and n21 come to 0.066 um², under the 0.09 um² minimum. Straps shorter than 0.42 um are lengthened away from the channel.
- **Via1 without Metal2 (M2.c1).** The p and rst pads carry only their port labels, but they got a Via1 with no Metal2 over it. A pad now gets a via only where it joins a track.
- **Tie at the well edge (NW.e, then Cnt.c and Cnt.g2).** The ntap strip ran to within 0.1 um of the NWell edge, and SG13G2 layout rules, section 5.1, ask for 0.24 um. Both tie strips now stop 0.24 um from the cell edge, and the contact row was shortened with them.
- **Landing pads too close (M2.b).** When tb moved to Metal3, its Metal2 landing pads pointed up towards the drain landing pads of the PMOS row and came within 0.12 um of them corner to corner. They now point sideways.
- **Ideal elements in the schematic (LVS).** The match refused the schematic until the estimated wire loads (cx1 and the rest) were removed. With them gone, 33 devices and 9 ports match at the first try.
- **PCell names.** The SG13_dev library holds the low-voltage MOSFETs as nmos and pmos, with sg13_lv_nmos and sg13_lv_pmos as their model parameter, not as PCell names.

## Size and capacitance

The cell is 12.96 um wide and 9.23 um high, 119.62 um² (div23_tspc.area_um2), and its extracted wiring is 22.30 fF (div23_tspc.wiring_fF, vdd and vss included). Both figures come from `signoff run signoff/hemclock_divider.toml --only drawn` on 2026-12-22, which found no DRC violation and matched LVS.

On the nine nets that used to carry estimated loads, the extraction gives (ground and coupling capacitance summed for each net) 1.8 fF on x1, 2.1 fF on y1, 3.7 fF on tb, 1.1 fF on mo, 2.3 fF on x, 2.4 fF on y, 3.7 fF on fob, 1.6 fF on fo and 1.7 fF on fol, against 5.7 fF estimated in all. The extracted drain areas are smaller than the ad and as of the schematic, though, since the internal stack nodes have no contacts.
