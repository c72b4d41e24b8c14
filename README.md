# THIPS

THIPS is a 5-bit active vector-modulator phase shifter for each receive element of a K-band satellite-terminal beamformer, on IHP SG13G2 at 1.2 V. It selects 32 phases 11.25 degrees apart at 19.5 GHz. A quadrature all-pass filter (QAF) splits the input into I and Q, a common-source buffer in each path turns its voltage into current, and two current-steering VGAs weight the I and Q currents into one shared load, tuned at 19.5 GHz. Every code keeps the same number of switches on at each buffer drain and at each output, and the current that a code does not use is dumped into cancelled units (the dummies), so the port impedances and the output common mode do not move with the state.

A test mode adds a fixed reference vector to the output and steps the states, so that a production tester recovers every state's phase from DC readings of an on-chip detector while it applies one CW tone. A small sequencer, ctrl, decodes the phase code and runs the test-mode pass.

```
                 ip,in   +--------+ dip,din  +------------------+  outp,outn  +------+
 rfin_p,n -->+------+--->| buf_i  |--------->|    vga_core      |------------>| load |--> rfout_p,n (AC-coupled)
             | qaf  |    +--------+          | I array + ref_i  |      |      | L||R |
             |      |--->| buf_q  |--------->| Q array + ref_q  |      |      +------+
             +------+    +--------+          +------------------+      +--> detector --> det_out, det_ref
                ^ vbuf qp,qn     dqp,dqn           ^ 80 gate lines
             +------+                        +-----------+  g[39:0]  +------+
             | bias |--> vdet                |  drivers  |<----------| ctrl |<-- phase[4:0], test, stride[1:0], clk, rst_n
             +------+                        +-----------+           +------+--> state[4:0], reading[2:0], done
```

The datasheet (doc/datasheet.rst) is the reference manual: pins, electrical characteristics at the five corners, curves, the path gain, the detector and the test mode, the Verilog-A model, the layouts, runs outside CI, CI time and the open items. doc/design_review.rst keeps the design review's faults and their covers, and doc/failures.rst the design failures with their causes and fixes.

## Results

RESULTS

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
