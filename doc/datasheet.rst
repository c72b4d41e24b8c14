THIPS datasheet
===============

THIPS is a 5-bit active vector-modulator phase shifter for one receive element of a K-band satellite-terminal beamformer, on IHP SG13G2 at 1.2 V. It selects 32 phases 11.25 degrees apart at 19.5 GHz. A quadrature all-pass filter (QAF) splits the differential input into I and Q, a common-source buffer in each path turns its voltage into current, and two current-steering VGAs weight the I and Q currents into one shared resistive load. Every code keeps the same number of switches on at each buffer drain and at each output, and the current that a code does not use is dumped into cancelled units, so the port impedances and the output common mode do not move with the state. There is no trim, and every figure below is untrimmed.

A test mode adds a fixed reference vector from the I or the Q buffer to the output and steps the states, so that a production tester recovers every state's phase from DC readings of an on-chip power detector while it applies one CW tone. A small sequencer (ctrl) decodes the phase code and runs the test-mode pass.

Every figure names the run that made it and says what was simulated. "Extracted" means that vga_core, the drawn steering arrays, is simulated as Magic's capacitance extraction, and every other block of the testbench as a transistor schematic with estimated wire loads. "Schematic" means a block testbench of transistor schematics alone. "Model" means the Verilog-A model. Noise figures are estimates from ngspice's .noise at the operating point, because ngspice has no periodic noise analysis and its devices are silent in a transient.

Block diagram
-------------

::

                    ip,in   +--------+ dip,din  +------------------+  outp,outn  +------+
    rfin_p,n -->+------+--->| buf_i  |--------->|    vga_core      |------------>| load |--> rfout_p,n (AC-coupled)
                | qaf  |    +--------+          | I array + ref_i  |      |      +------+
                |      |--->| buf_q  |--------->| Q array + ref_q  |      +--> detector --> det_out, det_ref
                +------+    +--------+          +------------------+
                   ^ vbuf qp,qn     dqp,dqn           ^ 80 gate lines
                +------+                        +-----------+  g[39:0]  +------+
                | bias |--> vdet                |  drivers  |<----------| ctrl |<-- phase[4:0], test, stride[1:0], clk, rst_n
                +------+                        +-----------+           +------+--> state[4:0], reading[2:0], done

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
     - Differential output into a 100 ohm load, AC-coupled through 2 pF. Each side is held at vdd by a high-value rppd resistor when the port is open.
   * - det_out, det_ref
     - analog out
     - Detector output and its replica. A reading is det_out - det_ref, taken into a high-impedance meter (1 Mohm in every testbench).
   * - phase[4:0]
     - digital in
     - Phase code. State k shifts by k times 11.25 degrees. Decoded combinationally while test mode is off.
   * - test
     - digital in
     - Test mode. Registered on the rising edge of clk.
   * - stride[1:0]
     - digital in
     - Step between the states of a test-mode pass, s = 2^stride (1, 2, 4 or 8). Latched when a pass starts.
   * - clk
     - digital in
     - Test-mode clock, period 2 ns or longer. Normal operation needs no clock, but one rising edge with test low is needed to leave test mode.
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

Inside the IP, ctrl drives the 40 gate lines g[39:0] into the drivers: g[19:0] serve the I array and g[39:20] the Q array, line 2h the outp switch and line 2h+1 the outn switch of half group h. The drivers make the complements, so vga_core receives 80 gate lines. Its ports are those of cells/thips.sp (the analog part) and rtl/ctrl.sv.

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

Unless a row says otherwise, the figures come from the CI run of commit b0171f3 (``signoff run`` on signoff/thips.toml), and each is the least and the greatest over the five corners, with the corner of the worst value. The limits are those of the specification and of the project's own rows. The noise figure comes from ``make noise-figure`` at commit 8a6c8a5, whose circuit is that of commit b0171f3.

.. list-table::
   :header-rows: 1
   :widths: 30 8 8 12 12 8 12 10

   * - Parameter, conditions
     - Least
     - Greatest
     - Worst at
     - Limit
     - Unit
     - Source
     - Run
   * - RMS phase error, 32 states, 19.5 GHz
     - 0.60
     - 1.67
     - ff_cold
     - at most 8
     - deg
     - extracted
     - CI b0171f3
   * - RMS gain error, 32 states, 19.5 GHz
     - 0.243
     - 0.342
     - ff_cold
     - at most 1.2
     - dB
     - extracted
     - CI b0171f3
   * - Mean gain (Sdd21), 32 states, 19.5 GHz
     - -20.07
     - -16.73
     - ss_cold
     - stretch: at least -8, missed
     - dB
     - extracted
     - CI b0171f3
   * - Worst differential S11, 18 to 21 GHz, 32 states
     - -20.22
     - -13.38
     - ff_cold
     - at most -8
     - dB
     - extracted
     - CI b0171f3
   * - Input P1dB, 19.5 GHz, states 0 and 4
     - +1.49
     - +9.89
     - ss_hot_fastrc
     - at least -12
     - dBm
     - extracted
     - CI b0171f3
   * - Supply power, normal mode, tt
     - 14.74
     - 14.74
     - tt
     - at most 24
     - mW
     - extracted
     - CI b0171f3
   * - Noise figure at 19.5 GHz, worst of 32 states
     - 18.84
     - 21.42
     - ss_hot
     - none
     - dB
     - extracted, estimate from .noise
     - make noise-figure, 8a6c8a5
   * - Samples of 40 at ss_cold with RMS phase error of 9 deg or less
     - 40
     - 40
     - ss_cold
     - at least 38
     -
     - extracted
     - CI b0171f3
   * - Sigma of the mean gain, 40 mismatch samples at ss_cold
     - 0.44
     - 0.44
     - ss_cold
     - at most 0.5
     - dB
     - extracted
     - CI b0171f3
   * - Test-mode phase at -20 dBm, 8 states, RMS error against the AC phase
     - 0.18
     - 1.79
     - ff_cold
     - at most 4
     - deg
     - extracted
     - CI b0171f3
   * - Smallest test-mode reading above dark over the detector output noise (1 Hz to 10 kHz)
     - 34.9
     - 222
     - ss_hot
     - at least 30
     -
     - extracted, noise from .noise
     - CI b0171f3
   * - Bias within 1% of its final current after a supply ramp of 100 ns or 10 us
     - 0
     - 188
     - ss_hot, 100 ns ramp
     - at most 1000
     - ns
     - extracted
     - CI b0171f3
   * - Output DC level, idle
     - 0.856
     - 1.050
     - ff_cold
     - 0.7 to 1.1
     - V
     - extracted
     - CI b0171f3
   * - Smallest saturation margin with the signal present, steering arrays
     - 60.1
     - 244.7
     - ss_hot_fastrc
     - at least 50
     - mV
     - extracted
     - CI b0171f3
   * - QAF quadrature error, 19.5 GHz
     - -2.86
     - +2.06
     - ff_cold
     - -7 to 7
     - deg
     - schematic
     - CI b0171f3
   * - QAF I/Q balance, 19.5 GHz
     - -0.15
     - +0.30
     - ff_cold
     - -0.5 to 0.5
     - dB
     - schematic
     - CI b0171f3
   * - Detector reading above dark for 1.15 mV peak differential
     - 0.74
     - 2.92
     - ss_hot
     - at least 0.5
     - mV
     - schematic
     - CI b0171f3
   * - Detector departure from square law at 9.6 mV peak differential
     - -13.0
     - -3.2
     - ff_cold
     - -5 to 5, missed
     - %
     - schematic
     - CI b0171f3
   * - Detector settling to 0.1% after a step of RF amplitude
     - 0.95
     - 1.79
     - ff_cold
     - at most 1.5, missed
     - ns
     - schematic
     - CI b0171f3
   * - Detector supply current
     - 2.74
     - 5.87
     - ss_hot_fastrc
     - at most 6
     - mA
     - schematic
     - CI b0171f3

The figures of each corner follow. The mean gain of each corner is the mean of the 32 states' Sdd21.

.. list-table::
   :header-rows: 1
   :widths: 36 10 10 10 12 10 12

   * - Parameter
     - tt
     - ss_cold
     - ss_hot
     - ss_hot_fastrc
     - ff_cold
     - Run
   * - RMS phase error, 32 states (deg)
     - 0.60
     - 0.65
     - 1.53
     - 0.61
     - 1.67
     - CI b0171f3
   * - RMS gain error, 32 states (dB)
     - 0.243
     - 0.247
     - 0.330
     - 0.245
     - 0.342
     - CI b0171f3
   * - Mean gain (dB)
     - -17.41
     - -20.07
     - -18.15
     - -16.73
     - -17.03
     - CI b0171f3
   * - Noise figure at 19.5 GHz, state 0 (dB)
     - 19.19
     - 20.27
     - 20.44
     - 19.44
     - 18.10
     - noise-figure 8a6c8a5
   * - Noise figure at 19.5 GHz, worst state (dB)
     - 19.89
     - 20.86
     - 21.42
     - 20.14
     - 18.84
     - noise-figure 8a6c8a5
   * - Detector reading above dark for 1.15 mV (mV)
     - 1.65
     - 0.96
     - 0.74
     - 1.33
     - 2.92
     - CI b0171f3
   * - Detector departure from square law at 9.6 mV (%)
     - -6.5
     - -5.6
     - -3.2
     - -9.5
     - -13.0
     - CI b0171f3
   * - Detector settling (ns)
     - 1.43
     - 1.68
     - 0.95
     - 1.28
     - 1.79
     - CI b0171f3
   * - Detector supply current (mA)
     - 4.80
     - 2.74
     - 4.67
     - 5.87
     - 4.73
     - CI b0171f3
   * - Test mode: smallest reading above dark (mV)
     - 3.17
     - 1.01
     - 1.18
     - 3.03
     - 5.92
     - CI b0171f3
   * - Test mode: detector output noise, 1 Hz to 10 kHz (uV rms)
     - 30.4
     - 25.5
     - 33.9
     - 34.7
     - 26.7
     - CI b0171f3
   * - Test mode: recovered phase error (deg RMS)
     - 0.50
     - 0.18
     - 0.29
     - 1.13
     - 1.79
     - CI b0171f3

In the 40 mismatch samples at ss_cold the RMS phase error ran from 0.49 to 1.26 degrees and the mean gain from -20.94 to -19.15 dB (CI run of commit b0171f3).

Typical curves
--------------

The curves are drawn by ``make datasheet-plots`` from the run folders of a sign-off run and of the noise and detector-law runs outside CI (``make noise-figure`` and ``make detector-law``). Each figure's title names its runs. The ac, p1db and testmode curves are extracted, the detector law is schematic, and the noise figure is an extracted estimate from .noise.

.. figure:: ac_states.png

   Phase error and gain of the 32 states at 19.5 GHz, and the worst Sdd11 over the states, at each corner.

.. figure:: s11.png

   Differential input match from 18 to 21 GHz. The line is the worst of the 32 states and the band their spread.

.. figure:: p1db.png

   Output power against available input power at 19.5 GHz for states 0 and 4. The dotted lines extend the small-signal gain, and the circles mark the input 1 dB compression point.

.. figure:: detector_law.png

   Detector reading above dark against the peak differential amplitude at the core outputs. The lines are the square law fitted to the levels up to 2 mV, and the right-hand plot gives each level's departure from it.

.. figure:: testmode_pass.png

   One test-mode pass at -20 dBm with stride 2: det_out - det_ref over the pass with the averaged readings marked, each state's recovered phase against its AC phase, and the difference per state.

.. figure:: noise_figure.png

   Noise figure against frequency (worst of the 32 states and their spread) and at 19.5 GHz for each state.

Noise figure
------------

The noise figure is an estimate from ngspice's .noise at the operating point of each of the 32 words (benches/noise.sp). The whole circuit is driven from a differential source of 100 ohm, held at 290 K whatever the corner, and loaded by 50 ohm on each output. The output loads are noiseless in the testbench, because their noise belongs to the next stage. The noise factor is the input-referred noise density, referred to the source EMF, over 4kTR of the source at 290 K. ``make noise-figure`` runs the bench at the five corners and writes records/noise_figure.txt.

At 19.5 GHz the noise figure is 17.4 to 21.4 dB over the corners and states, and state 27 is the worst at every corner but ff_cold. It rises with frequency, from 16.9 dB at 17 GHz to 21.2 dB at 22 GHz for state 0 at tt. The figure is high because the path has about 17 dB of loss at tt. In a run of the same deck at tt for state 0 with ngspice's contribution of each device printed, the steering switches gave 46% of the output noise, the load resistors 35%, the gate drivers 7%, the I buffer 6%, the QAF 2.5%, the detector's input 2% and the source 1.2%.

Test mode
---------

Sequence
~~~~~~~~

With test low, ctrl decodes phase[4:0] combinationally into the gate word. The first rising edge of clk that sees test high latches stride and starts a pass, and every later edge moves to the next reading. A pass has a dark reading, a reading of both references together, and then five readings for each of the states 0, s, 2s and so on up to 32 - s. The states and the kind of the present reading appear on state[4:0] and reading[2:0].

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

A pass therefore holds 2 + 5 x 32/s readings: 42 readings for stride 2 (8 states) and 162 for stride 0 (32 states). done is asserted on the edge after the last reading, and the outputs then carry the dark word until test falls. On the first edge that sees test low, ctrl returns to the word of phase[4:0].

Timing
~~~~~~

The clock period must be 2 ns or longer. The gate word changes 0.14 ns after the rising edge at tt and 0.12 ns at ff_cold (clock_to_gate_ns of the testmode bench, ``signoff sim`` at commits 417d529 for tt and 00dd52b for ff_cold, whose circuit is that of commit b0171f3), and the detector then settles to 0.1% of an amplitude step in 0.95 to 1.79 ns (detector bench, CI run of commit b0171f3). The 1.5 ns allowed for settling is exceeded at ss_cold and ff_cold, and the item is open. The testmode bench runs a pass at a 2 ns period with -20 dBm at the input and takes each reading as the mean of det_out - det_ref over nine whole RF periods (0.46 ns) that end 50 ps before the next rising edge. A tester reads det_out - det_ref before each rising edge. Only the 2 ns period has been simulated.

Recovery
~~~~~~~~

Each reading less the dark reading is taken as the power of the vector sum at the outputs. A power at or below zero is refused. For a state with powers P_s (shifter), P_i (ref_i), P_si (shifter and ref_i), P_q (ref_q) and P_sq (shifter and ref_q), the cosines of the state's angle against each reference are::

    c_i = (P_si - P_s - P_i) / (2 sqrt(P_s P_i))
    c_q = (P_sq - P_s - P_q) / (2 sqrt(P_s P_q))

The angle beta by which ref_q leads ref_i comes from the reading of both references, P_iq, with the mean of P_i and of P_q over the pass::

    cos(beta) = (P_iq - P_i - P_q) / (2 sqrt(P_i P_q))

and the state's phase against ref_i is::

    phase = atan2(Q_SENSE (c_q - c_i cos(beta)) / sin(beta), c_i)

Q_SENSE is +1, the sense in which Q leads I, and the code table of thips/codetable.py uses the same constant. The recovered phases are compared with the AC phases after the circular mean of their differences is removed. thips/testmode.py implements the recovery.

Reading bandwidth and noise
~~~~~~~~~~~~~~~~~~~~~~~~~~~

The detector output noise between det_out and det_ref is an estimate from .noise at the operating point, integrated from 1 Hz to 10 kHz with flicker noise included, since the devices are silent in the transient pass. It is 25.5 to 34.7 uV rms over the corners, against a smallest reading above dark of 1.01 to 5.92 mV, a ratio of at least 34.9 (row testmode_noise, at least 30, CI run of commit b0171f3). The band stands for a tester's meter that integrates each reading for 50 us or longer and compares it with the dark reading of the same pass. Such a tester would hold clk between edges for as long as its meter needs, which has not been simulated. The recovered phase errors in the tables above come from noiseless transients, so they hold no noise.

Under mismatch the dark reading stays between -20 and -1 mV (detector bench, 10 samples at each of ss_cold, tt and ff_cold), and the pass subtracts it. The testmode bench on five mismatch samples at tt gave recovered phase errors of 0.53 to 1.67 degrees RMS (``make testmode-mismatch`` at commit eff56cd, schematic).

Limits of the test mode
~~~~~~~~~~~~~~~~~~~~~~~

A Q path inverted on the chip, for example with dqp and dqn exchanged, can't be seen by the test mode. Every reading is the power of a sum of two vectors, so it depends only on the cosine of the angle between them, and the cosine does not change sign with the angle. Inverting the Q path negates ref_q and the Q part of every state, which turns the whole set of vectors into the mirror image, about the ref_i axis, of a good chip whose references are 180 degrees - beta apart. Mirror images give exactly the same readings. The recovery takes the sense of rotation from Q_SENSE, so for such a chip it returns a reference angle of 180 degrees - beta and, for each state, the negative of its true phase: the states appear to step forward by 11.25 degrees a code with errors as small as a good chip's, while the chip steps backward (test_inverted_q_path_reads_as_its_mirror_image). Only a measurement that sees the sign of the phase, such as the S-parameter measurement of the ac bench, catches an inverted Q path (test_swapped_q_sign_is_caught).

Verilog-A model
---------------

The Verilog-A model and its figures (P1dB and OIP3 of all 32 states, phase error from 17 to 22 GHz, a test-mode pass on the model) are not built yet.

Layout
------

vga_core
~~~~~~~~

vga_core, the two steering arrays, is drawn from the kit's sg13_lv_nmos PCells by layout/vga_core.py. It measures 113.6 by 60.5 um. It is clean in KLayout DRC, matches its schematic in netgen LVS, and every whole-circuit testbench simulates its extracted netlist (signoff/vga_core.toml, SIGNOFF PASS in the CI run of commit b0171f3).

.. figure:: vga_core_layout.png

   vga_core: the 40 unit columns with their dummies, the out and drain buses across the middle, and the gate tracks above and below.

The 20 I and 20 Q unit columns stand in one row, with two dummy columns at each end, in an order symmetric about the row's centre, so that every bit group and each array has its centroid there. The outp and outn buses, and the dp and dn buses, are mirror images about the row's axis. The largest extracted coupling between an I and a Q drain bus is 1.26 fF, against 2 fF (row iq_coupling).

ctrl
~~~~

ctrl has not been through the OpenROAD flow yet. Its routed layout, its route violations and its setup and hold slack at the slow and fast corners with a 5% derate will be given here.

Open items
----------

The items below stand in signoff/pending, and the sign-off of the whole circuit ends in SIGNOFF OPEN until they are closed.

.. list-table::
   :header-rows: 1
   :widths: 24 76

   * - Item
     - Reason
   * - model_agreement, fault_i_bit_half_width
     - The Verilog-A model and its bench are not built yet, so the model's agreement with the transistors and the planted fault that must move the model's phase figure have no figure.
   * - flow_routed, flow_derate, flow slack rows
     - The OpenROAD flow script for ctrl is not built yet.
   * - detector_law, detector_mismatch_law, detector_offset
     - The largest test-mode reading departs from the square law by up to -13.0% at ff_cold, against 5%, and by more than 5% in 25 of 30 mismatch samples. The RF gain spreads by about 4 dB over the corners, with its highest value at ff_cold, where the pair compresses. The recovered phase still meets its row at every corner (1.79 degrees RMS at ff_cold).
   * - detector_settle
     - The detector settles in 1.79 ns at ff_cold and 1.68 ns at ss_cold, against 1.5 ns. The test-mode readings still meet the testmode row at every corner.
   * - detector_startup
     - ngspice's VBIC model with the kit's npn13G2 self-heating hands operating points to gmin stepping at ss_hot and ss_hot_fastrc and in some mismatch samples at ss_cold. A lone npn13G2 held by sources does the same above about 65 C. No testbench reaches the transient fallback, and the detector needs no nodeset.
   * - datasheet
     - This datasheet is a first draft. The model's figures, ctrl's layout and the curves of the final sign-off run are still to come.
