THIPS datasheet
===============

THIPS is a 5-bit active vector-modulator phase shifter for one receive element of a K-band satellite-terminal beamformer, on IHP SG13G2 at 1.2 V. It selects 32 phases 11.25 degrees apart at 19.5 GHz. A quadrature all-pass filter (QAF) splits the differential input into I and Q, a common-source buffer in each path turns its voltage into current, and two current-steering VGAs weight the I and Q currents into one shared load, tuned at 19.5 GHz. Every code keeps the same number of switches on at each buffer drain and at each output, and the current that a code does not use is dumped into cancelled units, so the port impedances and the output common mode do not move with the state. There is no trim, and every figure below is untrimmed.

A test mode adds a fixed reference vector from the I or the Q buffer to the output and steps the states, so that a production tester recovers every state's phase from DC readings of an on-chip power detector while it applies one CW tone. A small sequencer (ctrl) decodes the phase code and runs the test-mode pass.

Every figure names the run that made it and says what was simulated: vga_core, the drawn steering arrays, as Magic's capacitance extraction ("extracted"), the other blocks as transistor schematics with estimated wire loads ("schematic"), or the Verilog-A model. Noise figures are estimates from ngspice's .noise at the operating point, because ngspice has no periodic noise analysis and its devices are silent in a transient.

Block diagram
-------------

::

                    ip,in   +--------+ dip,din  +------------------+  outp,outn  +------+
    rfin_p,n -->+------+--->| buf_i  |--------->|    vga_core      |------------>| load |--> rfout_p,n (AC-coupled)
                | qaf  |    +--------+          | I array + ref_i  |      |      | L||R |
                |      |--->| buf_q  |--------->| Q array + ref_q  |      |      +------+
                +------+    +--------+          +------------------+      +--> detector --> det_out, det_ref
                   ^ vbuf qp,qn     dqp,dqn           ^ 80 gate lines           ^ det_en
                +------+                        +-----------+-----------------------+
                | bias |                        |  drivers  |<-- g[39:0] --+------+ |<-- test
                +------+                        +-----------+              | ctrl |<-- phase[4:0], test, stride[1:0], clk, rst_n
                                                                           +------+--> state[4:0], reading[2:0], done

Each steering array has 15 magnitude units and 4 reference units on each buffer drain. A unit is four NMOS switches, one from each buffer drain to each output, with exactly one switch on per drain. A unit is plus, minus, or cancelled into outp or into outn. The reference units of the I buffer (ref_i) and of the Q buffer (ref_q) stay cancelled except in the test-mode readings that use them.

Pins
----

.. list-table::
   :header-rows: 1
   :widths: 18 10 72

   * - Pin
     - Type
     - Function
   * - rfin_p, rfin_n
     - RF in
     - Differential input for a 100 ohm source, AC-coupled on chip.
   * - rfout_p, rfout_n
     - RF out
     - Differential output into a 100 ohm load, AC-coupled through 2 pF. The load may be grounded (50 ohm from each side to ground) or floating (a resistor, a balun or a differential input with no common-mode return), and the test mode is specified into either. Each side is held at vdd by a high-value rppd resistor when the port is open, and a test-mode pass into the open port reads larger and is not specified (see Test mode, Port load).
   * - det_out, det_ref
     - analog out
     - Detector output and its replica. A reading is det_out - det_ref, taken into a high-impedance meter (1 Mohm in every testbench). With test low the detector is off and both sit at vdd through its loads.
   * - phase[4:0]
     - digital in
     - Phase code. State k advances the phase of Sdd21 by k times 11.25 degrees against state 0 (Q leads I). Decoded combinationally while test mode is off.
   * - test
     - digital in
     - Test mode. High selects the sequencer's word (dark until the pass starts), and the pass starts on the third rising edge of clk after test rises, through two flops. Low returns the gate word to the phase decode at once, without a clock, and holds the sequencer in reset. The drivers buffer test into det_en, which turns the detector on, so the detector runs only in test mode and the tester waits for its start (see Test mode, Timing) before the first edge.
   * - stride[1:0]
     - digital in
     - Step between the states of a test-mode pass, s = 2^stride (1, 2, 4 or 8). Latched when a pass starts.
   * - clk
     - digital in
     - Test-mode clock, period 2 ns or longer. Normal operation, and leaving test mode, need no clock.
   * - rst_n
     - digital in
     - Asynchronous reset of ctrl, active low.
   * - state[4:0]
     - digital out
     - State on the outputs during a pass.
   * - reading[2:0]
     - digital out
     - Kind of the present test-mode reading (see Test mode).
   * - done
     - digital out
     - Asserted on the edge after the last reading of a pass, and held while test stays high.
   * - vdd, vss
     - supply
     - 1.2 V supply and ground.

Inside the IP, ctrl drives the 40 gate lines g[39:0] into the drivers: g[19:0] serve the I array and g[39:20] the Q array, line 2h the outp switch and line 2h+1 the outn switch of half group h. The drivers make the complements, so vga_core receives 80 gate lines, and they buffer the test pin into the detector's det_en with one sg13g2_buf_1. Its ports are those of cells/thips.sp (the analog part) and rtl/ctrl.sv.

Operating conditions
--------------------

The design is simulated at the five corners below. The specification's ranges are 1.14 to 1.26 V and -40 to 85 C over the tt, ss and ff processes.

.. list-table::
   :header-rows: 1
   :widths: 18 12 12 12 46

   * - Corner
     - Process
     - Supply (V)
     - Temperature (C)
     - Passives and HBT
   * - tt
     - tt
     - 1.20
     - 27
     - typical
   * - ss_cold
     - ss
     - 1.14
     - -40
     - slow (wcs)
   * - ss_hot
     - ss
     - 1.14
     - 85
     - slow (wcs)
   * - ss_hot_fastrc
     - ss
     - 1.14
     - 85
     - fast (bcs), the headroom corner
   * - ff_cold
     - ff
     - 1.26
     - -40
     - fast (bcs)

The RF input is a 19.5 GHz tone from a 100 ohm differential source, and the output drives a 100 ohm differential load. Mismatch is judged on 40 fixed-seed samples at ss_cold, and the detector's offset on 10 samples at each of ss_cold, tt and ff_cold.

Electrical characteristics
--------------------------

Unless a row says otherwise, the figures come from the CI run of commit cb11915 (``.ci/run`` in a fresh clone, ``signoff run`` on signoff/thips.toml), and each is the least and the greatest over the five corners, with the corner of the worst value. The limits are those of the specification and of the project's own rows; "missed" marks a row that stands in signoff/pending (see Open items). The noise figure comes from ``make noise-figure`` on the circuit of that commit (records/noise_figure.txt, whose header reads cb11915-dirty because the tree held uncommitted changes to documents). The Source column gives what each row's bench simulated in that run, read from its netlist. ``make datasheet-tables`` writes these tables (thips/datasheet.py) from the run's folder and the noise record.

.. include:: datasheet_figures.rst

In the 40 mismatch samples at ss_cold the RMS phase error ran from 0.46 to 1.23 degrees, the RMS gain error from 0.23 to 0.28 dB, and the mean gain from -14.45 to -13.22 dB with a sigma of 0.30 dB (CI run of commit cb11915). The input P1dB is a lower bound at ss_cold, where the sweep ends at +10 dBm before 1 dB of compression.

Typical curves
--------------

The curves are drawn by ``make datasheet-plots`` from the run folders of a sign-off run and of the noise and detector_law benches, which run outside CI (``make noise-figure`` and ``make detector-law`` run them at the five corners). Each figure's title names its runs: the CI run of commit cb11915, and ``make noise-figure`` (records/noise_figure.txt) and ``make detector-law`` on the circuit of that commit. The ac, p1db and testmode curves have vga_core extracted, the detector law is the detector's schematic alone, and the noise figure is an estimate from .noise with vga_core extracted. The phase and gain error against frequency, from 17 to 22 GHz, come from the model, made before the tuned load (see Verilog-A model, Records from the model).

.. figure:: ac_states.png

   Phase error and gain of the 32 states at 19.5 GHz, and the worst Sdd11 over the states, at each corner.

.. figure:: s11.png

   Differential input match from 18 to 21 GHz. The line is the worst of the 32 states and the band their spread.

.. figure:: p1db.png

   Output power against available input power at 19.5 GHz for states 0 and 4. The dotted lines extend the small-signal gain, and the circles mark the input 1 dB compression point.

.. figure:: detector_law.png

   Detector reading above dark against the peak differential amplitude at the core outputs. The lines are the square law fitted to the levels up to 4 mV, and the right-hand plot gives each level's departure from it. The test-mode readings reach about 19 mV at ff_cold; at ss_cold and ss_hot_fastrc the law departs by about -11% and -10% there and by -21% and -17% at 24 mV, and the long pair expands by up to 6% at ff_cold.

.. figure:: testmode_pass.png

   One test-mode pass at -20 dBm with stride 2: det_out - det_ref over the pass with the averaged readings marked, each state's recovered phase against its AC phase, and the difference per state.

.. figure:: noise_figure.png

   Noise figure against frequency (worst of the 32 states and their spread) and at 19.5 GHz for each state.

Path gain
---------

Each output (outp, outn) is tuned at 19.5 GHz by a 0.25 nH inductor (Q 17, the lumped model of cells/inductor.sp) to vdd, which resonates the arrays' drains, the detector's input, the couplings and the wires, about 235 fF a side, and carries the DC, so the outputs sit at vdd. A 4.95 kohm rppd across the outputs defines the load when the port is open. The 100 ohm port, through the 2 pF couplings, is the main real part: at tt each output sees the port's 50.3 ohm in parallel with the tank's 431 ohm, the arrays' 503 ohm and the detector's 1.75 kohm. The load is common to every state, so it moves no RMS phase or gain error. The price is the output match: the outputs are a current source into the port, and the differential S22 is -3.1 to -3.6 dB at worst over 18 to 21 GHz and -3.5 to -4.1 dB at 19.5 GHz over the corners (ac bench, s22_worst_db and s22_19g5_db, CI run of commit cb11915). The detector of the PTAT design loads each output with about 25 to 31 fF against 13 fF before, and the output tank was not re-centred for it; the mean gain moved from -11.37 to -11.24 dB at tt.

The budget bench (benches/budget.sp) splits the gain of state 0 at 19.5 GHz into its stages from the operating point, AC node voltages and probe currents, and its stages add up to the deck's own Sdd21 (``signoff sim signoff/thips.toml budget`` at commit 680addf, whose path is that of the CI run):

.. list-table::
   :header-rows: 1
   :widths: 40 20 20 20

   * - Stage of state 0 at 19.5 GHz
     - tt
     - ss_cold
     - ff_cold
   * - input match and input level (dB)
     - -0.02, -0.46
     - -0.07, -0.71
     - -0.09, -0.32
   * - QAF, I gate against the input (dB)
     - -1.05
     - -1.04
     - -1.91
   * - buffer gm (mS) times the load's real part (ohm)
     - 15.27 x 40.4, -4.19 dB
     - 12.77 x 41.2, -5.57 dB
     - 18.42 x 40.5, -2.55 dB
   * - steering node (dB)
     - -5.54
     - -6.49
     - -4.73
   * - tank detuning (dB)
     - 0.00
     - 0.00
     - 0.00
   * - port coupling (dB)
     - -0.05
     - -0.04
     - -0.05
   * - sum, equal to the deck's Sdd21 (dB)
     - -11.31
     - -13.93
     - -9.65
   * - capacitance on each output (fF), tank centre (GHz)
     - 233.6, 19.60
     - 234.6, 19.56
     - 231.0, 19.71

The tank centres at 19.49 GHz at ss_hot and 19.41 GHz at ss_hot_fastrc. Against the first-cut load of 66 ohm of rppd a side (-17.4 dB at tt and -20.1 dB at ss_cold on the extracted arrays, CI run of commit b1747a9) the path gains 4.6 to 7.5 dB, and each decibel of path gain is two decibels of detector reading, so the detector's RF gain was cut by the same amount at each corner (see Detector). The noise figure of state 0 fell by 0.7 to 2.5 dB over the corners (see Noise figure).

The buffers' current comes from a reference that takes most of its current through an rppd from vdd (cells/bias.sp), not from the constant-gm core alone. With the core alone the buffer current doubled from ss_cold to ss_hot_fastrc, and at -12 dBm, the specification's input P1dB limit, the buffers came within 18 mV of triode at ss_hot_fastrc. The reference now follows the supply more than the corner, the path current runs from 5.0 mA (ss_cold) to 8.9 mA (ff_cold), and the buffer gain is no longer a pure resistor ratio.

The stretch row's mean gain of -8 dB is missed. One attempt, on copies of commit 680addf with the schematic of vga_core, halved the reference units (-10.32 dB at tt), raised the buffer current by 9% as well (-9.88 dB) and left one reference unit an array (-9.45 dB at tt, -11.97 dB at ss_cold), which a re-centred tank would bring to about -9.4 dB at tt. Each step spent the buffers' headroom at -12 dBm at ss_hot_fastrc (49.8, 36.2 and 27.9 mV against the row's 50 mV), because fewer reference units raise each remaining switch's VGS. Reaching -8 dB needs about 1.5 dB more buffer gm, which needs wider switches and a new drawing of vga_core (doc/failures.rst, "Stretch mean gain of -8 dB").

Noise figure
------------

The noise figure is an estimate from ngspice's .noise at the operating point of each of the 32 words (benches/noise.sp). The whole circuit is driven from a differential source of 100 ohm, held at 290 K whatever the corner, and loaded by 50 ohm on each output. The output loads are noiseless in the testbench, because their noise belongs to the next stage. The noise factor is the input-referred noise density, referred to the source EMF, over 4kTR of the source at 290 K. ``make noise-figure`` runs the bench at the five corners and writes records/noise_figure.txt.

At 19.5 GHz the noise figure is 15.6 to 20.6 dB over the corners and states (``make noise-figure`` on the circuit of commit cb11915), against 17.4 to 21.4 dB with the first-cut resistive load. At tt it is 17.5 dB for state 0 and 18.3 dB for the worst state, 27. ``make noise-split`` (records/noise_split.txt, on the circuit of commit cb11915, the record's header reading a4de36d-dirty for changes to documents only) gives each block's share of the output noise power of state 0 at tt and 19.5 GHz, from ngspice's contribution of each device: the steering switches 67.1%, the drivers 10.2%, the I buffer 8.5%, the load 7.6%, the QAF 3.7%, the detector 1.1% (off) and the source resistors 1.8%. In the same split at commit cd589b3, with the detector before its gain cut, the load's 7.5% was 6.0% from the inductors' series resistance and 1.3% from the rppd across the outputs.

Detector
--------

The detector runs only in test mode. det_en, the test pin buffered by the drivers, switches it: with det_en low every bias node is pulled to its rail, the start-up is held off, the RF tails and the pair's tail are opened by switches in their sources, and det_out and det_ref sit at vdd through the pair's loads. Off, it draws under 1 uA at every corner and crossing, and its input load on outp and outn is held within about 3 fF of the load that it presents on (25 to 31 fF on, 28 to 29 fF off, from ngspice on the detector alone at tt, ss_cold, ss_hot, ff_cold and ff, 85 C at commit f21af82), by two small gates on an inverted channel tied to det_en.

outp and outn drive the bases of the first of two differential npn13G2 stages directly, since the output tank holds them at vdd, and the base current comes from vdd through the load's inductors. Each stage's gain is a ratio of rppd resistors. The tails mirror a PTAT core, a unit npn13G2 as a diode and one of eight emitters with 2.69 kohm of rppd under a PMOS mirror, so that the core current is Ut ln 8 over that resistor (13.95 uA at ss_cold, 20.43 uA at tt and 27.55 uA at ff, 85 C, from the startup bench in the CI run of commit cb11915 and make crossings at commit 1e24534) and each npn's 1/gm is a fixed fraction of the resistor. The emitters are degenerated by three times 1/gm (78 and 97 ohm). The first stage's tail reaches its current source through a 1.5 nH inductor, which carries no differential current. Without it the tail is an ac ground for the common mode, and the stage, tuned at its bases and at its collectors, gives outp and outn a negative common-mode conductance through its base-collector capacitance (see Test mode, Port load). Each stage drives a centre-tapped tank (1.8 and 0.94 nH, the lumped inductor model, to vdd) with an rppd shunt of 1 kohm and 500 ohm, a loaded Q of about 3. The second tank tunes the gates of the square-law pair, 10.8 by 0.72 um devices whose long channel expands their law where shorter ones compress. The pair shares its tail with a replica of four times its width whose gates sit at vdd, and the current that the pair rectifies is taken from the replica. The pair's loads are 3 kohm and the replica's a quarter of that, so that the tail's noise cancels between det_out and det_ref. The tail takes its reference from vdd through a 15 kohm rppd rather than from the PTAT core, so that the pair's current does not fall at -40 C. det_out and det_ref leave through 580 ohm of rppd with no filter capacitor, and each reading is averaged over whole RF periods. The core's start-up senses the core's current through a copy of the mirror and injects current into the diode until that copy carries more than a weak sink.

The detector bench applies two levels through 45 ohm a side at vdd (the port, the tank's loss and half the load's rppd), both at -20 dBm, from the ac bench's mean gain in the CI run of commit ac65fd8: 2.41 mV peak differential, a reference alone at ss_cold, where the path gain is lowest (-13.87 dB), and 19.3 mV, the largest test-mode reading (the shifter and a reference in phase) at ff_cold, where it is highest (-9.34 dB). It prints the RF gain to the pair's gates at the small level and the swing there at the large one. The output noise between det_out and det_ref is an estimate from .noise at the operating point, integrated from 1 Hz to 10 kHz with flicker noise included, because ngspice's devices are silent in a transient.

The detector and testmode benches of the CI run of commit cb11915 (the testmode bench on the whole circuit, vga_core extracted):

.. list-table::
   :header-rows: 1
   :widths: 8 8 8 8 8 8 8 8 8 8 8 8 8

   * - Corner
     - Reading above dark for 2.41 mV (mV)
     - Square law at 19.3 mV (%)
     - Settling (ns)
     - Output noise (uV rms)
     - Current (mA)
     - RF gain to the pair (dB)
     - Pair swing at 19.3 mV (mV)
     - testmode: smallest reading above dark (mV)
     - testmode: reading over noise
     - testmode: measured law at the largest reading (%)
     - testmode: phase error, square law assumed (deg RMS)
     - testmode: phase error (deg RMS)
   * - tt
     - 1.03
     - -1.0
     - 1.10
     - 23.3
     - 4.01
     - 21.68
     - 244
     - 1.87
     - 80.5
     - +6.7
     - 0.82
     - 0.34
   * - ss_cold
     - 1.23
     - -11.4
     - 1.10
     - 21.9
     - 2.53
     - 20.84
     - 212
     - 1.24
     - 56.7
     - +3.3
     - 0.45
     - 0.26
   * - ss_hot
     - 0.79
     - -1.2
     - 1.30
     - 21.4
     - 4.10
     - 21.73
     - 243
     - 0.86
     - 40.6
     - +5.3
     - 0.73
     - 0.27
   * - ss_hot_fastrc
     - 0.81
     - -10.5
     - 0.87
     - 19.8
     - 4.99
     - 22.49
     - 252
     - 1.27
     - 64.4
     - -1.8
     - 0.42
     - 0.24
   * - ff_cold
     - 1.24
     - +4.1
     - 0.97
     - 24.8
     - 3.71
     - 21.05
     - 234
     - 3.27
     - 131.8
     - +6.8
     - 0.99
     - 0.74

The floor, settling, current and noise ratio meet their rows at every corner, and so do the square law (-2.4%) and the current (5.68 mA) at ff, 85 C and 1.26 V with fast passives (rows detector_law_hot and detector_current_hot). The square law at the largest reading misses its row at ss_cold (-11.4%) and ss_hot_fastrc (-10.5%), and the RF gain to the pair's gates spreads 1.64 dB over the corners, 0.14 dB over its row's band (signoff/pending). In the mismatch samples (10 fixed seeds at each of ss_cold, tt and ff_cold) the floor holds in every sample (0.81 mV at the least) and the dark reading stays between -17.4 and -6.8 mV, while the square law departs by more than 5% in 12 of the 30 samples, all ten at ss_cold (-17.7% at the worst). The recovery measures the law that each pass sees and inverts it (see Test mode, Recovery), and the test-mode phase meets its row at every corner with either recovery.

With det_en low the detector draws 0.00008 to 0.048 uA at the corners and at most 0.88 uA at the crossings (startup bench, CI run of commit cb11915 and make crossings at commit 1e24534). From det_en rising with the supply up it reaches its final current, 2.53 to 4.99 mA, within 85 to 107 ns.

Test mode
---------

Sequence
~~~~~~~~

With test low, ctrl decodes phase[4:0] combinationally into the gate word, and its sequencer is held in reset. When test rises the gate word becomes the dark word at once, and the reset is released through two flops on clk, so the third rising edge after test rises latches stride and starts a pass with the dark reading (the fourth, if test rises within the flops' recovery time of an edge). Every later edge moves to the next reading. A pass has a dark reading, a reading of both references together, and then five readings for each of the states 0, s, 2s and so on up to 32 - s. The states and the kind of the present reading appear on state[4:0] and reading[2:0].

.. list-table::
   :header-rows: 1
   :widths: 12 28 60

   * - reading[2:0]
     - Reading
     - Vectors at the outputs
   * - 0
     - dark
     - none, every unit cancelled
   * - 1
     - references
     - ref_i and ref_q, once a pass
   * - 2
     - shifter
     - the state alone
   * - 3
     - ref_i
     - ref_i alone
   * - 4
     - shifter and ref_i
     - the state and ref_i
   * - 5
     - ref_q
     - ref_q alone
   * - 6
     - shifter and ref_q
     - the state and ref_q

A pass therefore holds 2 + 5 x 32/s readings: 42 readings for stride 2 (8 states) and 162 for stride 0 (32 states). done is asserted on the edge after the last reading, and the outputs then carry the dark word until test falls. When test falls, ctrl returns to the word of phase[4:0] and clears state, reading and done at once, without a clock (0.96 ns from test to the gate lines at the flow's slow corner, see Layout, ctrl), whether the pass had ended or not, and the next pass starts clean with its own stride and its dark reading.

Timing
~~~~~~

The clock period must be 2 ns or longer. The gate word changes 0.12 to 0.17 ns after the rising edge over the corners (clock_to_gate_ns of the testmode bench), and the detector then settles to 0.1% of an amplitude step in 0.87 to 1.31 ns (detector bench), both in the CI run of commit cb11915. The detector starts when test rises. Its supply current reaches its final value within 1% in 85 to 107 ns at the corners and within 79 to 90 ns at the crossings (startup bench, from en rising with the supply up), so the tester must hold test high for 1 us before the first edge of a pass, the limit of row detector_start. The testmode bench holds test high from its operating point. It runs a pass at a 2 ns period with -20 dBm at the input and takes each reading as the mean of det_out - det_ref over nine whole RF periods (0.46 ns) that end 50 ps before the next rising edge. A tester reads det_out - det_ref before each rising edge. Only the 2 ns period has been simulated.

Recovery
~~~~~~~~

Each reading less the dark reading is taken through the detector's law, as the pass itself measures it, and then as the power of the vector sum at the outputs. The law is taken as r = u + a u^2, where r is the reading above dark and u the power in the same units, and each reading is mapped to u = 2r / (1 + sqrt(1 + 4 a r)). Under a square law (a = 0) a state's cosine against ref_i and its cosine against ref_q, with the measured angle between the references, always give a point on the unit circle, whatever the vectors' sizes. The recovery therefore chooses the a that puts every state's point closest to the circle (a grid over a times the largest reading from -0.24 to 1, then golden-section steps), and needs no reading of its own and no ratio of the arrays' units, which mismatch moves by a few percent. The testmode bench prints the measured law's departure from the square law at the pass's largest reading (pass_law_pct) and the error of the recovery that assumes a square law (phase_error_square_law_rms_deg) beside the row's figure.

A power at or below zero is refused. For a state with powers P_s (shifter), P_i (ref_i), P_si (shifter and ref_i), P_q (ref_q) and P_sq (shifter and ref_q), the cosines of the state's angle against each reference are::

    c_i = (P_si - P_s - P_i) / (2 sqrt(P_s P_i))
    c_q = (P_sq - P_s - P_q) / (2 sqrt(P_s P_q))

The angle beta by which ref_q leads ref_i comes from the reading of both references, P_iq, with the mean of P_i and of P_q over the pass::

    cos(beta) = (P_iq - P_i - P_q) / (2 sqrt(P_i P_q))

and the state's phase against ref_i is::

    phase = atan2(Q_SENSE (c_q - c_i cos(beta)) / sin(beta), c_i)

Q_SENSE is +1, the sense in which Q leads I, and the code table of thips/codetable.py uses the same constant. The recovered phases are compared with the AC phases after the circular mean of their differences is removed. thips/testmode.py implements the recovery.

Reading bandwidth and noise
~~~~~~~~~~~~~~~~~~~~~~~~~~~

The detector output noise between det_out and det_ref is an estimate from .noise at the operating point, integrated from 1 Hz to 10 kHz with flicker noise included, since the devices are silent in the transient pass. It is 19.7 to 24.8 uV rms over the corners, against a smallest reading above dark of 0.86 to 3.27 mV, a ratio of at least 40.6 at ss_hot (row testmode_noise, at least 30, CI run of commit cb11915). The band stands for a tester's meter that integrates each reading for 50 us or longer and compares it with the dark reading of the same pass. Such a tester would hold clk between edges for as long as its meter needs, which has not been simulated. The recovered phase errors in the tables above come from noiseless transients, so they hold no noise.

Under mismatch the pass subtracts the dark reading of its own. The testmode bench on five fixed-seed mismatch samples at each of tt and ff_cold (``make testmode-mismatch`` at commit 1e24534, records/testmode_mismatch.txt, vga_core extracted) recovered the phases within 0.74 to 1.41 degrees RMS at tt and 0.81 to 1.76 degrees at ff_cold, against 4. The law that the recovery measured in those samples departs from the square law by -0.4 to +13.2% at the pass's largest reading, and the recovery that assumes a square law gave 0.81 to 1.93 degrees on the same readings. At ff, 85 C and 1.26 V with fast passives (``make testmode-crossing`` at commit 1e24534, records/testmode_crossing.txt, schematic arrays) it recovered 0.61 degrees RMS.

Port load
~~~~~~~~~

The test mode is specified with a 100 ohm load at rfout, grounded (50 ohm from each side to ground) or floating (a resistor across the port, a balun or a differential next stage, with no common-mode return). The testmode bench runs the pass into each (rows testmode and testmode_floating, every corner). With test high the detector's first stage hangs on outp and outn, and the 1.5 nH inductor in its tail keeps its common-mode input conductance positive, so the outputs' common mode is damped by the circuit whatever the port's common-mode termination. The stability bench drives each output's common mode with the port open, floating and grounded, and takes the net conductance where the common-mode susceptance rises through zero. It also kicks the circuit (1 mA for 5 ps into rfin_p and a 20 mV supply step) and compares the swing at outp and at the square-law pair's gate 3 to 4 ns later with that of the first nanosecond.

STABILITY_FIGURES

With the port open the outputs see only the tank, the arrays, the detector and the 4.95 kohm rppd. The smallest reading of a pass at -20 dBm is then 28 to 73 mV above dark, 33 to 48 times its level into 100 ohm, the detector compresses, and the recovered phases lie 21 to 103 degrees RMS from the AC phases at tt, ss_cold, ss_hot and ss_hot_fastrc; at ff_cold ngspice stopped the pass at 18 ns with the second stage's npn13G2 deep in saturation (``make testmode-open`` at commit e83933f, records/testmode_open.txt). A tester that reads ref_i more than ten times above its expected level is looking at an open port, not at the states.

Limits of the test mode
~~~~~~~~~~~~~~~~~~~~~~~

A Q path inverted on the chip, for example with dqp and dqn exchanged, can't be seen by the test mode. Every reading is the power of a sum of two vectors, so it depends only on the cosine of the angle between them, and the cosine does not change sign with the angle. Inverting the Q path negates ref_q and the Q part of every state, which turns the whole set of vectors into the mirror image, about the ref_i axis, of a good chip whose references are 180 degrees - beta apart. Mirror images give exactly the same readings. The recovery takes the sense of rotation from Q_SENSE, so for such a chip it returns a reference angle of 180 degrees - beta and, for each state, the negative of its true phase: the states appear to step forward by 11.25 degrees a code with errors as small as a good chip's, while the chip steps backward (test_inverted_q_path_reads_as_its_mirror_image). Only a measurement that sees the sign of the phase, such as the S-parameter measurement of the ac bench, catches an inverted Q path (test_swapped_q_sign_is_caught).

Verilog-A model
---------------

model/thips.va models THIPS at one frequency, with the ports of the top level: rfin_p, rfin_n, rfout_p, rfout_n, the 40 gate lines g0 to g39 that ctrl drives, det_out, det_ref, vdd and vss. ``make model`` compiles it with OpenVAF into an OSDI library that ngspice loads. It uses continuous-time constructs only. Its parameters are not fitted by hand: the model bench (thips/model.py) runs block simulations at the corner where the model is used, through the same netlists as the transistor benches, so that the drawn vga_core enters as its extraction, and writes them as a parameter card.

.. list-table::
   :header-rows: 1
   :widths: 16 44 40

   * - Part
     - Equation
     - Parameters, from the block runs
   * - input
     - i_in = y_in v_in
     - the input admittance of the whole path, driven from 100 ohm and loaded by 100 ohm
   * - QAF
     - v_gi = h_i v_in, v_gq = h_q v_in
     - the buffer gate voltages against the input, with the buffers as load
   * - buffers
     - i_d = L tanh(gm v_g / L), L = abs(gm) v_1dB / 0.7127
     - gm from the drain probes; v_1dB from a run of state 4 stepped in power
   * - steering arrays
     - i_out = y_dark v_in + sum over the 20 half groups of w(group, state) i_d
     - 61 words: the word with every unit cancelled, then each half group moved alone to each of its other three states
   * - load and ports
     - i_out into y_out; y_couple from each core output to its port; y_pad across the ports
     - the dark word driven from the output
   * - detector
     - reading = dark + k p / (1 + (p / knee^2)^n), p the squared peak differential amplitude at the core outputs through two poles of tau
     - the detector block alone at the output's DC level, stepped in amplitude and in time

A complex admittance a + jb at f0 is written a v + (b / w0) ddt(v), exact at f0 only, so the model holds at the frequency of its card; the records from 17 to 22 GHz use a card made at each frequency. Each signal along the path travels with its quarter-period copy, so that only the input is differentiated. A gate line counts as high above vdd/2 through a smooth step 20 mV wide, so the word on g0 to g39 selects each half group's state as ctrl's drivers do, and a test-mode pass runs on the model as it runs on the transistors.

The compression is one tanh in each buffer, set at the 1 dB point of the whole path in state 4. The model therefore gives an input IP3 9 dB above its P1dB by construction, and a P1dB that hardly moves with the state, where the transistors give 7.84 dBm for state 0 and 7.54 dBm for state 4 at tt (p1db bench). Every state of the model is rotated by about 0.5 degrees against the transistors, because the arrays' output admittance moves slightly between the dark word and the code words. The rotation is common to the 32 states and drops out of every RMS figure.

Agreement with the transistors
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The model bench simulates the model over the 32 states and then the whole transistor circuit (vga_core extracted) at the same corner and frequency. At tt, in the CI run of commit ad48872 (model bench, signoff/thips.toml):

.. list-table::
   :header-rows: 1
   :widths: 40 14 14 32

   * - Figure
     - Model
     - Transistors
     - Row
   * - RMS phase error, 32 states (deg)
     - 0.5689
     - 0.5784
     - model_phase: the model at most 2
   * - Difference of RMS phase error (deg)
     - 0.0095
     -
     - model_agreement: at most 1.5
   * - RMS gain error, 32 states (dB)
     - 0.2412
     - 0.2464
     -
   * - Mean gain (dB)
     - -11.462
     - -11.368
     -
   * - Largest departure of a half group's weight from the code table (% of full scale)
     - 0.0925
     -
     - model_weights: at most 1

The block runs at tt give a QAF quadrature error of 1.03 degrees and a balance of -0.14 dB with the buffers as load, buffer transconductances of 12.88 and 12.83 mS, a path input P1dB of 9.37 dBm in state 4, an input impedance of 89.5 - j6.8 ohm, an output DC level of 1.193 V, and a detector law with a gain of 332 per volt, a knee of 23.6 mV and an order of 3.71. The model bench took 1.5 minutes of wall time in that run.

The specification asks for agreement within 1.5 degrees at typical (row model_agreement). The model's own RMS phase error is held at 2 degrees or less at typical (row model_phase), the share of the phase budget that goes to the code-dependent steering, and the largest departure of a half group's weight from its units in the code table at 1% of full scale or less (row model_weights).

At the five corners, from ``make model-records`` at commit eed1cea (whose circuit is that of commit b0171f3, with the first-cut resistive load; the records have not been made again with the tuned load, see Open items), model against transistors at 19.5 GHz:

.. list-table::
   :header-rows: 1
   :widths: 30 14 14 14 14 14

   * - Figure
     - tt
     - ss_cold
     - ss_hot
     - ss_hot_fastrc
     - ff_cold
   * - RMS phase error, model (deg)
     - 0.581
     - 0.636
     - 1.537
     - 0.592
     - 1.678
   * - RMS phase error, transistors (deg)
     - 0.600
     - 0.652
     - 1.526
     - 0.615
     - 1.669
   * - Difference (deg)
     - 0.019
     - 0.016
     - 0.011
     - 0.022
     - 0.009
   * - Mean gain, model (dB)
     - -17.40
     - -20.06
     - -18.14
     - -16.72
     - -17.03
   * - Mean gain, transistors (dB)
     - -17.41
     - -20.07
     - -18.15
     - -16.73
     - -17.03
   * - Largest weight departure (% of full scale)
     - 0.09
     - 0.10
     - 0.11
     - 0.11
     - 0.07

The planted fault i_bit_half_width (tests/faults/i_bit_half_width.patch) halves the width of the I array's bit-2 units, in the schematic and in the drawing alike. The block runs then see the narrower units, and at tt the model's RMS phase error rises from 0.58 to 2.46 degrees (the transistors read 2.45), and the largest weight departure from 0.09% to 5.9% (signoff sim of the model bench at tt on a patched copy, commit c1803fe). Row model_phase catches it in every sign-off run.

Records from the model
~~~~~~~~~~~~~~~~~~~~~~

These records are too long for CI. ``make model-records`` made them once, at commit eed1cea (whose circuit is that of commit b0171f3, with the first-cut resistive load), in about 27 minutes on 2 cores, with the card of each corner made from that corner's block runs. Every figure in this section comes from the model.

Input P1dB comes from steps of 1 dB, 12 RF periods each, and the output IP3 from two tones 390 MHz apart at -15 dBm each (records/model_linearity.csv). The 1 dB point was reached in every state at every corner.

.. list-table::
   :header-rows: 1
   :widths: 30 14 14 14 14 14

   * - Over the 32 states
     - tt
     - ss_cold
     - ss_hot
     - ss_hot_fastrc
     - ff_cold
   * - Input P1dB, least to greatest (dBm)
     - 7.52 to 7.54
     - 9.88 to 9.90
     - 4.43 to 4.46
     - 1.46 to 1.48
     - 9.00 to 9.01
   * - Output IP3, least to greatest (dBm)
     - -1.33 to -0.60
     - -1.67 to -0.87
     - -5.44 to -4.14
     - -6.77 to -5.97
     - +0.15 to +1.54
   * - Input IP3, least to greatest (dBm)
     - 16.51 to 16.54
     - 18.86 to 18.88
     - 13.44 to 13.47
     - 10.49 to 10.51
     - 17.97 to 17.99

The lowest input P1dB is 1.46 dBm, state 27 at ss_hot_fastrc, against the specification's -12 dBm.

.. figure:: model_linearity.png

   Input P1dB and output IP3 of the 32 states at the five corners, from the model (make model-records at commit eed1cea).

RMS phase and gain error of the 32 states against frequency, with a card at each frequency (records/model_frequency.csv):

.. list-table::
   :header-rows: 1
   :widths: 20 16 16 16 16 16

   * - RMS phase error (deg)
     - 17 GHz
     - 18 GHz
     - 19.5 GHz
     - 21 GHz
     - 22 GHz
   * - tt
     - 5.40
     - 3.15
     - 0.58
     - 2.24
     - 3.58
   * - ss_cold
     - 5.06
     - 3.03
     - 0.64
     - 1.96
     - 3.21
   * - ss_hot
     - 6.62
     - 3.32
     - 1.54
     - 4.60
     - 6.43
   * - ss_hot_fastrc
     - 5.55
     - 3.28
     - 0.59
     - 2.02
     - 3.33
   * - ff_cold
     - 3.06
     - 1.68
     - 1.68
     - 2.82
     - 3.53

The RMS gain error stays at or below 1.02 dB from 17 to 22 GHz (ss_hot at both ends of the range) and at or below 0.75 dB from 18 to 21 GHz. The code table is set for 19.5 GHz, and the QAF's quadrature and the buffers' phases move away from it on both sides.

.. figure:: model_frequency.png

   RMS phase and gain error of the 32 states from 17 to 22 GHz at the five corners, from the model (make model-records at commit eed1cea).

One test-mode pass at stride 0 (all 32 states, 162 readings) at -20 dBm and tt, with the model's detector law, recovered each state's phase with 0.58 degrees RMS of error against the model's own AC phases and 0.57 against the transistors' (records/model_testmode.csv). The pass found the references 89.99 degrees apart.

.. figure:: model_testmode.png

   A test-mode pass at stride 0 on the model at tt, -20 dBm: each state's recovered phase error against the AC phases of the model and of the transistors (make model-records at commit eed1cea).

Layout
------

vga_core
~~~~~~~~

vga_core, the two steering arrays, is drawn from the kit's sg13_lv_nmos PCells by layout/vga_core.py. It measures 113.6 by 60.5 um. It is clean in KLayout DRC, matches its schematic in netgen LVS, and every whole-circuit testbench simulates its extracted netlist (signoff/vga_core.toml, SIGNOFF PASS in the CI run of commit ad48872, with row array_phase_rms at 0.54 to 0.62 degrees over its four corners).

.. figure:: vga_core_layout.png

   vga_core: the 40 unit columns with their dummies, the out and drain buses across the middle, and the gate tracks above and below.

The 20 I and 20 Q unit columns stand in one row, with two dummy columns at each end, in an order symmetric about the row's centre, so that every bit group and each array has its centroid there. The outp and outn buses, and the dp and dn buses, are mirror images about the row's axis. The largest extracted coupling between an I and a Q drain bus is 1.26 fF, against 2 fF (row iq_coupling).

Each unit is a column of its four switches. The top half of each column holds the switches on dp and the bottom half their mirror images on dn. Each out bus runs in Metal2 over its own switches. The I drain bus runs between the two switches of each half and the Q drain bus outside them, each between grounded Metal2 shields, so that no drain bus runs beside an out bus and only the Q units' inner drain strips cross the I bus. The gates of the a and an switches rise in Metal3 to 40 gate tracks above the array, those of b and bn to 40 tracks below. A substrate tap runs along the axis and at both ends.

signoff/vga_core.toml (kind analog) judges the block alone: KLayout DRC, LVS by Magic and netgen, Magic's extraction (capacitance only), the vga bench's RMS phase over the 32 states on the extracted block at its four corners (row array_phase_rms), and the wiring bench (thips/wiring.py), which reads the extracted capacitors and holds the largest coupling between an I and a Q drain bus at 2 fF (row iq_coupling). Its fault layout_swap exchanges the drain buses of an I unit and a Q unit in the drawing, and LVS refuses it. Magic extracts every finger as a transistor of its own, and a finger simulated alone carries more gate capacitance than it has in its device, so the benches simulate Magic's netlist with the two fingers of each switch joined into one device (thips/fingers.py), with every capacitor kept.

The wiring capacitance of the extracted block, printed by the wiring bench of signoff/vga_core.toml in the CI run of commit ad48872:

.. list-table::
   :header-rows: 1
   :widths: 16 24 24 36

   * - Net
     - Wiring capacitance (fF)
     - Pair imbalance (fF)
     - Coupling to outp less coupling to outn (fF)
   * - outp
     - 67.65
     - 0.04 (outp to outn)
     -
   * - outn
     - 67.61
     -
     -
   * - dip
     - 39.09
     - 0.001 (dip to din)
     - 0.10
   * - din
     - 39.09
     -
     - 0.10
   * - dqp
     - 42.62
     - 0.000 (dqp to dqn)
     - 0.20
   * - dqn
     - 42.62
     -
     - 0.20

The extracted array against its schematic without wire loads, on the ac bench with the first-cut resistive load: the extracted figures come from the CI run of commit b0171f3, the schematic ones from ``signoff sim signoff/thips.toml ac --schematic`` at the same commit. The wiring cost 0.9 to 1.2 dB of gain and added up to 0.18 degrees RMS.

.. list-table::
   :header-rows: 1
   :widths: 16 14 14 14 14 14 14

   * - Corner
     - RMS phase error, extracted (deg)
     - RMS phase error, schematic (deg)
     - RMS gain error, extracted (dB)
     - RMS gain error, schematic (dB)
     - Mean gain, extracted (dB)
     - Mean gain, schematic (dB)
   * - tt
     - 0.60
     - 0.42
     - 0.243
     - 0.233
     - -17.41
     - -16.39
   * - ss_cold
     - 0.65
     - 0.55
     - 0.247
     - 0.242
     - -20.07
     - -18.89
   * - ss_hot
     - 1.53
     - 1.49
     - 0.330
     - 0.330
     - -18.15
     - -17.12
   * - ss_hot_fastrc
     - 0.61
     - 0.50
     - 0.245
     - 0.241
     - -16.73
     - -15.88
   * - ff_cold
     - 1.67
     - 1.60
     - 0.342
     - 0.328
     - -17.03
     - -16.01

ctrl
~~~~

ctrl goes through the kit's stock OpenROAD flow on ihp-sg13g2 by one script, flow/run.sh (``make flow``, and the flow bench of signoff/thips.toml), read from rtl/ctrl.sv by the flow's slang front end. The clock is 2 ns. The SDC applies a timing derate of 5%, early and late, to cells and nets, and counts the port delays from the registers' mean clock arrival: 0.4 ns on the inputs and on state, reading and done, and 0.2 ns on the gate lines, each loaded by the input capacitance of its own driver (14 to 70 fF). The flow repairs the slow (1.08 V, 125 C) and fast (1.32 V, -40 C) Liberty corners of the standard cells together. The flow bench then times each corner alone, in its own OpenROAD session with that corner's Liberty, the committed SDC and the flow's parasitics. The derate figure is measured on each corner's worst setup and hold paths, as the ratio of their data delay with the derate to that without it, and the route figure is the detailed router's violation count plus the nets with antenna violations.

.. list-table::
   :header-rows: 1
   :widths: 50 20 30

   * - Row, from the flow bench of the CI run of commit ad48872
     - Figure
     - Limit
   * - flow_routed: detailed-route violations and antenna nets
     - 0
     - at most 0
   * - flow_derate: derate measured at both corners
     - 5%
     - at least 5%
   * - flow_setup_slow: setup slack, slow corner
     - 0.1088 ns
     - at least 0
   * - flow_hold_slow: hold slack, slow corner
     - 0.2515 ns
     - at least 0
   * - flow_setup_fast: setup slack, fast corner
     - 0.8181 ns
     - at least 0
   * - flow_hold_fast: hold slack, fast corner
     - 0.0769 ns
     - at least 0
   * - recovery slack at the sequencer's resets, slow and fast
     - 0.7951 and 1.285 ns
     - printed
   * - removal slack at the sequencer's resets, slow and fast
     - 0.5131 and 0.178 ns
     - printed
   * - exit from test mode, test falling to the gate lines, slow and fast
     - 0.9607 and 0.4087 ns
     - budget 1 ns, printed

The flow took 2.9 minutes on one core in that run. The path from test into the reset synchroniser's own reset pins is a false path in the SDC, because its release reaches the sequencer only through the synchroniser's two flops; the release from the synchroniser is timed by the recovery and removal checks above.

The routed block has a die area of 17056 um2 with 303 standard cells (``make flow-png`` at commit b512dd9, whose ctrl is that of the CI run). The GDS is not committed; ``make flow-png`` draws the picture below from the flow's result.

.. figure:: ctrl_layout.png

   ctrl after the stock OpenROAD flow on ihp-sg13g2: placed cells and routing.

Transient accuracy
------------------

A transient at 19.5 GHz must keep the Q 17 gate tanks, the output tank and the detector's tuned stages undamped. ``make transient-convergence`` (thips/convergence.py, records/transient_convergence.txt) runs the p1db transient of state 0 at tt with a steady -30 dBm tone for each method and largest step, and compares its gain (output over source EMF, plus 6.02 dB) with the S-parameter gain of the same circuit, -11.305 dB. The record was made at commit aaacc85, with vga_core extracted:

.. list-table::
   :header-rows: 1
   :widths: 20 20 20 20 20

   * - Method
     - Largest step (ps)
     - reltol
     - Gain (dB)
     - Against the S-parameters (dB)
   * - gear
     - 3
     - 1e-3
     - -12.630
     - -1.325
   * - gear
     - 1
     - 1e-3
     - -11.414
     - -0.109
   * - gear
     - 0.5
     - 1e-3
     - -11.328
     - -0.023
   * - trap
     - 3
     - 1e-3
     - -11.506
     - -0.201
   * - trap
     - 2
     - 1e-3
     - -11.392
     - -0.087
   * - trap
     - 1.5
     - 1e-3
     - -11.353
     - -0.048
   * - trap
     - 1
     - 1e-3
     - -11.326
     - -0.020
   * - trap
     - 0.5
     - 1e-3
     - -11.309
     - -0.004

The p1db and testmode transients use trap at 2 ps with reltol 1e-3, 0.09 dB from the S-parameter gain. The p1db bench runs one transient for each of codes 0 and 4 from its own operating point: 2 ns of settling, then -30, -8, -4, 0, 2, 4, 6, 8 and 10 dBm in steps of 20 RF periods (1.03 ns), each measured over its last 4 periods. The detector bench uses trap at 0.5 ps, and prints its transient's RF gain to the pair's gates against an AC analysis of the same deck (rf_gain_tran_ac_db): 0.006 to 0.014 dB over the five corners with the detector of the PTAT design (CI run of commit cb11915), and 0.001 to 0.013 dB with the design before it (``signoff sim`` of the detector bench at ss_cold, tt and ff_cold at commit 85bfd4e). With the design before it, halved to 0.25 ps (``signoff sim`` of the detector bench at tt and ff_cold on a copy of commit 806e0de with that step, not kept), it read the same RF gain to the pair within 0.006 dB, the floor within 0.2%, the largest reading within 0.03%, the square law within 0.12 points and the settling within 0.025 ns.

The testmode pass has a convergence run of its own. ``make testmode-convergence`` (thips/testconvergence.py, records/testmode_convergence.txt) runs the whole pass at tt with trap at several largest steps and compares each with a reference at 0.5 ps and reltol 1e-4. The record was made at commit 5e936bc, with vga_core extracted and the detector of that commit:

.. list-table::
   :header-rows: 1
   :widths: 16 14 14 14 14 14 14

   * - Largest step (ps)
     - reltol
     - Time points
     - CPU (s)
     - Phase error (deg RMS)
     - Largest phase against the reference (deg)
     - Largest reading against the reference (%)
   * - 0.5
     - 1e-4
     - 182646
     - 2068
     - 0.82
     - reference
     - reference
   * - 2
     - 1e-3
     - 46227
     - 533
     - 0.60
     - 0.76
     - 3.1
   * - 3
     - 1e-3
     - 31087
     - 365
     - 0.45
     - 1.76
     - 7.9
   * - 4
     - 1e-3
     - 23392
     - 326
     - 0.65
     - 3.09
     - 15.5

The 2 ps step bounds nearly every time point (45500 of 46227), no point is rejected, and 85% of the CPU is the evaluation of the devices, so no tolerance shortens the run. Trapezoidal integration lowers each resonance by about (omega h)^2/12, 0.5% at 2 ps and 2% at 4 ps, and the readings fall with the square of the step, mostly through the path's own tanks. A larger step therefore can't halve the pass's CPU within 0.3 degrees and 1% of the reference, and the bench keeps 2 ps (thips/testbench.py). At 2 ps its readings lie up to 3.1% from the reference and its phases up to 0.76 degrees, and its RMS error reads 0.22 degrees below the reference's. A separate run at 1 ps, not in the record, came within 0.14 degrees and 0.55% of the reference at 1.86 times the CPU of a 2 ps run beside it. Both items stand in signoff/pending (testmode_cpu).



Runs outside CI
---------------

Make targets run what is too long for CI, and their results are recorded here, failures too. ``make crossings`` runs the vga, qaf, power, detector and startup benches at the crossings of the specification's ranges (records/crossings.toml), ``make testmode-mismatch`` runs the testmode bench on five fixed-seed mismatch samples at each of tt and ff_cold (records/testmode_mismatch.toml, record records/testmode_mismatch.txt), ``make testmode-crossing`` runs it at ff, 85 C, 1.26 V with fast passives (records/testmode_crossing.txt), and ``make testmode-convergence`` writes the pass's convergence run (records/testmode_convergence.txt, see Transient accuracy). A failed run is written into its record as failed. ``make model-records`` makes the model's records (see Verilog-A model). ``make noise-figure`` runs the noise bench at the five corners and writes records/noise_figure.txt, ``make noise-split`` writes each block's share of the output noise at tt (records/noise_split.txt), ``make transient-convergence`` writes the convergence run of Transient accuracy (records/transient_convergence.txt), and ``make detector-law`` runs the detector's law sweep (1 to 24 mV) at the five corners. Each record file names the target and the commit that made it, and what was simulated. ``make datasheet-plots RUN=... RUN_NAME=...`` draws the datasheet's curves in doc/ from the folders of a run and of the noise and law runs, and ``make datasheet-tables RUN=... RUN_NAME=...`` writes the tables of electrical characteristics (doc/datasheet_figures.rst) from a run's folder and records/noise_figure.txt.

The crossings, from ``make crossings`` at commit d60fa0f (records/crossings.toml, schematic arrays): ff at 85 C and 1.14 V with slow passives (ff_hot_slowrc), ff at 85 C and 1.26 V with fast passives (ff_hot, where the detector's current is highest), ss at -40 C and 1.14 V with fast passives, ff at -40 C and 1.26 V with slow passives, and sf and fs at 27 C and 1.2 V with typical passives.

.. list-table::
   :header-rows: 1
   :widths: 28 12 12 12 12 12 12

   * - Bench and figure
     - ff_hot_slowrc
     - ff_hot
     - ss_cold_fastrc
     - ff_cold_slowrc
     - sf
     - fs
   * - vga: RMS phase error (deg)
     - 0.36
     - 0.34
     - 0.39
     - 0.34
     - 0.35
     - 0.39
   * - vga: RMS gain error (dB)
     - 0.24
     - 0.24
     - 0.24
     - 0.23
     - 0.24
     - 0.24
   * - vga: smallest saturation margin at -20 dBm (mV)
     - 216.3
     - 257.3
     - 144.5
     - 302.2
     - 205.5
     - 236.2
   * - vga: smallest saturation margin at -12 dBm (mV)
     - 158.6
     - 197.8
     - 86.8
     - 242.9
     - 147.5
     - 177.2
   * - qaf: quadrature error (deg)
     - -4.12
     - 0.41
     - -1.75
     - -0.93
     - 1.86
     - 0.80
   * - qaf: I/Q balance (dB)
     - -0.06
     - -0.02
     - 0.11
     - 0.11
     - -0.10
     - -0.04
   * - qaf: worst S11 (dB)
     - -17.6
     - -20.4
     - -13.3
     - -14.6
     - -18.2
     - -18.3
   * - power: supply in normal mode (mW)
     - 9.1
     - 14.3
     - 7.1
     - 10.2
     - 8.9
     - 9.8
   * - power: supply in test mode (mA)
     - 12.3
     - 17.0
     - 9.3
     - 11.2
     - 11.4
     - 12.2
   * - power: bias reference (uA)
     - 79.7
     - 111.3
     - 68.9
     - 80.1
     - 78.4
     - 82.7
   * - power: path current (mA)
     - 7.61
     - 10.81
     - 5.86
     - 7.72
     - 7.05
     - 7.74
   * - detector: reading above dark for 2.41 mV (mV)
     - 0.63
     - 0.78
     - 1.19
     - 1.04
     - 1.05
     - 0.99
   * - detector: square law at 19.3 mV (%)
     - 2.7
     - -2.5
     - -18.1
     - 19.7
     - -4.9
     - 2.5
   * - detector: settling (ns)
     - 1.03
     - 0.93
     - 0.86
     - 1.26
     - 1.05
     - 1.14
   * - detector: RF gain to the pair (dB)
     - 20.45
     - 21.93
     - 21.31
     - 19.63
     - 21.84
     - 21.41
   * - detector: reading over output noise
     - 27.5
     - 33.4
     - 58.1
     - 38.8
     - 45.9
     - 41.9
   * - detector: supply (mA)
     - 4.34
     - 5.64
     - 3.07
     - 3.06
     - 3.94
     - 4.03
   * - startup: settling after a 100 ns ramp (ns)
     - 75.0
     - 60.3
     - 22.9
     - 0.0
     - 51.9
     - 51.9
   * - startup: bias core current (uA)
     - 22.6
     - 32.0
     - 17.7
     - 18.7
     - 20.9
     - 20.4
   * - startup: detector core current (uA)
     - 22.3
     - 27.5
     - 17.0
     - 14.5
     - 20.5
     - 20.4
   * - startup: detector off (uA)
     - 0.854
     - 0.879
     - 0.000
     - 0.003
     - 0.008
     - 0.039
   * - startup: detector start from en (ns)
     - 98
     - 86
     - 95
     - 95
     - 93
     - 93
   * - stability: outputs' common-mode conductance, port open or floating (mS)
     - 4.55
     - 4.41
     - 4.09
     - 4.10
     - 4.32
     - 4.49
   * - stability: ring at outp after 3 ns, port open (%)
     - 0.029
     - 0.039
     - 0.042
     - 0.032
     - 0.034
     - 0.035
   * - stability: ring at the pair's gate after 3 ns, port floating (%)
     - 0.004
     - 0.004
     - 0.006
     - 0.004
     - 0.004
     - 0.004

Every block works at every crossing: the arrays keep their current spread at picoamperes, the bias and the detector start from a supply ramp and from en, the detector draws under 1 uA off, the vga, qaf, floor, settling and detector current figures stay inside their rows' limits, and with test high the outputs' common mode is damped with the port open or floating. The detector's square law departs by -18.1% at ss_cold_fastrc and +19.7% at ff_cold_slowrc, and its RF gain runs from 19.63 dB (ff_cold_slowrc) to 21.93 dB (ff_hot), 2.3 dB apart against the 1.5 dB that row detector_rf_gain allows over the corners. At ff_hot_slowrc its reading at the level of ss_cold is 27.5 times its noise, below the 30 that row testmode_noise holds for the test mode's own smallest reading. The supply at ff_hot is 14.3 mW in normal mode and 17.0 mA in test mode, against the 24 mW and 15 mA that hold at tt. The testmode bench at ff_hot, from ``make testmode-crossing``, is given under Test mode.

The testmode bench on five fixed-seed mismatch samples at tt, from ``make testmode-mismatch`` at commit eff56cd (schematic), met the testmode row in every sample:

.. list-table::
   :header-rows: 1
   :widths: 20 20 20 20 20

   * - Sample
     - Dark reading (mV)
     - Smallest reading above dark (mV)
     - Reading over output noise
     - Recovered phase error (deg RMS)
   * - 1
     - -11.05
     - 3.04
     - 103
     - 0.53
   * - 2
     - -12.77
     - 3.45
     - 114
     - 1.53
   * - 3
     - -8.52
     - 3.50
     - 116
     - 1.67
   * - 4
     - -8.36
     - 3.13
     - 101
     - 1.14
   * - 5
     - -13.63
     - 3.05
     - 100
     - 1.11

Earlier runs outside CI, on the first-cut circuit, whose decks were not kept (the figures as the project's notes recorded them at commit 40c8550):

.. list-table::
   :header-rows: 1
   :widths: 50 50

   * - Run
     - Result
   * - qaf bench at ff, 85 C, 1.14 V with slow passives; ss, -40 C with fast passives; ff, -40 C with slow passives (first cut)
     - quadrature -4.14, -2.20 and -0.92 degrees, balance -0.06, +0.16 and +0.11 dB, S11 -17.6, -13.3 and -14.6 dB
   * - qaf bench, 10 mismatch samples at ss_cold (first cut)
     - sigma of 0.50 degrees of quadrature and 0.037 dB of balance
   * - first-cut detector (four DC stages, no RF gain) at the test-mode levels, all five corners
     - output noise 2.7 to 7.0 mV rms, reading of 0.04 to 0.13 mV for a reference alone, a ratio of 0.013 to 0.024
   * - p1db at tt with steps of 3.08 ns
     - 6.77 dBm, against 6.71 dBm with the bench's 1.03 ns steps



CI time
-------

CI took 871 s (14.5 minutes) for the run of commit cb11915 on this machine's 8 cores (``.ci/run`` in a fresh clone with an empty HOME), with both configurations run side by side and the planted faults judged after the benches. The CI log prints each bench's wall time from its run folders and the number of its runs whose operating point went through ngspice's gmin stepping (thips/walltime.py). The benches' run times add up to about 104 minutes, within the 150 minutes that keep a CI run on a machine of 2 cores within its 120-minute limit:

.. list-table::
   :header-rows: 1
   :widths: 46 9 13 9 11 12

   * - Configuration and bench
     - Runs
     - Sum of run times (min)
     - Share
     - Longest run (min)
     - Runs with gmin stepping
   * - thips: testmode
     - 5
     - 40.4
     - 39%
     - 8.3
     - 4
   * - thips: mc
     - 40
     - 12.8
     - 12%
     - 0.5
     - 40
   * - thips: ac
     - 5
     - 12.4
     - 12%
     - 3.5
     - 3
   * - thips: p1db
     - 5
     - 10.5
     - 10%
     - 2.2
     - 4
   * - thips: detector
     - 36
     - 9.8
     - 9%
     - 0.3
     - 26
   * - thips: power
     - 5
     - 6.4
     - 6%
     - 1.6
     - 4
   * - thips: flow
     - 1
     - 2.7
     - 3%
     - 2.7
     - 0
   * - thips: the four faults, each with its build and runs (i_bit_half_width's model bench 0.7, q_gate_line's vga bench 0.5)
     - 4
     - 2.4
     - 2%
     - 0.8
     - 0
   * - thips: model
     - 1
     - 1.2
     - 1%
     - 1.2
     - 1
   * - thips: vga
     - 5
     - 1.0
     - 1%
     - 0.2
     - 0
   * - thips: startup, qaf, logic
     - 16
     - 0.5
     - 0%
     - 0.1
     - 8
   * - vga_core: vga
     - 4
     - 3.1
     - 3%
     - 0.9
     - 0
   * - vga_core: DRC, LVS, extraction, wiring, fault layout_swap
     - 
     - 0.3
     - 0%
     - 0.2
     - 0

The build and the tests take the first minute and a half. The testmode transient is still the longest run, 40.4 minutes over its five runs against 49.3 in the CI run of commit c35aabb; it was not halved (see Transient accuracy and signoff/pending, testmode_cpu). With test low the detector is off in the normal-mode benches, but ngspice still steps gmin at the hot corners, where the npn13G2's self-heating reads NaN in Newton's first steps whatever its bias, and at ss_cold in the mc samples, where the detector's first stage has its bases at vdd and its core two stable states; the mc deck goes straight to gmin stepping for that reason, and each whole-circuit deck says why it may step gmin (doc/failures.rst, "Gmin stepping with the detector off" and "Gmin stepping of the mc samples with the PTAT detector"). Gmin stepping ends on the true operating point, and no run reached the transient fallback.

The CI run of commit 700680e, whose circuit, benches and tests are those of commit cb11915 (the commits between them changed documents and records only), gave the same figures and verdicts in 698 s, with about 82 minutes summed over the benches (testmode 30.9, mc 11.1, ac 10.4, p1db 9.0, detector 8.0); the sum moves with the machine's load.

The CI run of commit ac65fd8, the tree before the last fixes, summed about 149 minutes, with mc at 42.2 minutes when its samples first failed Newton's iterations before stepping gmin, and failed on the startup bench at ss_hot_fastrc (doc/failures.rst, "Detector start-up stopping ngspice at 85 C").

Open items
----------

The items below stand in signoff/pending, and the sign-off of the whole circuit ends in SIGNOFF OPEN while they do. Each row of the project's own that is missed names its best figure and its recorded attempts (doc/failures.rst).

.. list-table::
   :header-rows: 1
   :widths: 24 76

   * - Item
     - Reason
   * - detector_law, detector_mismatch_law, detector_offset
     - The largest test-mode reading departs from the square law by -11.4% at ss_cold and -10.5% at ss_hot_fastrc, against 5%, and by more than 5% in 12 of the 30 mismatch samples, all ten at ss_cold (-17.7% at the worst). Each stage's RF gain is a resistor ratio, but the pair's 2 I/gm rises with temperature, so the law at -40 C and the floor at 85 C pull against each other. The floor and the noise ratio hold at every corner and in every sample, and the recovery measures and inverts the law (see Test mode, Recovery). Attempts: three earlier designs, three on the PTAT bias, and this design.
   * - detector_rf_gain
     - The RF gain to the pair's gates spreads 1.64 dB over the five corners (20.84 dB at ss_cold, below the row's band of 21.0 to 22.5 dB) and 2.3 dB over the crossings. The npn corner alone moves it by 0.8 dB at ss, 85 C, and the tanks at a loaded Q of about 3 follow the capacitance corners more than tanks at 2 did.
   * - detector_crossings
     - At the crossings the square law departs by +20.1% (ff_cold_slowrc) and -17.7% (ss_cold_fastrc), and at ff_hot_slowrc the reading at the level of ss_cold is 27.2 times the output noise. The testmode bench at ff, 85 C, 1.26 V recovers 0.61 degrees RMS.
   * - review_27
     - The inductors are a lumped model with no capacitance to the substrate, and the QAF is not drawn.
   * - model_records
     - The model's records are of the circuit before the tuned load and the detector's PTAT design (commit eed1cea), and its detector law is fitted up to 12 mV, where the test-mode readings now reach about 19 mV at the detector's input.
   * - testmode_cpu
     - The testmode transient could not be halved: a larger step moves the readings and phases beyond 1% and 0.3 degrees of a fine reference, and the bench's own 2 ps step lies 3.1% and 0.76 degrees from it (see Transient accuracy).
