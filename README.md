# rioquell

rioquell is an inductorless noise-canceling wideband low-noise amplifier for IHP SG13G2, delivered as hard IP for the receiver of a wearable health monitor. It gives at least 12 dB of S21 from 50 MHz to 1.2 GHz between 50 Ω ports without a single coil, from a 1.08 to 1.32 V supply and from −20 to 85 °C. A 3-bit trim on static pins sets the gain of the canceling path, and the code is chosen once at 1.2 V and 27 °C.

## Circuit

```
                 R_F
        +-------/\/\/-------+
        |                   |
 in ----+----[ match ]------+ x --||-- g --[ follower M5 ]--+
        |     M1 M2             C_c    |                    |
        |                         R_G <- vg                 s --[ buffer M6, R_D ]-- out
        +----[ cancel array ]-------------------------+-----+
                  ^ t2 t1 t0                         tail M7 <- bn, and x through C_T
```

The matching stage is a complementary common-source pair, M1 and M2, with the feedback resistor R_F from x back to in, which sets the 50 Ω input. The drain noise of M1 and M2 appears in phase at in and x, while the signal appears in antiphase. The cancel array, a second complementary common-source stage driven from in, and the NMOS source follower M5, driven from x through C_c, meet at the summing node s. There the matching pair's noise cancels and the signal adds. The tail M7 is mirrored from the reference and also driven from x through C_T, so that it carries part of the canceling current. The buffer M6 with R_D is a resistively loaded common-source stage, DC-coupled from s, that drives the output.

M1's gate is in, as in a self-biased pair. M2's gate and the PMOS gates of the array are not tied to in for DC but biased from a PMOS diode of the reference and coupled to in through cap_cmim (5 pF and 10 pF behind 20 kΩ rppd). At the slow corner and −20 °C the thresholds of M1 and M2 add up to 0.93 V, which leaves 0.15 V of overdrive for both at 1.08 V, and a self-biased pair of the same devices would draw 0.37 mA there and 5.8 mA at the fast corner and 85 °C. A mirrored current holds the pair between 0.82 and 2.21 mA instead (design notes, Matching stage bias). M2 and the array's PMOS units drain into PMOS cascodes at one density, which keeps the units matched to M2 and takes the Miller gain off their gate-drain capacitance, the largest part of the input capacitance.

All bias currents are copies of one constant-gm reference on an rppd resistor, so the gains that set S21 and the input match hold over the corners while the currents follow the reference. A servo holds V(s) at the gate-source voltage of a replica of M6 fed from the reference, by driving the follower's gate through R_G, so M6 mirrors the reference whatever the array's imbalance. The reference has a zero-current state and a start-up branch that leaves it.

The canceling segments are 3 fixed units and 1, 2 and 4 units on t0, t1 and t2. Each unit has an NMOS and a PMOS source switch of equal degeneration, and the complements of the pins come from inverters inside the cancel block. The code whose matching-pair noise share at 400 MHz is least is chosen at 1.2 V and 27 °C and held over supply and temperature.

| Block | File | Contents |
|---|---|---|
| match | `circuit/match.sp` | M1, M2 and its cascode, R_F, M2's coupling capacitor and bias resistor |
| cancel | `circuit/cancel.sp` | 10 unit segments with source switches, the PMOS cascode, bit inverters, PMOS gate coupling |
| follower | `circuit/follower.sp` | C_c, R_G, M5, tail M7 with its coupling from x and degeneration |
| buffer | `circuit/buffer.sp` | M6, R_D |
| bias | `circuit/bias.sp` | constant-gm reference with start-up, tail mirror, M6 replica and the servo on vg, PMOS gate bias, cascode gate bias, decoupling |
| lna | `circuit/lna.sp` | the five blocks |

The layout script `layout/lna.py` (Layout notes) draws the whole LNA as one cell of 21 101 µm² with the kit's PCells, the cancel array common-centroid and the capacitors over the transistors.

## Pins

| Pin | Direction | Function |
|---|---|---|
| in | input | RF input, 50 Ω, through an off-chip DC block |
| out | output | RF output into 50 Ω ∥ 200 fF, through an off-chip DC block |
| t0, t1, t2 | input | static trim code, CMOS levels, t2 the most significant bit |
| vdd | supply | 1.08 to 1.32 V |
| vss | ground | |

## Results

The extracted column comes from `signoff run signoff/rioquell.toml`, which simulates the netlist extracted from the drawn LNA, and the schematic column from `signoff sim signoff/rioquell.toml BENCH --schematic` at the five corners. The trim bench takes S21, S11 and NF at the code chosen for the corner's process. Mismatch figures are the ten fixed-seed samples at tt, each with its code chosen at 1.2 V and 27 °C and held at the four supply and temperature extremes. Each figure is the worst over the corners, with its corner.

| Figure | Limit | Extracted | Schematic | Bench |
|---|---|---|---|---|
| S21, 50 MHz to 1.2 GHz | ≥ 12 dB | 12.48 dB, ss_cold | 13.63 dB, ss_cold | trim |
| Spot NF, 100 MHz to 1 GHz | ≤ 4.0 dB | 4.00 dB, ff_hot | 3.89 dB, ff_hot | trim |
| Spot NF over mismatch | ≤ 4.0 dB | 4.18 dB, not met, 85 °C and 1.08 V | 3.81 dB, 85 °C and 1.08 V | trim |
| S11, 50 MHz to 1.2 GHz | ≤ −8 dB | −8.05 dB, ss_cold | −9.14 dB, ss_cold | trim |
| Matching pair's noise share, 400 MHz | ≤ 15 % | 1.71 %, ff_hot | 1.45 %, ss_cold | trim |
| Share over mismatch | ≤ 15 % | 1.77 %, 85 °C and 1.32 V | 1.87 %, 85 °C and 1.32 V | trim |
| Rollett K, 10 MHz to 10 GHz, any code | > 1 | 5.19, ff_cold | 5.61, ff_cold | sp |
| abs(Δ), 10 MHz to 10 GHz, any code | < 1 | 0.71, ss_cold | 0.63, ss_cold | sp |
| Power at 1.2 V, 27 °C | ≤ 12 mW | 11.28 mW, tt | 11.28 mW, tt | power |
| Transient gain, 400 MHz, code 4 | ≥ 12 dB | 14.93 dB, ss_cold | 15.30 dB, ss_cold | tran |
| Start-up settling | ≤ 5 µs | 3.78 µs, ss_cold | 3.63 µs, ss_cold | startup |
| R_F loop phase margin, any code | ≥ 45° | 145.3°, ss_cold | 146.3°, ss_cold | loop |
| Servo phase margin, any code (own row) | ≥ 45° | 77.1°, ff_cold | 77.3°, ff_cold | loop |
| IIP3, 400 and 410 MHz | ≥ −12 dBm | model not built | two-tone −14.88 dBm, ss_cold | model, iip3 |
| Spot NF at typical (stretch) | ≤ 2.8 dB | 3.23 dB, not met | 3.13 dB, not met | trim |
| S11 at typical (stretch) | ≤ −10 dB | −9.91 dB, not met | −11.10 dB | trim |

The drawn LNA passes DRC and LVS in `signoff run signoff/lna.toml`, whose transient row reads at least 14.93 dB at ss_cold on the extracted netlist. The IIP3 row is judged on the model, which is not built yet, and the whole-LNA two-tone transient (`make iip3`) is recorded in the design notes. What is not met or not built stands in `signoff/pending`, which CI prints.

## Use

`make sim CORNER=tt VDD=1.2 TEMP=27 VIEW=sch` runs the operating point, gain at 400 MHz, S-parameters and spot noise on the schematic at one corner. `make test` runs the tests and then the sign-off.

Sign-off is done by `signoff`, a tool that the project needs on the machine. It runs the benches at every corner and mismatch sample and holds each figure to the specification's limits. Its last line is the verdict, and only SIGNOFF PASS is signed off. SIGNOFF OPEN means that every failure stands in `signoff/pending`.

| Command | Does |
|---|---|
| `make tables` | sweeps sg13_lv_nmos and sg13_lv_pmos into gm/ID and transit-frequency tables in `build/tables` |
| `make size` | turns the tables into device sizes and prints them beside the netlists' sizes |
| `make trim` | sweeps the eight codes at one corner and reports the chosen one |
| `make iip3` | two-tone transient of the whole LNA at tt and ss_cold |
| `make op` | operating point by transient at codes 0, 4 and 7 at the five corners |
| `make selfbias` | current of a self-biased pair of M1 and M2, and their thresholds, at the five corners |
| `make gds` | draws the layout into `build/layout/lna.gds` |
| `make layout` | draws it and runs DRC, LVS, extraction and the transient on the extracted netlist (`signoff run signoff/lna.toml`) |
| `make plot` | writes `doc/layout.png` from the GDS |
| `make crossings` | runs the op, startup and trim benches once at each crossing of the specification's ranges, outside CI, and writes `doc/crossings.md` |

The IP has no clocked logic, since the trim pins are static levels, so no logic bench and no logic flow apply.

## Project

| Path | Holds |
|---|---|
| `circuit/` | one block a file, hand-written SPICE |
| `bench/` | the tran deck, the command benches and the crossings configuration |
| `rioquell/` | raw reader, RF measures, noise figure, linearity, operating-point checks, trim picker, tables, sizing and the crossings record |
| `layout/` | the layout script and its plot |
| `signoff/` | the two configurations, the copied limits and the pending list |
| `tests/` | pytest, with `cases/` for the project's own inputs and `faults/` for planted faults |
| `doc/` | design review, design notes, the layout, the crossings record |

The Python packages are pinned in `requirements.txt`, and `.ci/run` installs them into a virtual environment, runs `make test` and prints the pending list.
