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

RESULTS_TABLE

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
