# THIPS

THIPS is a 5-bit active vector-modulator phase shifter for each receive element of a K-band satellite-terminal beamformer, on IHP SG13G2 at 1.2 V. It selects 32 phases 11.25 degrees apart at 19.5 GHz. A quadrature all-pass filter (QAF) splits the input into I and Q, a common-source buffer in each path turns its voltage into current, and two current-steering VGAs weight the I and Q currents into one shared load, tuned at 19.5 GHz. Every code keeps the same number of switches on at each buffer drain and at each output, and the current that a code does not use is dumped into cancelled units (the dummies), so the port impedances and the output common mode do not move with the state.

A test mode adds a fixed reference vector to the output and steps the states, so that a production tester recovers every state's phase from DC readings of an on-chip detector while it applies one CW tone. A small sequencer, ctrl, decodes the phase code and runs the test-mode pass.

```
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
```

The datasheet (doc/datasheet.rst) is the reference manual: pins, electrical characteristics at the five corners, curves, the path gain, the detector and the test mode, the Verilog-A model, the layouts, runs outside CI, CI time and the open items. doc/design_review.rst keeps the design review's faults and their covers, and doc/failures.rst the design failures with their causes and fixes.

## Results

Every figure here comes from the CI run of commit cb11915 (`.ci/run` in a fresh clone, `signoff run` on signoff/thips.toml and signoff/vga_core.toml, 871 s on 8 cores, about 104 minutes summed over the benches' runs). Every whole-circuit bench simulates vga_core, the drawn steering arrays, as its extraction, and the other blocks as transistor schematics with estimated wire loads; the datasheet gives the source of each row, read from the netlist of its run. signoff words these statuses "on the schematic" and notes in its log, for each bench, the blocks simulated from their SPICE netlist with no layout extracted, which are every block but vga_core. The run of signoff/thips.toml ends in SIGNOFF OPEN: the detector's square law, its square law under mismatch and the band of its RF gain are missed and stand in signoff/pending with their best figures and recorded attempts, with the other open items. Its four planted faults are caught. The run of signoff/vga_core.toml ends in SIGNOFF PASS.

| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| RMS phase error at 19.5 GHz, 32 states, whole circuit, typical | at most 8 | 0.5796 | deg | tt | 0.5796 | 0.5796 | met on the schematic |
| RMS phase error at 19.5 GHz, 32 states, extracted VGA arrays | at most 8 | 1.9532 | deg | ff_cold | 0.5796 | 1.9532 | met on the schematic |
| RMS gain error at 19.5 GHz, 32 states, extracted VGA arrays | at most 1.2 | 0.3733 | dB | ff_cold | 0.2461 | 0.3733 | met on the schematic |
| worst differential S11 from 18 to 21 GHz over the 32 states | at most -8 | -13.379 | dB | ff_cold | -20.158 | -13.379 | met on the schematic |
| input 1 dB compression point at 19.5 GHz | at least -12 | 4.893 | dBm | ss_hot_fastrc | 4.893 | 10 | met on the schematic |
| supply power, normal mode | at most 24 | 9.3429 | mW | tt | 9.3429 | 9.3429 | met on the schematic |
| share of 40 fixed-seed mismatch runs at ss, 1.14 V, -40 C with RMS phase error of 9 deg or less | at least 0.95 | 1 |  | ss_cold, mean of 40 samples | 1 | 1 | met on the schematic |
| test-mode phase from detector readings at -20 dBm, 8 states, RMS error against the AC phase | at most 4 | 0.7405 | deg | ff_cold | 0.2426 | 0.7405 | met on the schematic |
| bias within 1% of its final current after the supply ramp ends, fast and slow ramps | at most 1000 | 87.937 | ns | ss_hot ramp=100n | 0 | 87.937 | met on the schematic |
| model against transistors, RMS phase error difference | at most 1.5 | 0.0101 | deg | tt | 0.0101 | 0.0101 | met on the schematic |
| self-checking logic bench, failed checks | at most 0 | 0 |  | tt | 0 | 0 | met |
| outputs unknown after reset | at most 0 | 0 |  | tt | 0 | 0 | met |
| detailed-route violations of the sequencer | at most 0 | 0 |  | tt | 0 | 0 | met |
| timing derate applied at both corners | at least 5 | 5 | % | tt | 5 | 5 | met |
| setup slack, slow corner | at least 0 | 0.1088 | ns | tt | 0.1088 | 0.1088 | met |
| hold slack, slow corner | at least 0 | 0.2515 | ns | tt | 0.2515 | 0.2515 | met |
| setup slack, fast corner | at least 0 | 0.8181 | ns | tt | 0.8181 | 0.8181 | met |
| hold slack, fast corner | at least 0 | 0.0769 | ns | tt | 0.0769 | 0.0769 | met |
| stretch: RMS phase error at 19.5 GHz | at most 5.6 | 1.9532 | deg | ff_cold | 0.5796 | 1.9532 | met on the schematic (stretch) |
| stretch: mean gain at 19.5 GHz | at least -8 | -13.871 | dB | ss_cold | -13.871 | -9.3377 | missed on the schematic (stretch) |
| largest spread over the 32 codes of the switches on at any buffer drain or output | at most 0 | 0 |  | tt | 0 | 0 | met on the schematic |
| largest spread over the 32 codes of the DC current into outp or outn | at most 1 | 0 | uA | tt | 0 | 0 | met on the schematic |
| largest spread over the 32 codes of the DC current into outp or outn, steering arrays with their drivers | at most 1 | 2.0925e-06 | uA | tt | 7.7449e-07 | 2.0925e-06 | met on the schematic |
| gate lines that disagree with ctrl's word at the operating point, over the 32 codes | at most 0 | 0 |  | tt | 0 | 0 | met on the schematic |
| sigma of the mean gain over 40 fixed-seed mismatch runs at ss, 1.14 V, -40 C | at most 0.5 | 0.30431 | dB | ss_cold, sigma of 40 samples | 0.30431 | 0.30431 | met on the schematic |
| bias reference current of the idle circuit, so that a dead or runaway bias fails | at least 20, at most 250 | 58.771 | uA | ss_cold | 58.771 | 93.349 | met on the schematic |
| supply current of the idle circuit with test high, the detector on | at most 15 | 11.791 | mA | tt | 11.791 | 11.791 | met on the schematic |
| dc current of the idle circuit into outp and outn through the load's inductors, so that a dead path (nothing) or a runaway one (buffer gates off their mirror, tens of mA) fails; the corners draw 5.0 to 8.9 mA, and the limits are 70% of the least and 135% of the greatest | at least 3.5, at most 12 | 5.0317 | mA | ss_cold | 5.0317 | 8.8901 | met on the schematic |
| mean gain at 19.5 GHz over the 32 states, typical | at least -12 | -11.239 | dB | tt | -11.239 | -11.239 | met on the schematic |
| mean gain at 19.5 GHz over the 32 states, every corner | at least -14.5 | -13.871 | dB | ss_cold | -13.871 | -9.3377 | met on the schematic |
| bias reference current at the end of the start-up run, so that a bias left at zero current fails | at least 20 | 58.771 | uA | ss_cold ramp=10u | 58.771 | 93.349 | met on the schematic |
| RMS phase error at 19.5 GHz over the 32 states, from the model | at most 2 | 0.5695 | deg | tt | 0.5695 | 0.5695 | met on the schematic |
| largest departure of a half group's weight from its units in the code table, in % of full scale, from the model | at most 1 | 0.0938 | % | tt | 0.0938 | 0.0938 | met on the schematic |
| QAF quadrature error at 19.5 GHz, with the buffers as its load | at least -7, at most 7 | -3.6917 | deg | ff_cold | -3.6917 | 3.3591 | met on the schematic |
| QAF I/Q balance at 19.5 GHz, with the buffers as its load | at least -0.5, at most 0.5 | 0.39052 | dB | ff_cold | -0.23365 | 0.39052 | met on the schematic |
| smallest saturation margin with the signal present, steering arrays with stand-in buffers | at least 50 | 123.79 | mV | ss_hot_fastrc | 123.79 | 277.51 | met on the schematic |
| smallest saturation margin with the signal at the specification's input P1dB limit, -12 dBm (112 mV peak differential at each buffer pair), steering arrays with stand-in buffers | at least 50 | 69.194 | mV | ss_hot_fastrc | 69.194 | 219.66 | met on the schematic |
| detector reading above dark for 2.41 mV peak differential at 19.5 GHz, a reference alone at ss_cold | at least 0.5 | 0.78665 | mV | ss_hot | 0.78665 | 1.2407 | met on the schematic |
| departure from square law at 19.3 mV peak differential, the largest test-mode reading at ff_cold | at least -5, at most 5 | -11.383 | % | ss_cold | -11.383 | 4.0761 | missed on the schematic |
| detector settling to 0.1% after a step of RF amplitude | at most 1.5 | 1.3013 | ns | ss_hot | 0.86628 | 1.3013 | met on the schematic |
| detector supply current | at most 6 | 4.9916 | mA | ss_hot_fastrc | 2.5342 | 4.9916 | met on the schematic |
| RF gain from the core outputs to the square-law pair's gates at 19.5 GHz, 2.41 mV peak differential; min and max are the 1.5 dB spread allowed over the corners | at least 21, at most 22.5 | 20.842 | dB | ss_cold | 20.842 | 22.486 | missed on the schematic |
| departure from square law at 19.3 mV peak differential at ff, 85 C, 1.26 V, fast passives | at least -5, at most 5 | -2.4059 | % | ff_cold temp=85 | -2.4059 | -2.4059 | met on the schematic |
| detector supply current at ff, 85 C, 1.26 V, fast passives | at most 6 | 5.6773 | mA | ff_cold temp=85 | 5.6773 | 5.6773 | met on the schematic |
| detector reading above dark for 2.41 mV, every one of 10 mismatch samples | at least 0.5 | 0.8143 | mV | tt sample 3 | 0.8143 | 1.3527 | met on the schematic |
| departure from square law at 19.3 mV with the dark offset present, every one of 10 mismatch samples | at least -5, at most 5 | -17.658 | % | ss_cold sample 1 | -17.658 | 6.0703 | missed on the schematic |
| smallest test-mode reading above dark against the detector output noise from .noise, 1 Hz to 10 kHz | at least 30 | 40.6 |  | ss_hot | 40.6 | 131.81 | met on the schematic |
| bias core current at the end of the start-up run; the buffer reference also takes current through a resistor, so only this shows a core left at zero current | at least 5 | 15.733 | uA | ss_cold ramp=100n | 15.733 | 30.082 | met on the schematic |
| detector reference current at the end of the start-up run, so that a detector left at zero current fails | at least 4 | 13.953 | uA | ss_cold ramp=100n | 13.953 | 26.87 | met on the schematic |
| detector supply current with en low, in a transient from the operating point at full supply | at most 10 | 0.047966 | uA | ss_hot_fastrc ramp=100n | 8.006e-05 | 0.047966 | met on the schematic |
| time from en rising to the detector's supply current within 1% of its final value | at most 1000 | 106.78 | ns | ss_cold ramp=100n | 84.79 | 106.78 | met on the schematic |
| detector supply current 1.5 us after en rises, so that a detector whose core is left dead fails; 70% of the least of the corners | at least 1.75 | 2.5342 | mA | ss_cold ramp=100n | 2.5342 | 4.9916 | met on the schematic |

The drawn block alone (signoff/vga_core.toml), in the same run:

| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| RMS phase error at 19.5 GHz over the 32 states, steering arrays with their drivers and load, extracted | at most 8 | 0.62092 | deg | ss_cold | 0.53897 | 0.62092 | met |
| largest coupling between an I and a Q drain bus of the extracted array; 2 fF keeps the I to Q cross-talk under about 0.5 degrees RMS | at most 2 | 1.262 | fF | tt | 1.262 | 1.262 | met |

## Running it

The project needs ngspice 45 with OSDI and d_cosim, Icarus Verilog, Verilator with a C++ compiler, OpenVAF, the stock OpenROAD flow under `$FLOW_HOME` with its yosys and openroad, the IHP SG13G2 PDK under `$PDK_ROOT`, Python 3 with venv, a Python with KLayout's module (`$PYTHON_EXE`), and `signoff`, the project's sign-off command. Only a last line of SIGNOFF PASS from `signoff run` is signed off. SIGNOFF OPEN means that everything that failed stands in `signoff/pending`, the list of open items.

    make            # Python environment, ctrl's words and co-simulation library, vga_core drawn and extracted, the model
    make ac         # the main job: the ac bench of the whole circuit at tt
    make sim BENCH=detector CORNER=ff_cold
    make check      # the tests and the sign-off of every configuration; .ci/run calls it

The make targets for the runs outside CI (crossings, mismatch samples of the test mode, the noise figure, the model's records, the datasheet's tables and curves) are listed in the datasheet under Runs outside CI.

## Layout of the project

| Folder | Contents |
|---|---|
| cells/ | one ngspice subcircuit a block, and the top level `thips.sp`, which only connects them |
| rtl/ | ctrl in SystemVerilog, its Icarus testbenches, and the wrapper that d_cosim runs |
| benches/ | the ngspice decks of the benches |
| thips/ | Python: gm/ID tables, the code table, measurement code, the command benches and post scripts |
| model/ | the Verilog-A model |
| flow/ | the OpenROAD flow script of ctrl, its configuration and constraints |
| layout/ | the KLayout script that draws vga_core, and the picture script |
| signoff/ | the sign-off configurations, the locked limits and the open items |
| records/ | the configurations of the runs outside CI and their generated records |
| tests/ | pytest tests; self-made inputs in tests/cases, planted faults in tests/faults |
| doc/ | the datasheet, the design review table, the design failures and the plots |
