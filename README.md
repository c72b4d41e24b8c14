# THIPS

THIPS is a 5-bit active vector-modulator phase shifter for each receive element of a K-band satellite-terminal beamformer, on IHP SG13G2 at 1.2 V. It selects 32 phases 11.25 degrees apart at 19.5 GHz. A quadrature all-pass filter (QAF) splits the input into I and Q, a common-source buffer in each path turns its voltage into current, and two current-steering VGAs weight the I and Q currents into one shared resistive load. A test mode adds a fixed reference vector to the output and steps the states, so that a production tester recovers every state's phase from DC readings of an on-chip detector while it applies one CW tone.

The steering arrays keep the same number of switches on at each buffer drain and at each output for every code. A unit is four NMOS switches, one from each buffer drain to each output, with exactly one switch on per drain. The units that a code does not use are cancelled, with both drains into one output, and half of them go to each output. The cancelled units are the dummies, which take the unwanted current and keep the output common mode still.

```
                 ip,in   +--------+ dip,din  +------------------+  outp,outn  +------+
 rfin_p,n -->+------+--->| buf_i  |--------->|    vga_core      |------------>| load |--> rfout_p,n (AC-coupled)
             | qaf  |    +--------+          | I array + ref_i  |      |      +------+
             |      |--->| buf_q  |--------->| Q array + ref_q  |      +--> detector --> det_out, det_ref
             +------+    +--------+          +------------------+
                ^ vbuf qp,qn     dqp,dqn           ^ 80 gate lines
             +------+                        +-----------+  g[39:0]  +------+
             | bias |--> vdet                |  drivers  |<----------| ctrl |<-- phase[4:0], test, stride[1:0], clk, rst_n
             +------+                        +-----------+           +------+--> state[4:0], reading[2:0], done
```

The datasheet (doc/datasheet.rst) gives the pins, the electrical characteristics at the five corners, the main curves, the Verilog-A model, the test mode as an application note, the layouts and the open items. The design review's faults and their covers are in doc/design_review.rst, and the design failures in doc/failures.rst.

## Results

Every figure in this section comes from the CI run of commit b1747a9 (`.ci/run` in a fresh clone, `signoff run` on signoff/thips.toml and signoff/vga_core.toml). vga_core is drawn (see Layout of vga_core), and every whole-circuit bench simulates its extracted netlist: Magic's capacitance extraction, with the two fingers of each switch joined into one device. The other blocks are transistors and kit passives with estimated wire loads, which is why signoff calls each status "on the schematic"; the rows named for the extracted VGA arrays say "vga_core extracted". ctrl's words are in every run, applied at the drivers' inputs for the operating-point benches (ac, mc) and run through d_cosim in the transient ones (p1db, power, testmode). The column Where names the corner of the worst value.

| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| RMS phase error at 19.5 GHz, 32 states, whole circuit, typical | at most 8 | 0.6001 | deg | tt | 0.6001 | 0.6001 | met, vga_core extracted |
| RMS phase error at 19.5 GHz, 32 states, extracted VGA arrays | at most 8 | 1.6687 | deg | ff_cold | 0.6001 | 1.6687 | met, vga_core extracted |
| RMS gain error at 19.5 GHz, 32 states, extracted VGA arrays | at most 1.2 | 0.342 | dB | ff_cold | 0.2431 | 0.342 | met, vga_core extracted |
| worst differential S11 from 18 to 21 GHz over the 32 states | at most -8 | -13.375 | dB | ff_cold | -20.218 | -13.375 | met on the schematic |
| input 1 dB compression point at 19.5 GHz | at least -12 | 1.49 | dBm | ss_hot_fastrc | 1.49 | 9.89 | met on the schematic |
| supply power, normal mode | at most 24 | 14.741 | mW | tt | 14.741 | 14.741 | met on the schematic |
| share of 40 fixed-seed mismatch runs at ss, 1.14 V, -40 C with RMS phase error of 9 deg or less | at least 0.95 | 1 |  | ss_cold, mean of 40 samples | 1 | 1 | met on the schematic |
| test-mode phase from detector readings at -20 dBm, 8 states, RMS error against the AC phase | at most 4 | 1.7897 | deg | ff_cold | 0.1766 | 1.7897 | met on the schematic |
| bias within 1% of its final current after the supply ramp ends, fast and slow ramps | at most 1000 | 187.93 | ns | ss_hot ramp=100n | 0 | 187.93 | met on the schematic |
| model against transistors, RMS phase error difference | at most 1.5 | 0.0192 | deg | tt | 0.0192 | 0.0192 | met on the schematic |
| self-checking logic bench, failed checks | at most 0 | 0 |  | tt | 0 | 0 | met |
| outputs unknown after reset | at most 0 | 0 |  | tt | 0 | 0 | met |
| detailed-route violations of the sequencer | at most 0 | 0 |  | tt | 0 | 0 | met |
| timing derate applied at both corners | at least 5 | 5 | % | tt | 5 | 5 | met |
| setup slack, slow corner | at least 0 | 0.0758 | ns | tt | 0.0758 | 0.0758 | met |
| hold slack, slow corner | at least 0 | 0.5231 | ns | tt | 0.5231 | 0.5231 | met |
| setup slack, fast corner | at least 0 | 0.7847 | ns | tt | 0.7847 | 0.7847 | met |
| hold slack, fast corner | at least 0 | 0.1888 | ns | tt | 0.1888 | 0.1888 | met |
| stretch: RMS phase error at 19.5 GHz | at most 5.6 | 1.6687 | deg | ff_cold | 0.6001 | 1.6687 | met, vga_core extracted (stretch) |
| stretch: mean gain at 19.5 GHz | at least -8 | -20.073 | dB | ss_cold | -20.073 | -16.725 | missed, vga_core extracted (stretch) |
| largest spread over the 32 codes of the switches on at any buffer drain or output | at most 0 | 0 |  | tt | 0 | 0 | met on the schematic |
| largest spread over the 32 codes of the DC current into outp or outn | at most 1 | 0 | uA | tt | 0 | 0 | met on the schematic |
| largest spread over the 32 codes of the DC current into outp or outn, steering arrays with their drivers | at most 1 | 4.2436e-05 | uA | ff_cold | 8.9156e-06 | 4.2436e-05 | met on the schematic |
| gate lines that disagree with ctrl's word at the operating point, over the 32 codes | at most 0 | 0 |  | tt | 0 | 0 | met on the schematic |
| sigma of the mean gain over 40 fixed-seed mismatch runs at ss, 1.14 V, -40 C | at most 0.5 | 0.4438 | dB | ss_cold, sigma of 40 samples | 0.4438 | 0.4438 | met on the schematic |
| bias reference current of the idle circuit, so that a dead or runaway bias fails | at least 20, at most 250 | 55.918 | uA | ss_cold | 55.918 | 112.74 | met on the schematic |
| output DC level of the idle circuit | at least 0.7, at most 1.1 | 1.0503 | V | ff_cold | 0.85587 | 1.0503 | met on the schematic |
| bias reference current at the end of the start-up run, so that a bias left at zero current fails | at least 20 | 55.918 | uA | ss_cold ramp=100n | 55.918 | 112.74 | met on the schematic |
| RMS phase error at 19.5 GHz over the 32 states, from the model | at most 2 | 0.5809 | deg | tt | 0.5809 | 0.5809 | met on the schematic |
| largest departure of a half group's weight from its units in the code table, in % of full scale, from the model | at most 1 | 0.0923 | % | tt | 0.0923 | 0.0923 | met on the schematic |
| QAF quadrature error at 19.5 GHz, with the buffers as its load | at least -7, at most 7 | -2.8552 | deg | ff_cold | -2.8552 | 2.057 | met on the schematic |
| QAF I/Q balance at 19.5 GHz, with the buffers as its load | at least -0.5, at most 0.5 | 0.30453 | dB | ff_cold | -0.15321 | 0.30453 | met on the schematic |
| smallest saturation margin with the signal present, steering arrays with stand-in buffers | at least 50 | 60.073 | mV | ss_hot_fastrc | 60.073 | 244.7 | met on the schematic |
| detector reading above dark for 1.15 mV peak differential at 19.5 GHz, a reference alone at ss_cold | at least 0.5 | 0.73728 | mV | ss_hot | 0.73728 | 2.9163 | met on the schematic |
| departure from square law at 9.6 mV peak differential, the largest test-mode reading at ff_cold | at least -5, at most 5 | -13.004 | % | ff_cold | -13.004 | -3.2279 | missed on the schematic |
| detector settling to 0.1% after a step of RF amplitude | at most 1.5 | 1.7913 | ns | ff_cold | 0.95128 | 1.7913 | missed on the schematic |
| detector supply current | at most 6 | 5.8731 | mA | ss_hot_fastrc | 2.7446 | 5.8731 | met on the schematic |
| detector reading above dark for 1.15 mV, every one of 10 mismatch samples | at least 0.5 | 0.82337 | mV | ss_cold sample 4 | 0.82337 | 3.3628 | met on the schematic |
| departure from square law at 9.6 mV with the dark offset present, every one of 10 mismatch samples | at least -5, at most 5 | -18.906 | % | ff_cold sample 9 | -18.906 | -2.64 | missed on the schematic |
| smallest test-mode reading above dark against the detector output noise from .noise, 1 Hz to 10 kHz | at least 30 | 34.92 |  | ss_hot | 34.92 | 221.99 | met on the schematic |
| detector reference current at the end of the start-up run, so that a detector left at zero current fails | at least 4 | 8.3614 | uA | ss_cold ramp=100n | 8.3614 | 15.832 | met on the schematic |

Every row is measured. The detector's square law, its settling and its square law under mismatch are missed and stand in `signoff/pending` with their best figures and three recorded attempts each, with the other open items, so the run of signoff/thips.toml ends in SIGNOFF OPEN. Its three planted faults are caught (i_bit_half_width by the model's own phase row, q_gate_line by row array_steering_current, stride_not_latched by the logic bench). The run of signoff/vga_core.toml ends in SIGNOFF PASS (see Layout of vga_core). Every figure of this run that the CI run of commit b0171f3 also measured is the same as there, whose circuit is the same, but for numerical noise of 4e-7 uA in the least current spread of the arrays with their drivers; the sections below that name that run give its figures.

![Phase error, gain and worst S11 of the 32 states at the five corners](doc/ac_states.png)

The steering technique shows in the ac bench's table (printed in its run log for every code): at every corner every code keeps 20 switches on at each buffer drain and at each output of each array, the DC current into each output does not move over the 32 codes (0.0000 uA in its table), and every gate line agrees with ctrl's word. The sizes come from the gm/ID tables of thips/gmid.py:

![gm/ID tables of sg13_lv at tt](doc/gmid.png)

In the 40 mismatch samples at ss_cold the RMS phase error ran from 0.49 to 1.26 degrees, the RMS gain error reached 0.28 dB, and the mean gain ran from -20.94 to -19.15 dB with a sigma of 0.44 dB (row gain_spread). The bias block's long-channel beta multiplier, apart from the buffer reference, brought that sigma down from 1.37 dB on the first-cut schematic. The input P1dB was reached at every corner, between +1.5 dBm (ss_hot_fastrc) and +9.9 dBm. The supply power at tt is 14.7 mW. The bias block draws 288 uA at tt and 417 uA at ss_hot_fastrc with its first buffer reference of 240 uA (runs of its own redesign, outside CI), over the 0.3 mA that the plan gave it; the reference is now 228 uA, which keeps the buffers 50 mV from triode with the signal present at ss_hot_fastrc (row vga_headroom, 60.1 mV).

## Detector

The detector takes outp and outn through 97 fF coupling capacitors into three differential npn13G2 stages with tuned loads (the lumped inductor model, loaded by rppd to a Q of about 2 to 3), which give about 28 dB at 19.5 GHz at tt. The last stage drives a source-coupled square-law pair of 40 by 0.2 um devices, which shares its tail with a replica of twice its width whose gates sit at vdd. The current that the pair rectifies is taken from the replica. The two drains are loaded by rppd and reach det_out and det_ref through an rppd and cap_cmim filter. There is no DC gain after the pair, so the dark reading moves by only a few millivolts under mismatch. The RF stages run on a weak-inversion beta multiplier of their own, whose current is n Ut ln(4) over an rppd resistor, so that each npn stage's gain follows a resistor ratio. The pair's tail comes from the bias block's vdet. The input loads each output with about 13 fF, against 121 fF for the first-cut detector. The detector starts from an all-zero supply ramp without a nodeset (startup bench, row detector_startup_current).

At -20 dBm a reference alone gave 1.15 mV peak differential at the core outputs at ss_cold, where the path gain is lowest (-20.3 dB before the bias change, -19.9 dB in the CI run of commit 282ec6e, 1.20 mV), and the largest test-mode reading (shifter and reference in phase at ff_cold, -15.4 dB before the bias change, -16.6 dB in the CI run of commit 282ec6e) gave 9.6 mV, now 8.4 mV. The detector bench applies these two levels through 30 ohm at every corner. The output noise between det_out and det_ref is an estimate from .noise at the operating point, integrated from 1 Hz to 10 kHz with flicker noise included, because ngspice's devices are silent in a transient. The testmode bench divides its smallest reading above dark by the output noise of the whole circuit at the same corner.

| Corner | Reading above dark for 1.15 mV (mV) | Square law at 9.6 mV (%) | Settling (ns) | Output noise (uV rms) | Detector current (mA) | testmode: smallest reading above dark (mV) | testmode: output noise (uV rms) | testmode: ratio | testmode: phase error (deg RMS) |
|---|---|---|---|---|---|---|---|---|---|
| tt | 1.65 | -6.5 | 1.43 | 30.4 | 4.80 | 3.17 | 30.4 | 104 | 0.50 |
| ss_cold | 0.96 | -5.6 | 1.68 | 25.5 | 2.74 | 1.01 | 25.5 | 39.5 | 0.18 |
| ss_hot | 0.74 | -3.2 | 0.95 | 33.9 | 4.67 | 1.18 | 33.9 | 34.9 | 0.29 |
| ss_hot_fastrc | 1.33 | -9.5 | 1.28 | 34.7 | 5.87 | 3.03 | 34.7 | 87.3 | 1.13 |
| ff_cold | 2.92 | -13.0 | 1.79 | 26.7 | 4.73 | 5.92 | 26.7 | 222 | 1.79 |

The figures come from the detector and testmode benches of the CI run of commit b0171f3, with vga_core extracted in the testmode runs. The ratio of the smallest test-mode reading above dark to the output noise is at least 34.9 at every corner (row testmode_noise), against 0.013 to 0.024 for the first-cut detector at the same levels, and the floor holds with a margin of 47% at ss_hot. The square law is missed at four corners and settling at two (both in signoff/pending): the RF gain still spreads by about 4 dB over the corners, with its highest value at ff_cold, where the pair then compresses. The testmode row holds at every corner, with 1.79 degrees RMS at ff_cold, where the square law departs most.

Under mismatch (10 fixed-seed samples at each of ss_cold, tt and ff_cold) the dark reading stayed between -20 and -1 mV, far inside the output's range, the floor held in all 30 samples (0.82 mV at the least), and the ratio of the detector bench's reading to its noise stayed at 30.7 or more. The square law departed by more than 5% in 25 of the 30 samples, by -18.9% at the worst (ff_cold), so the mismatch law row stays open with the nominal one.

No bench reaches ngspice's transient fallback, and the detector has no nodeset. At tt and ff_cold the whole circuit's operating points solve directly, with up to 300 Newton iterations (ff_cold needed more than the default 100); at ss_cold 9 of the ac bench's 65 still take gmin stepping. At ss_hot and ss_hot_fastrc, and in some mismatch samples at ss_cold, ngspice needs gmin stepping for every operating point: even a lone npn13G2 held by sources needs it above about 65 C with its self-heating on, and solves directly with selft=0 (tests/cases/npn_hot_op.sp, held by tests/test_npn_hot_op.py). The item stays open in signoff/pending as a limit of the simulator.

## Layout of vga_core

vga_core, the two steering arrays, is the drawn block. layout/vga_core.py places the kit's sg13_lv_nmos PCells (one of two fingers for each switch of a unit, one of one finger for each switch of a half unit) and draws every wire of the block; `make layout` writes build/gds/vga_core.gds. The layout is 113.6 by 60.5 um (6874 um2).

![vga_core: the 40 unit columns with their dummies, the out and drain buses across the middle, and the gate tracks above and below](doc/vga_core_layout.png)

Each unit is a column of its four switches. The 20 I and 20 Q units stand in one row, with two dummy columns at each end, in an order that is symmetric about the row's centre: every bit group, and each array, has its centroid there, and I and Q columns alternate so that a gradient moves both arrays alike. The top half of each column holds the switches on dp and the bottom half their mirror images on dn, so that the outp and outn buses, and the dp and dn buses, are drawn as mirror images about the row's axis. Each out bus runs in Metal2 over its own switches. The I drain bus runs between the two switches of each half and the Q drain bus outside them, each between grounded Metal2 shields, so that no drain bus runs beside an out bus and only the Q units' inner drain strips cross the I bus. The gates of the a and an switches rise in Metal3 to 40 gate tracks above the array, those of b and bn to 40 tracks below. A substrate tap runs along the axis and at both ends.

signoff/vga_core.toml (kind analog) includes the locked vga_core.limits.toml and judges the block alone: KLayout DRC, LVS by Magic and netgen, Magic's extraction (capacitance only), the vga bench's RMS phase over the 32 states on the extracted block at its four corners (row array_phase_rms), and the wiring bench (thips/wiring.py), which reads the extracted capacitors and holds the largest coupling between an I and a Q drain bus at 2 fF (row iq_coupling). Its fault layout_swap exchanges the drain buses of an I unit and a Q unit in the drawing, and LVS refuses it. Magic extracts every finger as a transistor of its own, and a finger simulated alone carries more gate capacitance than it has in its device, so the benches simulate Magic's netlist with the two fingers of each switch joined into one device (thips/fingers.py), with every capacitor kept.

The extracted array beside its schematic (without wire loads), on the ac bench at the five corners. The extracted figures are those of the CI run of commit b0171f3; the schematic ones come from `signoff sim signoff/thips.toml ac --schematic` at the same commit. The schematic with the estimated wire loads (40 fF on each out net, 20 fF on each steering node) gave 0.50 degrees, 0.24 dB and -16.6 dB at tt in the CI run of commit 282ec6e.

| Corner | RMS phase error, extracted (deg) | RMS phase error, schematic (deg) | RMS gain error, extracted (dB) | RMS gain error, schematic (dB) | Mean gain, extracted (dB) | Mean gain, schematic (dB) |
|---|---|---|---|---|---|---|
| tt | 0.60 | 0.42 | 0.243 | 0.233 | -17.41 | -16.39 |
| ss_cold | 0.65 | 0.55 | 0.247 | 0.242 | -20.07 | -18.89 |
| ss_hot | 1.53 | 1.49 | 0.330 | 0.330 | -18.15 | -17.12 |
| ss_hot_fastrc | 0.61 | 0.50 | 0.245 | 0.241 | -16.73 | -15.88 |
| ff_cold | 1.67 | 1.60 | 0.342 | 0.328 | -17.03 | -16.01 |

The wiring capacitance of the extracted block, printed by the wiring bench of signoff/vga_core.toml in the same CI run:

| Net | Wiring capacitance (fF) | Pair imbalance (fF) | Coupling to outp less coupling to outn (fF) |
|---|---|---|---|
| outp | 67.65 | 0.04 (outp to outn) | |
| outn | 67.61 | | |
| dip | 39.09 | 0.001 (dip to din) | 0.10 |
| din | 39.09 | | 0.10 |
| dqp | 42.62 | 0.000 (dqp to dqn) | 0.20 |
| dqn | 42.62 | | 0.20 |

The largest coupling between an I and a Q drain bus is 1.26 fF (dip to dqp, and din to dqn), against 2 fF (row iq_coupling). The vga bench on the extracted block gave 0.56 to 0.62 degrees RMS at its four corners (row array_phase_rms). The wiring costs 0.9 to 1.2 dB of gain and adds up to 0.18 degrees RMS against the schematic; the failures of the drawing are in doc/failures.rst.

## Flow of ctrl

ctrl goes through the stock OpenROAD flow on ihp-sg13g2 (`make flow`, flow/run.sh, into build/flow), read from rtl/ctrl.sv by the flow's slang front end, at a 2 ns clock with a timing derate of 5% early and late on cells and nets in the SDC. The flow repairs the slow (1.08 V, 125 C) and fast (1.32 V, -40 C) corners of the standard cells together, and the flow bench then times each corner alone, in its own OpenROAD session with that corner's Liberty, the committed SDC and the flow's parasitics. The derate figure is measured on each corner's worst setup and hold paths, as the ratio of their data delay with the derate to that without it. The route figure is the detailed router's violation count plus the nets with antenna violations.

From the flow bench of the CI run of commit b1747a9 (the flow took 282 s on one core there):

| Row | Figure | Limit |
|---|---|---|
| flow_routed: detailed-route violations and antenna nets | 0 | at most 0 |
| flow_derate: derate measured at both corners | 5% | at least 5% |
| flow_setup_slow: setup slack, slow corner | 0.0758 ns | at least 0 |
| flow_hold_slow: hold slack, slow corner | 0.5231 ns | at least 0 |
| flow_setup_fast: setup slack, fast corner | 0.7847 ns | at least 0 |
| flow_hold_fast: hold slack, fast corner | 0.1888 ns | at least 0 |

The port delays count from the registers' mean clock arrival: 0.4 ns on the inputs and on state, reading and done, and 0.2 ns on the gate lines, which meet no register but only the drivers' stage. Each gate line is loaded with the input capacitance of its own driver (14 to 70 fF). The routed block is 121 by 121 um with 305 cells. `make flow-png` redraws its picture.

![Routed ctrl](doc/ctrl_layout.png)

## Gain budget

The budget bench (benches/budget.sp) splits the gain of code 0 at 19.5 GHz into its stages from the operating point, AC node voltages and probe currents. Its stages add up to the deck's own Sdd21, and that agrees with the ac bench's gain of code 0.

| Stage of code 0 at 19.5 GHz | tt | ss_cold | ff_cold |
|---|---|---|---|
| input match, 1 - \|S11\|^2 (dB) | -0.02 | -0.07 | -0.09 |
| input level against a matched input (dB) | -0.46 | -0.72 | -0.31 |
| QAF, I gate against the input (dB) | -1.10 | -1.07 | -1.81 |
| buffer gm (mS) | 15.3 | 12.7 | 16.4 |
| gm times load resistance (dB) | +0.07 | -0.79 | -0.22 |
| steering node (dB) | -5.38 | -6.47 | -4.99 |
| output pole (dB) | -6.94 | -7.48 | -5.96 |
| port (dB) | -3.26 | -3.21 | -3.40 |
| sum, equal to the deck's Sdd21 (dB) | -17.10 | -19.81 | -16.79 |
| capacitance on each output (fF) | 228.6 | 231.1 | 219.3 |

The figures come from `signoff sim signoff/thips.toml budget` at commit eff56cd, whose circuit is that of the CI run of commit 282ec6e, with the estimated wire loads of vga_core. CI does not run the budget bench, because no row uses it. The ac bench's Sdd21 of code 0 in that CI run is -17.10, -19.81 and -16.78 dB at the same corners, and its mean gain over the 32 codes -17.14 dB at tt.

Each decibel of path gain is two decibels of detector reading. The stretch row of -8 dB mean gain is missed by 9.1 dB at tt. The output pole (229 fF on each output at tt, of which 210 fF are the two arrays' switch drains and wire load, 13 fF the detector and 5 fF the load resistor, against the 66 ohm load) costs 6.9 dB, the steering node 5.4 dB (2.0 dB of it the four reference units that are cancelled in normal mode) and the port 3.3 dB. A first attempt on a copy, a centre-tapped output inductor of 2 x 0.18 nH (Q 17) with the tap taken to vdd through 33 ohm, gained 7 dB at tt, ss_cold and ff_cold with the first-cut detector: -11.9 dB at tt, -15.0 dB at ss_cold and -9.9 dB at ff_cold, with phase errors of 0.51, 0.71 and 1.77 degrees RMS and S11 unchanged. Beyond it the array current goes into 50 ohm of port in parallel with about 150 ohm on chip, so reaching -8 dB needs more signal current (the cancelled reference units, the steering-node capacitance and the buffer gm at ss_cold). The tank is not in the design.

## Transient accuracy

A transient at 19.5 GHz must keep the Q 17 gate tanks and the detector's tuned stages undamped. A convergence run of the p1db transient at tt, code 0, with a steady -30 dBm tone compared its gain (output over source EMF plus 6.02 dB) with the ac bench's Sdd21 of -18.68 dB. It ran outside CI on the first-cut circuit (schematic, before the bias block's redesign), and it was not run again on the extracted array:

| Method | Largest step | reltol | Gain (dB) | Against the AC (dB) |
|---|---|---|---|---|
| gear | 3 ps | 1e-3 | -19.985 | -1.31 |
| gear | 1 ps | 1e-3 | -18.804 | -0.12 |
| gear | 0.5 ps | 1e-3 | -18.707 | -0.03 |
| trap | 3 ps | 1e-3 | -18.935 | -0.26 |
| trap | 2 ps | 1e-3 | -18.791 | -0.11 |
| trap | 1.5 ps | 1e-3 | -18.741 | -0.06 |
| trap | 1 ps | 1e-3 | -18.705 | -0.03 |
| trap | 0.5 ps | 1e-3 | -18.684 | 0.00 |

The p1db and testmode transients use trap at 2 ps with reltol 1e-3 (1.5 ps in the CI runs before commit b0171f3). The p1db bench runs one transient for each of codes 0 and 4 from its own operating point: 2 ns of settling, then -30, -8, -4, 0, 2, 4, 6, 8 and 10 dBm in steps of 20 RF periods (1.03 ns), each measured over its last 4 periods. After a step the gain settles within 0.003 dB in 0.8 ns. Steps of 3.08 ns gave 6.77 dBm at tt against 6.71 dBm with the bench's 1.03 ns steps. The detector bench uses trap at 0.5 ps. At tt its RF gain in the transient (28.78 dB) agrees with the AC analysis (28.79 dB) and with a run at 0.25 ps within 0.01 dB, while gear at 3 ps lost 3 dB of it at ss_cold.

## Verilog-A model

model/thips.va models THIPS at one frequency, with the top level's ports (rfin, rfout, the 40 gate lines g, det_out, det_ref, vdd, vss). `make model` compiles it with OpenVAF, and every configuration loads it. Its parameters come from block runs at the corner where it is used (thips/model.py writes them as a card), made through the same netlists as the transistor benches, so the drawn vga_core is extracted there too.

| Part | Equation | Parameters, from the block runs |
|---|---|---|
| input | i_in = y_in v_in | the path's input admittance, 50 ohm to 50 ohm |
| QAF | v_gi = h_i v_in, v_gq = h_q v_in | the buffer gate voltages with the buffers as load |
| buffers | i_d = L tanh(gm v_g / L), L = abs(gm) v_1dB / 0.7127 | gm from the drain probes; v_1dB from a stepped-power run of state 4 |
| arrays | i_out = y_dark v_in + sum over half groups of w(group, state) i_d | 61 words: the all-cancelled word, then each of the 20 half groups moved alone to each of its other states |
| load and ports | i_out into y_out, y_couple to rfout, y_pad across rfout | the dark word driven from the output |
| detector | reading = dark + k p / (1 + (p / knee^2)^n), p the squared output amplitude through two poles | the detector alone at the output's DC level, stepped in amplitude |

A complex admittance a + jb at f0 is written a v + (b / w0) ddt(v), exact at f0 only. Each signal along the path travels with its quarter-period copy, so that only the input is differentiated. A gate line counts as high above vdd/2 through a smooth step, so a word selects each half group's state as ctrl's drivers do.

The model bench (command bench `model`) makes the block runs, writes the card, simulates the model over the 32 states, and simulates the whole transistor circuit at 19.5 GHz. Its figures at tt, from the CI run of commit b1747a9 (2.3 minutes of wall time there):

| Figure | Model | Transistors | Row |
|---|---|---|---|
| RMS phase error, 32 states (deg) | 0.5809 | 0.6001 | model_phase: model at most 2 |
| difference of RMS phase error (deg) | 0.0192 | | model_agreement: at most 1.5 |
| RMS gain error (dB) | 0.2417 | 0.2431 | |
| mean gain (dB) | -17.404 | -17.411 | |
| largest departure of a half group's weight from the code table (% of full scale) | 0.0923 | | model_weights: at most 1 |

The block runs at tt give a QAF quadrature error of 1.20 degrees and a balance of -0.15 dB, buffer transconductances of 12.55 and 12.50 mS, a path input P1dB of 7.55 dBm (state 4), an input impedance of 89.5 - j6.8 ohm and an output DC level of 0.967 V. The detector's law fits with a gain of 1300 per volt, a knee of 16.0 mV and an order of 2.53.

The planted fault i_bit_half_width halves the width of the I array's bit-2 units in the schematic and in the drawing alike, so that LVS still matches. Its block runs then see the narrower units, and the model's RMS phase error at tt rises from 0.58 to 2.46 degrees (the transistors read 2.45), and the largest departure of a half group's weight from the code table from 0.09% to 5.9% of full scale (signoff sim of the model bench at tt, with the patch applied to a copy at commit c1803fe). The fault is held by the model's own phase row, which keeps typical within the steering arrays' share of the phase budget, 2 degrees.

The model serves the records that are too long for CI (`make model-records`, commit eed1cea, about 27 minutes on 2 cores). Each comes from the model, with its card made at the corner from the block runs:

| Record | Result |
|---|---|
| model against the transistors at 19.5 GHz, five corners (records/model_corners.csv) | RMS phase error within 0.009 to 0.022 degrees, mean gain within 0.013 dB |
| input P1dB, 32 states, five corners (records/model_linearity.csv) | 7.52 to 7.54 dBm at tt; lowest 1.46 dBm, at ss_hot_fastrc, code 27; the 1 dB point reached in every state |
| output IP3, 32 states, five corners, two tones 390 MHz apart | -1.3 to -0.6 dBm at tt, -6.8 to +1.5 dBm over the corners |
| RMS phase error, 17 to 22 GHz, a card at each frequency (records/model_frequency.csv) | at tt 5.40 degrees at 17 GHz, 0.58 at 19.5 GHz, 3.58 at 22 GHz |
| one test-mode pass at stride 0, all 32 states, tt, with the model's detector law (records/model_testmode.csv) | 0.58 degrees RMS of recovered phase error against the model's AC phases, 0.57 against the transistors' |

The model's compression is one tanh a buffer, so its IIP3 is its P1dB plus 9 dB by construction, and its P1dB hardly moves with the state, where the p1db bench at tt gives 7.84 dBm for code 0 and 7.54 dBm for code 4. Every state of the model is rotated by 0.49 degrees against the transistors at tt, because the arrays' output admittance moves slightly between the dark word and the code words; the rotation is common to the 32 states and drops out of every RMS figure.

![RMS phase and gain error from 17 to 22 GHz, from the model](doc/model_frequency.png)

## Runs outside CI

Make targets run what is too long for CI. `make crossings` runs the vga, qaf, power, detector and startup benches at the crossings of the specification's ranges (records/crossings.toml), and `make testmode-mismatch` runs the testmode bench on five mismatch samples at tt (records/testmode_mismatch.toml). `make model-records` makes the model's records (see Verilog-A model). `make noise-figure` runs the noise bench at the five corners and writes records/noise_figure.txt, and `make detector-law` runs the detector's law sweep (ten levels from 0.5 to 12 mV) at the five corners. `make datasheet-plots RUN=... RUN_NAME=...` draws the datasheet's curves in doc/ from the folders of a run and of those two. `make datasheet-tables RUN=... RUN_NAME=...` writes the datasheet's tables of electrical characteristics (doc/datasheet_figures.rst) from a run's folder and records/noise_figure.txt.

The crossings, from `make crossings` at commit eff56cd (schematic): ff at 85 C and 1.14 V with slow passives, ss at -40 C and 1.14 V with fast passives, ff at -40 C and 1.26 V with slow passives, and sf and fs at 27 C and 1.2 V with typical passives.

| Bench and figure | ff hot, slow RC | ss cold, fast RC | ff cold, slow RC | sf | fs |
|---|---|---|---|---|---|
| vga: RMS phase error (deg) | 0.35 | 0.39 | 0.33 | 0.35 | 0.38 |
| vga: RMS gain error (dB) | 0.23 | 0.23 | 0.23 | 0.23 | 0.23 |
| vga: smallest saturation margin with signal (mV) | 102 | 114 | 182 | 193 | 195 |
| qaf: quadrature error (deg) | -4.14 | -2.20 | -0.92 | 1.77 | 0.96 |
| qaf: I/Q balance (dB) | -0.06 | 0.16 | 0.11 | -0.10 | -0.04 |
| qaf: worst S11 (dB) | -17.6 | -13.3 | -14.6 | -18.2 | -18.3 |
| power: supply (mW) | 16.3 | 10.9 | 14.0 | 15.0 | 15.4 |
| power: bias reference (uA) | 89.7 | 68.8 | 69.1 | 82.6 | 80.5 |
| power: output DC (V) | 0.84 | 0.97 | 1.02 | 0.96 | 0.95 |
| detector: reading above dark for 1.15 mV (mV) | 0.59 | 1.54 | 1.54 | 1.66 | 1.60 |
| detector: square law at 9.6 mV (%) | -11.9 | -16.3 | +3.7 | -6.6 | -7.0 |
| detector: settling (ns) | 1.88 | 1.90 | 2.00 | 1.03 | 1.82 |
| detector: reading over output noise | 20.4 | 63.4 | 53.4 | 53.7 | 53.3 |
| detector: supply (mA) | 5.53 | 3.31 | 4.01 | 4.69 | 4.89 |
| startup: settling after a 100 ns ramp (ns) | 180 | 79 | 19 | 141 | 145 |
| startup: detector reference current (uA) | 14.9 | 10.2 | 10.5 | 13.2 | 13.3 |

Every block works at every crossing: the arrays keep their on-count and current spread at zero, the bias and the detector start, and the vga, qaf, floor and current rows hold. The detector's square law and settling miss their rows at the crossings as they do at the corners, and its reading at ff hot with slow passives is 20 times its noise at the 1.15 mV level of ss_cold. The vga bench's lowest margin is at ff hot at low supply, not at ss_cold.

The testmode bench on five fixed-seed mismatch samples at tt, from `make testmode-mismatch` at commit eff56cd (schematic), met the testmode row in every sample:

| Sample | Dark reading (mV) | Smallest reading above dark (mV) | Reading over output noise | Recovered phase error (deg RMS) |
|---|---|---|---|---|
| 1 | -11.05 | 3.04 | 103 | 0.53 |
| 2 | -12.77 | 3.45 | 114 | 1.53 |
| 3 | -8.52 | 3.50 | 116 | 1.67 |
| 4 | -8.36 | 3.13 | 101 | 1.14 |
| 5 | -13.63 | 3.05 | 100 | 1.11 |

The noise figure of the signal path is an estimate from .noise (benches/noise.sp): the whole circuit at the operating point of each of the 32 words, its input-referred noise against 4kT of the 100 ohm differential source held at 290 K, with the 50 ohm output loads noiseless. From `make noise-figure` at commit 8a6c8a5 (vga_core extracted), in dB at 19.5 GHz:

| Corner | Code 0 | Worst of 32 (code) | Mean of 32 | Worst from 17 to 22 GHz |
|---|---|---|---|---|
| tt | 19.19 | 19.89 (27) | 19.38 | 22.34 |
| ss_cold | 20.27 | 20.86 (27) | 20.40 | 23.41 |
| ss_hot | 20.44 | 21.42 (27) | 20.65 | 24.32 |
| ss_hot_fastrc | 19.44 | 20.14 (27) | 19.65 | 22.52 |
| ff_cold | 18.10 | 18.84 (29) | 18.07 | 20.99 |

In a scratch run of the deck at tt, code 0, the steering switches gave 46% of the output noise at 19.5 GHz, the load's rppd resistors 35%, the drivers 7%, the I buffer 6%, the QAF 2.5% and the detector 2%.

Earlier runs outside CI:

| Run | Result |
|---|---|
| qaf bench at ff, 85 C, 1.14 V with slow passives; ss, -40 C with fast passives; ff, -40 C with slow passives (first cut) | quadrature -4.14, -2.20 and -0.92 degrees, balance -0.06, +0.16 and +0.11 dB, S11 -17.6, -13.3 and -14.6 dB |
| qaf bench, 10 mismatch samples at ss_cold (first cut) | sigma of 0.50 degrees of quadrature and 0.037 dB of balance |
| first-cut detector (four DC stages, no RF gain) at the test-mode levels, all five corners | output noise 2.7 to 7.0 mV rms, reading of 0.04 to 0.13 mV for a reference alone, a ratio of 0.013 to 0.024 |
| p1db at tt with steps of 3.08 ns | 6.77 dBm, against 6.71 dBm with the bench's 1.03 ns steps |

## CI time

CI took 1741 s (29.0 minutes) for the run of commit b1747a9, and 1598 s for that of commit e0e42e7 (the same circuit and benches, with the datasheet), on this machine's 8 cores, with both configurations run side by side, the model bench and the flow among the benches, and the planted faults judged after them: within the 30 minutes that it aims at, by one minute. The CI log prints each bench's wall time from its run folders (thips/walltime.py). For that run, with each bench's share of the summed run time:

| Configuration and bench | Runs | Sum of run times (min) | Share | Longest run (min) |
|---|---|---|---|---|
| thips: testmode | 5 | 79.4 | 39% | 16.2 |
| thips: p1db | 5 | 29.9 | 15% | 6.9 |
| thips: mc | 40 | 23.2 | 11% | 0.6 |
| thips: ac | 5 | 21.4 | 11% | 6.7 |
| thips: detector | 35 | 19.6 | 10% | 0.6 |
| thips: power | 5 | 6.1 | 3% | 1.3 |
| thips: flow | 1 | 4.7 | 2% | 4.7 |
| thips: the three faults, each with its build and runs (i_bit_half_width's model bench 2.0) | 3 | 3.2 | 2% | 2.1 |
| thips: model | 1 | 2.3 | 1% | 2.3 |
| thips: vga | 5 | 1.9 | 1% | 0.5 |
| thips: startup, qaf, logic | 16 | 0.9 | 0.4% | 0.2 |
| vga_core: vga | 4 | 6.2 | 3% | 1.7 |
| vga_core: DRC, LVS, extraction, wiring, fault layout_swap | | 0.6 | 0.3% | 0.3 |

The build and the tests take the first 80 s. The testmode transient is the longest run, and its rows come after those of ac, p1db, power and the 40 mc samples in the specification's order, so it starts about 10.5 minutes into the run and ends about 27 minutes in; the faults follow (131 s). A run is slower when all 8 cores are busy: the testmode runs took 10.6 minutes each in the run of commit 30bf215 (1285 s in all, before the model and the flow) and 16.2 here, so the same tree has taken from 1618 s (commit b0171f3) to 1741 s. Two changes of this run kept the model fault within the 30 minutes: the mc deck goes straight to gmin stepping (the mc samples from 42.7 to 23.2 minutes in sum), and the model bench runs its compression transient and the transistor circuit beside its other block runs (3.5 to 2.3 minutes). The run before them took 1703 s and did not judge the model fault (doc/failures.rst, "Two drawings of vga_core at once" and "CI over 30 minutes with the model fault"). The margin of one minute is thin; the lever that is left is the testmode transient, which sets the end of the run.

The first CI run with the drawn array took about 40 minutes (commit 6df7682, SIGNOFF FAIL), and a second one, with the fingers joined and five runs more than cores, 2237 s (commit 73ba1f5). Two changes brought it to 27 minutes: the benches simulate the extracted netlist with each switch's fingers joined (doc/failures.rst, "Fingers simulated one by one"), and the p1db and testmode transients take trapezoidal steps of at most 2 ps, which the convergence run of Transient accuracy puts 0.11 dB from the AC, with KLU as their solver.

## Ports

| Port | Direction | Function |
|---|---|---|
| rfin_p, rfin_n | in | differential RF input, 100 ohm, AC-coupled on chip |
| rfout_p, rfout_n | out | differential RF output into a 100 ohm load, AC-coupled |
| g[39:0] | in | gate word from ctrl: g[19:0] the I array, g[39:20] the Q array, line 2h the outp switch and 2h+1 the outn switch of half group h |
| det_out, det_ref | out | detector output and its replica; a reading is det_out - det_ref |
| vdd, vss | supply | 1.2 V (1.14 to 1.26 V) |

ctrl (rtl/ctrl.sv) has the inputs phase[4:0], test, stride[1:0], clk and rst_n, and the outputs g[39:0], state[4:0], reading[2:0] and done. With test low it decodes phase combinationally through the table of thips/codetable.py (I and Q on a circle of radius 15, 0.35 degrees RMS of phase and 0.23 dB RMS of gain of its own). While test is low the sequencer is held in reset. When test rises the gate word becomes the dark word, the reset is released through two flops on clk, and the third rising clock edge latches stride and starts a pass: a dark reading, one of both references together, then for the states 0, s, 2s and so on (s = 2^stride) the shifter alone, ref_i alone, the shifter with ref_i, ref_q alone and the shifter with ref_q. done rises on the edge after the last reading and stays high while test does. When test falls the word returns to the phase decode without a clock edge. thips/testmode.py recovers each state's phase from the readings with the measured angle between the references. Every reading is a magnitude, so the test mode cannot tell a chip whose Q path is inverted from a good one; the AC measurement does.

## Running it

A fresh machine needs ngspice 45 with OSDI and d_cosim, Icarus Verilog 13, Verilator 5 with a C++ compiler (for ngspice's vlnggen), OpenVAF (`openvaf`) for the Verilog-A model, the stock OpenROAD flow under `$FLOW_HOME` with its yosys and openroad, the IHP SG13G2 PDK under `$PDK_ROOT`, Python 3 with venv, a Python with KLayout's module (`$PYTHON_EXE`, or `python3` if it has the module), and `signoff`, the project's sign-off command. Only a last line of SIGNOFF PASS from `signoff run` is signed off; SIGNOFF OPEN means that everything that failed is on the list of open items in `signoff/pending`.

The main job, the ac bench of the whole circuit at the typical corner with its table of the 32 states:

    make ac

The tests and the whole sign-off, which is what `.ci/run` calls after installing what it needs:

    make check

`make` alone sets up the Python environment (`.venv`, from `requirements.txt`), builds what the benches read from ctrl, draws vga_core (`make layout`, with `$PYTHON_EXE`, the Python that has KLayout's module) and extracts it. `make layout-png` redraws the picture of the layout in doc/. `make model` compiles the Verilog-A model, and `make flow` runs ctrl through the stock OpenROAD flow. `make sim BENCH=qaf CORNER=ff_cold` runs one bench at one corner, and the targets of Runs outside CI make the records.

## Layout of the project

| Folder | Contents |
|---|---|
| cells/ | one ngspice subcircuit a block, and the top level `thips.sp`, which only connects them |
| rtl/ | ctrl in SystemVerilog, its Icarus testbenches, and the wrapper that d_cosim runs |
| benches/ | the ngspice decks of the benches |
| thips/ | Python: gm/ID tables, the code table, measurement code, the command benches and bench post scripts |
| model/ | the Verilog-A model |
| flow/ | the OpenROAD flow script of ctrl, its configuration, constraints and timing script |
| layout/ | the KLayout script that draws vga_core, the picture's script, and what `signoff extract` reads |
| signoff/ | the sign-off configurations (thips.toml, the whole circuit; vga_core.toml, the drawn block), the locked limits and the list of open items |
| records/ | the configurations of the runs outside CI and their generated tables |
| tests/ | pytest tests of the measurement code; self-made inputs in tests/cases, planted faults in tests/faults |
| doc/ | the datasheet, the design review table, the design failures, and the plots |
