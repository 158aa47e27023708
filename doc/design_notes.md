# Design notes

These notes keep each design failure met while building rioquell, with its cause and fix, and the runs that the design review asks to be recorded. A run named `signoff sim BENCH CORNER` is `signoff sim signoff/rioquell.toml BENCH --corner CORNER --schematic --samples 0` on the schematic, and the mismatch run adds `--samples 10 --at vdd=1.08,1.32 --at temp=-20,85` at tt. Since the layout was drawn the schematic carries no estimated wire loads. A figure marked extracted comes from `signoff run signoff/rioquell.toml`, which simulates the netlist extracted from `build/layout/lna.gds`.

## Failures and fixes

### Start-up settling past 5 µs

With 50 kΩ behind the 5 pF coupling capacitor of M2 and the 10 pF coupling capacitor of the array's PMOS gates, the startup bench read 5.14 µs at tt, 6.33 µs at ss_cold and 6.03 µs at ss_hot for a release from the zero-current state (`signoff sim startup`, each corner). V(in) climbed over about 3 µs, because each PMOS gate follows in through its capacitor and is pulled back to vbp only through the resistor. Both resistors are now 20 kΩ, which keeps the high-pass corners near 1.6 MHz and 0.8 MHz.

A second time, with the follower-gate servo added, the release read 5.17 µs at ss_cold. The servo's tail of 1 µA slewed vg at about 0.2 V/µs through its 2 pF, and R_G had been raised to 40 kΩ, which put a pole of the servo loop at 1.7 MHz. The tail is now about 3 µA and R_G is back at 20 kΩ, and the worst settling is 3.63 µs at ss_cold (`signoff sim startup`, each corner).

### A dead reference passed the startup and power rows

The first startup bench compared V(s) and V(out) only with their own final values, so a part whose start-up branch never fires passed. The bench now finds the active point from a transient that starts with the constant-gm core held conducting, and holds three runs to it: a 1 µs supply ramp, a 1 ms supply ramp, and a release from a forced zero-current state. The planted fault `startup_pulldown` wires the start-up pull-down to the wrong gate, in the schematic and in the layout alike.

### The forced zero-current state did not converge

With only the core's gates held by `.ic`, the initial operating point of the release failed gmin and source stepping at ss_cold, and at the sf_cold and ss_cold_bcs crossings. ngspice then falls back to a transient operating point, which found the active state, and the bench refused the run because the reference read 33 µA at t = 0. The release now also holds vbp at the supply and bn and vg at ground, the dead state of every bias line, and allows 1000 iterations with 50 gmin steps. It converges at the five corners and at every crossing.

### False operating point in the trim search

In the mismatch run at tt, sample 1, codes 3 and 7 of the first circuit's search solved to V(in) = −1.3e15 V with M1 off, and `.noise` read the matching pair's share as 0.000 %. Every `.noise`, `.sp`, `.ac` and operating-point run now starts from a `.nodeset` of the state at the end of a 20 µs transient with the core held conducting, and each operating point is checked before its figures are used. A node more than 0.1 V outside the rails, a supply current more than 40 % from the transient's, or V(in) or V(s) more than 0.1 V from their held values fails the bench with the node named. The bias-node test was added when an NMOS cascode under M1 was tried: that circuit settled with V(in) at 1.03 V and M1 in triode, because the cascode at its gate bias carried less than M2's mirrored current, and the supply current alone did not tell the two states apart. The NMOS cascode was dropped.

### S21 below 12 dB at ss_cold

The first circuit read 11.07 dB at ss_cold, code 6 (`signoff sim trim ss_cold`), with M6 at 1.13 mA against 2.24 mA at tt. Three attempts were made and recorded.

| Attempt | Change | S21 at ss_cold | Run |
|---|---|---|---|
| 1 | vg driven by a servo that holds V(s) at the V_GS of M6's replica, in place of a replica of M5 stacked on a replica of M6 | 12.24 dB, code 7 | `signoff sim trim ss_cold` |
| 2 | PMOS cascodes under the array and M2, which take the Miller gain off the largest part of the input capacitance, and a trim array of 3 fixed and 7 switched larger units | 13.84 dB, code 5 | `signoff sim trim ss_cold` |
| 3 | M1 and the array's NMOS units at 0.18 µm, the tail at 1:20 of the reference, R_D at 240 Ω | 13.63 dB, code 5 | `signoff sim trim ss_cold` |

In the first circuit the PMOS mirror that fed the replica stack kept 25 mV of saturation margin at ss_cold, and the tail mirror's ratio moved by 7 % between corners. Both moved M5's density away from its replica's, and V(s) landed 18 mV below M6's replica V_GS at ss_cold, which cost M6 a fifth of its current. The servo holds V(s) to within 9 mV of the replica at every corner, and M6 now carries 31.8 to 42.9 times the replica's current (33 by size), from an operating point of the schematic at each corner.

### The stage currents spread with the reference

The constant-gm reference holds gm, not current. Its current is 33.2 µA at ss_cold, 50.0 µA at tt and 75.9 µA at ff_hot (`signoff sim power`, each corner), so every mirrored stage current spreads from about 0.6 to 1.6 times its tt value, against a target of ±25 %. Each stage does follow the reference: I(M6), I(M1) and the tail stay within 15 % of their tt ratios to it (`signoff sim op` against the reference current of `signoff sim power`). Holding the currents to ±25 % would need a reference of nearly constant current, and that gives up the constant gm that holds S11, S21 and NF at the hot corners. A reference on rsil, whose temperature coefficient cancels the mobility's, was simulated: it raised I(M6) at ss_cold by 12 % and lowered it at ss_hot by 13 %, and was not taken.

### Trim range at its end at ss

With 9 fixed units and 7 switched, the code chosen for ss reached 7, the end of the range, after the cascodes were added. The canceling need moves by a factor of 1.6 to 2 between ss and ff, about half from R_F's process spread, which sets the canceling ratio 1 + R_F/R_S, and half from the array's NMOS, which runs at a higher density than M5. The array is now 3 fixed units and 1, 2 and 4 switched, each unit larger, so that a factor of 2.25 fits between codes 1 and 6. The chosen codes are 2 at ff, 3 at tt and 5 at ss, and 3 or 4 over the ten mismatch samples.

### Bias noise on the cascode gates

The cascode gate bias bcp was first decoupled by 1 pF alone, and at 100 MHz the noise of its bias devices reached 3.4 % of the output noise at ff_hot through the cascodes. A 20 kΩ rppd in series puts the filter's corner at 8 MHz, and the bias block's share fell below 1 %.

### IIP3 below the limit

The whole-LNA two-tone transient (`make iip3`) read −9.28 dBm at tt and −12.05 dBm at ss_cold on the first circuit, and −13.02 dBm and −14.88 dBm once the input capacitance had been lowered, which raised the gain from in to s at 400 MHz by about 2 dB at ss_cold. The product is made in the buffer. At ss_cold and −35 dBm per tone the tone at s is 30.5 mV, and M6 driven alone from an ideal source at that level puts its third-order product 45.0 dB below the tone at out, while the whole LNA puts it 40.2 dB below. The difference is the second-order products at s (447 µV at 10 MHz and 320 µV at 800 MHz) mixed back into the band by M6's own second-order term, since M6's gate is DC-coupled to s, and the third-order product that s already carries. Three attempts were made and recorded, each on the schematic.

| Attempt | Change | IIP3 at ss_cold | IIP3 at tt | S21 at ss_cold | Power at tt |
|---|---|---|---|---|---|
| 1 | M6 at half its width, M5 wider to keep vg below the supply | −12.98 dBm | | 0.9 dB lower | |
| 2 | 3 Ω rppd under M6, M6 at 500 µm for the same current, the replica degenerated by 100 Ω | −11.77 dBm | −9.52 dBm | 12.98 dB, code 5 | 11.12 mW |
| 3 | 4 Ω rppd under M6, M6 at 500 µm, the replica at 15 µm over 133 Ω and fed 1.5 times the reference | −9.78 dBm | −7.57 dBm | 13.70 dB, code 6 | 11.58 mW |

The runs are `signoff sim iip3` and `signoff sim trim` at each corner and `signoff sim power tt`. With T = gm6·R_S, the buffer's third-order coefficient is gm3·(1 + T) − 2·gm2²·R_S over (1 + T)⁵, so the second-order term fed back through the degeneration cancels M6's own third-order term near T = 0.13. Attempt 2 sat short of that point and missed the limit at ss_cold at its upper two levels (−12.80 dBm at −30 dBm per tone). Attempt 3 is the circuit now, with gm6·R_S near 0.13 and about 10 % more current in M6 to win back the gm that the degeneration takes. Its worst two-tone figure over the five corners is −9.78 dBm at ss_cold (−6.90 dBm at ss_hot, −6.68 dBm at ff_cold, −6.73 dBm at ff_hot). Near the null of its third-order term the buffer's product no longer rises 3:1 with the level, and the intercept read at −25 dBm per tone falls to −11.62 dBm at ss_cold. The row is judged on the model (Model, below).

### The model's products were the settling of the coupling capacitors

The first block transients started their tones at full amplitude and read the products over 100 ns after 150 ns. The coupling capacitors and DC blocks, with time constants up to 200 ns, were still settling, and their settling is linear in the drive, so the difference product of the matching stage rose 1:1 with the level and its third-order product 0.6:1 (`signoff sim model tt`). Subtracting copies driven by each tone alone took the linear part out of the products but left the settling mixed with the tones. The drives now rise over 40 ns on a raised cosine and the products are read from 60 ns on, and the products of the matching stage, the array and the follower rise 2:1 and 3:1 within 0.1 at tt.

### The buffer's product bends away from 3:1

With the degenerated buffer, M6's third-order product at ss_cold rose 2.2 dB per dB from −40 to −35 dBm per tone and 0.5 dB per dB from −35 to −30 dBm, because its third-order term is cancelled near the reference level and the fifth-order term takes over. A fit over the three levels, with or without a fifth-order term, left 37 to 44 % of the product unexplained. The model now takes each coefficient at −35 dBm per tone, the first level of the two-tone transient, and checks the slope between the two lowest levels, 1.5 to 2.5 for the second-order products and 2.0 to 4.0 for the third-order one. A product on a floor or a leak rises near 1:1 and still fails.

### The path ratio in S21 does not follow the null

The first production rule fitted S21 at 400 MHz over the eight codes as P + n·Q and put the null where the array path is a fixed ratio of the matching path. On the schematic Re(P/Q) read 11.89, 12.01 and 11.86 at tt, ss and ff (`signoff sim trim`, 1.2 V and 27 °C), while the null of the matching pair's noise moved from 5.2 to 8.0 units, so any one ratio gave one code at every process. S21 also bows 0.6 unit off a straight line in the units, because the array's net current flows into M5 and moves its bias with the code. The null moves with the matching pair's transconductance, which also sets the input resistance, so the rule now reads the code from S11 at mid-code (Production trim procedure, below).

### The production rule moved ss to a code where S11 failed

The first fit of the production rule took the model's own input resistance, which on the extracted netlist reads 0.8 Ω below what the trim bench reads through the input's DC block. The trim bench then read 51.12 Ω at ss, the rule gave code 6, and S11 read −7.91 dB at ss_cold on the extracted netlist (`signoff run signoff/rioquell.toml`). The line is now fitted to the trim bench's input resistance, which is what a tester reads, and gives code 5 at ss, where S11 reads −8.22 dB (`signoff sim signoff/rioquell.toml trim --corner ss_cold`, extracted). One code is 3.2 Ω of input resistance and the ss reading lies 0.85 Ω from the boundary to code 6, so the procedure calibrates at the pin and forces and senses the supply.

### Fault builds raced in the kit's PCell library

The tail_mirror fault's `make gds` failed once in a whole `.ci/run`, with the kit's PCell library missing `via_stack_code_pre.py` in the temporary folder. The library writes that fixed name into the temporary folder and removes it, so two KLayout runs at once, as the fault copies are built side by side, take each other's file. Each KLayout run of the Makefile now has its own TMPDIR, and two concurrent `make gds` runs both complete.

### NF at ff, 85 °C and 1.08 V

The crossings run read NF at 4.10 dB at ff, 85 °C and 1.08 V (Crossings record), against 3.89 dB at ff_hot at 1.32 V, at code 2, which both the production rule of the time and the least share gave there. The array's own noise is the largest part, near 30 % of the output noise at 100 MHz, and the noise of its short PMOS units includes about 16 % of flicker noise there. Three attempts are recorded. A tail of 1:22 read 4.02 dB and lowered S11 at ss_cold to −8.62 dB, and was not taken. A production rule that puts the code one unit above the predicted null reads 3.87 dB at this crossing with a share of 1.70 %, and 3.33 dB at sf, 85 °C and 1.08 V (`signoff sim bench/crossings.toml trim --corner ff_hot_low_supply,sf_hot --schematic` with the rule's null moved by one unit), since more canceling units lower the NF at the band's ends at a small cost in share. The same rule moves ss to code 6, where S11 reads −8.89 dB on the schematic at ss_cold (`signoff sim trim ss_cold`, code 6), and the extracted netlist has read about 1.1 dB worse than the schematic there, so it was not taken either. The NF there is greatest at 100 MHz, where the source makes 39 % of the output noise, R_F 9 %, M5 6 % and each of the five PMOS units that are on about 4 %. A third attempt put the array's PMOS units at 0.16 µm with their width raised to keep W/L, to lower their flicker noise. It read 4.14 dB at this crossing, and at ss_cold the least share moved to code 1, since the units no longer mirror M2 at its length, so that the rule's code 4 left a share of 24 % (`signoff sim bench/crossings.toml trim --corner ff_hot_low_supply --schematic` and `signoff sim trim ss_cold`). It was not taken. The fix came with the production rule aimed at NF (Production trim procedure), which gives ff code 6, where S11 at 1.2 GHz still keeps 0.9 dB to −8.5 dB on the extracted netlist at ff_hot. The crossing now reads 3.45 dB (Crossings record, `make crossings`).

### Power at tt left no room for a code up

At code 4 the LNA drew 11.58 mW at tt, and a part read one code high drew 12.33 mW, over the 12 mW limit. The bias block alone drew 0.31 mA, of which the PMOS gate bias took 64 µA, the replica 77 µA and the tail mirror's diode 51 µA, and the follower 1.27 mA (operating point of the tt schematic, code 4). The PMOS gate bias and the tail mirror's diode went to half their current with M2's and the tail's ratios kept, the replica to one finger of M6, and the tail to 0.87 mA. A replica of 7.5 µm at half the current read M6 at 2.90 mA against 2.53 mA, since a narrow single finger does not scale with M6's 10 µm fingers, so the replica is one finger of M6 and its current was set by XP4 to hold M6 near 2.5 mA. The LNA drew 11.11 mW at code 4 and 11.85 mW at code 5 (`signoff sim signoff/rioquell.toml power --corner tt --samples 0`). The lower tail raised NF at ff_hot at code 2 from 3.99 to 4.20 dB, which the production rule's code 6 at ff more than wins back.

When XP4 narrowed, the follower block, which the layout placed beside the widest mirror, moved 14 µm left, lengthening s and putting a vss trunk onto the array's vdd trunk. The block is now placed from the array's NMOS half. XPB at 1.7 µm, the width for M2's density at half the current, put its gate strap onto the diode track, which LVS read as bcp shorted to the diode net, so XPB is 2 µm, the least width whose strap clears it. R7 at 70 Ω was first drawn 14.3 µm wide at its old length, and its body ran into the tail's bias resistor beside it, which LVS read as one more resistor, so it is drawn 10 µm wide and 2.5 µm long.

### IIP3 at ss_cold fell with the tail current

The tail at 0.87 mA, taken for power, brought the model's IIP3 at ss_cold to −12.53 dBm on the extracted netlist, under the −12 dBm limit, and the two-tone intercept at −30 dBm per tone to −13.44 dBm (`signoff sim signoff/rioquell.toml model` and `signoff sim bench/integration.toml twotone`, ss_cold). On the schematic at ss_cold the model read −12.64 dBm there, −11.88 dBm with the tail at 0.95 mA, −11.18 dBm at 1.03 mA and −10.95 dBm at 1.10 mA with M6 at 2.30 mA, but each step of tail current cost power and 0.4 to 0.65 dB of S21 at ss_cold. The tail at 1.0 mA with R7 at 150 Ω read −12.96 dBm, so the tail's transconductance from x, which takes the canceling current off M5, sets the intercept rather than M5's bias. R7 at 70 Ω with the tail at 0.88 mA reads −11.08 dBm, and −11.95 dBm at −30 dBm per tone, at 11.13 mW and 0.18 dB less S21 at ss_cold, and was taken. On the extracted netlist it reads −11.12 dBm at ss_cold, and it costs NF, 3.10 dB at tt and 3.58 dB at ff_hot against 3.01 and 3.46 dB, and 0.13 dB of S11 at ss_cold (`signoff sim signoff/rioquell.toml model,trim`).

### S11 with a pad at ss_cold (open)

A bond pad of 150 fF at in raises S11 at 1.2 GHz by about 0.6 dB, and the own row holds S11 with it to the specification's −8 dB at the production code. At ss_cold it read −7.64 dB on the first extracted layout. Three attempts are recorded, each on the extracted netlist at ss_cold and code 5 (`signoff sim signoff/rioquell.toml trim --corner ss_cold --samples 0`). Shorter wiring on in and s, from 114 to 90 fF on in and from 239 to 151 fF on s, with the bias and tail currents of the power fix, brought it to −8.01 dB. The follower's coupling at 4 pF, taken for NF, took it to −7.95 dB even with in at 77 fF, since its larger plate hands g's wiring to x, and at 2.6 pF it read −8.02 dB. R7 at 70 Ω, which the IIP3 limit needs at ss_cold, raised the input resistance at ss by 0.7 Ω and took it back to −7.87 dB. Code 4 at ss would read −8.14 dB, but a part read one code low from there, at code 3, would lose S21 at ss_cold below its limit, since code 4 reads 12.34 dB. The row stands in the pending list with its best figure at the production code, −7.87 dB.

### NF at tt above the stretch goal (open)

At tt and code 4 the greatest spot NF sat at 100 MHz, where the array made 0.54 of F − 1 = 1.01, of which about 0.07 was flicker noise, R_F 0.16, M5 0.08, M6 0.05 and R_G 0.034, which falls to 0.002 at 400 MHz (ngspice `.noise` contributions on the schematic). The follower's coupling C_c with R_G left g loosely tied to x at the low end. With C_c at 4 pF the NF at tt and code 4 fell from 3.03 to 2.90 dB on the schematic at the same 11.11 mW, and the greatest NF moved to 1 GHz, where R_F, the array and the matching pair's leftover noise under the input capacitance set it (`TRIM_OFFSET=1 signoff sim signoff/rioquell.toml trim --corner tt --samples 0 --schematic`, held at code 4). Alone it slowed start-up at ss_cold from 3.85 to 4.57 µs, since the servo's 3 µA charges C_c, so the servo's own capacitor XC2 went to 1 pF, which brought start-up back to 4.22 µs with the servo's phase margin at 81° (`signoff sim signoff/rioquell.toml startup,loop`). On the extracted netlist C_c at 4 pF read NF at 2.93 dB at tt and 3.31 dB at ff_hot, but S11 at 1.2 GHz at ss_cold rose by 0.13 dB to −8.42 dB at code 5 and S11 with the pad to −7.89 dB, since the wiring and plate of g grew from 107 to 145 fF and the larger C_c hands nearly all of it to x. C_c at 3 pF kept most of the NF, at 2.97 dB at tt and 3.40 dB at ff_hot, but S11 with the pad still read −7.995 dB at ss_cold. C_c at 2.6 pF reads 3.01 dB at tt with S11 with the pad at −8.02 dB at ss_cold (`signoff sim signoff/rioquell.toml trim,sp`, extracted), and was taken with XC2 at 1 pF. Recorded attempts that were not taken, each at tt and code 4 on the schematic: C_c at 3 pF read 2.92 dB and weakened ff_hot, C_c at 6 or 8 pF gained under 0.05 dB for its area, R_G at 10 or 40 kΩ moved the NF by under 0.02 dB, the servo tail XN15 at 2 µm sped start-up to 2.94 µs but moved V(s) and cost S21 at ss_cold, C_T at 1 to 4 pF or to vss moved the null off the production rule or raised the NF, and the array's PMOS units, M2 and XP6 at 0.15 µm, or the tail at 0.25 µm, gave nothing at 1 GHz and cost S11. NF at tt stays above the stretch goal of 2.8 dB. The code at tt is held to 4 by the power, and code 5 would read about 0.16 dB less.

### Band figures stopped short of 1.2 GHz

The trim bench took S21 and S11 from `sp dec 40 50e6 1.2e9`, whose last point is 1.186 GHz, so the s21 and s11 rows were judged short of the band's upper edge, where S21 is least and S11 greatest at every corner. ngspice 45 steps an `sp` or `.noise` sweep by decades from its start by whole points of the decade and stops at the last point not past its stop. Its `.ac` sweep by decades is stretched instead to end on its stop, and an `sp` or `.ac` sweep of `lin 2` holds its start alone (`tests/test_sweep.py`). S11 with the pad already had a run at 1.2 GHz of its own, and the band readers took a sweep that reached past an edge without a point on it, and the sp bench a sweep within 0.1 % of its edges.

Every band figure is now taken through `rioquell/sweep.py`, which holds the project's bands (S21 and S11 from 50 MHz to 1.2 GHz, spot NF from 100 MHz to 1 GHz, K and |Δ| from 10 MHz to 10 GHz) and builds each sweep's control lines: the sweep by decades, and one run at the band's edges that its grid lacks, `lin 1` at one edge or `lin 3` at both. Its reader joins the sweep and the edge run, and `rf.band_max` and `rf.band_min` refuse a sweep that lacks a point within 1e-6 of either edge, so a bench that lost its edge fails. The trim, sp and loop benches and the datasheet read through it. Only the trim bench's S-parameters (a run that it already made) and the loop bench's in-band peak of |T| (a `lin 3` run for each probe run and code, about 11 s more at ss_cold, 75 s against 64 s) need edge runs: the NF sweep of one whole decade and the sp bench's three whole decades hold both edges themselves, so NF, K and |Δ| are unchanged, at 2.78 dB (trim bench), 5.85 and 0.71 at ss_cold, and so is the in-band peak of |T|, 0.75 (`signoff sim signoff/rioquell.toml sp loop --corner ss_cold --samples 0 -j 1`, extracted). The model, integration, tran, start-up, power and op benches take no figure over a band, and the crossings configuration reuses the trim bench.

With both edges, on the extracted netlist at the production code (`signoff sim signoff/rioquell.toml trim --corner CORNER --samples 0 -j 1` after `make gds`), every figure below is at 1.2 GHz, and the figure that the sweep alone gave is in brackets.

| Corner | Code | S21 min | S11 max | NF max | S11 with 150 fF | Largest pad within −8 dB |
|---|---|---|---|---|---|---|
| tt | 4 | 14.47 dB (14.52) | −10.06 dB (−10.17) | 3.10 dB | −9.41 dB | 150 fF |
| ss_cold | 5 | 12.72 dB (12.78) | −8.40 dB (−8.49) | 2.78 dB | −7.87 dB | 100 fF |
| ss_hot | 5 | 13.07 dB (13.14) | −8.64 dB (−8.73) | 3.45 dB | −8.10 dB | 150 fF |
| ff_cold | 6 | 16.69 dB (16.74) | −9.51 dB (−9.60) | 2.55 dB | −8.98 dB | 150 fF |
| ff_hot | 6 | 16.46 dB (16.51) | −9.47 dB (−9.56) | 3.58 dB | −8.95 dB | 150 fF |

Each limit is still met, S21 at ss_cold by 0.72 dB and S11 at ss_cold by 0.40 dB, and the stretch S11 at tt by 0.06 dB. The sp bench's S11 at 1.2 GHz at ss_cold and code 5 reads −8.399 dB, as the trim bench does. The figures of earlier sections, the crossings record and the datasheet were read short of the edge, and the datasheet is regenerated from the next CI run.

The trim bench prints pad_max_ff, the largest pad from in to ground of 0, 50, 80, 100, 120 and 150 fF that keeps S11 at or below −8 dB over the band with its edges, beside s11_pad_max_db at 150 fF. It adds each pad's admittance at in to S11 without a pad, behind the 1 nF DC block, and holds that against the run with 150 fF, which it matches at every point within 0.001 dB (3e-13 dB at ss_cold), so it costs no run. At ss_cold S11 reads −8.40, −8.22, −8.11, −8.04, −7.97 and −7.87 dB at the six pads, so 100 fF is the largest there and the least over the corners, and the datasheet states the least over the corners of the run that it is written from.

### The wake waits on the DC blocks (open)

With pd high the DC blocks pass no current, so the operating point of the off state is the state after an unlimited sleep. There in falls to 37 mV at tt and the ss corners (58 mV at ff_hot), since M1 still leaks as a diode through R_F, so the source's 1 nF must take 0.55 nC at wake. out rises to vdd through R_D, so the output's 1 nF, charged to vdd, must come down to about 0.7 V, and it settles with 1 nF·(R_D + 50 Ω), about 0.29 µs, once M6 carries its current. The plan's wake table left the output's block out. V(out) then needs about 1 µs to come within 10 mV of its level even when s is right at once. Three attempts are recorded in Power-down and wake, and the wake and wake_gain rows stand in the pending list.

### A shorted array gate resistor drove s high at wake

Shorting the 20 kΩ gate resistors of M2 and of the array for the whole wake pulse brought both PMOS gate lines down with vbp while in was still near 0.1 V. The array's PMOS units then drove s to 1.04 V with their NMOS halves still off, out fell to 26 mV, the servo turned vg down, and its tail alone took 2 µs to bring it back (ss_cold, schematic). The array's resistor is shorted only in the release window, which opens when the kick ends.

### The vbp sink pulled the gate lines to ground

The sink beside XN8 was first enabled for the whole servo pulse. Early in the wake the cascode gate bcp is still near 0.86 V, so XPB holds the diode XP6 off, nothing sources vbp, and the sink pulled it to 0.12 V, with the array's gate line below 0.15 V and out near vss until the pulse ended (ss_cold, schematic). The sink now follows the kick alone.

### The servo leg ended with the release window

With the servo leg enabled by the release window's timer, the returning x dragged g and vg down just as the leg turned off at tt, and XP11 with the servo tail alone lifted vg at about 0.7 V/µs, so the gain 1 µs after pd fell was 18.4 dB below its settled value (signoff sim wake tt). The servo pulse now has its own timer of 1.5 pF, about twice the release window, and the gain error at tt read 0.37 dB with it, before the kick was lengthened.

### The zero-current start fell into the active state again

With the wake timers drawn, the held start of the start-up bench's zero-current run failed to converge at ss_cold and at ss, −20 °C with bcs passives, both through gmin and source stepping, and ngspice's fall-back transient operating point found the active state, so the run was refused with the reference at 33 µA at t = 0. The timers and their pulses' logic were left to the operating point there. The bench now tries the start again with the timers held empty and the pulses' levels that go with them, which converges at every corner and crossing, and the zero-current run then also shows the wake pulses that a supply ramp from a dead reference gives.

### NF at ss, 85 °C and 1.08 V with bcs passives

The crossing of ss transistors with bcs passives at 1.08 V and 85 °C, run on the extracted netlist, read NF at 4.025 dB against the 4.0 dB limit (`signoff sim bench/crossings.toml trim --corner ss_hot_bcs --samples 0`, extracted), and 3.95 dB on the schematic at the same code (the same with `--schematic` and TRIM_OFFSET=-1 under the present rule). The production rule then read the process from the input resistance at mid-code alone. R_F, an rppd resistor, moves that resistance as much as the matching pair's transconductance does, so the part read 46.29 Ω, nearer the tt reading of 47.37 Ω than the ss one of 52.89 Ω, and took tt's code 4 where ss's code 5 was due. With one canceling unit fewer the NF rose just over the limit. The readings of each pairing of transistors and passives at 1.2 V and 27 °C show the gain telling the transistors apart where the resistance does not.

| Transistors | Passives | S21 at code 4 | Input resistance at code 4 | Code from the resistance alone | Code from both readings |
|---|---|---|---|---|---|
| tt | typical | 16.90 dB | 47.40 Ω | 4 | 4 |
| tt | bcs | 16.85 dB | 44.16 Ω | 6 | 6 |
| tt | wcs | 16.90 dB | 50.74 Ω | 5 | 5 |
| ss | typical | 16.46 dB | 49.53 Ω | 4 | 5 |
| ss | bcs | 16.42 dB | 46.29 Ω | 4 | 5 |
| ss | wcs | 16.46 dB | 52.90 Ω | 5 | 5 |
| ff | typical | 17.46 dB | 45.22 Ω | 4 | 4 |
| ff | bcs | 17.41 dB | 41.99 Ω | 6 | 6 |
| ff | wcs | 17.47 dB | 48.51 Ω | 4 | 4 |

The readings are the trim bench's on the extracted netlist, at corners of 1.2 V and 27 °C with each pairing, set in a configuration that includes `signoff/rioquell.toml` and is not kept in the project. The pairings' figures below come from the same bench at corners of each pairing at 1.08 and 1.32 V and −20 and 85 °C, with the code held by TRIM_OFFSET.

Two rules were tried. The first read every part's process from S21 alone, giving tt, ss and ff the codes 4, 5 and 6 whatever the passives. Each pairing whose code it moved met S21, S11, NF and the share at its four extremes, with S11 at the 150 fF pad at −7.82 dB for ff with wcs passives at 1.08 V and −20 °C. But tt with bcs passives read NF at 3.97 dB at 1.08 V and 85 °C at code 4, where the resistance's code 6 leaves room, and two of the ten tt mismatch samples read S21 at 17.18 and 17.19 dB, past the boundary with ff at 17.16 dB, so those parts would take code 6 and draw about 12.6 mW. It was not taken. The rule taken finds the slow part from S21 and leaves every other part to the input resistance as before, so only ss with typical or bcs passives changes code, from 4 to 5. At code 5 those two pairings read, over their four extremes, NF at most 3.81 dB, S21 at least 12.99 dB, S11 at most −8.84 dB and S11 with the pad at most −8.28 dB. The crossing now reads 3.81 dB at code 5 (Crossings record), and ss_cold_bcs takes code 5 as well. The five sign-off corners and the ten tt samples keep their codes. On the schematic S21 at mid-code reads about 0.2 dB above the extracted netlist, so the crossings run there take their codes from readings that the rule was not fitted to, and ss_cold_bcs reads 16.65 dB, 0.03 dB on the slow side of the boundary. Code 4 met every trim row at that crossing in the earlier crossings record, and code 5 meets them now.

### Aims of room that stay out of reach

Each aim below was set for room beyond the specification's limits, and none is a locked row. Each figure is from the extracted netlist at the production code (`signoff sim signoff/rioquell.toml trim` at the corner named), unless it names the schematic.

| Aim | Best figure | Attempts |
|---|---|---|
| NF ≤ 2.8 dB at tt | 3.10 dB. C_c at 4 pF with R7 at 100 Ω read 2.93 dB, but that point fails the IIP3 limit at ss_cold | NF at tt above the stretch goal, IIP3 at ss_cold fell with the tail current |
| NF ≤ 3.6 dB at every crossing | 3.81 dB at ss, 85 °C and 1.08 V with bcs passives, on the extracted netlist at code 5, and 3.66 dB at fs, 85 °C and 1.08 V, and 3.64 dB at sf, 85 °C and 1.08 V, on the schematic at code 4 (Crossings record) | the same as NF at tt, whose code the sf and fs crossings take, and NF at ss, 85 °C and 1.08 V with bcs passives |
| S11 ≤ −8.5 dB at every corner | −8.49 dB at ss_cold, and −8.62 dB before R7 went to 70 Ω | S11 with a pad at ss_cold, IIP3 at ss_cold fell with the tail current |
| Two-tone IIP3 ≥ −12 dBm at −30 dBm per tone at ss_cold | −12.11 dBm on the schematic (Integration record), −11.95 dBm with R7 drawn 14.3 µm wide | IIP3 at ss_cold fell with the tail current, whose five tail settings are the attempts |

The aims of S21 ≥ 12.5 dB and NF ≤ 3.6 dB at every corner, power at tt ≤ 11.25 mW and NF ≤ 3.6 dB at ff, 85 °C and 1.08 V are met, at 12.78 dB at ss_cold, 3.58 dB at ff_hot, 11.12 mW and 3.56 dB.

## Matching stage bias

M2's gate is coupled to in through 5 pF and biased from a PMOS diode of the reference, and the array's PMOS gates likewise through 10 pF. The `selfbias` bench (`signoff sim selfbias`, each corner) gives the reason. At ss_cold the thresholds of M1 and M2 add up to 0.927 V (100 nA per square at half the supply), which leaves 0.153 V of overdrive for both devices at 1.08 V. A self-biased pair of the present M1 and M2 would draw 0.37 mA at ss_cold, 2.22 mA at tt and 5.79 mA at ff_hot, where the mirrored pair draws 0.82, 1.35 and 2.21 mA.

The coupling and bias capacitors add up to 24.1 pF of cap_cmim, 16 040 µm² of plate. The drawn LNA is 21 116 µm² (the lvs check's area figure), against the architecture's target of 0.02 mm², and the capacitors lie over the transistors.

## Operating point at the five corners

From `signoff sim signoff/rioquell.toml op` at each corner on the schematic, the state at the end of a 4 µs transient. Currents are in mA and voltages in V. The least saturation margin leaves out the source switches, the bit inverters and devices that are off.

| Corner | Code | V(in) | V(s) | V(out) | V(vg) | I(M5) | I(M7) | I(M5)/I(M7) | I(M6) | Supply | Least margin |
|---|---|---|---|---|---|---|---|---|---|---|---|
| tt | 0 | 0.562 | 0.414 | 0.610 | 0.829 | 0.856 | 0.877 | 0.977 | 2.505 | 6.80 | −0.032 V, XN15 |
| tt | 4 | 0.562 | 0.414 | 0.612 | 0.844 | 1.079 | 0.877 | 1.230 | 2.495 | 9.27 | −0.032 V, XN15 |
| tt | 7 | 0.562 | 0.413 | 0.615 | 0.860 | 1.359 | 0.876 | 1.551 | 2.485 | 11.11 | −0.032 V, XN15 |
| ss_cold | 0 | 0.587 | 0.462 | 0.700 | 0.951 | 0.600 | 0.599 | 1.000 | 1.481 | 4.19 | 0.013 V, XN15 |
| ss_cold | 4 | 0.587 | 0.462 | 0.702 | 0.965 | 0.784 | 0.599 | 1.309 | 1.471 | 5.73 | 0.008 V, XP11 |
| ss_cold | 7 | 0.587 | 0.461 | 0.706 | 0.979 | 1.013 | 0.599 | 1.691 | 1.457 | 6.87 | −0.006 V, XP11 |
| ss_hot | 0 | 0.584 | 0.426 | 0.519 | 0.864 | 0.821 | 0.874 | 0.939 | 2.151 | 6.14 | −0.130 V, XN16 |
| ss_hot | 4 | 0.584 | 0.425 | 0.522 | 0.879 | 1.011 | 0.874 | 1.157 | 2.141 | 8.37 | −0.130 V, XN16 |
| ss_hot | 7 | 0.584 | 0.425 | 0.525 | 0.897 | 1.291 | 0.874 | 1.478 | 2.128 | 10.03 | −0.130 V, XN16 |
| ff_cold | 0 | 0.540 | 0.398 | 0.696 | 0.786 | 0.890 | 0.915 | 0.972 | 2.952 | 7.72 | −0.037 V, XPB |
| ff_cold | 4 | 0.540 | 0.398 | 0.698 | 0.801 | 1.142 | 0.915 | 1.248 | 2.942 | 10.52 | −0.037 V, XPB |
| ff_cold | 7 | 0.540 | 0.398 | 0.700 | 0.816 | 1.459 | 0.915 | 1.595 | 2.932 | 12.61 | −0.037 V, XPB |
| ff_hot | 0 | 0.550 | 0.369 | 0.476 | 0.705 | 1.155 | 1.294 | 0.892 | 3.931 | 10.68 | −0.259 V, XPB |
| ff_hot | 4 | 0.550 | 0.368 | 0.478 | 0.717 | 1.345 | 1.294 | 1.039 | 3.922 | 14.57 | −0.259 V, XPB |
| ff_hot | 7 | 0.550 | 0.368 | 0.481 | 0.734 | 1.653 | 1.294 | 1.277 | 3.909 | 17.48 | −0.259 V, XPB |

At code 4 the signal-path devices that conduct keep at least 44 mV of saturation margin at every corner, except M2's cascode XPM, at −12 mV at ss_hot and 4 mV at ff_hot, and the tail M7, at 37 mV at ff_hot, where the tail's 70 Ω drops 91 mV (same runs). M6 keeps 0.29 V at ff_hot. The least margins in the table are bias devices that work at the edge of saturation or in triode without harm: the servo's tail XN15 and its output mirror XP11 near the supply at ss_cold, the cascode bias sink XN16, and XPB, the cascode over the vbp diode, which leaves saturation at ff_hot and lets XP6 sit at a larger V_DS than M2. The array's units are balanced at code 0, and as more units share the PMOS cascode its source rises, their PMOS current falls, and M5 takes the difference, so I(M5)/I(M7) rises with the code. M6 carries 2.50 mA at tt.

The power bench (the production code, after a 1 µs supply ramp) reads 11.12 mW at tt on the extracted netlist and 11.86 mW one code above (`signoff run signoff/rioquell.toml -j 5`), and the power row binds at tt alone. The LNA draws about 0.62 mA more for each code at tt (`signoff sim signoff/rioquell.toml op --corner tt`, schematic).

## Input capacitance and S11 at 1.2 GHz

From the sp bench of `signoff run signoff/rioquell.toml -j 5`, on the extracted netlist. The input capacitance is read at code 7 from S11 at 1.2 GHz, with the 1 nF DC block taken off.

| Corner | C_in at code 7 | S11 at 1.2 GHz, code 0 | S11 at 1.2 GHz, code 7 |
|---|---|---|---|
| tt | 2.09 pF | −12.62 dB | −8.74 dB |
| ss_cold | 2.07 pF | −9.69 dB | −7.83 dB |
| ss_hot | 2.07 pF | −10.23 dB | −8.00 dB |
| ff_cold | 2.10 pF | −14.40 dB | −9.08 dB |
| ff_hot | 2.13 pF | −14.60 dB | −9.03 dB |

The first circuit read 2.29 to 2.79 pF on the schematic. C_in is still above the 1.5 pF budget at code 7, and the s11 row is taken at the production code, where it is met.

## Two-tone IIP3 and the model

From `make iip3` (`signoff sim iip3`, tt and ss_cold, schematic), code 4, tones at 400 and 410 MHz, each at −35, −30 and −25 dBm available, intercept referred to the available input power. The model is held at the same code for the comparison (`make model CODE=4`, `signoff sim model` with MODEL_CODE=4, tt and ss_cold), and takes its intercept at −35 dBm per tone.

| Corner | Two-tone IIP3 at −35 dBm | IM3 slope, −35 to −30 dBm | Model IIP3 | Difference |
|---|---|---|---|---|
| tt | −7.51 dBm | 2.97 | −7.18 dBm | 0.33 dB |
| ss_cold | −9.94 dBm | 3.33 | −10.10 dBm | 0.16 dB |

Both lie within the 1 dB that the model is held to. The second-order terms count. On the circuit before the bias and tail changes, without the second-order products of each block mixed back into the band by the next, the model read −7.36 dBm in place of −10.65 dBm at ss_cold, code 5, and −8.58 dBm in place of −7.63 dBm at ff_hot, code 2 (`signoff run signoff/rioquell.toml`, extracted), so the mixed products add to the third-order ones at ss_cold and partly cancel them at ff_hot.

The model (`bench/model.py`, `rioquell/model.py`) holds each block at the whole LNA's operating point at every code, taken from an operating point of the whole netlist that the configuration simulates, and loads it by its real neighbours. Two .ac runs give each block's short-circuit admittance between its ports at 10, 390, 400 and 810 MHz, one .noise run gives each block's noise as a Norton current at one port, and a 160 ns transient drives each block at its input as the LNA drives it at −40, −35 and −30 dBm per tone. Each block's products at 10, 810 and 390 MHz become Norton currents through the admittance of the node where they appear, and the model solves the LNA's nodes at each of those frequencies, with the extraction's wiring capacitance at the ports, so that the second-order products of one block reach the inputs of the others and are mixed there by their second-order coefficients. The code is chosen from the model's own input resistance at mid-code by the production rule, and the least-share code is printed beside it.

## Production trim procedure

A tester has in, out, the supply and the trim pins. The share of the matching pair's noise, which an earlier rule aimed the code at, stays far inside its limit at every code and process on the extracted netlist, while each code up lowers the NF by about 0.15 to 0.2 dB, raises S11 at 1.2 GHz by about 0.3 to 0.5 dB and adds about 0.74 mW. So the code is aimed at the least NF that still leaves a part read one code off inside the specification. The tester reads S11 and S21 at 400 MHz at code 4, at 1.2 V and 27 °C. A part whose gain, 20·log10|S21|, lies nearest the ss reading is ss, and any other takes the code of the process whose input resistance lies nearest its own. S21 at mid-code moves by at most 0.05 dB with the passives and by 0.44 dB from tt to ss, while R_F moves the input resistance as much as the matching pair's transconductance does, so only the gain tells a slow part whatever its passives (NF at ss, 85 °C and 1.08 V with bcs passives). Each code is the highest whose next code up keeps S11 at 1.2 GHz at or below −8 dB at the process's corners, and at tt the supply power at or below 12 mW, and whose next code down keeps S21 at or above 12 dB. At ff the code also stays one step inside the range, where the crossings record needs it.

| Process | S21 at code 4 | Input resistance at code 4 | S11 at 1.2 GHz, codes 4 to 7, slow or hot corner | Code |
|---|---|---|---|---|
| ff | 17.41 dB | 41.99 Ω | −10.58, −9.98, −9.47, −9.03 dB (ff_hot) | 6 |
| tt | 16.90 dB | 47.40 Ω | −10.06, −9.57, −9.13, −8.74 dB | 4 |
| ss | 16.46 dB | 52.90 Ω | −8.70, −8.40, −8.11, −7.83 dB (ss_cold) | 5 |

The readings are the trim bench's s21_code4_db and rin_mid_ohm at tt, ss_cold and ff_cold in `signoff run signoff/rioquell.toml`, and the S11 the sp bench's s11_1g2_codeN_db (`signoff sim signoff/rioquell.toml sp --corner tt,ss_cold,ff_hot --samples 0`), all on the extracted netlist. At tt, S21 moves by about 0.07 dB for 10 mV of supply, where the input resistance moves by about −21 Ω/V: at 650 MHz S21 reads 15.89, 16.33 and 16.72 dB at 1.14, 1.2 and 1.26 V (`make sim CORNER=tt VDD=1.14 VIEW=ext`, and the same at 1.2 and 1.26 V), and 5 °C more moves it by under 0.01 dB. At tt code 4 draws 11.12 mW and code 5 11.86 mW, so code 5 at tt would leave code 6 at about 12.6 mW (`signoff sim signoff/rioquell.toml power --corner tt --samples 0`). The rule corrects the process and not a part's mismatch. Over the ten samples at tt, S21 at mid-code reads 16.84 to 17.19 dB, whose lowest lies 0.16 dB above the boundary with ss, and the input resistance 46.63 to 48.75 Ω, against boundaries at 44.70 and 50.15 Ω, so every sample takes code 4 (`signoff sim signoff/rioquell.toml trim --corner tt --samples 10`, extracted).

### Codes either side of the production code

A part read one code off its process's reading still meets every row of the specification. Each column below holds the code one step from the production code at each corner on the extracted netlist (`make trim CORNER=corner OFFSET=-1 VIEW=ext` and `OFFSET=1`), and the power one code above at tt is the `power_above` row.

| Corner | Codes | NF max | S21 min | S11 max | S11 with the 150 fF pad |
|---|---|---|---|---|---|
| tt | 3, 5 | 3.30, 2.93 dB | 13.98, 14.96 dB | −10.73, −9.67 dB | −9.91, −8.97 dB |
| ss_cold | 4, 6 | 2.97, 2.63 dB | 12.34, 13.13 dB | −8.79, −8.19 dB | −8.14, −7.61 dB |
| ss_hot | 4, 6 | 3.66, 3.27 dB | 12.70, 13.47 dB | −9.07, −8.40 dB | −8.40, −7.80 dB |
| ff_cold | 5, 7 | 2.67, 2.44 dB | 16.40, 17.01 dB | −10.11, −9.17 dB | −9.43, −8.59 dB |
| ff_hot | 5, 7 | 3.71, 3.46 dB | 16.17, 16.79 dB | −10.07, −9.11 dB | −9.42, −8.55 dB |

The pad row is held at the production code only, where it misses at ss (S11 with a pad at ss_cold). The power bench gives 11.86 mW at tt one code above.

## Trim over corners and mismatch

From `signoff run signoff/rioquell.toml -j 5` on the extracted netlist. The figures are taken at the production code, and the least-share code is given beside it with the share at mid-code.

| Corner | Production code | Least-share code | Share | Share at code 4 | NF max | S21 min | S11 max |
|---|---|---|---|---|---|---|---|
| tt | 4 | 2 | 2.05 % | 2.05 % | 3.10 dB | 14.52 dB | −10.17 dB |
| ss_cold | 5 | 3 | 1.25 % | 1.25 % | 2.78 dB | 12.78 dB | −8.49 dB |
| ss_hot | 5 | 3 | 1.82 % | 1.61 % | 3.45 dB | 13.14 dB | −8.73 dB |
| ff_cold | 6 | 1 | 3.78 % | 2.73 % | 2.55 dB | 16.74 dB | −9.60 dB |
| ff_hot | 6 | 1 | 7.38 % | 5.26 % | 3.58 dB | 16.51 dB | −9.56 dB |

Over the ten mismatch samples at the four supply and temperature extremes the production code is 4 in every sample, the share stays at or below 4.02 % (85 °C, 1.32 V, sample 8) and NF at or below 3.85 dB (85 °C, 1.08 V, sample 8). S21 over mismatch stays at or above 13.01 dB and S11 at or below −9.40 dB. The least share moves to codes 1 to 3 with the tail's 70 Ω, far from the production codes, while the share stays under half its limit.

## Stability

The loop bench breaks the R_F loop at R_F's x end and the servo loop at R_G's vg end, each with Tian's probe, at every code (`signoff run signoff/rioquell.toml -j 5`, extracted). The R_F loop's least margin is 144.6° at ss_cold. The servo's least margin is 77.8° at ff_cold. K stays at or above 4.89 and |Δ| at or below 0.71 over the codes and corners (sp bench, same run).

## Extracted netlist

From `signoff run signoff/rioquell.toml -j 5`, on the netlist that signoff extracts from the drawn LNA (capacitance only, 2.61 pF of wiring in all, of which 77 fF is on in and 148 fF on s). The trim figures are at the production code, and the model's at the production code that it predicts from the netlist's S11 at mid-code, which is the trim bench's at every corner.

| Corner | Code | Share | NF max | S21 min | S11 max | S11 with the pad | K min | abs(Δ) max | Transient gain | Start-up | Model IIP3 | Model gain error |
|---|---|---|---|---|---|---|---|---|---|---|---|---|
| tt | 4 | 2.05 % | 3.10 dB | 14.52 dB | −10.17 dB | −9.41 dB | 5.39 | 0.67 | 16.90 dB | 2.88 µs | −6.97 dBm | 0.19 dB |
| ss_cold | 5 | 1.25 % | 2.78 dB | 12.78 dB | −8.49 dB | −7.87 dB | 5.85 | 0.71 | 15.15 dB | 3.91 µs | −11.12 dBm | 0.17 dB |
| ss_hot | 5 | 1.82 % | 3.45 dB | 13.14 dB | −8.73 dB | −8.10 dB | 6.04 | 0.70 | 15.46 dB | 3.58 µs | −7.77 dBm | 0.16 dB |
| ff_cold | 6 | 3.78 % | 2.55 dB | 16.74 dB | −9.60 dB | −8.98 dB | 4.89 | 0.65 | 18.04 dB | 2.21 µs | −8.42 dBm | 0.15 dB |
| ff_hot | 6 | 7.38 % | 3.58 dB | 16.51 dB | −9.56 dB | −8.95 dB | 5.18 | 0.65 | 17.75 dB | 2.25 µs | −5.92 dBm | 0.12 dB |

S21 at ss_cold keeps 0.78 dB over its limit, S11 at ss_cold 0.49 dB, NF at ff_hot 0.42 dB and the power at tt 0.88 mW, against 0.23 dB, 0.22 dB, 0.01 dB and 0.42 mW before the shorter wiring, the lower bias currents and the rule aimed at NF.

### Aims re-read at the band's edges

With S21 and S11 read at 1.2 GHz (Band figures stopped short of 1.2 GHz), S11 at ss_cold reads −8.40 dB against the aim of −8.5 dB, which it now misses by 0.10 dB rather than 0.01 dB, and S21 at ss_cold 12.72 dB against the aim of 12.5 dB, which it still meets. S11 at tt reads −10.06 dB against the stretch row's −10 dB.

## Power-down and wake

The pin pd, high for off, holds the constant-gm reference in its zero-current state. XPH1 holds the mirror gate at vdd and XNH1 the diode gate at vss, so every mirror is off. XP5, the start-up pull-up, has its gate on pd and XNH2 holds its node low, so the start-up pull-down XN7 stays off against XPH1. XNH3 holds s low through XRS from the servo's sense node, XNH4 holds vg and so g low, which turns M5 off, and XPH2 holds vbp and both PMOS gate lines at vdd. No device is added on in, x, s or out, and the trim code stays applied.

The wake is set by charge over current. Three timers, each a copy of the reference (8 µm of XP1's 400 µm) charging a MIM capacitor from zero, end three pulses after pd falls. Since each timer and each wake leg scale with the reference, a pulse's charge holds over process. The kick, until 0.73 pF is charged, takes M2's gate to about half of vbp through XRW and XNW, so that M2 recharges the source's DC block through R_F, and pulls vbp down with a sink of four times XN8. The release window follows the kick until 1 pF is charged, and shorts both 20 kΩ gate resistors through transmission gates. The servo pulse, until 1.5 pF is charged, enables a leg of ten times the servo tail, so that XP11 slews vg and C_c ten times faster. Once charged, no timer draws current, and with pd high each is held empty.

The wake bench starts from the operating point with pd high, drops pd with a 1 ns edge through 1 kΩ, and holds V(s) and V(out) to the active point of the start-up bench within 10 mV. It reads the gain of a −40 dBm probe at 400 MHz in a 20 ns window 1 µs after pd falls, against the same window from the settled LNA, with the probe a piecewise-linear tone whose corners set the fine steps. From `signoff sim signoff/rioquell.toml wake --corner tt,ss_cold,ss_hot,ff_cold,ff_hot --samples 0 --schematic` at the production code:

| Corner | Off current | V(s) settled | V(out) settled | Gain error at 1 µs | Kick | Release window | Servo pulse |
|---|---|---|---|---|---|---|---|
| tt | 0.225 µA | 0.81 µs | 0.79 µs | 0.14 dB | 0.29 µs | 0.40 µs | 0.60 µs |
| ss_cold | 0.011 µA | 1.04 µs | 1.98 µs | 0.24 dB | 0.39 µs | 0.54 µs | 0.82 µs |
| ss_hot | 0.380 µA | 0.66 µs | 2.33 µs | 0.34 dB | 0.32 µs | 0.44 µs | 0.64 µs |
| ff_cold | 0.402 µA | 0.74 µs | 0.91 µs | 0.18 dB | 0.25 µs | 0.35 µs | 0.54 µs |
| ff_hot | 11.69 µA | 0.77 µs | 1.40 µs | 0.11 dB | 0.21 µs | 0.29 µs | 0.42 µs |

Each pulse is given from pd falling, and its width follows the reference, 1.8 times as long at ss_cold as at ff_hot. The off current at ff_hot is over the aim of 10 µA, since M6, M5 and the array's 0.13 µm PMOS leak there. The loop bench breaks the servo at R_G's vg end with the servo timer held empty, so that the wake leg stays on, at codes 0, 4 and 7 (`signoff sim signoff/rioquell.toml loop --corner tt,ss_cold,ss_hot,ff_cold,ff_hot --samples 0 --schematic`). Its least margin with the leg on is 68.8° at ff_cold, against 78.1° with the leg off there.

The attempts at the wake row are recorded below, each at ss_cold on the schematic but the last.

| Attempt | Change | Result |
|---|---|---|
| 1 | off state held, one timer of 0.5 pF, the servo leg and the vbp sink on its pulse | V(s) settled in 1.05 µs and V(out) was not settled 3 µs after pd fell, gain error 4.8 dB. in reached 0.44 V at 1 µs, since M2 at its own bias recharges the source's block at about 0.4 mA |
| 2 | the kick on M2's gate through XRW, first on the one timer and then with the servo leg on a second timer of 1.0 pF | in reached 0.45 V at the kick's end, 0.3 µs after pd fell. On the one timer V(s) was 0.419 V at 1 µs against 0.4615 V, since the array's gate line was still 60 mV high behind its 20 kΩ and its PMOS deficit held vg at the servo's top. With the second timer V(s) was right at 1 µs, but it had sat low until 0.9 µs and V(out) was 0.819 V against 0.703 V |
| 3 | the release window shorting both gate resistors after the kick, and a third timer of 1.5 pF for the servo leg alone | V(s) settled in 0.83 µs and V(out) in 2.51 µs, gain error 1.50 dB, with in still about 0.15 V short when the kick ended |
| 4 | the kick's timer at 0.73 pF and the release window's at 1 pF, so that M2 recharges the source's block for longer (timers of 0.5 and 0.73 pF at tt, ss_cold, ss_hot, ff_hot and 1, 1.15 and 1.5 pF with the servo's were also run, and overshot) | the table above, from the same run at the five corners. V(out) settled in 0.79 µs at tt and 0.91 µs at ff_cold, and 1.98 µs at ss_cold |

The fourth attempt meets the wake row at tt and ff_cold and the wake gain row at every corner on the schematic. At ss_cold, ss_hot and ff_hot V(out) waits on the output's DC block (The wake waits on the DC blocks), whose settling through R_D and the load no pulse of the kit's devices shortens without a device on out. The wake row stands in the pending list with these figures, and the extracted figures are those of the CI run.

### Blocker recovery (open)

`make integration` on the schematic with the power-down in place wrote the integration record unchanged: after a 0 dBm burst at 900 MHz the probe's gain is back within 0.5 dB in 398 ns at tt and 822 ns at ss_cold, with 3.03 dB and 6.29 dB of overshoot, against the aim of 500 ns and 1 dB at ss_cold. A run of the recovery deck at ss_cold that saved the bias lines shows the cause. During the burst the array's rectification lifts s by about 90 mV, the servo turns vg down by 0.12 V and out falls to 0.19 V, and after it s sits 30 mV low while XP11 with the servo tail lifts vg back and the output's DC block settles. One attempt is recorded, the same deck with the servo timer held empty so that the wake leg stays on: recovery 423 ns, but 7.41 dB of overshoot and 0.86 dB less gain before the burst, since XP11 at ten times its current leaves saturation with vg 0.11 V below vdd at ss_cold. It was not kept, and the aim stays out of reach.

