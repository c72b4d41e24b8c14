Design review
=============

The design of THIPS was read for faults at three points, each time by hand calculation against the specification, and each fault that could be shown with a failing case is a row below, with its severity, the fix, and the test or run that covers it. The first reading took only the specification and the written design (blocks, ports, budgets and benches), with the kit's model files and ngspice's source, before any circuit existed (rows 1 to 14). Rows 15 to 17 were found by the first design work. The second reading took the revised design description with the first-cut cells and figures, and one .noise run of the first-cut detector at tt (rows 18 to 22). The third reading took the landed circuit of commit 34d6a5a (cells, benches, ctrl, layout script, model and documents), with operating-point and AC runs of the bias block and the detector alone at tt, ff_cold and ss_hot, and then the design description revised after it (rows 23 to 34). A row whose cover is not built yet says so, and stands in signoff/pending.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 28

   * - #
     - Failing case
     - Severity
     - Fix or reason for none
     - Test or run that covers it
   * - 1
     - rsil moves 14% with process and 3100 ppm/K, so the QAF's R spans 0.68 to 1.35 of nominal. A quadrature split of an RL and a CR branch then errs by about 20 degrees at ff_cold and ss_hot, 7 to 9 degrees RMS alone.
     - serious
     - Two all-pass sections with time constants placed geometrically about 19.5 GHz, so that the I/Q difference is stationary in R. The QAF was sized first, with its own bench.
     - qaf bench at every corner (quadrature_error_deg, balance_db, s11_worst_db); ac rows at every corner. The qaf bench (signoff sim, schematic) gave quadrature errors of +1.42, +0.58, -2.14, +3.73 and -3.15 degrees and balances of -0.07, +0.02, -0.09, -0.26 and +0.34 dB at tt, ss_cold, ss_hot, ss_hot_fastrc and ff_cold, with S11 of -13.4 dB or less.
   * - 2
     - d_cosim keeps its outputs at zero through .op, .ac and .sp, so every code of an operating-point bench would give the same vector.
     - serious
     - The ac, mc and testmode AC runs apply the 32 words that ctrl writes in Icarus (build/ctrl/words.spice) at the drivers' inputs. The transient benches run ctrl through d_cosim.
     - ac prints gate_line_errors for every code against ctrl's word (row gate_lines); test_ctrl_words_equal_the_table compares ctrl's words with the code table.
   * - 3
     - The 50 ohm ports of the 4-port .sp load DC-coupled outputs, so the switches go to triode.
     - serious
     - cap_cmim couplings of about 2 pF in the load. The output DC is printed.
     - ac prints output_dc_min_v and output_dc_max_v over the codes. With the tuned load (row 23) the outputs sit at vdd through the inductors, so the power bench's row output_dc gave way to row path_current (see row 12).
   * - 4
     - With default 1 ns bridge delays the test word reaches the switches 2.55 ns after the clock edge, so each 2 ns reading holds the previous word.
     - serious
     - Bridges and d_cosim at 10 ps, edges of 50 ps, outputs at vdd (benches/ctrl_cosim.sp). Readings are averaged over nine whole RF periods ending 50 ps before the next edge.
     - testmode prints clock_to_gate_ns (0.10 to 0.13 ns over the corners in the CI run of commit 6f9c3c1); row testmode, met at every corner (2.0 degrees RMS at worst).
   * - 5
     - A bare source-coupled pair converts a few microvolts for ref_i alone at -20 dBm, and its conversion spreads five times over corners.
     - serious
     - Three npn13G2 RF stages with tuned loads (22.9 dB at tt with the tuned output load, 28.9 dB before it) ahead of a source-coupled square-law pair against a replica of twice its width, with rppd loads and an rppd and cap_cmim output filter. The RF stages run on a weak-inversion beta multiplier, so their gain follows resistor ratios.
     - detector bench at every corner (rows detector_floor, detector_law, detector_settle, detector_current), 10 mismatch samples at each of ss_cold, tt and ff_cold (detector_mismatch_floor, detector_mismatch_law); testmode prints smallest_above_dark_mv and noise_ratio (row testmode_noise); row testmode.
   * - 6
     - Taking ref_q as exactly 90 degrees from ref_i gives 6.9 degrees RMS for a 19 degree error.
     - serious
     - One reading of ref_i plus ref_q per pass measures the angle beta, and the recovery uses it.
     - test_recovers_phases_with_a_reference_angle_of_100_degrees and test_assuming_90_degrees_would_be_wrong; testmode prints reference_angle_deg.
   * - 7
     - The load drop is largest at 85 C with fast passives, a corner outside the first four, and the switches leave saturation.
     - serious
     - Fifth corner ss_hot_fastrc; load drop budget 0.3 V.
     - Every row runs at ss_hot_fastrc. The ac bench prints the smallest DC saturation margin of the buffers and conducting switches over the 32 codes (146 mV at ss_hot_fastrc in the CI run of commit 6f9c3c1); the vga bench prints the margin with the signal present (113 mV at ss_cold and 127 mV at ss_hot_fastrc with a stand-in bias of 80 uA). Both benches now read the margins of the switches from one replica of an on switch of each kind outside the array, whose terminals copy the array's nets, since the extracted array's devices carry no names a deck can probe. With the buffers' bias taken from the bias block instead of a stand-in, the margin with signal fell to 49.5 mV at ss_hot_fastrc; the buffer reference was cut from 240 to 228 uA, and row vga_headroom reads 60.1 mV there, 244.7 mV at the most, in the CI run of commit b0171f3.
   * - 8
     - The dark reading started at test rising, not at a clock edge, so it could hold part of the reference reading and the recovery took the root of a negative power.
     - serious
     - test reaches the sequencer through two flops on clk, and the pass starts with its dark reading on the third rising edge after test rises. The recovery refuses any power at or below zero.
     - ctrl_tb raises test 0.2 ns before an edge at every stride (row logic_bench); test_power_at_or_below_zero_is_refused.
   * - 9
     - Faults rerun their rows at every corner, so faults on testmode or on the mismatch row would take CI past an hour.
     - serious
     - The mismatch row runs the lighter mc bench (19.5 GHz only). Circuit faults go where ac and the model catch them.
     - CI time in the datasheet (CI time): 1145 s in the CI run of commit ad48872, where the four faults took 99 s after the benches; the model fault reruns only the model bench at tt, q_gate_line only the vga bench, and the two logic faults only the logic bench.
   * - 10
     - The gain chain left out the 50 ohm port and the steering-node pole, 1 to 2 dB.
     - minor
     - Buffer gm of 16 mS or more after the steering-node pole.
     - gain_mean_db of ac (stretch row gain_mean_stretch).
   * - 11
     - An arithmetic mean of phases fails near the 180 degree wrap.
     - minor
     - Circular mean of the residues, residues wrapped.
     - test_insertion_phase_near_the_wrap (179 and -179 degrees); test_phases_across_the_wrap for the recovery.
   * - 12
     - The power row passes a dead circuit (0.01 mW under a 24 mW maximum).
     - minor
     - The power bench also prints the bias current and the path's supply current through the load, each held by a row with a minimum and a maximum. The output DC level held the path until the tuned load put the outputs at vdd, and row path_current took its place.
     - rows bias_current and path_current at every corner; startup_core_current holds the bias core, whose current no longer shows in the reference diode alone.
   * - 13
     - Changing stride in mid-pass could keep done low for ever.
     - minor
     - stride is latched at the start of a pass, and the pass ends on the carry of the state.
     - ctrl_tb changes stride in mid-pass; planted fault stride_not_latched must fail row logic_bench.
   * - 14
     - Every reading is a magnitude of a real combination of I and Q, so the test mode cannot tell an inverted Q path from a good one.
     - minor
     - One sign constant (Q_SENSE in the code table) serves the table and the recovery. The AC measurement catches a swapped sign, and the datasheet states the limit.
     - test_swapped_q_sign_is_caught; test_inverted_q_path_reads_as_its_mirror_image. The datasheet states the limit (Test mode, Limits of the test mode).
   * - 15
     - A start-up row that compares the bias with the transient's own final value passes a bias that never starts, and a dead circuit can pass every other row because they start from an operating point.
     - serious
     - The startup bench measures settling against the conducting operating-point current found at the same corner, and fails where it is never reached. A row holds the final reference current to a minimum at every corner and ramp.
     - startup bench, rows startup, startup_current and startup_core_current at every corner and both ramps; rows bias_current and path_current.
   * - 16
     - The detector's DC gain stages follow the rectifying pair without offset correction. With the kit's mismatch models the pair's offset (sigma about 14 mV) against a signal of about 30 uV drives out - ref to a rail in most of 20 samples, so the test mode would fail on most parts.
     - serious
     - The gain was moved ahead of the square law and the DC stages were removed. The pair and its replica are 40 and 80 um wide, and their loads are rppd, so the dark reading moves by a few millivolts in a range of several hundred.
     - Rows detector_mismatch_floor and detector_mismatch_law, 10 samples at each of ss_cold, tt and ff_cold. The floor held in all 30 samples and the dark reading stayed between -20 and -1 mV (CI run of commit 282ec6e); the law row is missed in 25 of the 30 samples and stays open in signoff/pending with row 20.
   * - 17
     - Every word change kicks the output common mode by 8 to 18 mV. A detector whose pair takes the outputs directly while its replica takes their common mode through an RC turns the kick into a differential error that overloads the DC stages past the end of the 2 ns reading, so references alone read below dark and the recovery refuses them.
     - serious
     - The pair's gates and the replica's gates take the same feed (1.3 kohm in parallel with 100 fF from each output), so that the kick reaches both sides alike. It costs about 2.7 dB of detector sensitivity.
     - testmode row at every corner; smallest_above_dark_mv of testmode.
   * - 18
     - The pair's own flicker noise is larger than the smallest reading. With 10 dB of RF gain a reference alone gives 20 to 75 uV at the pair output, while four 12 by 0.13 um devices give about 180 uV rms there in 1 Hz to 10 kHz. More pair area alone can't close the gap, and a ratio of 30 costs about 1 degree of recovered phase.
     - serious
     - About 28 dB of RF gain ahead of the pair, so that a reference alone reaches the pair at about 20 to 30 mV peak. Chopping stays the fallback.
     - testmode prints output_noise_uv from .noise between det_out and det_ref (1 Hz to 10 kHz) and noise_ratio, the smallest reading above dark over it (row testmode_noise, at least 30, every corner); the detector bench prints noise_uv and noise_ratio for its own input.
   * - 19
     - The 0.5 mV floor and the in-range rule can't both hold while the pair's output offset (sigma 14 to 24 mV) is amplified by the DC gain that the floor needs. The in-range check was planned only at tt and ss_cold, while the largest reading comes at ff_cold.
     - serious
     - Gain ahead of the square law, no DC gain after the pair, pair and replica of large area; mismatch checked at ss_cold, tt and ff_cold.
     - rows detector_mismatch_floor and detector_mismatch_law, 10 samples at each of ss_cold, tt and ff_cold.
   * - 20
     - At 10 dB of RF gain the largest reading at ff_cold departs from the square law by about 7.5%, 5.4% from the pair and 2.1% from an undegenerated npn pair at -40 C.
     - serious
     - The 5% is shared between the RF stages (degenerated, tanks loaded to a Q of about 2 to 3) and the pair, both judged at the largest test-mode reading at ff_cold with the RF stages in place.
     - row detector_law at every corner with the ff_cold amplitude. Not met: -11.8% at ss_hot_fastrc and -5.4 to -7.7% at the other corners (CI run of commit ad48872), with the RF gain to the pair spreading by 4.9 dB over the corners; the item stands in signoff/pending with its figures (design review row 25).
   * - 21
     - The CI levers are thinner than planned: the pass has at least 42 readings of 2 ns, and CI time was to close before the extracted array, the analog configuration, the model and the flow are added.
     - minor
     - The shorter pass is dropped as a lever. Each bench's wall time is printed in the CI log, and CI time counts as closed only after the last step.
     - CI time and each bench's wall time in the datasheet (CI time): 1145 s in the CI run of commit ad48872, with the extracted array, the analog configuration, the model, the flow and four faults, and about 124 minutes of run time summed over its benches (152 in the CI run of commit 2e58c95, the same tree but for documents). The testmode transient, 52 minutes summed over its five runs, is still the longest bench.
   * - 22
     - Interleaved I and Q drain buses couple, and mirror-imaging p against n does not cancel it: 10 fF between an I and a Q bus at the steering node's 50 ohm is about 2.4 degrees and 0.4 dB RMS.
     - minor
     - Each I to Q bus coupling under 2 fF by spacing or a grounded shield, and the extracted coupling printed.
     - The drawn vga_core (layout/vga_core.py) runs the I drain bus between the two devices of each half and the Q drain bus above the outer device, each between grounded Metal2 shields, and no drain bus beside an out bus; only the Q units' inner drain strips cross the I bus. The wiring bench of the analog configuration (signoff/vga_core.toml) reads the extracted netlist and prints each bus's wiring capacitance, the p to n imbalances and the largest I to Q coupling, held at 2 fF by row iq_coupling: 1.26 fF in the CI run of commit b0171f3 (SIGNOFF PASS for signoff/vga_core.toml), with row array_phase_rms at 0.56 to 0.62 degrees on the extracted block at its four corners. A first floor plan with each drain bus beside an out bus gave 7.5 degrees RMS in the ac bench at tt (doc/failures.rst, "Drain bus beside an out bus").
   * - 23
     - Mean gain of -17.4 dB at tt and -20.1 dB at ss_cold, noise figure 19.2 to 20.4 dB: each output is 66 ohm of rppd in parallel with the 50 ohm port and 229 fF, 22 ohm at 19.5 GHz. Behind an LNA of 20 dB gain and 2 dB noise figure the receiver's noise figure rises to about 3.8 dB.
     - serious
     - A shunt inductor of 0.25 nH (q 17) from each output to vdd tunes out the output capacitance and carries the DC, with 4.95 kohm of rppd across the outputs, so that the port is the main real part (cells/load.sp). The buffer reference takes most of its current through an rppd from vdd, which the headroom at the input P1dB level needed (row 28). The detector's RF gain was cut by the rise of the path gain at each corner.
     - rows mean_gain_tt (at least -12 dB at tt) and mean_gain (at least -14.5 dB at every corner) on the ac bench, with every specification row; the ac bench prints the differential S22 over 18 to 21 GHz; the budget bench at tt, ss_cold and ff_cold (datasheet, Path gain); the noise-figure record (make noise-figure). Mean gain -11.37 dB at tt and -13.97 to -9.48 dB over the corners, with phase_rms at 0.58 to 1.96 degrees, S11 at -13.4 dB or less and the input P1dB at +4.9 dBm or more (CI run of commit ad48872); noise figure of state 0 17.6 dB at tt against 19.2 dB before (make noise-figure at commit a62f4e4).
   * - 24
     - The detector draws 4.8 mA at tt in every element in mission mode, and drives its pins all the time.
     - serious
     - det_en is the test pin buffered by the drivers (one sg13g2_buf_1). With it low every bias node of the detector is pulled to its rail, the start-up is held off, switches open the RF tails and the pair's tail, and det_out and det_ref sit at vdd. The core's start-up senses the core's current, because one that watched a voltage left the core dead at ss, -40 C (doc/failures.rst, "Detector core left dead by its start-up").
     - rows power (normal mode, test low), testmode_supply_current (test high, at most 15 mA), detector_off_current (at most 10 uA, from a transient with en low), detector_start (at most 1 us from en rising) and detector_on_current (the current 1.5 us after en rises) on the power and startup benches at every corner. In the CI run of commit cb11915 the normal-mode power is 9.34 mW at tt (15.10 mW with the detector on, CI run of commit ad48872) and the test-mode supply 11.79 mA; with en low the detector draws 0.0001 to 0.048 uA, and from en rising it reaches 2.53 to 4.99 mA within 85 to 107 ns. At the crossings it draws at most 0.88 uA off (make crossings at commit 1e24534).
   * - 25
     - Square law -13% at ff_cold: the RF gain to the pair spreads by about 4 dB over the corners while the pair's overdrive falls, so the swing reaches 1.4 times the overdrive; the bias meant to be PTAT is not.
     - serious
     - A PTAT core (delta Vbe of npn13G2 of area ratio 8 over 2.69 kohm of rppd) biases two npn stages degenerated by three times 1/gm, so each stage's gain is a ratio of rppd values, into centre-tapped tanks. Three attempts on the square law are recorded (doc/failures.rst, "Detector with a PTAT bias: attempt 1 to 3"): the RF gain became flat, but the pair's 2 I/gm rises with temperature, so the law at -40 C and the floor at 85 C pull against each other. A fourth design set the floor and noise ratio back above their rows ("Detector with a PTAT bias: floor and noise"). The test-mode recovery measures the detector's law from the states' own geometry and inverts it (datasheet, Test mode, Recovery).
     - rows detector_floor, detector_law, detector_settle, detector_current, detector_rf_gain (a band of 1.5 dB), detector_law_hot and detector_current_hot (ff_cold at 85 C) at every corner, detector_mismatch_floor and detector_mismatch_law on 10 samples at each of ss_cold, tt and ff_cold; testmode at every corner; make testmode-mismatch and make testmode-crossing outside CI. In the CI run of commit cb11915 the floor is 0.79 to 1.24 mV, the settling 0.87 to 1.30 ns, the current 2.53 to 4.99 mA, and at ff, 85 C, 1.26 V the law -2.4% and the current 5.68 mA; the test mode recovers 0.24 to 0.74 degrees RMS with a noise ratio of 40.6 or more. The law (-11.4% at ss_cold, -10.5% at ss_hot_fastrc, 12 of the 30 samples outside 5%) and the RF gain's spread (1.64 dB over the corners) stand in signoff/pending (detector_law, detector_mismatch_law, detector_rf_gain). On five mismatch samples at each of tt and ff_cold the test mode recovers 0.74 to 1.76 degrees RMS (make testmode-mismatch at commit 1e24534).
   * - 26
     - A pass completes, the tester stops the clock and lowers test: the gate word stays on the last test reading, because g followed the registered test, so the element passes no signal and ignores phase until an edge or a reset.
     - serious
     - test alone selects the gate word, so the word returns to the phase decode as soon as test falls, without a clock; the sequencer is held in reset while test is low (row 30).
     - ctrl_tb cases of exit with the clock stopped after a finished pass and after a pass cut off mid-way, each checking the phase word 0.9 ns after test falls and 20 ns later with no edge (row logic_bench); the planted fault registered_exit, which restores the registered select, fails logic_bench. The flow reports the exit delay from test to the gate lines: 0.961 ns at the slow corner (1.08 V, 125 C) and 0.409 ns at the fast one, against 1 ns (flow/run.sh at commit 7d948bb).
   * - 27
     - The inductor model has no capacitance to the substrate and puts every self-resonance at 60 GHz; a few femtofarads of unmodelled capacitance on the QAF's nodes move the quadrature by about 2 degrees.
     - serious
     - A pi model from the kit's inductor geometry, each tank re-centred with it; the QAF drawn.
     - Not built yet; open in signoff/pending (review_27).
   * - 28
     - The arrays' headroom row is taken at -20 dBm and without mismatch; at the input P1dB level the margin is unknown.
     - minor
     - Headroom held at -12 dBm too, the specification's input P1dB limit (112 mV peak differential at each buffer pair, the bound that a matched 100 ohm input gives before the QAF's loss). The buffers, not the switches, set it: with the tank alone it read 18.2 mV at ss_hot_fastrc. The buffer reference now takes most of its current through an rppd from vdd, so the buffer current no longer doubles from ss_cold to ss_hot_fastrc.
     - rows vga_headroom (-20 dBm) and vga_headroom_p1db (-12 dBm) on the vga bench at every corner. 123.8 mV at -20 dBm and 69.2 mV at -12 dBm at ss_hot_fastrc, the least of the corners (CI run of commit ad48872).
   * - 29
     - det_en driven by ctrl would be held at zero by d_cosim through the operating point, so in the testmode bench the detector would start about 2 ns before the dark reading.
     - serious
     - det_en is the test pin buffered by the drivers, so it holds at the operating point; the testmode bench holds test high from before its transient; the tester waits the detector's start, a row of the startup bench, before the first edge; the Icarus bench keeps test rising 0.2 ns before an edge.
     - The testmode bench holds test, and so det_en, high from its operating point (thips/testbench.py); row detector_start on the startup bench; ctrl_tb's passes with test raised 0.2 ns before an edge (row logic_bench). The detector reaches its final current 85 to 107 ns after en rises, against 1 us (CI run of commit cb11915).
   * - 30
     - With only the gate-word multiplexer made asynchronous, a pass that ended (done high) and a test that fell with the clock stopped leave the sequencer's state set, so the next pass never starts, or resumes mid-pass with its old stride and no dark reading.
     - serious
     - The sequencer is held in reset while test is low, asserted asynchronously and released through two flops on clk. The flow times the release: recovery and removal at the sequencer's reset pins, with the path from test into the synchroniser's own reset pins false.
     - ctrl_tb cases of re-entry with a new stride after a finished pass and after a pass cut off mid-way, each checked as a whole clean pass (row logic_bench); the flow's recovery slack 0.795 and 1.285 ns and removal slack 0.513 and 0.178 ns at the slow and fast corners (flow/run.sh at commit 7d948bb), with the six flow rows met.
   * - 31
     - Keeping the 66 ohm rppd beside the tank gives 27 ohm a side against 22, +1.8 dB, not 7 dB; the detector's RF gain cut by 6 dB would then leave its noise ratio near 13. The tank gives the buffers no headroom, because the steering node sits one switch VGS under the gate line.
     - serious
     - No shunt rppd at each output: 4.95 kohm of rppd across the outputs defines the load when the port is open, and the port is the main real part. The buffer current is bounded by the headroom at the input P1dB level (row 28). The detector's cut follows the path's rise corner by corner, with half of its first-stage shunt of rsil.
     - rows mean_gain_tt and mean_gain; testmode_noise at every corner; vga_headroom and vga_headroom_p1db. testmode_noise at least 34.3 (ss_cold) and testmode at most 1.95 degrees RMS (ff_cold) over the corners (CI run of commit ad48872).
   * - 32
     - Untuned rppd loads at 19.5 GHz can't carry the detector's gain within 6 mA.
     - serious
     - Two stages, each into a centre-tapped tank (1.8 and 0.94 nH) with an rppd shunt, at a loaded Q of about 3 rather than 2, which the floor's gain needed; the gain is a ratio of rppd values on the PTAT bias.
     - rows detector_current and detector_current_hot; detector_rf_gain at every corner, and the RF gain printed at the crossings (make crossings). In the CI run of commit cb11915 the detector draws 2.53 to 4.99 mA, and 5.68 mA at ff, 85 C, 1.26 V; its RF gain runs from 20.84 to 22.49 dB over the corners and from 19.65 to 21.96 dB over the crossings (make crossings at commit 1e24534), against the 4.9 dB spread before. The band of 1.5 dB is missed by 0.14 dB and stands in signoff/pending (detector_rf_gain).
   * - 33
     - A coupling RC of 0.19 ns needs 1.37 ns to settle to 0.1%, while the reading window opens 1.49 ns after the edge.
     - minor
     - The first stage's bases take outp and outn directly, with no coupling RC; the tails' bias nodes are decoupled and the pair's tail comes from vdd through an rppd. The bench's settling windows are taken from the running integral, because with the pair's mismatch the fundamental reaches the outputs and ngspice's meas avg leaves out the part steps at a window's ends (doc/failures.rst, "Detector settling with the fundamental at its outputs").
     - row detector_settle at every corner; testmode at every corner. 0.87 to 1.30 ns over the corners in the CI run of commit cb11915, against 1.11 to 1.63 ns before (CI run of commit ad48872), and 0.86 to 1.27 ns at the crossings (make crossings at commit 1e24534).
   * - 34
     - The crossings left out ff at 85 C and 1.26 V with fast passives, where the detector's current and gain are highest; there the testmode bench recovered 6.07 degrees RMS against 4.
     - serious
     - The detector's gain made a resistor ratio and its pair's law set against the floor (row 25); that crossing kept as rows and as a run of its own.
     - rows detector_law_hot and detector_current_hot on the detector bench at ff_cold with the temperature at 85 C; make crossings (records/crossings.toml, ff_hot among six crossings); make testmode-crossing. -2.4% of square law and 5.68 mA at ff, 85 C, 1.26 V (CI run of commit cb11915), against -27.7% and 7.67 mA before; the testmode pass there runs and recovers 0.61 degrees RMS, against 4 (make testmode-crossing at commit 1e24534). The law at two other crossings and the noise ratio at ff_hot_slowrc stand in signoff/pending (detector_crossings).
   * - 35
     - With test high, the detector's first stage gives each output -2.2 to -2.7 mS of common-mode conductance, so a port with no common-mode return oscillates.
     - serious
     - 1.5 nH in that stage's tail.
     - stability rows and testmode_floating at every corner.
