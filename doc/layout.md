# Layout

`layout/lna.py` draws the whole LNA as one cell, `lna`, in `build/layout/lna.gds`. Every device is a PCell of the kit's SG13_dev library, placed from one table of sizes keyed by instance path, and every strap and track is written in the script. No router or schematic is used to draw it.

![Layout of the LNA](layout.png)

## Floorplan

| Region | Holds |
|---|---|
| lower left | the reference mirrors XP1 to XP4, the servo mirror XP10 and XP11, and the start-up and cascode-bias PMOS devices, between vertical well taps |
| lower right | M6 with its replica XN5, M5, M7, the reference NMOS devices, and the resistors of the buffer, tail, servo and bias |
| middle | a channel for the bias nets, then the matching pair M1 and M2 with the cascode XPM and the diodes XP6 and XPB, then the array's cascode XPC |
| upper | the cancel array, bit inverters and the PMOS gate resistors |
| over all | the MIM capacitors, in three rows |

The cancel array has a PMOS half of MP and SP pairs and an NMOS half of MN and SN pairs, in rows of equal height. Each trim bit's units sit in pairs mirrored through the array's centre, the least significant bit next to the centre and a bit's odd unit paired with a fixed one. A dummy transistor closes each row at both ends, and a row of well and substrate taps runs through the middle of the array.

The 10 pF array coupling capacitor is drawn as two 5 pF halves in parallel, since the kit's rules allow one MIM of at most 5625 µm².

## Wiring

Each transistor has its even diffusion stripes joined by a Metal1 bar below the active and its odd stripes covered by Metal2. Its gates meet a contacted poly bar above the active. Each band of rows has its own Metal3 tracks, which run over the actives and take the stripes and the gate bars through vias. Metal4 trunks join the bands. Metal5 carries only the bottom plates of the capacitors and the landings of their top plates, and TopMetal1 the top plates.

## Use

| Command | Does |
|---|---|
| `make gds` | draws `build/layout/lna.gds` |
| `make layout` | draws it and runs `signoff run signoff/lna.toml`: DRC with the kit's KLayout deck, LVS, capacitance-only extraction, and the tran bench on the extracted netlist at the five corners |
| `make plot` | writes `doc/layout.png` from the GDS with `layout/plot.py` |

## Results

Each figure below is from `signoff run signoff/lna.toml`: the area from the lvs check, the wiring capacitance from the pex check and the transient gain from the tran bench on the extracted netlist.

| Figure | Value |
|---|---|
| Cell area | 21 101 µm² |
| Transient gain at 400 MHz, code 4 | 17.15 dB at tt, 14.93 dB at ss_cold, 15.46 dB at ss_hot, 18.55 dB at ff_cold, 18.25 dB at ff_hot |
| Wiring capacitance of in, s, x and out | 115 fF, 228 fF, 56 fF and 64 fF |
| Wiring capacitance in all | 2.97 pF |

Much of the wiring capacitance on s is the 40-finger gate bar of M6 and the drain stripes of the cascode XPC, and s runs about 110 µm from M6 up to the array.

The planted fault `array_bit_line` leaves the bottom row of the array off the trunks of the on lines, and LVS fails on it.
