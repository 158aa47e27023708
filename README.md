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

The matching stage is a complementary common-source pair, M1 and M2, with the feedback resistor R_F from x back to in, which sets the 50 Ω input. The drain noise of M1 and M2 appears in phase at in and x, while the signal appears in antiphase. The cancel array, a second complementary common-source stage of 16 unit segments driven from in, and the NMOS source follower M5, driven from x through C_c, meet at the summing node s. There the matching pair's noise cancels and the signal adds. The tail M7 is mirrored from the reference and also driven from x through C_T, so that it carries part of the canceling current and relieves M5's linearity. The buffer M6 with R_D is a resistively loaded common-source stage, DC-coupled from s, that drives the output.

M1's gate is in, as in a self-biased pair. M2's gate and the PMOS gates of the array are not tied to in for DC but biased from a PMOS diode of the reference and coupled to in through cap_cmim (5 pF and 10 pF behind 20 kΩ rppd). A self-biased pair needs V_TN + V_TP plus overdrive below the supply, which 1.08 V at the slow corner and −20 °C does not leave, while a mirrored current holds the pair's current over the corners.

All bias currents are copies of one constant-gm reference on an rppd resistor, so the buffer's gain is a resistor ratio. The follower's gate voltage vg comes from a replica stack (a replica of M5 on a replica of M6 at equal current density), which places V(s) at M6's gate-source voltage. The reference has a zero-current state and a start-up branch that leaves it.

The canceling segments are 9 fixed units and 1, 2 and 4 units on t0, t1 and t2. Each unit has an NMOS and a PMOS source switch of equal degeneration, and the complements of the pins come from inverters inside the cancel block. The code whose matching-pair noise share at 400 MHz is least is chosen at 1.2 V and 27 °C and held over supply and temperature.

| Block | File | Contents |
|---|---|---|
| match | `circuit/match.sp` | M1, M2, R_F, M2's coupling capacitor and bias resistor |
| cancel | `circuit/cancel.sp` | 16 unit segments with source switches, bit inverters, PMOS gate coupling |
| follower | `circuit/follower.sp` | C_c, R_G, M5, tail M7 with its coupling from x and degeneration |
| buffer | `circuit/buffer.sp` | M6, R_D |
| bias | `circuit/bias.sp` | constant-gm reference with start-up, tail mirror, replica stack, PMOS gate bias, decoupling |
| lna | `circuit/lna.sp` | the five blocks and estimated wire loads |

## Pins

| Pin | Direction | Function |
|---|---|---|
| in | input | RF input, 50 Ω, through an off-chip DC block |
| out | output | RF output into 50 Ω ∥ 200 fF, through an off-chip DC block |
| t0, t1, t2 | input | static trim code, CMOS levels, t2 the most significant bit |
| vdd | supply | 1.08 to 1.32 V |
| vss | ground | |

## Results

Every figure below is from the schematic with estimated wire loads, run with `signoff sim signoff/rioquell.toml BENCH --schematic` at the named corner. The trim bench takes S21, S11 and NF at the code chosen for the corner's process. Mismatch figures are the ten fixed-seed samples at tt, each with its code chosen at 1.2 V and 27 °C and held at the four supply and temperature extremes.

| Figure | Limit | Worst | Where | Bench |
|---|---|---|---|---|
| S21, 50 MHz to 1.2 GHz | ≥ 12 dB | 11.07 dB, not met | ss_cold, code 6 | trim |
| Spot NF, 100 MHz to 1 GHz | ≤ 4.0 dB | 3.65 dB | ff_hot, code 2 | trim |
| Spot NF over mismatch | ≤ 4.0 dB | 3.77 dB | tt at 85 °C and 1.08 V, sample 10 | trim |
| S11, 50 MHz to 1.2 GHz | ≤ −8 dB | −8.59 dB | ff_cold, code 2 | trim |
| Matching pair's noise share, 400 MHz | ≤ 15 % | 0.56 % | ss_hot, code 6 | trim |
| Share over mismatch | ≤ 15 % | 0.63 % | tt at 85 °C and 1.08 V, sample 5 | trim |
| Rollett K, 10 MHz to 10 GHz, any code | > 1 | 4.13 | ff_cold | sp |
| abs(Δ), 10 MHz to 10 GHz, any code | < 1 | 0.68 | ss_cold | sp |
| Power at 1.2 V, 27 °C | ≤ 12 mW | 10.52 mW | tt | power |
| Transient gain, 400 MHz, code 4 | ≥ 12 dB | 13.42 dB | ss_cold | tran |
| Start-up settling | ≤ 5 µs | 3.22 µs | ss_cold | startup |
| R_F loop phase margin, any code | ≥ 45° | 148° | ss_cold | loop |
| IIP3, 400 and 410 MHz | ≥ −12 dBm | model not built | | model |
| Spot NF at typical (stretch) | ≤ 2.8 dB | 3.08 dB, not met | tt, code 4 | trim |
| S11 at typical (stretch) | ≤ −10 dB | −8.82 dB, not met | tt, code 4 | trim |

The IIP3 row is judged on the model, which is not built yet. A whole-LNA two-tone transient (`make iip3`) is recorded in `doc/design_notes.md`. What is not met or not built stands in `signoff/pending`, which CI prints.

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
| `make crossings` | runs the op, startup and trim benches once at each crossing of the specification's ranges, outside CI, and writes `doc/crossings.md` |

The IP has no clocked logic, since the trim pins are static levels, so no logic bench and no logic flow apply.

## Project

| Path | Holds |
|---|---|
| `circuit/` | one block a file, hand-written SPICE |
| `bench/` | the tran deck, the command benches and the crossings configuration |
| `rioquell/` | raw reader, RF measures, noise figure, linearity, operating-point checks, trim picker, tables, sizing and the crossings record |
| `signoff/` | the configuration, the copied limits and the pending list |
| `tests/` | pytest, with `cases/` for the project's own inputs and `faults/` for planted faults |
| `doc/` | design review, design notes, the crossings record |

The Python packages are pinned in `requirements.txt`, and `.ci/run` installs them into a virtual environment, runs `make test` and prints the pending list.
