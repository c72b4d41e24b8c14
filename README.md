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

## Results

Every figure below comes from the CI run of commit 6f9c3c1 (`.ci/run` in a fresh clone, `signoff run signoff/thips.toml`), on the schematic: every block is transistors and kit passives with estimated wire loads, and vga_core is not drawn yet, so the rows named for extracted VGA arrays are judged on its schematic. ctrl's words are in every run, applied at the drivers' inputs for the operating-point benches (ac, mc) and run through d_cosim in the transient ones (p1db, power, testmode). The column Where names the corner of the worst value.

| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| RMS phase error at 19.5 GHz, 32 states, whole circuit, typical | at most 8 | 0.5241 | deg | tt | 0.5241 | 0.5241 | met on the schematic |
| RMS phase error at 19.5 GHz, 32 states, extracted VGA arrays | at most 8 | 1.7337 | deg | ff_cold | 0.5241 | 1.7337 | met on the schematic |
| RMS gain error at 19.5 GHz, 32 states, extracted VGA arrays | at most 1.2 | 0.3421 | dB | ff_cold | 0.2351 | 0.3421 | met on the schematic |
| worst differential S11 from 18 to 21 GHz over the 32 states | at most -8 | -13.368 | dB | ff_cold | -20.249 | -13.368 | met on the schematic |
| input 1 dB compression point at 19.5 GHz | at least -12 | 4.397 | dBm | ss_hot_fastrc | 4.397 | 8 | met on the schematic |
| supply power, normal mode | at most 24 | 10.307 | mW | tt | 10.307 | 10.307 | met on the schematic |
| share of 40 fixed-seed mismatch runs at ss, 1.14 V, -40 C with RMS phase error of 9 deg or less | at least 0.95 | 1 |  | ss_cold, mean of 40 samples | 1 | 1 | met on the schematic |
| test-mode phase from detector readings at -20 dBm, 8 states, RMS error against the AC phase | at most 4 | 2.0241 | deg | ss_hot | 0.757 | 2.0241 | met on the schematic |
| bias within 1% of its final current after the supply ramp ends, fast and slow ramps | at most 1000 | 53.232 | ns | ss_cold ramp=100n | 0 | 53.232 | met on the schematic |
| model against transistors, RMS phase error difference | at most 1.5 |  | deg |  |  |  | not measured |
| self-checking logic bench, failed checks | at most 0 | 0 |  | tt | 0 | 0 | met |
| outputs unknown after reset | at most 0 | 0 |  | tt | 0 | 0 | met |
| detailed-route violations of the sequencer | at most 0 |  |  |  |  |  | not measured |
| timing derate applied at both corners | at least 5 |  | % |  |  |  | not measured |
| setup slack, slow corner | at least 0 |  | ns |  |  |  | not measured |
| hold slack, slow corner | at least 0 |  | ns |  |  |  | not measured |
| setup slack, fast corner | at least 0 |  | ns |  |  |  | not measured |
| hold slack, fast corner | at least 0 |  | ns |  |  |  | not measured |
| stretch: RMS phase error at 19.5 GHz | at most 5.6 | 1.7337 | deg | ff_cold | 0.5241 | 1.7337 | met on the schematic (stretch) |
| stretch: mean gain at 19.5 GHz | at least -8 | -22.026 | dB | ss_cold | -22.026 | -16.766 | missed on the schematic (stretch) |
| largest spread over the 32 codes of the switches on at any buffer drain or output | at most 0 | 0 |  | tt | 0 | 0 | met on the schematic |
| largest spread over the 32 codes of the DC current into outp or outn | at most 1 | 0.0035 | uA | ss_cold | 0 | 0.0035 | met on the schematic |
| gate lines that disagree with ctrl's word at the operating point, over the 32 codes | at most 0 | 0 |  | tt | 0 | 0 | met on the schematic |
| bias reference current of the idle circuit, so that a dead or runaway bias fails | at least 20, at most 250 | 55.187 | uA | ss_cold | 55.187 | 93.011 | met on the schematic |
| output DC level of the idle circuit | at least 0.7, at most 1.1 | 0.99863 | V | ff_cold | 0.91396 | 0.99863 | met on the schematic |
| bias reference current at the end of the start-up run, so that a bias left at zero current fails | at least 20 | 55.186 | uA | ss_cold ramp=100n | 55.186 | 93.011 | met on the schematic |
| QAF quadrature error at 19.5 GHz, with the buffers as its load | at least -7, at most 7 | 3.7265 | deg | ss_hot_fastrc | -3.1534 | 3.7265 | met on the schematic |
| QAF I/Q balance at 19.5 GHz, with the buffers as its load | at least -0.5, at most 0.5 | 0.33569 | dB | ff_cold | -0.25731 | 0.33569 | met on the schematic |
| smallest saturation margin with the signal present, steering arrays with stand-in buffers | at least 50 | 112.82 | mV | ss_cold | 112.82 | 227.83 | met on the schematic |
| detector reading above dark for 2.5 mV peak differential at 19.5 GHz | at least 0.5 | 0.27401 | mV | ss_hot_fastrc | 0.27401 | 0.90053 | missed on the schematic |
| departure from square law at 25 mV peak differential | at least -5, at most 5 | -6.4203 | % | ss_hot | -6.4203 | -4.9895 | missed on the schematic |
| detector settling to 0.1% after a step of RF amplitude | at most 1.5 | 1.5763 | ns | ss_hot | 1.2213 | 1.5763 | missed on the schematic |

The rows that are not measured (the model and the flow of ctrl) are not built yet, and they stand in `signoff/pending` with the detector's three block rows and the other open items, so the run ends in SIGNOFF OPEN. The detector recovers the phases to 2.0 degrees RMS at worst, but its smallest reading above dark at ss_hot (0.043 mV) is far under the 0.5 mV that the plan budgeted, and without an offset correction it would not survive mismatch; both are open items.

![Phase error, gain and worst S11 of the 32 states at the five corners](doc/ac_states.png)

The steering technique shows in the ac bench's table (printed in its run log for every code): at every corner every code keeps 20 switches on at each buffer drain and at each output of each array, the DC current into each output moves by at most 0.0035 uA over the 32 codes, and every gate line agrees with ctrl's word. The QAF alone (qaf bench, schematic) keeps quadrature within 3.7 degrees and I/Q balance within 0.34 dB at the five corners, and its S11 at -13.4 dB or less. The sizes come from the gm/ID tables of thips/gmid.py:

![gm/ID tables of sg13_lv at tt](doc/gmid.png)

In the 40 mismatch samples at ss_cold the RMS phase error ran from 0.48 to 1.63 degrees and the RMS gain error reached 0.31 dB. The input P1dB is the largest power swept (+8 dBm) wherever the gain had not yet fallen by 1 dB, so there it is a lower bound.

CI took 43 minutes (2568 s, the run of commit 6f9c3c1) on this machine's 8 cores, over the 30 minutes that it aims at. Most of it is the 40 mismatch samples at ss_cold, whose operating points converge slowly, and the five testmode transients of about 9 minutes each.

## Ports

| Port | Direction | Function |
|---|---|---|
| rfin_p, rfin_n | in | differential RF input, 100 ohm, AC-coupled on chip |
| rfout_p, rfout_n | out | differential RF output into a 100 ohm load, AC-coupled |
| g[39:0] | in | gate word from ctrl: g[19:0] the I array, g[39:20] the Q array, line 2h the outp switch and 2h+1 the outn switch of half group h |
| det_out, det_ref | out | detector output and its replica; a reading is det_out - det_ref |
| vdd, vss | supply | 1.2 V (1.14 to 1.26 V) |

ctrl (rtl/ctrl.sv) has the inputs phase[4:0], test, stride[1:0], clk and rst_n, and the outputs g[39:0], state[4:0], reading[2:0] and done. With test low it decodes phase combinationally through the table of thips/codetable.py (I and Q on a circle of radius 15, 0.35 degrees RMS of phase and 0.23 dB RMS of gain of its own). test is registered. The first rising clock edge that sees it high latches stride and starts a pass: a dark reading, one of both references together, then for the states 0, s, 2s and so on (s = 2^stride) the shifter alone, ref_i alone, the shifter with ref_i, ref_q alone and the shifter with ref_q. done rises on the edge after the last reading and stays high while test does. thips/testmode.py recovers each state's phase from the readings with the measured angle between the references. Every reading is a magnitude, so the test mode cannot tell a chip whose Q path is inverted from a good one; the AC measurement does.

## Runs outside CI

Each block was designed with its own bench (benches/qaf.sp, vga.sp, detector.sp, startup.sp), run with `signoff sim` at the five corners; since the block rows were added, CI runs them too. The following were run once outside CI with corners of their own and are not repeated there:

| Run | Result |
|---|---|
| qaf bench at ff, 85 C, 1.14 V with slow passives; ss, -40 C with fast passives; ff, -40 C with slow passives | quadrature -4.14, -2.20 and -0.92 degrees, balance -0.06, +0.16 and +0.11 dB, S11 -17.6, -13.3 and -14.6 dB |
| qaf bench, 10 mismatch samples at ss_cold | sigma of 0.50 degrees of quadrature and 0.037 dB of balance |
| startup bench with ramps of 1 ns, 100 ns and 100 us at seven crossings (ff hot at 1.14 V, ss with fast passives, ff with slow passives, sf, fs, tt hot at 1.26 V) | the bias started every time, within 61 ns of the ramp's end |
| detector bench, 20 mismatch samples at tt, before the matched gate feeds | out - ref between -575 and +538 mV, most samples at a rail (open item detector_offset) |

## Running it

A fresh machine needs ngspice 45 with OSDI and d_cosim, Icarus Verilog 13, Verilator 5 with a C++ compiler (for ngspice's vlnggen), the IHP SG13G2 PDK under `$PDK_ROOT`, Python 3 with venv, and `signoff`, the project's sign-off command. Only a last line of SIGNOFF PASS from `signoff run` is signed off; SIGNOFF OPEN means that everything that failed is on the list of open items in `signoff/pending`.

The main job, the ac bench of the whole circuit at the typical corner with its table of the 32 states:

    make ac

The tests and the whole sign-off, which is what `.ci/run` calls after installing what it needs:

    make check

`make` alone sets up the Python environment (`.venv`, from `requirements.txt`) and builds what the benches read from ctrl. `make sim BENCH=qaf CORNER=ff_cold` runs one bench at one corner.

## Layout of the project

| Folder | Contents |
|---|---|
| cells/ | one ngspice subcircuit a block, and the top level `thips.sp`, which only connects them |
| rtl/ | ctrl in SystemVerilog, its Icarus testbenches, and the wrapper that d_cosim runs |
| benches/ | the ngspice decks of the benches |
| thips/ | Python: gm/ID tables, the code table, measurement code and bench post scripts |
| signoff/ | the sign-off configuration, the locked limits and the list of open items |
| tests/ | pytest tests of the measurement code; self-made inputs in tests/cases, planted faults in tests/faults |
| doc/ | the design review table, the design failures, and the plots |
