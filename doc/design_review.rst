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
     - The share of the matching pair's noise meets its limit at every code and process, from 1.42 % to 7.36 %, while each code up lowers NF by about 0.2 dB, raises S11 at 1.2 GHz and adds 0.75 mW. The production rule aimed the code at the least share, which does not bind, and left ff at code 2, where NF at ff_hot kept 0.01 dB and the crossing at ff, 85 °C and 1.08 V missed.
     - NF margin at ff
     - Fixed. The rule reads the process from the input resistance at mid-code and gives each process the highest code whose neighbours keep S11, S21 and, at tt, the power inside the specification: 6 at ff, 4 at tt and 5 at ss. NF reads 3.58 dB at ff_hot and 3.56 dB at the crossing.
     - tests of the rule; trim bench at the five corners; crossings record; design notes, Codes either side of the production code
   * - R2
     - S21 and S11 kept 0.23 dB and 0.22 dB at ss_cold on the extracted netlist, NF 0.01 dB at ff_hot, and the power 11.58 mW at tt left 0.42 mW, so a part read one code high drew 12.33 mW.
     - margin on four rows
     - Fixed. Shorter wiring on in and s, half the current in the PMOS gate bias and the tail mirror's diode, a replica of one finger of M6, the tail at 0.88 mA over 70 Ω, and the rule of R1. S21 keeps 0.78 dB and S11 0.49 dB at ss_cold, NF 0.42 dB at ff_hot, and the power reads 11.12 mW, 11.86 mW one code up. The aim of −8.5 dB on S11 at ss_cold is missed by 0.01 dB.
     - trim, power and power_above rows; design notes, Aims of room that stay out of reach
   * - R3
     - A pad of 150 fF at in raised S11 at 1.2 GHz by about 0.6 dB, which the extracted ss_cold did not have.
     - S11 with a real pad
     - Open. The trim bench reads S11 with the pad at the production code at every corner, as an own row at the specification's −8 dB. It reads −7.87 dB at ss_cold after three recorded attempts and stands in the pending list.
     - s11_pad row; design notes, S11 with a pad at ss_cold
   * - R4
     - The two-tone intercept at ss_cold falls from −10.19 dBm at −35 dBm per tone to −12.08 dBm at −25 dBm, and the locked row reads only the lowest level. The tail cut for power later took the model's intercept at ss_cold to −12.53 dBm.
     - IIP3 at the levels a tester may use
     - Partly fixed. R7 at 70 Ω brings the model's intercept at ss_cold to −11.12 dBm. The two-tone bench runs at −30 and −25 dBm per tone at tt and ss_cold on the schematic, and reads −12.11 dBm at −30 dBm at ss_cold, against the aim of −12 dBm.
     - iip3 row; integration record; design notes, IIP3 at ss_cold fell with the tail current
   * - R5
     - Supply ripple reaches the load amplified, by 5.5 dB at 10 MHz and 6.3 dB at 100 MHz at tt, since M2's and the array's PMOS gates are held to in above their coupling corners. Input P1dB, blocker recovery, S12 and S22 were not stated anywhere.
     - integration
     - Stated. The trim bench gives the supply rejection at 1, 10 and 100 MHz, S12 and S22 at every corner, and the datasheet works out the ripple budget and the decoupling from them. Rejecting the ripple would need the PMOS gates tied to vdd at RF, which takes the signal off them. Compression and recovery run at tt and ss_cold.
     - trim bench; integration record; datasheet, Integration
   * - R6
     - At tt the array makes 0.51 of F − 1 = 0.96, R_F 0.20, the follower 0.13, the buffer 0.09 and the matching pair 0.03, and NF at tt read 3.04 dB against the stretch goal of 2.8 dB.
     - stretch goal
     - Open. A larger follower coupling lowered NF at the band's low end, but the tail's 70 Ω that IIP3 needs gave most of it back, and NF at tt reads 3.10 dB. The code at tt is held to 4 by the power.
     - nf_typical row; design notes, NF at tt above the stretch goal
