# Layout

`layout/lna.py` draws the whole LNA as one cell, `lna`, in `build/layout/lna.gds`. Every device is a PCell of the kit's SG13_dev library, placed from one table of sizes keyed by instance path, and every strap and track is written in the script. No router or schematic is used to draw it.

![Layout of the LNA](layout.png)

## Floorplan

| Region | Holds |
|---|---|
| lower left | the reference mirrors XP1 to XP4, the servo mirror XP10 and XP11, and the start-up and cascode-bias PMOS devices, between vertical well taps, with rows of well taps above and below XP4 |
| lower right | M6 over its source resistor XR6 and the replica XN5 over XR5 beside it, on a vss rail along the lower edge, then M5, M7, the reference NMOS devices, and the resistors of the buffer, tail, servo and bias |
| middle | a channel for the bias nets, then the matching pair M1 and M2 with the cascode XPM and the diodes XP6 and XPB, then the array's cascode XPC |
| upper | the cancel array, bit inverters and the PMOS gate resistors |
| over all | the MIM capacitors, in three rows |

The cancel array has a PMOS half of MP and SP pairs and an NMOS half of MN and SN pairs, in rows of equal height. Each trim bit's units sit in pairs mirrored through the array's centre, the least significant bit next to the centre and a bit's odd unit paired with a fixed one. A dummy transistor closes each row at both ends, and a row of well and substrate taps runs through the middle of the array.

The widest mirrors, XP1 and XP2, are 28 µm wide, so the well-tap columns beside them leave no point of them more than 14 µm from a tie, inside the 20 µm of the kit's latch-up rule. Rows of well taps run above and below XP4 as well. The follower and buffer block is placed from the array's NMOS half rather than from the mirrors' edge, so that s runs short whatever the mirrors' width.

The 10 pF array coupling capacitor is drawn as two 5 pF halves in parallel, since the kit's rules allow one MIM of at most 5625 µm².

## Wiring

Each transistor has its even diffusion stripes joined by a Metal1 bar below the active, and its odd stripes rise through one Via1 and Via2 each to their track. Its gates meet a contacted poly bar above the active. Each band of rows has its own Metal3 tracks, which run over the actives and take the stripes and the gate bars through vias. Metal4 trunks join the bands. Metal5 carries only the bottom plates of the capacitors and the landings of their top plates, and TopMetal1 the top plates.

The in tracks of the array's NMOS rows and of M1 run along the gate bars, so that each gate meets its track through stacked vias with no Metal2 across the active, and they stand clear of the vss tracks. M6's gate bar meets the s trunk along its own line in the same way. The s tracks of the follower, the tail and the cascode XPC lie in the upper part of their bands, away from the g, vbp and bcp tracks, and the pg_m trunk runs over the PMOS half rather than beside the s trunk. The two halves of the array coupling capacitor abut, which leaves 5 µm between the in plate and the vdd plates of the bias capacitors.

M6's source bar meets the top head of XR6 in Metal1 with no via on the path, since any wiring resistance adds to the 4 Ω of degeneration. XR6 lies just below M6, and the Metal1 between them is a sheet as long as its 50 µm head, with Metal2 and Metal3 stitched over it on a 0.5 µm pitch to carry the current along the head beyond M6's 28 µm. XN5 and XR5 are joined the same way beside it. The bottom heads of both resistors sit on a vss rail of Metal1 to Metal3 along the cell's lower edge, which holds the vss port label and meets five Metal4 trunks through three Via3 each, so M6's 2.5 mA reaches the port without a narrow wire or a single via.

## Use

| Command | Does |
|---|---|
| `make gds` | draws `build/layout/lna.gds` |
| `make layout` | draws it and runs `signoff run signoff/lna.toml`: DRC with the kit's KLayout deck, LVS, capacitance-only extraction, and the tran bench on the extracted netlist at the five corners |
| `make plot` | writes `doc/layout.png` from the GDS with `layout/plot.py` |

## Results

Each figure below is from one run of `signoff run signoff/lna.toml -j 1` with signoff 1.6c, which ended SIGNOFF PASS: the area from the lvs check, the wiring capacitance from the pex check and the transient gain from the tran bench on the extracted netlist. The wiring capacitance of a net is the sum of every capacitor of the extracted netlist that names it.

| Figure | Value |
|---|---|
| Cell area | 21 116 µm² |
| Transient gain at 400 MHz, code 4 | 16.90 dB at tt, 15.15 dB at ss_cold, 15.46 dB at ss_hot, 18.04 dB at ff_cold, 17.75 dB at ff_hot |
| Wiring capacitance of in, s, x and out | 77 fF, 148 fF, 52 fF and 61 fF |
| Wiring capacitance of degen, M6's source | 81 fF, of which 47 fF to out |
| Wiring capacitance in all | 2.61 pF |

The extraction carries capacitance only, so the resistance that the source wiring adds to R_S is not in the extracted netlist. The capacitance on degen is mostly the coupling between M6's source and drain stripes, and at 400 MHz its reactance is some thousand times XR6's resistance.

Most of what the extraction puts on in and s is not routing. It counts the gate poly over the active as capacitance to the substrate and couples the Metal1 of the diffusion stripes to their neighbours and to the gate fingers, so M6's gate, the array's NMOS gates and drains, and the stripes of M5 and the cascode XPC carry it whatever the routing. On in, the three top plates of the coupling capacitors add their fringe to the substrate and to their bottom plates. Of the routing, the s trunk of about 70 µm from M6 up to the cascode and the in and s trunks through the array, all in Metal4 under the bottom plates of the capacitors, are the largest parts left.

The planted fault `array_bit_line` leaves the bottom row of the array off the trunks of the on lines, and LVS fails on it.
