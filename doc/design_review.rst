Design review
=============

The plan was reviewed before any circuit work, by working concrete cases through it at the worst corner with real loads. The table keeps each fault that held, its severity, the fix taken and the test or run that covers it. The second table holds the cases of a later reading of the plan and the specification, with what was found when each was simulated.

First review
------------

.. list-table::
   :header-rows: 1
   :widths: 6 38 14 24 18

   * - Case
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - D1
     - A resistive ratio of the supply on the follower's gate sets V(s) at k·VDD − V_GS5, so the buffer's overdrive swings by about 0.4 V from ss, 1.08 V, −20 °C to ff, 1.32 V, 85 °C and its current by about ten times.
     - blocks S21 and function
     - The follower's gate is biased from a replica of M5 stacked on a replica of M6 at equal density, fed from the reference, so V(s) follows V_GS6.
     - op bench at the five corners, the s21 and function rows
   * - R1
     - At the worst code and at ss, 85 °C, 1.08 V, the first gain split gives S21 between 9.5 and 11.8 dB.
     - blocks S21 and function
     - S21 and S11 are taken at the chosen code. The buffer carries more of the gain, near 33 mS into 43 Ω, and its gain is a resistor ratio through the constant-gm reference. K and Δ stay worst over all codes.
     - trim bench at every corner, sp bench at every code
   * - R2
     - ``.noise`` keeps the source at the circuit temperature and counts the load, so NF reads 0.235 high at 85 °C and 0.127 low at −20 °C, and the load adds up to 0.1 to F.
     - false NF pass or fail
     - The noise decks hold the source at 290 K and make the load noiseless. The formula with the source at circuit temperature is kept and tested as a cross-check.
     - attenuator tests at 290 K and 358.15 K, with and without a noisy load
   * - R3
     - A DC sweep cannot pass C_c, and a buffer swept behind an open DC block sees R_D alone, so a DC-fitted model reads IIP3 wrong by several dB.
     - false IIP3 result
     - Each block's coefficients come from short 400 MHz transients at three small levels with real loads, with the 3:1 slope checked.
     - known-cubic test, two-tone runs at tt and ss_cold, the model bench once built
   * - R4
     - The whole canceling current flows through M5, whose square law gives an input IIP3 near 0.35·V_ov5, about −15 dBm at tt and worse at ss, −20 °C.
     - blocks IIP3
     - IIP3 is a sizing input. The tail is driven from x through C_T with a degeneration resistor, so it supplies part of the canceling current.
     - two-tone runs at tt and ss_cold, the iip3 row once the model is built
   * - R5
     - Miller multiplication of the array's C_gd by the gain from in to s gives 1.75 to 2.9 pF at the input, so S11 reaches −5 to −7.4 dB at ss and code 7.
     - blocks S11 at ss
     - The input capacitance at code 7 is budgeted at 1.5 pF, gain is moved from the core to the buffer and the array keeps short lengths.
     - sp bench, which prints S11 at 1.2 GHz for each code and the input capacitance at code 7
   * - R6
     - The array's drains sit at V(s) while M1 and M2 sit at V(in), so the net array current flows into M5 and shifts V(s) and the buffer current.
     - model gain error, power margin
     - V(s) is placed at the array's trip point at tt, the NMOS and PMOS source switches have equal degeneration, and the op bench prints I(M5)/I(M7).
     - op bench at codes 0, 4 and 7 and at the five corners
   * - R7
     - A configuration of kind models runs no DRC or LVS, so a drawn LNA could be simulated from an unchecked extraction.
     - no layout check
     - The drawn LNA gets its own configuration of kind analog with its locked limits.
     - drc, lvs and pex of the lna configuration; planted fault ``array_bit_line``
   * - R8
     - 1.3 mA in a self-biased pair gives an input resistance near 64 Ω at tt and 95 Ω at ss_cold.
     - S11 and power margin
     - The matching pair is budgeted at 1.6 to 1.7 mA and the current table re-added.
     - s11 and power rows
   * - R9
     - With the source in place the R_F loop gain can stay below one, so a phase-margin figure alone cannot fail.
     - weak gate
     - The loop bench prints the loop gain's maximum beside the margin, at every code.
     - loop bench at every corner
   * - R10
     - Hand estimates put the canceling need near 10.5 units at ff and 15.8 at ss, at the edge of the 9 to 16 range.
     - trim margin
     - The range is centred from corner and mismatch runs so that every chosen code sits one step inside it.
     - trim bench, which prints the share at every code
   * - R11
     - The NF budget missed the source switches' noise and the devices' temperature, so NF nears 3.6 dB at ss and 85 °C.
     - NF margin
     - The switches are carried in the array's noise, and the NF targets are held at ss_hot.
     - nf and nf_mismatch rows

Second reading
--------------

.. list-table::
   :header-rows: 1
   :widths: 6 38 14 24 18

   * - Case
     - Failing case
     - Severity
     - Outcome
     - Covered by
   * - S1
     - A start-up branch that fails leaves the reference at zero current while the self-biased matching stage and the array still set V(in), V(s) and V(out), so a settling figure taken against the run's own end passes, and power reads 8.8 mW.
     - a part that never starts can ship
     - Fixed. Each start-up run (1 µs ramp, 1 ms ramp, release from a forced zero-current state) is held to the active point found with the core forced on, and a run that never gets there has not settled by its end. The power bench refuses a dead reference.
     - startup row; planted fault ``startup_pulldown``
   * - S2
     - The model cascades only cubic terms, while M6, DC-coupled to s, mixes the second-order products of M5 back into the band, so the model's IIP3 reads about 5 dB high.
     - false IIP3 result
     - Not built yet. The model must fit second-order terms at 10 MHz and 810 MHz and carry their products through the later stages.
     - listed as pending with the model
   * - S3
     - At ss, 1.08 V, −20 °C the replica stack leaves M5 an overdrive near 0.1 V, so the follower alone gives about −19 dBm unless the tail takes part of the canceling current.
     - blocks IIP3
     - Already handled. The first circuit drives the tail from x through C_T with a degeneration resistor that sets its effective gm near a quarter of gm5.
     - two-tone runs at tt and ss_cold
   * - S4
     - The code is chosen by the matching pair's simulated noise share, which no tester can measure, and the NF minimum lies elsewhere.
     - no production procedure
     - Not built yet. A rule from gain or S21 at each code is needed, with the share and NF held at its code.
     - listed as pending with the trim procedure

Corner review
-------------

The first whole circuit was run at the five corners and over mismatch, and read against its plan. Each case below was found in those runs.

.. list-table::
   :header-rows: 1
   :widths: 6 38 14 24 18

   * - Case
     - Failing case
     - Severity
     - Outcome
     - Covered by
   * - C1
     - In the trim search at tt, mismatch sample 1, codes 3 and 7 solved to V(in) near −1.3e15 V with M1 off, ``.noise`` read the share as zero and the picker chose code 3.
     - false result
     - Fixed. Every operating point starts from a transient's state and is checked on the rails, the supply current and the bias nodes in and s before its figures are used.
     - operating-point tests; the mismatch run, with no share of zero
   * - C2
     - The stage currents spread from 0.55 to 1.6 times their tt values, and M6 carried 1.13 mA at ss_cold against 2.24 mA at tt, so the buffer's gain fell to 1.0.
     - blocks S21 at ss_cold
     - Partly fixed. A servo holds V(s) at M6's replica, so each stage follows the reference within 15 %. The reference itself spreads from 0.66 to 1.52 times its tt current, since it holds gm, and the ±25 % target is not met.
     - op and power benches at the five corners
   * - C3
     - S21 read 11.07 dB at ss_cold and S11 −8.6 dB at the chosen code, with 2.3 to 2.8 pF at the input at code 7.
     - blocks S21
     - Fixed on the schematic in three recorded attempts: the servo, PMOS cascodes under the array and M2, and the input NMOS at 0.18 µm. S21 reads 13.63 dB and S11 −9.14 dB at ss_cold on the schematic, and 12.48 dB and −8.05 dB on the extracted netlist.
     - s21 and s11 rows; sp bench
   * - C4
     - The two-tone IIP3 read −12.05 dBm at ss_cold.
     - blocks IIP3
     - Fixed in three recorded attempts, the last a 4 Ω degeneration of M6 near the null of its third-order term with 10 % more current. The two-tone transient reads −9.78 dBm at ss_cold and −7.57 dBm at tt at code 4 on the schematic (design notes, IIP3 below the limit).
     - iip3 row on the model; two-tone runs at tt and ss_cold
   * - C5
     - NF reached 3.66 dB over mismatch at 85 °C against the aim of 3.6 dB.
     - NF margin
     - Partly met. At the production code NF reads 3.99 dB at ff_hot and 3.87 dB over mismatch on the extracted netlist, within the limit of 4.0 dB and above the aim, and 4.10 dB at ff, 85 °C and 1.08 V on the schematic, where the array's own noise is the largest part.
     - nf and nf_mismatch rows; crossings record, listed as pending
   * - C6
     - M2 and the array's PMOS gates are AC-coupled and mirror-biased, not a self-biased pair.
     - departs from the specification's wording
     - Kept, with its reason in numbers: 0.15 V of overdrive left for both devices at ss_cold, and 0.37 mA at ss_cold against 5.8 mA at ff_hot for a self-biased pair.
     - selfbias bench
   * - C7
     - With the cascodes the chosen code reached 7 at ss, the end of the range.
     - trim margin
     - Fixed. The array is 3 fixed and 7 switched larger units, so a factor of 2.25 lies between codes 1 and 6, and the codes are 2 at ff, 3 at tt and 5 at ss.
     - trim bench at the five corners and over mismatch; crossings record

Review of the buffer, the production trim and the model
--------------------------------------------------------

The degenerated buffer, the production trim and the model were read against the specification and the locked limits by working cases through the recorded runs, with two model runs at ss_cold on the schematic (`signoff sim model`, at the production code and at code 6) and offline replays of the recorded raw files. Each case below held.

.. list-table::
   :header-rows: 1
   :widths: 6 38 14 24 18

   * - Case
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - V1
     - At ss_cold and code 5 on the schematic, before the fix of V5, the model's intercept read −11.06 dBm from the products at −35 dBm per tone and −12.70 dBm from those at −30 dBm, since the buffer's product falls toward a null in amplitude near −30 dBm. The two-tone transient at code 4 reads −9.78, −10.66 and −11.61 dBm at −35, −30 and −25 dBm.
     - IIP3 margin, and blocks the row if it were read at −30 dBm
     - None in the circuit. The row is taken at −35 dBm per tone, the two-tone transient's first level, and that level is stated with the row in the design notes and the datasheet.
     - model bench at the five corners; `make iip3`
   * - V2
     - One code is 3.24 Ω of input resistance, and the nominal readings lie 0.5 to 0.9 Ω from a code boundary. A fixture plane 5 mm off moves the reading by about 1.9 Ω, and the supply moves it by about −21 Ω/V, so 25 mV at the pin moves an ss part from code 5 to code 6, where S11 reads −8.89 dB on the schematic.
     - S11 margin at ss for a part read one code high
     - Partly fixed. The procedure calibrates at the pin and forces and senses 1.2 V at the part. The rows are not held at the codes either side of the production code.
     - trim bench; datasheet, Production trim
   * - V3
     - The servo's output device XP11 sits at the edge of saturation at ss_cold and in triode at the ss_cold_bcs crossing, where V(s) falls 3.8 mV and I(M6) 5 % from code 0 to code 7. M6 carries 28.3 to 28.9 times the replica's current at ss_cold against 33 by size, and the replica is one 15 µm finger against M6's 10 µm fingers.
     - S21 margin at ss, 1.08 V, −20 °C
     - None in this work. The margins are recorded.
     - op bench; crossings record
   * - V4
     - The LNA draws 0.63 mA more per code at tt, so code 5 gives 12.33 mW. The power bench holds code 4, the production code at tt, and a tt part whose input resistance reads 2.37 Ω high gets code 5.
     - power margin
     - None. The power row is met at the production code of the typical part.
     - power row
   * - V5
     - The model mixed the f2 − f1 product into the band with its own phase, where the product at 2 f1 − f2 takes its conjugate. At ss_cold and code 5 that moved the intercept by 0.2 dB on the extracted netlist.
     - model error
     - Fixed, with a test of a cascade through a node whose phase at f2 − f1 differs from that at the tones, against its periodic steady state.
     - tests of the model
   * - V6
     - The slope windows, 1.5 to 2.5 and 2.0 to 4.0 between the two lowest levels, pass a product with a leak about as large as itself, and do not look at the interval from −35 to −30 dBm.
     - weak check
     - None. The buffer near the null of its third-order term rises 2.3 dB per dB between the lowest levels at ss_cold, and a narrower window would refuse it. A floor or a leak that dominates still fails.
     - model bench
   * - V7
     - With the bias lines as nodes, the model's linear network is the netlist's own on the schematic, so its gain error reads 0.000 dB there whatever its products.
     - weak check on the schematic
     - None. On the extracted netlist the row compares the schematic blocks and the extraction's wiring capacitance with the extraction, and the products are compared with the two-tone transient in the design notes.
     - model_gain row; two-tone comparison
   * - V8
     - The Touchstone files carried the least-share code in their names while holding the S-parameters at the production code.
     - wrong record
     - Fixed. The files are named by the production code. The locked code_swept row prints the least-share code, as its words say.
     - datasheet tests
   * - V9
     - Over the ten mismatch samples the input resistance spans only 44.42 to 46.22 Ω, so the rule gives code 4 in every sample and misses the least share by up to 1.2 units.
     - the trim corrects process only
     - None. The share stays at or below 2.3 % and the procedure says that it corrects the process.
     - share_mismatch row


Review of the room on each row
------------------------------

The signed-off LNA was read for the room it leaves on each row, on the extracted netlist at the five corners, with the trim bench's search over the codes, a pad at the input, the two-tone transient at three levels, and the supply, compression, blocker and reverse figures on the schematic. Each case below was found in those runs. Its cases are named A1 to A6, apart from the first review's.

.. list-table::
   :header-rows: 1
   :widths: 6 38 14 24 18

   * - Case
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - A1
     - The share of the matching pair's noise meets its limit at every code and process, from 1.42 % to 7.36 %, while each code up lowers NF by about 0.2 dB, raises S11 at 1.2 GHz and adds 0.75 mW. The production rule aimed the code at the least share, which does not bind, and left ff at code 2, where NF at ff_hot kept 0.01 dB and the crossing at ff, 85 °C and 1.08 V missed.
     - NF margin at ff
     - Fixed. The rule reads the process from the input resistance at mid-code and gives each process the highest code whose neighbours keep S11, S21 and, at tt, the power inside the specification: 6 at ff, 4 at tt and 5 at ss. NF reads 3.58 dB at ff_hot and 3.56 dB at the crossing.
     - tests of the rule; trim bench at the five corners; crossings record; design notes, Codes either side of the production code
   * - A2
     - S21 and S11 kept 0.23 dB and 0.22 dB at ss_cold on the extracted netlist, NF 0.01 dB at ff_hot, and the power 11.58 mW at tt left 0.42 mW, so a part read one code high drew 12.33 mW.
     - margin on four rows
     - Fixed. Shorter wiring on in and s, half the current in the PMOS gate bias and the tail mirror's diode, a replica of one finger of M6, the tail at 0.88 mA over 70 Ω, and the rule of A1. S21 keeps 0.78 dB and S11 0.49 dB at ss_cold, NF 0.42 dB at ff_hot, and the power reads 11.12 mW, 11.86 mW one code up. The aim of −8.5 dB on S11 at ss_cold is missed by 0.01 dB.
     - trim, power and power_above rows; design notes, Aims of room that stay out of reach
   * - A3
     - A pad of 150 fF at in raised S11 at 1.2 GHz by about 0.6 dB, which the extracted ss_cold did not have.
     - S11 with a real pad
     - Open. The trim bench reads S11 with the pad at the production code at every corner, as an own row at the specification's −8 dB. It reads −7.87 dB at ss_cold after three recorded attempts and stands in the pending list.
     - s11_pad row; design notes, S11 with a pad at ss_cold
   * - A4
     - The two-tone intercept at ss_cold falls from −10.19 dBm at −35 dBm per tone to −12.08 dBm at −25 dBm, and the locked row reads only the lowest level. The tail cut for power later took the model's intercept at ss_cold to −12.53 dBm.
     - IIP3 at the levels a tester may use
     - Partly fixed. R7 at 70 Ω brings the model's intercept at ss_cold to −11.12 dBm. The two-tone bench runs at −30 and −25 dBm per tone at tt and ss_cold on the schematic, and reads −12.11 dBm at −30 dBm at ss_cold, against the aim of −12 dBm.
     - iip3 row; integration record; design notes, IIP3 at ss_cold fell with the tail current
   * - A5
     - Supply ripple reaches the load amplified, by 5.5 dB at 10 MHz and 6.3 dB at 100 MHz at tt, since M2's and the array's PMOS gates are held to in above their coupling corners. Input P1dB, blocker recovery, S12 and S22 were not stated anywhere.
     - integration
     - Stated. The trim bench gives the supply rejection at 1, 10 and 100 MHz, S12 and S22 at every corner, and the datasheet works out the ripple budget and the decoupling from them. Rejecting the ripple would need the PMOS gates tied to vdd at RF, which takes the signal off them. Compression and recovery run at tt and ss_cold.
     - trim bench; integration record; datasheet, Integration
   * - A6
     - At tt the array makes 0.51 of F − 1 = 0.96, R_F 0.20, the follower 0.13, the buffer 0.09 and the matching pair 0.03, and NF at tt read 3.04 dB against the stretch goal of 2.8 dB.
     - stretch goal
     - Open. A larger follower coupling lowered NF at the band's low end, but the tail's 70 Ω that IIP3 needs gave most of it back, and NF at tt reads 3.10 dB. The code at tt is held to 4 by the power.
     - nf_typical row; design notes, NF at tt above the stretch goal


Review of the power-down
------------------------

The plan's power-down and wake was read against the landed netlists and the recorded operating points, and each case was then run on the schematic with the wake bench at the five corners. P1 to P5 are the plan's own findings. P6 to P8 were found when the wake was simulated.

.. list-table::
   :header-rows: 1
   :widths: 6 38 14 24 18

   * - Case
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - P1
     - With s held low, M5 is off only with vg near vss, so C_c, XC2 and M5's gate must move 2.2 to 2.9 pC at wake, and only XP11, a copy of the servo tail at 2.2 µA at ss_cold, moves them, which alone takes 1.0 to 1.3 µs.
     - wake row at ss_cold
     - Fixed. A leg of ten times the servo tail, XNW1 and XNW2, is enabled by the servo pulse, which a copy of the reference ends when it has charged 1.5 pF. vg reaches its level 0.2 µs after pd falls at ss_cold. The servo's phase margin with the leg held on is not yet shown.
     - wake bench, vg and the pulse widths at every corner; loop bench with pd low
   * - P2
     - The PMOS gate lines come back from vdd only through XN8, about 20 µA at ss_cold, against about 14 pC on the 10 pF and 5 pF couplings and XC3.
     - wake row at ss_cold
     - Fixed. A sink of four times XN8, XNW3 and XNW4, pulls vbp during the kick, and the release window then shorts both 20 kΩ gate resistors through transmission gates, so the gates return to vbp without their RC tail.
     - wake bench
   * - P3
     - in falls to about 37 mV in power-down at every corner but ff_hot, so the source's 1 nF needs 0.55 nC at wake, and a PMOS gate line back before in drives s high and out toward vss.
     - wake row, and the order of the lines
     - Fixed in part. The wake bench starts from the operating point with pd high. During the kick XRW and XNW take M2's gate to about half of vbp, so M2 recharges the block through R_F, and the array's gate line is released only after the kick. Shorting the array's gate resistor from the start (tried) drove s to 1.04 V and held the servo low for 2 µs at ss_cold. The kick's timer at 0.73 pF brings in back in time for the gain 1 µs after pd falls to lie within 0.35 dB of its settled value at every corner on the schematic.
     - wake bench; design notes, Power-down and wake
   * - P4
     - Holding s low by driving M7 on passes about 35 µA through XRT into XN3, and the start-up pull-up XP5, never off, draws up to 1.5 µA.
     - off-current row
     - Fixed. s is held through XRS by XNH3 from sense to vss, and XP5's gate is on pd. The off current reads 0.23 µA at tt and 11.7 µA at ff_hot on the schematic, over the 10 µA aim there.
     - off_current row at tt; wake bench at every corner; planted fault hold_node
   * - P5
     - A 400 MHz probe through the whole wake at 20 ps steps costs about 22 CPU minutes a corner on the extracted netlist.
     - CI past its time
     - Fixed. The wake is timed with no tone at the start-up bench's steps, and the probe starts 40 ns before a 20 ns window at 1 µs, against the same window from the settled LNA.
     - wake bench; CI time
   * - P6
     - The output's 1 nF DC block into 50 Ω, charged to vdd through R_D in power-down, must fall to about 0.7 V at wake, and it settles with C·(R_D + 50 Ω), about 0.29 µs, so V(out) needs about 1 µs to come within 10 mV even once s is right. The plan's wake table leaves it out.
     - wake row at ss_cold, ss_hot and ff_hot
     - Open. On the schematic V(out) settles within 0.79 µs at tt and 0.91 µs at ff_cold, and in 1.40 to 2.33 µs at ss_cold, ss_hot and ff_hot. No device may go on out, and a header in R_D's branch would be in series with the signal path.
     - wake row, pending; design notes, Power-down and wake
   * - P7
     - A vbp sink enabled for the whole servo pulse, with the cascode gate bcp still high early in the wake, pulls vbp to about 0.12 V, and both PMOS gate lines follow it far below their level.
     - the order of the lines
     - Fixed. The sink follows the kick alone.
     - wake bench
   * - P8
     - A servo leg that ends with the release window leaves vg dragged low by the returning x at tt, and the servo tail alone then takes about 1.5 µs to lift it, with the gain 18 dB down 1 µs after pd falls.
     - wake gain at tt
     - Fixed. The servo pulse runs on its own timer, about twice as long as the release window.
     - wake bench at tt

Crossings on the extracted netlist
----------------------------------

.. list-table::
   :header-rows: 1
   :widths: 6 38 14 24 18

   * - Case
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - X1
     - ss with bcs passives read 46.29 Ω, near tt, took code 4 and NF 4.03 dB at 1.08 V, 85 °C.
     - NF row
     - Fixed. S21 at mid-code finds slow parts. Code 5 reads 3.81 dB.
     - Crossings record, ss_hot_bcs
