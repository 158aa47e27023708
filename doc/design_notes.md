# Design notes

These notes keep each design failure met while building rioquell, with its cause and fix, and the runs that the design review asks to be recorded. Every figure here is from the schematic with estimated wire loads. A run named `signoff sim BENCH CORNER` is `signoff sim signoff/rioquell.toml BENCH --corner CORNER --schematic --samples 0`, and the mismatch run adds `--samples 10 --at vdd=1.08,1.32 --at temp=-20,85` at tt.

## Failures and fixes

### Start-up settling past 5 µs

With 50 kΩ behind the 5 pF coupling capacitor of M2 and the 10 pF coupling capacitor of the array's PMOS gates, the startup bench read 5.14 µs at tt, 6.33 µs at ss_cold and 6.03 µs at ss_hot for a release from the zero-current state (`signoff sim startup`, each corner). The reference itself settles within 0.2 µs. The slow part is V(in), which climbs from 0.15 V to 0.52 V over about 3 µs, because each PMOS gate follows in through its capacitor and is pulled back to vbp only through the resistor, and that feedback stretches the 0.25 µs and 0.5 µs time constants. Both resistors are now 20 kΩ, which keeps the high-pass corners near 1.6 MHz and 0.8 MHz, far below 50 MHz. The worst settling is now 3.22 µs at ss_cold, and NF at tt moved from 3.05 dB to 3.08 dB (`signoff sim trim tt`).

### A dead reference passed the startup and power rows

The first startup bench compared V(s) and V(out) only with their own final values. With the start-up branch broken, the self-biased matching stage and the array still set in, s and out, so a part that never starts passed. The bench now finds the active point from a transient that starts with the constant-gm core held conducting, and holds three runs to it: a 1 µs supply ramp, a 1 ms supply ramp, and a release from a forced zero-current state. A run that ends away from the active point by more than 10 mV on s or out, or 5 % on the reference current, has not settled, and its settling figure is the whole run after its start. The power bench refuses a dead reference. The planted fault `startup_pulldown` wires the start-up pull-down to the wrong gate, and on a patched copy the startup bench reads 20 µs at ss_cold with all three runs unsettled (`signoff sim startup ss_cold`).

### False operating point in the trim search

In the mismatch run at tt, sample 1 of the fixed seed, codes 3 and 7 of the search at 1.2 V and 27 °C solved to V(in) = −1.3e15 V with M1 off. The log held only rppd vmax warnings, `.noise` read the matching pair's share as 0.000 %, and the picker chose code 3. The operating point of every `.noise` and `.sp` run in the trim, sp and sim benches is now started from a `.nodeset` of the state at the end of a 20 µs transient with the core held conducting, and each one is written and checked before its figures are used. A node more than 0.1 V outside the rails, or a supply current more than 25 % from the transient's, fails the bench with the node named. With the nodeset, the same sample reads 0.566 % at code 3 and 0.803 % at code 7 and chooses code 4. Without it, the check names V(in) = −1.306e15 V at code 3 and −1.298e15 V at code 7.

### S21 below 12 dB at ss_cold (open)

The trim bench reads 11.07 dB at ss_cold, code 6 (`signoff sim trim ss_cold`). The op bench gives I(M6) = 1.13 mA at ss_cold against 2.24 mA at tt, and 3.85 mA at ff_hot, so the buffer's current does not follow the reference over the corners. The row stands in the pending list.

## Operating point at the five corners

From `signoff sim op` at each corner, the state at the end of a 4 µs transient. Currents are in mA and voltages in V. The least saturation margin leaves out the source switches, the bit inverters and devices that are off.

| Corner | Code | V(in) | V(s) | V(out) | V(vg) | I(M5) | I(M7) | I(M5)/I(M7) | I(M6) | Supply | Least margin |
|---|---|---|---|---|---|---|---|---|---|---|---|
| tt | 0 | 0.504 | 0.413 | 0.544 | 0.854 | 1.253 | 1.250 | 1.002 | 2.243 | 7.70 | 0.076 V, M7 |
| tt | 4 | 0.504 | 0.413 | 0.544 | 0.854 | 1.254 | 1.250 | 1.003 | 2.242 | 8.77 | 0.076 V, M7 |
| tt | 7 | 0.504 | 0.413 | 0.544 | 0.854 | 1.255 | 1.250 | 1.004 | 2.241 | 9.57 | 0.076 V, M7 |
| ss_cold | 0 | 0.521 | 0.452 | 0.720 | 0.959 | 0.859 | 0.870 | 0.988 | 1.127 | 4.29 | 0.025 V, XP4 |
| ss_cold | 4 | 0.521 | 0.452 | 0.719 | 0.959 | 0.855 | 0.870 | 0.983 | 1.131 | 4.87 | 0.025 V, XP4 |
| ss_cold | 7 | 0.521 | 0.452 | 0.718 | 0.959 | 0.852 | 0.870 | 0.980 | 1.134 | 5.31 | 0.025 V, XP4 |
| ss_hot | 0 | 0.519 | 0.423 | 0.476 | 0.893 | 1.246 | 1.249 | 0.997 | 1.863 | 6.66 | 0.038 V, M7 |
| ss_hot | 4 | 0.519 | 0.423 | 0.475 | 0.893 | 1.244 | 1.249 | 0.996 | 1.864 | 7.56 | 0.038 V, M7 |
| ss_hot | 7 | 0.519 | 0.423 | 0.475 | 0.893 | 1.244 | 1.249 | 0.996 | 1.865 | 8.23 | 0.038 V, M7 |
| ff_cold | 0 | 0.491 | 0.400 | 0.594 | 0.810 | 1.275 | 1.297 | 0.983 | 2.765 | 9.25 | 0.093 V, M7 |
| ff_cold | 4 | 0.491 | 0.400 | 0.591 | 0.810 | 1.267 | 1.297 | 0.977 | 2.775 | 10.60 | 0.094 V, M7 |
| ff_cold | 7 | 0.491 | 0.400 | 0.590 | 0.810 | 1.262 | 1.297 | 0.973 | 2.782 | 11.62 | 0.094 V, M7 |
| ff_hot | 0 | 0.499 | 0.380 | 0.299 | 0.752 | 1.728 | 1.785 | 0.968 | 3.830 | 12.61 | −0.068 V, M7 |
| ff_hot | 4 | 0.499 | 0.381 | 0.294 | 0.752 | 1.710 | 1.786 | 0.958 | 3.849 | 14.41 | −0.067 V, M7 |
| ff_hot | 7 | 0.499 | 0.381 | 0.290 | 0.752 | 1.698 | 1.786 | 0.951 | 3.862 | 15.77 | −0.067 V, M7 |

The array's trip point holds I(M5)/I(M7) within 5 % of one at every corner and code. The tail M7 leaves saturation at ff_hot by 67 mV, and the PMOS mirror XP4 that feeds the replica stack keeps only 25 mV at ss_cold. The stage currents spread from 0.55 times (ss_cold) to 1.6 times (ff_hot) their tt values in the supply current at code 4.

The power bench (`signoff sim power` at each corner, code 4, after a 1 µs supply ramp) reads 10.52 mW at tt, 5.26 mW at ss_cold, 8.16 mW at ss_hot, 14.00 mW at ff_cold and 19.03 mW at ff_hot. The power row binds at tt alone.

## Input capacitance and S11 at 1.2 GHz

From `signoff sim sp` at each corner. The input capacitance with Miller is read at code 7 from S11, with the 1 nF DC block taken off.

| Corner | C_in at code 7 | S11 at 1.2 GHz, code 0 | S11 at 1.2 GHz, code 7 |
|---|---|---|---|
| tt | 2.53 pF | −10.27 dB | −7.91 dB |
| ss_cold | 2.30 pF | −10.82 dB | −8.33 dB |
| ss_hot | 2.29 pF | −10.90 dB | −8.38 dB |
| ff_cold | 2.79 pF | −9.19 dB | −7.28 dB |
| ff_hot | 2.74 pF | −9.39 dB | −7.41 dB |

C_in is over the 1.5 pF budget at every corner. The s11 row is taken at the chosen code and is met at every corner, worst −8.59 dB at ff_cold, code 2 (`signoff sim trim ff_cold`), but code 7 would not meet −8 dB at tt or ff.

## Two-tone IIP3

From `make iip3` (`signoff sim iip3`, tt and ss_cold), code 4, tones at 400 and 410 MHz, each at −35, −30 and −25 dBm available, intercept referred to the available input power.

| Corner | IIP3 at −35 dBm | IIP3 at −30 dBm | IIP3 at −25 dBm | IM3 slope, −35 to −30 dBm |
|---|---|---|---|---|
| tt | −9.28 dBm | −8.42 dBm | −5.80 dBm | 2.66 |
| ss_cold | −12.05 dBm | −12.37 dBm | −11.87 dBm | 3.16 |

At ss_cold the whole LNA is at the −12 dBm limit. The iip3 row is judged on the model, which is not built.

## Trim over corners and mismatch

From `signoff sim trim` at each corner, and the mismatch run.

| Corner | Code | Share | Share at code 4 | NF max | S21 min | S11 max |
|---|---|---|---|---|---|---|
| tt | 4 | 0.44 % | 0.44 % | 3.08 dB | 13.70 dB | −8.82 dB |
| ss_cold | 6 | 0.47 % | 0.89 % | 2.84 dB | 11.07 dB | −8.66 dB |
| ss_hot | 6 | 0.56 % | 1.06 % | 3.48 dB | 12.02 dB | −8.72 dB |
| ff_cold | 2 | 0.43 % | 0.99 % | 2.86 dB | 15.25 dB | −8.59 dB |
| ff_hot | 2 | 0.51 % | 0.86 % | 3.65 dB | 14.82 dB | −8.77 dB |

Over the ten mismatch samples the chosen code runs from 3 to 5, the share stays at or below 0.63 % and NF at or below 3.77 dB (85 °C, 1.08 V). S21 over mismatch falls to 11.63 dB at −20 °C and 1.08 V in one sample; the s21 row has no mismatch samples, so this is recorded and not judged.
