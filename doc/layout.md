# Layout

`layout/lna.py` draws the whole LNA as one cell, `lna`, in `build/layout/lna.gds`. Every device is a PCell of the kit's SG13_dev library, placed from one table of sizes keyed by instance path, and every strap and track is written in the script. No router or schematic is used to draw it.

![Layout of the LNA](layout.png)

## Floorplan

| Region | Holds |
|---|---|
| lower left | the reference mirrors XP1 to XP4, the servo mirror XP10 and XP11, and the start-up and cascode-bias PMOS devices, between vertical well taps, with rows of well taps above and below XP4 |
| lower right | M6 over its source resistor XR6 and the replica XN5 over XR5 beside it, on a vss rail along the lower edge, then M5, M7, the reference NMOS devices, and the resistors of the buffer, tail, servo and bias |
| middle | a channel for the bias nets, then the matching pair M1 and M2 with the cascode XPM and the diodes XP6 and XPB, then the array's cascode XPC |
| upper | the cancel array, bit inverters and the PMOS gate resistors, with the switch row of the power-down above them |
| right | the power-down logic and wake legs along the lower edge, partly under the decoupling capacitor XC3 (Power-down) |
| over all | the MIM capacitors, in three rows, and the wake timers down the right side |

The cancel array has a PMOS half of MP and SP pairs and an NMOS half of MN and SN pairs, in rows of equal height. Each trim bit's units sit in pairs mirrored through the array's centre, the least significant bit next to the centre and a bit's odd unit paired with a fixed one. A dummy transistor closes each row at both ends, and a row of well and substrate taps runs through the middle of the array.

The widest mirrors, XP1 and XP2, are 28 µm wide, so the well-tap columns beside them leave no point of them more than 14 µm from a tie, inside the 20 µm of the kit's latch-up rule. Rows of well taps run above and below XP4 as well. The follower and buffer block is placed from the array's NMOS half rather than from the mirrors' edge, so that s runs short whatever the mirrors' width.

The 10 pF array coupling capacitor is drawn as two 5 pF halves in parallel, since the kit's rules allow one MIM of at most 5625 µm².

## Wiring

Each transistor has its even diffusion stripes joined by a Metal1 bar below the active, and its odd stripes rise through one Via1 and Via2 each to their track. Its gates meet a contacted poly bar above the active. Each band of rows has its own Metal3 tracks, which run over the actives and take the stripes and the gate bars through vias. Metal4 trunks join the bands. Metal5 carries the bottom plates of the capacitors, the landings of their top plates and the landings of the supply straps, and TopMetal1 the top plates and the straps (Pins).

The in tracks of the array's NMOS rows and of M1 run along the gate bars, so that each gate meets its track through stacked vias with no Metal2 across the active, and they stand clear of the vss tracks. M6's gate bar meets the s trunk along its own line in the same way. The s tracks of the follower, the tail and the cascode XPC lie in the upper part of their bands, away from the g, vbp and bcp tracks, and the pg_m trunk runs over the PMOS half rather than beside the s trunk. The two halves of the array coupling capacitor abut, which leaves 5 µm between the in plate and the vdd plates of the bias capacitors, where the vss strap runs.

M6's source bar meets the top head of XR6 in Metal1 with no via on the path, since any wiring resistance adds to the 4 Ω of degeneration. XR6 lies just below M6, and the Metal1 between them is a sheet as long as its 50 µm head, with Metal2 and Metal3 stitched over it on a 0.5 µm pitch to carry the current along the head beyond M6's 28 µm. XN5 and XR5 are joined the same way beside it. The bottom heads of both resistors sit on a vss rail of Metal1 to Metal3 along the cell's lower edge, which meets five Metal4 trunks through three Via3 each and the vss strap through 63 more, so M6's 2.5 mA reaches the pin without a narrow wire or a single via.

## Pins

Every pin of the LEF abstract is reached by a router, either where it meets the cell's edge on its own layer or from the layer above. The shapes below are those of the abstract, in µm from the cell's lower left corner.

| Pin | Layer | Shape, x1 y1 x2 y2 | Reached |
|---|---|---|---|
| in | TopMetal1 | 1.7 24.45 11.7 34.45 | from TopMetal2 |
| out | Metal4 | 118.9 0 119.3 12.8 | at the lower edge |
| t0 | Metal3 | 0 130.85 2.1 131.05 | at the left edge |
| t1 | Metal3 | 0 131.3 2.1 131.5 | at the left edge |
| t2 | Metal3 | 0 131.75 2.1 131.95 | at the left edge |
| pd | Metal3 | 0 132.2 2.1 132.4 | at the left edge |
| vdd | TopMetal1 | 0 128.45 61.76 144.1 | from TopMetal2, and at the left and upper edges |
| vss | TopMetal1 | 120.26 0 122.66 60.84 | from TopMetal2, and at the lower edge |

The supply pins are TopMetal1 straps, onto which a grid on TopMetal2 drops its vias. The vdd strap lies along the upper edge over the array's PMOS half, where Metal5 and TopMetal1 are free above M2's coupling capacitor. Under it, the tops of the array's two vdd trunks, which join every vdd band from the mirrors up to the bit inverters, widen into pads of Metal4 and Metal5, 3 by 6 µm, each with 72 Via4 and 18 TopVia1. The vss strap runs up the gap between the array coupling capacitor and the decoupling capacitors XC3 and XC4, from the lower edge to C_T. Over the vss rail, a Metal4 pad from the gap to the rail's right end takes 63 Via3, and a column of Metal4 and Metal5 15 µm up the gap takes 90 Via4 and 34 TopVia1 to the strap. The supply's 9.3 mA then passes at most 0.15 mA through each Via3 or Via4 and 0.3 mA through each TopVia1. The top plates of XC3 and XC4 come down above each capacitor rather than into the gap. The strap keeps to the gap's right side, 3 µm from the in plate. A first layout with the strap at the least TopMetal1 spacing from that plate, and the input pin carried out to the left edge on a TopMetal1 tab, gave in 80.6 fF of wiring (`signoff run signoff/lna.toml --only lvs,pex`).

The input pin is a 10 µm square of the top plate of the array coupling capacitor, which is in and lies open under TopMetal2 1.7 µm from the left edge, so no wire is added to in. The output pin is a Metal4 stub of 12.8 µm from the end of the out track at R_D down to the lower edge. It runs in the gap between the capacitors, where no plate lies over it, and crosses the vss rail on Metal4. The trim pins are their Metal3 tracks, carried on to the left edge.

The left edge kept room for the power-down input of the architecture's later modes, a fourth static input, 0.45 µm above t2 (y 132.3 in the abstract). From there a Metal4 lane along the left edge at x 2.0 is clear down to the bias channel, where a tenth track, 0.45 µm above the channel's vss track (y 69.95), runs clear from the lane to x 102 between the mirrors and the reference's NMOS rows. A copy of the layout with that route drawn as floating metal, and a trunk from the track down to the mirrors' upper band, passed DRC.

`layout/abstract.py` reads the abstract, and the pytest test of it on `build/layout/lna.lef`, which fails when the file is missing, holds every pin to one rule. A shape is reached where it meets the cell's edge on its own layer with no obstruction of that layer over it, or where no obstruction of the layer above covers it and that layer is either clear over it up to TopMetal2 or clear in a straight lane from it to a side of the cell. A pin is reached through any one of its shapes. vdd and vss must also each have such a shape of at least 20 by 2 µm on Metal5, TopMetal1 or TopMetal2, room for a row of TopVia2 with their enclosure.

## Power-down

The power-down adds 43 transistors, three MIM timers and one rppd to the cell. They and their wires keep away from in, x, s and out, whose wiring capacitance reads within 1 fF of the figures in Results.

| Devices | Place, in µm in the abstract |
|---|---|
| XNPD, XNH1 to XNH4, XNT1 to XNT3, XNN1 to XNN8, XNP, XNR, then XNW2, XNW1, XNW3 and XNW4 | one NMOS row from x 133.6 to 167.5 at y 4.3, right of the follower's and the bias block's resistors, over a row of substrate taps on the vss rail, with a column of taps beside the 22.4 µm leg XNW4 |
| XPPD, XPH1, XPH2, XPT1 to XPT3, XPN1 to XPN8, XPP, XPR | one PMOS row above it at y 15.6, under a row of well taps on the follower's vdd track |
| XCT1, XCT3, XCT2 | the right side, XCT1 beside XC4, XCT3 beside C_T and XCT2 above C_T beside XC1 |
| XNS and XPS of the cancel and match blocks | a row at y 137.6 above the PMOS gate resistors, the cancel pair beside the pg head of its XRP and the match pair 12 µm from the pg_m head of its own, each pair with a substrate tap and a well of its own |
| XRW, XNW | XRW continues the resistor row from the pg_m head of the match block's XRP, and XNW stands at its far end with a substrate tap |

The rows lie partly under XC3, whose bottom plate is vdd. The bottom plates of the timers, vss, join XC1's through Metal5 across the gaps, and each top plate comes down beside or below its capacitor on a Metal4 trunk to the rows. The bias nets that the logic holds or takes, pgate, ngate, sense, servo, vg, wake and vbp, run right on their own tracks of the reference's NMOS bands and drop to the rows on Metal4. The vss rail and the follower's vdd track feed the rows.

pd enters on the room kept at the left edge. Its Metal4 lane along the edge runs down to the tenth channel track, which carries it to XP5, and up to the switch row, whose Metal3 tracks carry pd, kick, release and releaseb along the upper edge to four trunks right of XCT2 that drop to the rows. The switch row holds its own vbp, pg and pg_m tracks, fed from the trunks that already reach the gate resistors, and its vss and vdd tracks meet the array's trunks. The cell grows to 172.07 by 144.1 µm, mostly for the timers, and the vdd strap reaches the new upper edge.

Each figure below is from one run of `signoff run signoff/lna.toml -j 2` with signoff 1.6c on the layout with the power-down, which ended SIGNOFF PASS, taken as in Results.

| Figure | Value |
|---|---|
| Cell area | 24 795 µm² |
| Transient gain at 400 MHz, code 4 | 16.90 dB at tt, 15.14 dB at ss_cold, 15.46 dB at ss_hot, 18.04 dB at ff_cold, 17.75 dB at ff_hot |
| Wiring capacitance of in, s, x and out | 78.4 fF, 147.6 fF, 52.6 fF and 62.5 fF |
| Wiring capacitance of degen, M6's source | 82 fF, of which 47 fF to out |
| Wiring capacitance in all | 3.07 pF |

The kick's and the release window's timers, XCT1 and XCT3, were then enlarged to 22 and 26 µm squares (0.73 and 1 pF), in the same places. `signoff run signoff/lna.toml --only drc,lvs,lef,pex -j 2` on that layout passed all four checks, with the cell at 25 372 µm².

## Use

| Command | Does |
|---|---|
| `make gds` | draws `build/layout/lna.gds` |
| `make layout` | draws it and runs `signoff run signoff/lna.toml`: DRC with the kit's KLayout deck, LVS, capacitance-only extraction, and the tran bench on the extracted netlist at the five corners |
| `make plot` | writes `doc/layout.png` from the GDS with `layout/plot.py` |

## Results

The figures below are those of the layout before the power-down, and Power-down gives the same figures with it. Each figure below is from one run of `signoff run signoff/lna.toml -j 1` with signoff 1.6c on the layout with the pins above, which ended SIGNOFF PASS: the area from the lvs check, the wiring capacitance from the pex check and the transient gain from the tran bench on the extracted netlist. The wiring capacitance of a net is the sum of every capacitor of the extracted netlist that names it.

| Figure | Value |
|---|---|
| Cell area | 21 116 µm² |
| Transient gain at 400 MHz, code 4 | 16.90 dB at tt, 15.15 dB at ss_cold, 15.46 dB at ss_hot, 18.05 dB at ff_cold, 17.75 dB at ff_hot |
| Wiring capacitance of in, s, x and out | 78 fF, 148 fF, 52 fF and 63 fF |
| Wiring capacitance of degen, M6's source | 82 fF, of which 47 fF to out |
| Wiring capacitance in all | 2.63 pF |

Against the run before the pins moved, in gained 1 fF, mostly from the vss strap beside its plate, and out 2 fF from its stub.

The extraction carries capacitance only, so the resistance that the source wiring adds to R_S is not in the extracted netlist. The capacitance on degen is mostly the coupling between M6's source and drain stripes, and at 400 MHz its reactance is some thousand times XR6's resistance.

Most of what the extraction puts on in and s is not routing. It counts the gate poly over the active as capacitance to the substrate and couples the Metal1 of the diffusion stripes to their neighbours and to the gate fingers, so M6's gate, the array's NMOS gates and drains, and the stripes of M5 and the cascode XPC carry it whatever the routing. On in, the three top plates of the coupling capacitors add their fringe to the substrate and to their bottom plates. Of the routing, the s trunk of about 70 µm from M6 up to the cascode and the in and s trunks through the array, all in Metal4 under the bottom plates of the capacitors, are the largest parts left.

The planted fault `array_bit_line` leaves the bottom row of the array off the trunks of the on lines, and LVS fails on it.
