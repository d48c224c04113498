Design review
=============

Findings R1 to R11 were raised against the plan before design work, by reading and hand
calculation without circuit simulation. Cases S1 to S3 were raised later against the plan and the
specification in the same way. Each finding below is given with
its failing case, its severity, the fix or the reason for none, and the test or run that covers
it. Figures are from schematic simulations; the run that made each is named in the last column.

Findings on the plan
--------------------

.. list-table::
   :header-rows: 1
   :widths: 6 34 8 30 22

   * - #
     - failing case
     - severity
     - fix
     - covered by
   * - R1
     - The gate return to ground gave a zero-mean gate wave that conducted for about 120°, too
       short for the power rows, and a wider lobe broke the 1.95 V gate limit.
     - serious
     - The gate returns through L3 to vsw, a switch replica 27 to 64 mV under threshold. The
       calibrated gate swings from -0.32 to 1.72 V per period and conducts for 172° at tt.
     - pa_cal prints conduction_deg, gate_peak_v and gate_floor_v at every corner; stress_lv
   * - R2
     - The cascode's on-resistance times drain capacitance made it the largest loss, and the
       planned share of shunt capacitance left it at 41% of the drain resistance.
     - serious
     - Held, and worse than planned: with its gate at the supply the cascode saturates before
       class E is reached (see the design failures). It is 1600 µm, 3.6 ohm at tt and 5.5 ohm at
       ss_hot, and the drain network is a tuned tank.
     - ``make bank`` (doc/bank_figures.rst); pout_cal and pae_cal at ss_hot
   * - R3
     - The envelope step near the optimum is a few millivolts at most, so the comparator offset
       decides the code.
     - serious
     - Held: the curvature at trk is 0.12 to 0.15 mV. The comparator pair was cut to 60 µm to
       bound kickback on the 1 pF track and hold, so its offset is a few millivolts. The offset
       row is open.
     - offset row; pae_gap at every corner
   * - R4
     - A step to the nearer neighbour vanishes when the optimum falls between codes.
     - serious
     - The curvature E(k) - (E(k-1) + E(k+1))/2 is used, or the single step at code 0 or 7.
     - offset row; tests of the curvature with the peak at a code, between codes and at both ends
   * - R5
     - A single nfet hold switch cannot pass trk at 0.8 V at ss_cold.
     - serious
     - The track and hold switches are nfet_03v3_nvt natives, which pass trk at 0.75 to 1.2 V from
       a 1.4 V gate. trk first sat near 0.28 V with a pmos comparator pair, and now sits near
       0.8 V at ss_cold for the nmos preamplifier.
     - pa_cal at ss_cold (``make ss_cold``); decision_in_strobe at ss_cold
   * - R6
     - Setting Z1 to zero before differentiating drops -2·L0/R² from the reactance slope.
     - serious
     - The design script differentiates with Z1 kept and reports both slopes.
     - ``tests/test_design_network.py``
   * - R7
     - Kickback on a hold of another size than trk, and strobing every clock, drift hold.
     - minor
     - Equal capacitors, each sampled from the detector's buffer by equal switches with equal
       dummies, one strobe a window, and the comparator's nodes reset to vdd between strobes.
     - offset row; pa_cal (cal_code)
   * - R8
     - The offset row cost 61 to 163 CPU-min.
     - serious
     - One ramp deck and one envelope run that steps the eight codes once vcas has settled, a
       sample, about 56 CPU-s with every core of an 8-core machine busy.
     - CPU time of the offset bench, in the README
   * - R9
     - Bank steps ignored the switches' off capacitance, and code 7's Q was 6.4.
     - minor
     - Steps are stated as switched capacitance (63 to 92 fF) and the switches are sized for a
       bank Q of 10.2 at ss_hot.
     - ``make bank`` (doc/bank_figures.rst)
   * - R10
     - The quiet bench printed the wrong figure.
     - serious
     - It prints vout_peak_mv, and also the kick's own peak to show that the kick arrived.
     - quiet row
   * - R11
     - The drain peak at code 0 and ff_cold is about 5.8 V.
     - minor
     - Not reached: with the tuned tank the worst nfet_g5v0d10v5 stress is 4.65 V, at ff_cold.
     - stress_hv at ff_cold

Cases raised later
------------------

.. list-table::
   :header-rows: 1
   :widths: 6 34 8 30 22

   * - #
     - failing case
     - severity
     - fix
     - covered by
   * - S1
     - The power and PAE rows bind the extracted core, but every pa_cal row runs on the schematic
       core, which drops its wire loads once drawn.
     - serious
     - Not built yet: pa_core is not drawn. When it is, pa_cal must include its extracted netlist
       at every corner and fail if the schematic core is included.
     - listed as open
   * - S2
     - A clock gate enabled in clock 2 strobes the comparator on the edge at which the machine
       reads it, so the machine reads the previous window.
     - serious
     - cal_fsm strobes from the edge that starts clock 2 to the falling edge in its middle, with
       no gate. The comparator's set-reset latch holds the decision for the edge that starts
       clock 3. A later change moved the strobe out of clock 3 because its reset kickback fell on
       the hold copy.
     - cal_code row: the latched code's envelope against the largest one the comparator saw
   * - S3
     - Start-up was judged on the reference current alone, while vsw, vcas, vdrv and vdet may
       still move when en rises, so a calibration right after power-up drifts.
     - serious
     - bias_start waits for the reference current and for all four nets, and the minimum time
       from supply to en is stated as 1000 ns. cal_ramp enables 1000 ns after a 100 ns ramp.
     - bias_start row; cal_after_ramp and cal_after_ramp_gap rows

Findings on the first cut and on the class E revision
-----------------------------------------------------

W1 to W6 came from reading the first cut's netlists and pa_cal waveforms. D1 to D5 were raised
against the revised plan by hand calculation. The entries below are those taken with the raised
cascode gate, with the crossings and with the calibration signal. Figures are from ``signoff sim`` runs of
pa_cal, core_static, offset and decision on the schematic.

.. list-table::
   :header-rows: 1
   :widths: 6 34 8 30 22

   * - #
     - failing case
     - severity
     - fix
     - covered by
   * - W1
     - The drain ran from 0.32 to 2.69 V as a distorted sine and was at 1.54 V and falling at
       turn-on, a current-limited tuned stage rather than class E.
     - serious
     - vcas is raised about 1 V above the supply by a native rectifier from drv_out, the cascode
       is 1000 µm and the load is the class E network of the design script. The drain now sits
       at 0.51 V while the switch conducts and peaks at 2.2 times vdd at tt. The 2.7 times that
       was set as the class E mark is not reached (see the design failures).
     - class_e_peak row (listed); pa_cal prints drain_turn_on_ratio and drain_conducting_v
   * - W2
     - PAE rose from code 0 to code 7 at every corner, so the bank never bracketed the optimum.
     - serious
     - Bank resized and the optimum placed inside it. The best static PAE is at code 2 to 4 at
       every corner and band edge.
     - best_code_margin row at every corner
   * - W3
     - The envelope at trk peaked at code 5 while the output peaked at code 7, with 0.1 to 0.3 mV
       of curvature near the envelope's peak against a 3.1 mV offset sigma.
     - serious
     - A peak-to-peak detector (trough clamp, one tap pole) ranks the codes by the fundamental,
       and trk is sampled by a switch equal to the hold switch, so the comparator's kickback is
       common mode. The envelope peaks within one or two codes of PAE at every corner, and the
       latched code's envelope is within 0.22 mV of the largest seen. The comparator's offset
       sigma is 2.8 mV against 0.36 to 0.39 mV of curvature, so the offset row stays listed.
     - offset row (listed); cal_code and pae_gap at every corner; decision_in_strobe
   * - W4
     - vcas carried 0.3 V of carrier ripple.
     - minor
     - The cascode is smaller per unit of current and its gate decoupling is 7 pF. The ripple is
       still 0.14 to 0.26 V peak to peak at code 3, most of it the cascode's channel charge against mid.
       It is printed and left, because mid's peak and the switch stress include it.
     - core_static prints vcas_ripple_mv; stress_lv
   * - W5
     - The input match delivered 0.32 mW of the 1 mW available.
     - minor
     - A shunt capacitor, a series coil and a DC block, taken with the driver cascode: 0.98 mW
       at tt and 0.95 mW at worst (ss_hot).
     - pa_cal prints pin_mw
   * - W6
     - At ff, 1.4 V, 85 °C the output was 7.6 to 7.7 dBm, and at ss, 1.6 V, −40 °C the switch's
       gate-source voltage reached 2.06 V at the drive's turn-on. The four corners leave both out.
     - serious
     - The crossings are run on each block's shortest bench (``make crossings``,
       doc/crossings.rst). They showed that the driver oscillated through its gate-drain
       capacitance once driven, which the first crossing exposed as an unsettled window. The
       driver is now cascoded with its gate on vcas and has a series-coil input match. pa_cal
       gives 8.40 to 8.44 dBm at the first crossing and 1.80 V of nfet_01v8 stress at the second.
     - pout_cal_ff_hot_1v4 and stress_lv_ss_cold_1v6 rows; silent_after_drive row at every
       corner; doc/crossings.rst
   * - D1
     - Off bank units left 0.84 of their step on the drain, and code 0 sat above the optimum.
     - serious
     - Units of 68 fF behind 72 µm switches, Q 6.0 at ss_hot, leave about half of each 45 fF
       step. The gates are driven at vdd, not through level shifters, because the range suffices.
     - ``make bank`` (doc/bank_figures.rst); best_code_margin
   * - D2
     - The switch's drain-gate voltage is mid's peak less the gate floor, 1.92 V before overshoot
       with the first cut's floor.
     - serious
     - Gate floor -0.01 to -0.2 V and a clamp whose replica tracks the cascode threshold. The
       worst nfet_01v8 stress is 1.83 V, at ff_cold.
     - stress_lv at every corner; core_static
   * - D3
     - A 10% step gives about 1.2 mV of curvature at trk with a half tap, and a 0.7 mV sigma
       passes all 30 samples with a probability of about 5%.
     - serious
     - A peak-to-peak reading doubles the signal for a given tap, and trk sits at 0.7 to 1.0 V.
       The two-pole tap needed against the second harmonic leaves 0.36 to 0.39 mV of curvature
       near the best code at tt, under the 0.9 mV budget.
     - offset row (listed), which prints curvature_mv
   * - D4
     - A PMOS pair at a 0.45 V common mode is under threshold at ss_cold, and a pfet_01v8_lvt pair
       needs about 790 µm² a device for 0.7 mV.
     - serious
     - A nfet_01v8_lvt preamplifier pair ahead of the latch, with trk near 0.7 to 1.0 V. The pair
       was drawn at 500 µm² a device and cut to 250 µm² (0.49 mV by the kit's data), because its
       kickback left the pair near threshold at ss_cold. vdet stands on a lvt diode and the peak
       follower is lvt, so trk follows the pair's threshold. For a 1 mV step at an 8 dBm output
       it decides in 3.6 ns at ss_cold and 1.6 ns at tt, within the 4.8 ns strobe.
     - decision_in_strobe at every corner; offset row at tt (listed)
   * - D5
     - Class E needs about 50 mA at ss_hot, more than a 550 µm cascode gives with a 2.4 V gate.
     - serious
     - Native rectifier only, and a 1000 µm cascode because vcas reaches only 2.2 V at ss_hot.
       pout_cal is 8.56 dBm and pae_cal 21.9% there.
     - pout_cal and pae_cal at ss_hot

Findings on the class E and calibration landing
-----------------------------------------------

V1 to V8 and E1 to E5 are the findings of the Design review of the plan (Review of the class E
and calibration landing). V1 to V8 were raised against the landed netlists and pa_cal records,
and E1 to E5 against the revised plan by hand calculation. The fixes below were built and run
here. Figures are from ``signoff sim`` runs on the schematic, named in the last column.

.. list-table::
   :header-rows: 1
   :widths: 6 34 8 30 22

   * - #
     - failing case
     - severity
     - fix
     - covered by
   * - V1
     - The cell strongarm held a double-tail latch, whose second stage holds its outputs low
       through release devices, and not the StrongARM latch that the specification names.
     - serious
     - The comparator is a StrongARM latch (pfet_01v8_lvt input pair and clocked tail, a
       cross-coupled inverter pair, reset devices on both outputs and both internal nodes)
       behind the clocked 250 µm² nfet_01v8_lvt integrator, whose precharge lets go after the
       tail. It decides in 1.78 ns at tt and 4.17 ns at ss_cold, and keeps every node within
       0.09 V of the rails in pa_cal at tt and ff_cold. Its offset over the 30 samples is -2.62
       to +2.01 mV (sigma 1.26 mV), 8.4 times the curvature at worst, on the schematic core;
       on the extracted core (CI run of commit 736a7ea) it is -2.59 to +2.02 mV against a
       curvature of 0.40 to 0.50 mV, 5.8 times at worst.
     - decision_in_strobe at every corner and at the crossings (decision); cal_code at every
       corner; the offset bench (offset row, listed)
   * - V2
     - Stress was judged on nfet_01v8 and nfet_g5v0d10v5 in four cells. The comparator's
       integrating nodes reached 1.90 V on a 1.6 V supply at ff_cold, and the lvt, native, pfet
       and standard-cell devices and beta_bias were not judged.
     - serious
     - Every MOS type found in the netlist is judged against its own limit from the SkyWater
       SKY130 device details (1.95 V for the 1.8 V devices, 3.3 V for nfet_03v3_nvt, 5.5 V for
       nfet_g5v0d10v5 and nfet_05v0_nvt), and a type without a limit fails the post. pa_cal
       prints one figure a limit class, each with its own row at every corner. At ff_cold the 1.8 V class reads 1.84 V, on the code2 output buffer of the logic, and the
       comparator's nodes stay within 0.09 V of the rails.
     - stress_1v8, stress_3v3 and stress_5v0 at every corner (pa_cal); stress_lv and stress_hv
       unchanged; core_static prints the same classes
   * - V3
     - core_static ran 60 ns while vcas charges for about 150 ns, so the drawn core's locked
       stress rows would have judged an unsettled mid. The offset bench's envelope runs lasted
       45 ns from a cold start.
     - serious
     - core_static runs 300 ns (250 ns before the vcas decoupling grew from 7 pF) and fails
       when vcas moves by more than 10 mV over its last 20 ns; at ss_hot, the slowest corner, the
       move is 4.86 mV (code 0, extracted core). The offset bench's envelope run starts vcas at vdd + 0.75 V, holds code 0 for 120 ns and then
       steps the codes every 40 ns, and fails when vcas moves by more than 10 mV before a reading.
     - core_static at every corner (vcas_move_mv); the offset bench; ``make crossings``
   * - V4
     - PAE spans 0.7 to 1.9 points over the eight codes, so pae_gap holds for any latched code.
     - serious
     - cal_code judges the latched code against the envelope that the comparator saw, and
       chain_error judges the detector's own error between two copies of one envelope. A
       planted fault aimed at the calibration must be caught by cal_code, chain_error or the
       logic's bench.
     - cal_code and chain_error at every corner
   * - V5
     - PAE at tt is 24.8% against the 35% budget, with 35% drain efficiency and 18% of the
       supply in the driver.
     - serious for the stretch row
     - Left until the specification is built, as the next step for PAE.
     - class_e_peak (listed) and the stretch rows, printed by pa_cal
   * - V6
     - benches/cal_logic.sp was run by nothing, doc/vcas_sweep.rst predated the driver's
       cascode, and ``make pa_cal`` ended in a make error without saying why.
     - minor
     - The logic bench was removed, because fsm_sim tests the logic and pa_cal runs it in the
       co-simulation. The sweep was rerun on the current circuit, and the README says what the
       exit status of ``make pa_cal`` means.
     - ``make vcas_sweep`` (doc/vcas_sweep.rst); the README
   * - V7
     - cal_fsm in the co-simulation was reset only by an edge, so a rst_n that rises with a slow
       supply before the clock's first edge left every output unknown.
     - serious
     - The flops reset from an always_comb copy of rst_n, which acts at time zero. The reset
       test holds rst_n low from time zero with the clock stopped and releases it before the
       first edge. The old machine left 102 unknown output bits in 275 samples, and the new one
       none.
     - fsm_reset (fsm_sim)
   * - V8
     - scripts/crossings.py compared each figure with the rows itself, beside signoff's own
       verdict.
     - minor
     - The crossings configuration includes the project's configuration, so every row is judged
       by ``signoff sim`` at each crossing, and doc/crossings.rst quotes those verdicts.
     - ``make crossings`` (doc/crossings.rst)
   * - E1
     - A 500 ns pa_cal would end before done (about 503 ns after en).
     - minor
     - pa_cal runs 700 ns, and its post fails when done never rises.
     - pa_cal's post
   * - E2
     - trk and hold are copies of one buffer at different ages, so settling, droop, the hold
       switch's pedestal and kickback that is not common mode set a difference of their own.
     - serious
     - A bench holds one unchanging 8 dBm envelope through two windows from empty capacitors
       and prints trk minus hold at the second strobe. It reads 0.05 mV at ff_cold to 0.56 mV
       at ss_cold, under the 1 mV row, so the two-capacitor fix was not needed. The run is
       harsher than the calibration, in which hold takes a first copy in the last clock of the
       wait.
     - chain_error at every corner
   * - E3
     - A pfet_01v8 or nfet_01v8 switch is under threshold for trk at 0.8 V at ss_cold.
     - serious against the plan's wording
     - The track and hold switches are nfet_03v3_nvt natives.
     - cal_code at ss_cold; stress_3v3; the crossings
   * - E4
     - A clocked integrator draws its gate charge from hold alone if trk hangs on the follower.
     - serious against the plan's wording
     - trk is a sampled bare capacitor like hold, and the StrongARM sits behind the
       preamplifier, so the kickback stays common mode. The net move of trk minus hold from a
       strobe to the next hold copy is 2 µV or less at every corner and crossing (decision).
     - chain_error; decision; cal_code
   * - E5
     - If the drive arrives with the first window, vcas still climbs through the early windows
       and favours a late code.
     - serious for a sequence that must be ruled out
     - The drive must be present when en rises. pa_cal with the drive starting 180 ns after en
       is recorded in doc/late_drive.rst. In those runs the late drive latched the same code as the
       normal run at tt and ss_hot and both band edges, so PAE was unchanged, although the
       envelope grew by 11 to 23 mV from code 0 to code 1 and trk peaked one code above the
       latched one in three of the four runs.
     - ``make late_drive`` (doc/late_drive.rst)
