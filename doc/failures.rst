Design failures
===============

Each failure met while THIPS was designed is kept here with its cause and its fix.

Drivers left unpowered at the top level
---------------------------------------

The first whole-circuit run had every gate line at 0 V and no current in the arrays. ngspice 45 reads a node of an instance line with more than 100 nodes as the .param of the same name, and the drivers' instance has 122 nodes, so its ``vdd`` node became the parameter ``vdd`` and the drivers had no supply. Instance lines of 98 nodes plus supply and ground were read correctly, and 99 were not. The supply net inside ``cells/thips.sp`` is therefore named ``vdda``. The vga bench names its supply ``supply`` for the same reason.

Co-simulation of ctrl through Icarus
------------------------------------

The first d_cosim runs of ctrl through Icarus (``simulation="ivlng"``) never advanced past the first output change. Output ports wider than 32 bits and outputs driven by a constant both hung the bridge, where a 2-bit register and a 40-bit port fed from an input did not. ``rtl/ctrl_cosim.sv`` therefore splits the outputs into ports of 9, 20 and 20 bits and copies them in ``always @*`` blocks. With that, ctrl alone stepped correctly, but inside the whole circuit the testmode bench saw its outputs late and out of order: the reading number stayed at 1 for three clock periods and the pass ended after 21 readings instead of 42. The same wrapper compiled by Verilator (``ngspice vlnggen``) gives the right sequence edge by edge, so the transient benches now load ``build/ctrl/ctrl_cosim.so``. Icarus still runs the logic testbenches and writes the words of the operating-point benches. The bridge maps a port's most significant bit to the first node of its list, which ``benches/ctrl_cosim.sp`` follows.

Transient benches four times too slow
-------------------------------------

With d_cosim in the circuit, ngspice lowers trtol to 1 for every device, and one nanosecond of the whole circuit with a 19.5 GHz tone took 30 s at reltol 1e-4. The p1db and testmode transients set ``xtrtol=7`` and reltol 1e-3, which cut one nanosecond to about 7 s.

One driver size for every gate line
-----------------------------------

With sg13g2_buf_2 and sg13g2_inv_2 on every line, the vga bench showed 1.1 degrees RMS of code-dependent phase and 0.17 dB of gain error from the array alone. The switch gates follow their sources through Cgs at 19.5 GHz, and a weak driver on a wide line lets the bit-3 group lose 0.4 dB. The driver strength now scales with the switch width on its line (2 for the half units up to 16 for bit 3), and the array's own error fell to 0.16 degrees and 0.03 dB.

Switches too narrow for the buffer current
------------------------------------------

Steering switches of 2 um (gm/ID 7.5) met the 50 mV saturation margin at 1.7 mA per buffer device but not at 2 mA. They were widened to 2.6 um, which raises the steering node by about 33 mV for 0.6 dB of gain.

Switch count summed as a logical OR
-----------------------------------

The first steering table of the ac bench showed 17 switches on at an output where 19 units were conducting. The count added numpy booleans, and numpy's sum of two booleans is their OR. The count now takes integers, and ``tests/test_ac.py`` counts every code of the table from synthetic gate voltages.

Recovered phases compared through an undefined mean
---------------------------------------------------

The first recovery removed the circular mean of the recovered phases and of the AC phases separately. Eight states spread evenly over the circle have a mean vector of almost zero, so that mean was undefined, and a synthetic pass gave 3.5 degrees of error where none was present. The recovery now removes the circular mean of the differences between the two.

Lattice all-pass sections loaded by the buffer gates
----------------------------------------------------

The QAF was first sized as two rsil and cap_cmim lattice sections at wRC 2.41 and 0.41 that take the buffer gate capacitance into their C. Each buffer gate measured 1.4 mS in parallel with 76 fF at 19.5 GHz, which turns a section's (1 - sRC)/(1 + sRC) into (1 - sRC)/(1 + sR(C + Cg)), a low pass. Large capacitors would keep it an all-pass only with R of 20 to 30 ohm and a 10:1 match that loses most of the gate swing. A differential shunt inductor across each output pair now tunes the gate capacitance out at 19.5 GHz, so both sections stay all-pass there and the phase still follows rsil times cap_cmim. The remaining gate loss moved the sections to wRC 2.9 and 0.54 in ngspice.

I/Q balance at ff_cold
----------------------

An earlier QAF (R_I 291 ohm, R_Q 163 ohm) showed 0.66 dB of I/Q balance at ff_cold. Lowering R_Q against R_I keeps the balance flat as rsil moves, and the worst balance is now 0.34 dB.

Inductor model not found
------------------------

The first whole-circuit run stopped with "unknown subckt inductor". Listed as a cell, the inductor was never reached from a deck, because its only instances are inside the QAF, and signoff supplies only the cells that a deck reaches. The inductor model is now given to every run through the configuration's spice.include, as a model of a device that the kit does not have.

Detector gates fed through coupling capacitors
----------------------------------------------

With the square-law pair AC-coupled from the core outputs (cap_cmim and rppd to a bias), the nonlinear gate capacitance moved the gates' mean voltage when the amplitude stepped, and a reading was still 12% off 3 ns after a step. The pair's gates now take inp and inn directly, and a replica pair shares the fixed tail. A capacitor on the replica's common-mode node then let the tail step couple in through Cgs for about 1.6 ns, and it was removed. The shared tail-bias line kicked through Cgd and gave 0.1% of overshoot at ss_cold, which 1.35 pF on that line removed.

Detector settling past 1.5 ns with wire loads
---------------------------------------------

Three cascoded DC gain stages settled in 1.5 to 1.6 ns once the estimated wire loads were added. Four stages with rebalanced sizes settled in 1.16 to 1.41 ns over the corners. The matched RC gate feeds that cleared the test-mode readings (see "Detector gates fed through coupling capacitors") then slowed them to 1.58 ns at ss_hot and 1.57 ns at ss_cold, and the square law of that first cut departed by -5.7 to -6.4% at its own level of 25 mV (CI run of commit 6f9c3c1).

Bias reference current low
--------------------------

The first beta multiplier resistor of 1.6 kohm gave 69 uA at tt against the 80 uA that the buffer mirrors need. 1.4 kohm gives 80 uA.

RF gain stage of the detector
-----------------------------

The detector was planned with an RF gain stage ahead of the square-law pair. A pseudo-differential stage of 0.76 mA gave 1.3 times at its drains and 1.18 times into the pair, a tailed pair of 0.3 mA lost 1 dB, and one of 0.6 mA gained 2.3 dB. Into the pair's 20 fF gates the gain would fall below unity, so the stage was left out and its current went into DC gain after the pair.

Detector square law and settling
--------------------------------

Three designs of the detector have missed its square-law row (5%) and its settling row (1.5 ns):

1. Four DC gain stages after the pair, with no RF gain: -5.7 to -6.4% of square law at its own level of 25 mV and 1.58 ns of settling (CI run of commit 6f9c3c1). Its output noise buried the readings (see "RF gain stage of the detector" and "Detector offset under mismatch").
2. Tuned MOS gain stages ahead of an 80 um square-law pair, tried during the redesign that followed: -18 to +24% of square law over the corners and 2.6 to 3.9 ns of settling. These figures were taken from detector bench runs outside CI, which were not kept, and the open-items list of commit 036cc5a records them.
3. Three npn13G2 stages at a loaded Q of 2 to 3 on a weak-inversion bias ahead of a 40 um pair (commit 01fd560 and after): -13.0% at ff_cold, -9.5% at ss_hot_fastrc, -6.5% at tt and -5.6% at ss_cold against 5%, -18.9% in the worst of 30 mismatch samples, and 1.79 ns of settling at ff_cold (CI run of commit b1747a9). The RF gain to the pair's gates spreads by about 4 dB over the corners and is highest at ff_cold, where the swing passes the pair's overdrive and the pair clips at the crest. The first stage's base bias (97 fF and 1.7 kohm, 0.17 ns) and the tail-bias nodes, which the rectified signal moves, set the settling.

Detector offset under mismatch
------------------------------

The detector's DC gain follows the rectifying pair without any offset correction. In 20 mismatch samples at tt the pair's output offset had a sigma of about 14 mV against a signal of about 30 uV at 2.5 mV of input, and out - ref spanned -575 to +538 mV, so most samples sat at a rail. The detector that replaced it puts about 28 dB of RF gain ahead of a pair of larger area and has no DC gain after the pair, so the offset stays at a few millivolts. In 10 mismatch samples at each of ss_cold, tt and ff_cold the dark reading stayed between -20 and -1 mV and the floor held in all 30 (detector bench in the CI run of commit 282ec6e).

Operating point diverging in the detector
-----------------------------------------

Every operating point of the whole circuit fell back to gmin stepping, about 2.5 s an op at tt and far more at ss_cold with mismatch, where source stepping and the transient fallback were also needed. Removing one block at a time showed that the circuit without the detector solves directly, also at ss_cold with mismatch. From an all-zero start, the common-source nodes of the detector's pairs (the shared tail ``s`` and ``t1`` to ``t4``) leave the supply range during Newton's first iterations, and the OSDI models have no voltage limiting to pull them back. The benches built on an operating point set a .nodeset on those five nodes at their typical values until the detector was redesigned. The present detector has no such tails and no nodeset, and its operating point solves directly at tt, ss_cold and ff_cold (see "npn self-heating in the first Newton steps").

npn self-heating in the first Newton steps
------------------------------------------

At ss_hot and ss_hot_fastrc the operating point of the detector alone, and of the whole circuit, needs ngspice's gmin stepping, though no bench reaches the transient fallback. Removing one block at a time showed that a single npn stage is enough, and that the same stage with self-heating switched off (selft=0) solves directly. A lone npn13G2 with its base and collector held by sources (tests/cases/npn_hot_op.sp) does the same: above about 65 C ngspice prints "The temperature limiting function received NaN" and hands the operating point to gmin stepping, with any number of Newton iterations (itl1 up to 2000 was run); at 27 C, or with selft=0, it solves directly. ngspice's first Newton step puts every junction at its critical voltage, where each transistor carries about 18 mA whatever its size, and the thermal node of the VBIC model (about 11 kK/W at Nx=1) takes that as hundreds of kelvin; Nx of 2, 4 and 8 did not help. The case stays in the tests, which fail if a later ngspice solves it directly. Gmin stepping ends on the true operating point: at 85 C the lone transistor settles at 0.576 mA with its self-heating, against 0.510 mA with selft=0 (ngspice on tests/cases/npn_hot_op.sp at commit 34d6a5a). It is a limit of the simulator that the design lives with, not a fault of the circuit or of the sign-off: the benches accept gmin stepping at the hot corners, no bench reaches the transient fallback, and the case stays in the tests.

At ff_cold the same self-heating made 13 of the 32 codes of the ac bench need gmin stepping, without the NaN: Newton converged there, but in 100 to 300 iterations. The configuration's ngspice options now allow 300 (itl1), and every operating point of the ac bench at ff_cold solves directly. The mc bench at ss_cold with mismatch still needs gmin stepping in two of three samples tried, with the NaN at -40 C; selft=0 solves the same deck directly.

Ideal reference current in the vga bench
----------------------------------------

Every operating point of the vga bench needed gmin stepping at every corner, also with the gates held by sources and without the drivers. The bench's buffer stand-in took its gate voltage from an ideal 80 uA source into a diode-connected 2 um device: from the zero start the diode has no conductance, so Newton's first step put the node at tens of megavolts, and the PSP model has no limiting to pull it back. The stand-in now takes vbuf from the bias block, at the same 80 uA per 2 um, and every operating point of the bench solves directly. The steering-current spread, which had read 0.003 uA, now reads 1.4e-5 uA at tt: the larger figure was the residue of gmin stepping.

P1dB bench read 1.3 dB under the ac bench
-----------------------------------------

The p1db transient stepped the input every 10 RF periods with method=gear and steps of up to 3 ps, about 17 points an RF period, and its small-signal gain at code 0 and tt was -19.99 dB against the ac bench's -18.68 dB. A convergence run at -30 dBm showed that the steps had settled within 0.003 dB after 0.8 ns and that the integration was at fault: gear at 3 ps damped the Q 17 gate tanks by 1.31 dB, gear at 1 ps by 0.12 dB, and trap at 1.5 ps by 0.06 dB. The p1db and testmode transients now use trap at 1.5 ps with reltol 1e-3 and xtrtol 7.

Second state of a sweep compressed too late
-------------------------------------------

After the +10 dBm top of a sweep the bias and the gate feeds give back about 0.15 dB of gain over tens of nanoseconds, so a state swept second in the same run reached its compression point too late. Each state now has its own transient from the operating point.

Gain spread under mismatch
--------------------------

In 40 mismatch samples at ss_cold the mean gain spread with a sigma of 1.37 dB while the RMS phase stayed under 1.63 degrees. Ten samples with the mismatch of one suspect switched off at a time showed the cause: the 2 by 0.13 um reference diode sat inside the beta-multiplier loop, and its offset moved the buffer current by 24% (sigma). The beta multiplier now runs on long channels (6 by 4 um and 24 by 4 um at 20 uA) apart from the buffer reference, which takes 240 uA in three 2 by 0.13 um instances. The sigma of the mean gain fell to 0.41 dB in 40 samples. The bias block then drew 288 uA at tt and 417 uA at ss_hot_fastrc (bias-block runs outside CI on the circuit of commit 8858a05), over its first budget of 0.3 mA.

Output pole left out of the gain budget
---------------------------------------

The first gain target of -12 dB at tt counted the buffer transconductance and the steering-node pole but not the output node. The budget bench measured 335 fF on each output with the first-cut detector: 209 fF from the two arrays (their switch drains and the 40 fF wire load) and 121 fF from the detector's gate feeds. With the 66 ohm load that is a pole at 7.2 GHz, which cost 9.5 dB at 19.5 GHz. The present detector loads each output with about 13 fF, and the output pole costs 6.9 dB at tt.

S vectors missing from a limited save
-------------------------------------

The budget deck limited its saved vectors with .save, and its .sp then wrote no S vectors, because ngspice keeps a .sp's S, Y and Z vectors only when every vector is saved. The deck issues `save all` before each .sp and clears the list before the next word.

Drain bus beside an out bus
---------------------------

The first drawing of vga_core ran each half's bus channel as out bus, I drain bus, shield, Q drain bus, out bus, with the source strips of both devices reaching down or up to their out bus. LVS matched at once, but the ac bench at tt on the extracted array gave 7.5 degrees RMS and 1.19 dB RMS (0.39 degrees and 0.23 dB on the schematic without wire loads), and a mean gain of -19.2 dB against -16.1 dB. The extracted netlist showed why: each drain bus ran 0.4 um from one out bus along the whole array, so dip coupled 28 fF to outn and only 14 fF to outp. That difference is a path around the switches that every state shares, which is a code-dependent phase error, as the review had warned for the I to Q coupling. The out buses now lie over their own devices (no source strip beside a drain strip outside the devices), and grounded shields separate every drain bus from every out bus: the out-coupling imbalance of each drain bus fell to 0.2 fF or less, and the ac bench at tt gave 0.59 degrees and 0.24 dB RMS.

I to Q coupling through the crossing drain strips
-------------------------------------------------

With the I and Q drain buses in one channel between the two devices of each half, every unit's drain strip runs through the channel and crosses the other array's bus. The extracted coupling between dip and dqp was 2.75 fF against the 2 fF of the layout rule, and neither a 1 um shield between the two buses nor narrower buses (2.14 fF) brought it under: the crossings, not the run of the buses, made it. The Q drain bus now runs above the outer device, so only the Q units' inner drain strips cross the I bus: 1.26 fF.

Wiring capacitance over the estimate
------------------------------------

The schematic carried 40 fF of estimated wiring on each out net and 20 fF on each steering node. The drawn array has 68 fF on each out net and 39 to 43 fF on each steering node, of which 30 fF and 23 fF go to the grounded shields and the substrate, and about 25 fF between each out net and the four drain buses through the devices' own strips. The mean gain at tt fell from -16.6 dB (schematic with the estimates, CI run of commit 282ec6e) to -17.6 dB on the extracted array. The out buses were narrowed from 1.0 to 0.6 um and moved 0.8 um or more from the shields, the drain buses narrowed to 0.25 um, and the column pitch cut from 2.6 to 2.4 um; before that the out nets carried 100 fF.

DRC of the first drawing
------------------------

KLayout's deck refused the first drawing for two rules. The via pads were 0.31 um squares of Metal2, under its 0.144 um2 minimum area (M2.d): they are now 0.4 um squares, and 0.24 by 0.64 um on the gate tracks, where a square pad came within 0.18 um of the next track (M2.b). And with substrate taps only at the two ends of a 114 um row, switches lay more than 20 um from a tap (LU.b): a tap now runs along the array's axis of symmetry, between the two halves.

Switch margins probed by device name
------------------------------------

The vga and ac benches read the saturation margin of every conducting switch from its instance, @n.xvga.xi0.xa.nsg13_lv_nmos[vdss]. The extracted netlist names its devices X0 to X335, one for each finger, so the extracted run stopped with "no such device". Each bench now holds one replica of an on switch of each of the four kinds (drain bus to out bus) per array, outside the array, with sources copying the two nets' voltages and its gate at the supply: all conducting switches of one kind share those voltages, so the replica reads their VDS and VDSsat. On the schematic the replicas gave 205.2 mV against 206.3 mV from the instances at tt.

Fingers simulated one by one
----------------------------

Magic extracts each finger of the switches' two-finger PCells as a transistor of its own, so the first CI run with the drawn array simulated 336 transistors for its 160 switches and 16 dummies. That run (commit 6df7682, SIGNOFF FAIL) took about 40 minutes: each testmode transient ran 25 minutes against 17 to 19 before, and each mc sample 1.2 minutes. It also moved two rows. The mean gain's sigma over the 40 mismatch samples at ss_cold rose to 0.59 dB against 0.41 dB (row gain_spread), and the gain fell by 0.5 dB more than the wiring explains: a finger simulated alone carries up to a fifth more gate capacitance than it has in its device. The benches now simulate Magic's netlist with the fingers of each switch joined into one device of ng=2 (thips/fingers.py, the configuration's extracted netlist), with all its capacitors. At tt, code 0 then read -17.05 dB against -17.57 dB finger by finger, a 6 ns stretch of the testmode transient took 58 s against 96 s, and the 40 mc samples at ss_cold gave a sigma of 0.43 dB.

Buffer headroom with the bias block
-----------------------------------

Once the vga bench took its buffers' bias from the bias block instead of an ideal 80 uA, the buffers' saturation margin with the signal present at ss_hot_fastrc fell to 49.5 mV against the 50 mV of row vga_headroom (127 mV with the ideal reference). The bias block gives the buffers 45% more current there than at tt, and the steering nodes then sit lower. The buffer reference was cut from 240 to 228 uA (xp3 from 156 to 148 um), which gave 60.1 mV at ss_hot_fastrc.

CI past 30 minutes with the drawn array
---------------------------------------

The first CI run with the extracted array took about 40 minutes. Its testmode transients started about 13 minutes into the run, after the ac, p1db, power and 40 mc runs whose rows come first in the specification's order, and then ran 25 minutes each with the fingers simulated one by one. Starting five more runs than cores (signoff run -j 13), so that the testmode runs would begin sooner, did not help, because the 40 mc runs still stood ahead of them and every run was slowed: 2237 s. The run was brought to 1618 s by joining the fingers (a 6 ns stretch of the testmode transient in 58 s instead of 96 s; ngspice spends 85% of it evaluating the 450 transistors), by the trapezoidal limit of 2 ps in the p1db and testmode transients (0.11 dB from the AC in the convergence run, against 0.06 dB at 1.5 ps), by KLU in those transients (a tenth faster, with the same readings to a nanovolt), and by running both configurations side by side.

Clock period of zero in the flow's synthesis
--------------------------------------------

The stock flow finds the clock period that it hands to ABC by matching a ``set clk_period`` line or a literal ``-period`` in the SDC. With ``-period $period`` its synthesis log read "Setting clock period to 0", so ABC mapped ctrl for delay alone. The SDC now sets ``clk_period`` to 2.0, and synthesis reads 2000 ps.

Negative setup slack on the phase-to-gate path
----------------------------------------------

The combinational path from phase to the gate lines is seven logic levels plus port buffers, 1.21 ns at the slow corner with the derate. With 0.4 ns of port delay on both its ends and 10 fF loads, the flow's repair gave up (RSZ-0062) at -0.11 ns of setup slack at the slow corner, and with 0.2 ns on the gate lines and a uniform 60 fF load at -0.063 ns. No register receives a gate line, only the drivers' buffer stage, so the gate lines now keep 0.2 ns and each carries the input capacitance of its own driver (14 to 70 fF). The setup slack at the slow corner is then +0.076 ns.

A Python without yaml in the flow
---------------------------------

The flow reads its defaults through ``$(PYTHON_EXE) scripts/defaults.py``, and its stage scripts run ``python3`` from PATH, both needing yaml. Under make the project's virtual environment comes first on PATH and has no yaml, and the flow printed ModuleNotFoundError and carried on with empty defaults. flow/run.sh now takes the virtual environment off PATH for the flow, hands that python3 to the flow as PYTHON_EXE, and stops first if it can't import yaml.

The flow's hold report mixes its corners
----------------------------------------

The flow's own final report gives 0.1829 ns of hold slack, a figure that combines the slow and fast corners, where the fast corner alone gives 0.1888 ns. The flow bench therefore times each corner in its own OpenROAD session with only that corner's Liberty, the committed SDC and the flow's parasitics.

Noise source away from 290 K
----------------------------

The noise figure is defined with the source at 290 K, but ngspice holds every resistor at the circuit's temperature. A matched 6 dB pad at ``.temp 85`` gave a noise factor of 4.37 instead of 4.00 with ``temp=16.85`` on each resistor, and zero noise everywhere with ``dtemp={16.85-temper}``. The noise bench now reads the temperature back at the operating point and alters the source resistors' ``dtemp`` so that they sit at 290 K. The pad test (tests/cases/noise_pad.sp) holds this at 290 K and at 85 C.

Vectors written against the wrong scale
---------------------------------------

In the detector's law sweep, ``wrdata`` of vectors made with ``let`` after a transient wrote them against the transient's time scale, with thousands of rows of garbage. The sweep now prints one ``echo`` line for each level. In the noise bench, ``setplot previous`` after ``noise`` reaches the spectrum only while no summary of contributions is asked for, since such a summary adds a plot.

Model transient stalled on a stepped input
------------------------------------------

The first Verilog-A model chained ``ddt`` through the QAF, the buffers and the weights, so the drive's third derivative entered it, and the stepped-power run of the records stopped with "timestep too small" at its first step. Each signal along the path is now carried with its quarter-period copy, so that a complex gain is a sum of the two and only the input is differentiated.

Model compression from a DC sweep
---------------------------------

The buffers' DC transfer put the 1 dB gate amplitude at 690 mV, which gave the model an input P1dB of 5.24 dBm at tt against 7.54 dBm from the p1db bench. The compression parameter now comes from a stepped-power run of the path in state 4, which reproduces the bench's gains step by step (7.55 dBm).

Detector law of the model
-------------------------

A law of the form k p / (1 + c p), with p the squared output amplitude, departed by -11% at 9.4 mV, where the detector's readings depart by -6.4%: the readings are flat to about 7 mV and then compress sharply. The model takes a law with a knee and an order, fitted within 0.55%.

Inductive input in the model card
---------------------------------

At ss_hot the path's input impedance is 88.5 + j4.96 ohm, which the model's capacitive input branch would have taken as a negative capacitance, unstable in a transient. It was seen in the card before a transient ran. The input is now an inductor branch where it is inductive, and the card refuses an inductive output network.

Model runs on two threads
-------------------------

Outside signoff, without its start-up file, ngspice ran the records and the compiled-model tests on two threads. A ``.spiceinit`` with ``num_threads=1`` now sets one thread for them.

A half-width bit group below the phase limit
--------------------------------------------

The planted fault that halves the units of the I array's bit-2 group moves the model's RMS phase error at tt from 0.58 to 2.46 degrees (the transistors read 2.45), far inside the specification's 8 degrees. The model's own phase row therefore holds typical to the steering arrays' share of the phase budget, 2 degrees, and a row on the model's half-group weights (0.09% of full scale against 1%, 5.9% with the fault) stands beside it.

Two drawings of vga_core at once
--------------------------------

In the CI run of commit 40c9d10 the planted fault i_bit_half_width was not judged: its patched copy and the copy of the fault q_gate_line drew vga_core at the same time, and the kit's PCell library, which writes each preprocessed PCell module under a fixed name in the temporary folder and deletes it after loading, found its file deleted by the other drawing. layout/vga_core.py now gives the library a temporary folder of its own.

CI over 30 minutes with the model fault
---------------------------------------

The same run took 1703 s, and the model fault, judged after the benches, would have added the model bench's 3.5 minutes on its own. In 30 of the 40 mc samples at ss_cold every word's operating point failed Newton's 300 iterations before gmin stepping solved it, and raising the limit to 1000 or 3000 iterations did not help. The mc deck now goes straight to gmin stepping (sample 2: 31 s against 94 s, the same S-parameters within 2e-10), and the model bench runs its compression transient and the transistor circuit beside its other block runs (2.0 minutes at tt against 3.5, with the same figures).

Gate word held by a stopped clock
---------------------------------

ctrl's gate word followed test_seen, a flop of test on clk. A logic bench case that ends a pass, stops the clock and lowers test left the word on the dark reading (9999999999 against the phase word 9ff999f999), so the element passed no signal and ignored phase until an edge or a reset. Clearing only the multiplexer was not enough, because running and done stayed set, and the next pass either never started or resumed with its old stride and no dark reading. While test is low the sequencer is now held in reset, asserted asynchronously and released through two flops on clk, and test itself gates the multiplexer. The dark reading therefore starts on the third rising edge after test rises. The planted fault registered_exit restores the flop on the multiplexer's select, and the logic bench fails it (14 failed checks with the final select, make logic on a patched copy of commit 7d948bb).

Reset missed at time zero in Icarus
-----------------------------------

With the synchroniser cleared by rst_n and test together, the logic bench counted three outputs unknown in reset: test was low from time zero, so the clear was low before the flops waited on its edge, and rst_n falling later made no edge. The hardware reset is a level and has no such hazard. The testbench now starts with test high and lowers it together with rst_n. Verilator, which the transient benches run, starts its flops at zero.

Setup slack lost to the merged multiplexer
------------------------------------------

The first flow run with the synchroniser missed setup at the slow corner by 0.0196 ns on the phase decode, and the exit from test mode took 1.25 ns from test to a gate line. Synthesis had merged the select into the decode, and each gate line left through a port buffer. Without the output port buffers the setup slack was still -0.002 ns, with test now on the worst path through an or4. The multiplexer is now a module that synthesis keeps whole, so the select reaches each line through one mux2. The setup slack at the slow corner is 0.1162 ns, and the exit takes 1.009 ns at the slow corner and 0.436 ns at the fast one.

Derate measured on a path without delay
---------------------------------------

flow/slack.tcl measured the derate on each corner's worst hold path, which became the synchroniser's hop from one flop to the next. That path has no cell or wire delay after the clock-to-output, and the ratio of its derated to its plain delay stopped the script with a domain error. Each side now takes its worst path with more than 10 ps of data delay.

Exit from test mode over 1 ns with paired gate lines
----------------------------------------------------

The exit from test mode, from test falling to a gate line, took 1.009 ns at the slow corner against its budget of 1 ns (flow/run.sh at commit 5d6be47), through the input buffer, the select gate, a chain of three buffers for the select's fanout of 40 and a mux2. Within each group of four gate lines the outer two carry the same function and so do the inner two, so the multiplexer was cut to 20 lines that each drove two ports. Synthesis kept the 20 multiplexers, but its pass-through step put a buffer between the two ports of each pair, the placer buffered the multiplexers of the heavy lines, and the select still went through two buffers: the exit took 1.027 ns at the slow corner and 0.439 ns at the fast one (flow/run.sh on commit 5d6be47 with the lines paired, not committed). The pairing was dropped; test now selects alone.

Exit from test mode with a select gate per group of lines
---------------------------------------------------------

Five copies of the select gate, each in a module kept whole in synthesis and driving the multiplexers of eight lines, took the buffer chain off the path, but the flow left each gate an and2_1 with a buf_8 behind it, and the input buffer of test, a buf_1, drove six gates. The exit took 0.978 ns at the slow corner and 0.414 ns at the fast one (flow/run.sh on commit 5d6be47 with the copies, not committed), 22 ps inside the budget. The exit path has 0.3 ns of slack against the clock, so the flow does not size it. test now selects alone.

Exit budget in the SDC
----------------------

A late input delay of 0.8 ns on test, which would have left the path from test to the gate lines 0.9 ns of the period, made the flow miss setup at the slow corner by 0.1892 ns (flow/run.sh on commit 5d6be47 with that delay, not committed). The worst path was test rising, through the select gate and two buffers, to a mux2_2 whose falling output drove the 70 fF of a bit-3 line in 0.461 ns, and the flow has no larger mux2 to size it to. The SDC keeps the inputs' 0.4 ns; test now selects alone, and the test word is the dark one from test rising until the pass starts.

Tank alone short of the mean-gain row at ss_cold
------------------------------------------------

With 0.25 nH (q 17) from each output to vdd and 2.25 kohm of rppd across the outputs, the ac bench read a mean gain of -11.77 dB at tt and -14.51 dB at ss_cold against -14.5 dB (signoff sim of the ac bench at both corners, on the tree of commit 34d6a5a with that load), +5.6 dB over the 66 ohm load, where an earlier trial of a centre-tapped 2 x 0.18 nH tank on a copy of the first-cut circuit had read 7 dB (recorded at commit 40c8550) with the first-cut detector. A scan of the inductor from 0.15 to 0.32 nH in the budget bench put the best at 0.27 to 0.28 nH, only 0.02 dB above 0.25 nH, so the tank was centred. The budget bench showed why: each output sees the 50 ohm port in parallel with 357 ohm of tank (the inductor's own 520 ohm at q 17 and the rppd), 510 ohm of the arrays' output and 1.75 kohm of the detector, 39.7 ohm in all at tt, while the buffer gm at ss_cold is 12.4 mS against 15.0 at tt. The rppd across the outputs was raised to 4.95 kohm (+0.17 dB), and the buffer reference was changed (next entry), which gave -11.36 dB at tt and -13.99 dB at ss_cold (commit 9748fff).

Buffers short of headroom at the input P1dB level
-------------------------------------------------

The vga bench's margin with the signal at -12 dBm (112 mV peak differential at each buffer pair) read 18.2 mV at ss_hot_fastrc against 50 mV, 73.7 mV at -20 dBm (signoff sim of the vga bench at ss_hot_fastrc, tree of commit 34d6a5a with the tank). The buffers limit it, not the switches (426 mV): the steering node sits one switch VGS (0.776 V) below the 1.14 V gate line, and the buffer's VDSsat is 0.254 V at 2.39 mA a device, while the constant-gm reference gives 1.20 mA at ss_cold, where the gain is least. Cutting the reference by 15% gave 48 mV but cost 1.1 dB at ss_cold (code 0, budget bench), and switches 1.5 times wider gave +60 mV for -0.6 dB on the schematic but need a new drawing. The buffer reference now takes 165 of its 242 uA at tt through a 3.3 kohm rppd from vdd, whose current follows the supply rather than the corner (120 to 145 uA at 1.14 V), and the rest from the core: the path current runs from 5.03 mA (ss_cold) to 7.46 mA (ss_hot_fastrc) instead of 4.80 to 9.55 mA, and the margin at -12 dBm reads 69.2 mV at ss_hot_fastrc (commit 9748fff). A bias core left at zero current no longer shows in the reference diode's current, so the startup bench prints the core's own current, held by a row.

Inductive output in the model card
----------------------------------

With the tank the arrays' outputs are inductive at 19.5 GHz at tt (the dark word's y_out is 2.87 mS at -24.6 degrees), and the model bench stopped with "y_out is inductive, which the model can't make" (signoff sim of the model bench at tt, commit 9748fff). The model's output shunt is now an inductor where it is inductive, as its input already was, and the compiled-model tests cover that case by .sp and by a compression run.

Stretch mean gain of -8 dB
--------------------------

One attempt was made on copies of commit 680addf, with the schematic of vga_core (signoff sim of the ac, budget and vga benches with --schematic), where the tree itself reads -11.20 dB of mean gain at tt against -11.36 dB on the extracted arrays. Halving the reference units (two units an array instead of four) gave -10.32 dB at tt. With the buffer reference also raised by 9% it gave -9.88 dB, and with one reference unit an array, drawn as two half units, -9.45 dB at tt and -11.97 dB at ss_cold. On the schematic the tank then centres at 23.1 GHz, and the budget bench puts 0.45 dB of its code 0 in the detuning, so a re-centred tank on the extracted arrays would reach about -9.4 dB at tt. Each step spends the buffers' headroom at the input P1dB level, which reads 69.2 mV at ss_hot_fastrc in the tree: 49.8 mV with two reference units, 36.2 mV with the current raised as well, and 27.9 mV with one unit, against the 50 mV row. Fewer reference units give each remaining switch more of the buffer current, so its VGS rises and the steering node falls. What is left at tt in the last attempt (code 0) is the buffer gm of 15.8 mS into 40.2 ohm (-3.9 dB), the steering node (-3.1 dB, of it -1.5 dB at the buffer drain, where the capacitance is the buffer's own and its wire's, and -1.1 dB already at 1 GHz, half of it the cancelled reference), the QAF (-1.4 dB) and the input (-0.5 dB). Reaching -8 dB needs about 1.5 dB more of buffer gm, about 25% more current, which the headroom at ss_hot_fastrc does not allow without wider switches and a new drawing of vga_core. Nothing of the attempt was landed.

Test mode with the detector sized for the resistive load
--------------------------------------------------------

With the tank the path gains about 5.6 dB, and the detector, whose RF gain was sized for the resistive load, reads 34.0 mV above dark for ref_i alone at ff_cold. The testmode bench there recovered the phases within 88.1 degrees RMS against 4 degrees, with a reference angle of 83.8 degrees (signoff sim of the testmode bench at ff_cold, commit 54c7a96). The detector bench at tt, whose levels are fixed, reads as before (law -6.5%, floor 1.65 mV, settling 1.43 ns). The detector's RF gain must fall by about the path's rise before the testmode row can hold, and it was cut (see the next two entries).

Detector gain cut in the wrong stage
------------------------------------

The output tank raises the path gain by about 6 dB, and the detector's RF gain must fall by as much so that the swing at the square-law pair does not grow. The square law at the largest reading is the small difference between the RF stages' expansion at large swing and the pair's compression, so the place of the cut matters. Three placements were run on the detector bench of commit 0e6207d with both levels raised by 6 dB (2.29 and 19.2 mV). Halving the second stage's rppd shunt (650 to 300 ohm) cut 6.3 dB, but the second and third stages then took twice the swing and compressed: the law read -12.3% at tt, -13.4% at ss_cold and -18.3% at ff_cold, against -6.5, -5.6 and -13.0% before. A 15 fF coupling capacitor in place of 97 fF, a divider against the first stage's input, cut only 5.2 dB and read -10.8% at tt and -20.3% at ff_cold, with no faster settling. Halving the first stage's shunt (0.9 to 0.45 kohm) cut 5.3 dB, and the 0.7 dB of extra swing took the law to -10.9% at tt and -19.4% at ff_cold. The cut is therefore made in the first stage's shunt alone, which leaves the later stages at the swing they had.

Detector gain cut by the same amount at every corner
----------------------------------------------------

A first-stage shunt of 0.41 kohm of rppd (commit c547a68) cut the RF gain by 6.0 to 6.2 dB at every corner. The tuned load raised the path's mean gain by 4.6 dB at ss_hot, 4.8 dB at ss_hot_fastrc, 6.1 dB at tt and ss_cold and 7.5 dB at ff_cold (ac bench, extracted arrays), because the old gain rested on an rppd load and the old buffer current on the bias core, and the new gain rests on the port. With that cut the smallest test-mode reading at ss_hot would fall by 1.5 dB of swing, to about 25 times the output noise against the 30 of row testmode_noise (34.9 before, in the CI run of commit b0171f3), while the swing at ff_cold would grow by 1.4 dB. Half of the shunt is now rsil, whose 3100 ppm/K and wider process spread make the cut follow the rise: 4.6 dB at ss_hot, 5.5 dB at ss_hot_fastrc, 6.0 dB at tt, 6.8 dB at ss_cold and 7.3 dB at ff_cold (detector bench of commit 9d3a673).

Timestep too small at a clock edge on a bare resistor joint
-----------------------------------------------------------

The first testmode run at ff_cold with the detector's first-stage shunt split into rppd and rsil (merge commit ac9d809) stopped 6.975 ns into the pass, where a clock edge starts, with "Timestep too small ... trouble with node vss#branch". The same pass ran through with the shunt as one rppd resistor, and with the detector before the cut. The joint between the two resistors carried no capacitance but the resistors' own, and the pass's trapezoidal steps could not get through the edge. A 2 fF wire load on each joint, as every other node of the detector carries, lets the pass run to its end (commit 1a5901c, 1.95 degrees RMS at ff_cold).

Test-mode pass at the ff hot crossing with the tank
---------------------------------------------------

At ff, 85 C and 1.26 V with fast passives (corner ff_hot of the crossings' configuration, schematic arrays), the testmode pass with the tuned load stopped with "Timestep too small" at the start of a clock edge: at 27.975 ns in the detector's third-stage npn (xq3n) with the cut detector (commit 1a5901c), and at 19.975 ns in the same device with the detector before the cut. The tree before the tank (commit 34d6a5a) runs the same pass to its end there and recovers the phases within 7.24 degrees RMS, so the stop came with the tank and is still open. The detector bench at ff_hot reads -27.7% of square law, 1.95 ns of settling and 7.67 mA with the cut (-25.3%, 1.93 ns and 7.67 mA before, at the old levels).

Detector with a PTAT bias: attempt 1
------------------------------------

The detector was rebuilt on a PTAT core: a unit npn13G2 as a diode and an Nx=8 device with a 2.69 kohm rppd emitter resistor under a PMOS mirror, so that the core current is Ut ln 8 over that resistor. The core reads 13.95 uA at ss_cold, 20.43 at tt, 17.65 at ff_cold, 22.03 at ss_hot, 26.87 at ss_hot_fastrc and 27.55 at ff, 85 C (+58% from ss_cold to ss_hot, +56% from ff_cold to ff, 85 C, against +54% for the temperature). At ss_cold the Nx=8 device's base-collector junction is forward by 0.27 V and carries no current of note: its base current is 0.020 uA against 14.41 uA of collector current. Two npn stages (1 mA a side at Nx=2 on 78 ohm, 0.8 mA a side on 97 ohm, three times 1/gm each) drive centre-tapped tanks at a loaded Q of about 2, the second one on the gates of a 12/0.4 um pair against a 24/0.4 um replica with 3.3 kohm loads. With the earlier design's 75 fF output filter these loads settled in 2.3 to 2.9 ns, so the filter capacitors were left out. The RF tails mirror a 2 A/m, 1 um long diode: at ss_cold they sit at 0.19 V and carry 15% less than the diode's ratio (22% less at 4 A/m and 0.3 um). The detector bench at the five corners on commit 4279da9 gave an RF gain of 16.78 (ss_hot) to 18.55 dB (ff_cold), a square-law error of -5.9% (ss_hot) to -8.1% (ff_cold), a floor of 0.42 mV at ss_hot, settling of 0.85 to 1.06 ns, 2.52 to 5.10 mA and a noise ratio of 7.7 (ss_hot) to 23.1. At the crossings it drew 5.72 mA at ff_hot with -10.7% of square law, and ff_hot_slowrc had 15.95 dB of gain and a floor of 0.09 mV. The first tank peaked at 18 GHz with the worst-case npn, so the npn corner alone moved the first stage's gain by 1.3 dB, and the pair's 2 I/gm on its PTAT tail doubles from -40 to 85 C (gm/ID 21.3 at ss_cold, 10.7 at ff, 85 C).

Detector with a PTAT bias: attempt 2
------------------------------------

The first tank was centred (2.2 nH), the RF tails and their diode were given one source switch on en, and an NMOS gate on each input, whose channel is tied to en, was added to hold the input load. Off, the switch cut the detector's current at ff, 85 C from 16.9 to 1.0 uA, and the input load per side reads 25.4 to 31.2 fF on and 28.2 to 29.1 fF off (ngspice on the detector alone at tt, ss_cold, ss_hot, ff_cold and ff, 85 C), against 22.5 fF on and 8.5 fF off without the gates. A replica built of two stacked devices of four times the area (commit 4436984) lowered the output noise only from 53 to 50 uV and settled in 1.36 to 1.88 ns, so it was dropped. The detector bench on commit f21af82 gave an RF gain of 16.62 to 18.01 dB, -5.9% (ss_hot) to -7.4% (ff_cold) of square law, a floor of 0.42 mV at ss_hot, settling of 0.85 to 1.06 ns, 2.51 to 5.08 mA, a noise ratio of 7.7 to 20.4, and -10.0% at 5.70 mA at ff, 85 C, 1.26 V. Driven alone at its gates with 146 mV peak differential at tt, the pair with a replica of twice its width reads -7.0% of square law, against -3.9% with a replica of four times its width. The RF stages add about -1.2% at the largest reading.

Detector with a PTAT bias: attempt 3
------------------------------------

The replica was made four times the pair's width, with the tail raised by 1.4 and the loads lowered to 2.4 kohm (commit 479c358). The detector bench with its mismatch samples on that commit gave -4.6% of square law at tt, -2.9% at ss_hot and -3.8% at ss_hot_fastrc, but -7.1% at ss_cold, -7.4% at ff_cold and -6.3% at ff, 85 C, 1.26 V. The floor was 0.37 mV at ss_hot and 0.41 mV at ss_hot_fastrc against 0.5 mV, and the noise ratio 9.7 to 24.6 against 30. Settling (0.72 to 0.93 ns), the current (2.58 to 5.20 mA, 5.84 mA at ff, 85 C) and the RF gain over the five corners (16.69 to 18.08 dB) were met. Over the crossings the gain reached 18.45 dB at ff_hot, 1.76 dB above ss_cold, and the law read -8.1% at ss_cold_fastrc. In the 30 mismatch samples the law stayed between -8.6 and -4.3% (22 outside), the floor between 0.42 and 0.81 mV (8 below 0.5 mV), and the dark reading between -26.1 and -6.3 mV. Loads of 3.2 kohm on the same tree raised the floor at ss_hot to 0.45 mV, but the pair's drain then came within tens of millivolts of its saturation voltage at ff, 85 C, where the law fell to -14.8%.

The design stops there. The RF gain is a resistor ratio and flat, while the pair's 2 I/gm rises with temperature (gm/ID 22.5 at ss_cold, 16.7 at tt, 14.3 at ss_hot and 13.2 at ff, 85 C), so the square of swing over overdrive spreads by about 2.5 from -40 to 85 C. The square-law error is largest at -40 C and the reading smallest at 85 C, and every pair tried alone at its gates (lengths of 0.2 to 1.2 um at the same gate area, replicas of 1 to 16 times its width, tails of 0.5 to 5.7 times) lost about 6% of square law or more for each millivolt of the small reading, so none holds both the 5% law at -40 C and the 0.5 mV floor at 85 C. The output noise at dark (29.5 to 37.7 uV) comes from the pair and its tail together: a pair of four times the area with an ideal tail reads 19.5 uV against 50 uV on the same .noise run.

Detector operating point at -40 C
---------------------------------

With the PTAT core and its mirrors, the detector's operating point goes through ngspice's gmin stepping at ss_cold and ff_cold as well as at the hot corners, at every crossing (sf and fs included) and in 4 of the 10 mismatch samples at tt, and the whole circuit's does so in the ten operating points of the testmode bench's .sp step at ff_cold; at tt it solves directly. At ss_cold the first Newton step prints the self-heating NaN, but with selft=0 on every npn13G2 of the detector the operating point still needs gmin stepping, so the cause is the core's two stable states and the wide RF mirrors from the zero start, not the self-heating alone. Gmin stepping ends on a conducting operating point (core current 13.95 uA at ss_cold against 20.43 uA at tt, about what -40 C and the slow rppd corner give for Ut ln 8 over the core resistor), and no run of the detector bench (five corners, 30 mismatch samples and ff at 85 C, commit 479c358) or of the testmode bench at tt and ff_cold reached the transient fallback. The detector and detector-law benches say so in a comment.

Gmin stepping with the detector off
-----------------------------------

With test low, det_en comes from a buffer of the drivers, and from ngspice's zero start Newton's first steps take det_en through mid-rail. The detector's npn13G2 then draw current, their self-heating reads NaN ("The temperature limiting function received NaN") and every operating point fell back to gmin stepping, at tt as well: 65 of the 65 operating points of the ac bench at tt, 3.1 minutes (signoff sim of the ac bench at tt, commit 47cd6ff). The whole circuit with the detector's en tied to vss solves directly at tt. A .nodeset of det_en at 0 V in the normal-mode decks removes the gmin stepping at tt with the same figures (1.7 minutes, commit 9c699b1). The testmode bench, with test high, met the same at tt on 11 operating points (9.0 minutes, commit a1571d8), and a .nodeset of det_en at vdd gives none, with the same figures (7.1 minutes and 0.597 degrees RMS, commit 60fc261). The power bench runs both modes in one deck, so its test-mode operating point starts from the normal-mode level and steps gmin at ff_cold. At ss_hot every operating point of the whole circuit still steps gmin, with det_en at its level and also with en tied to vss, because above about 65 C the lone npn13G2 case applies whatever the device's bias (see "npn self-heating in the first Newton steps"). The ac bench at ss_hot took 3.1 minutes with the detector off against 4.2 minutes with it on, 65 of 65 operating points stepped in both. The mc deck no longer forces gmin stepping (noopiter): at ss_cold with the detector off its samples solve directly, 4 samples in 1.4 minutes against 3.0 minutes with noopiter and 1.7 minutes with the detector on and noopiter. At ss_hot, where mc has no row, noopiter is still the faster (2 samples in 2.1 minutes against 2.8), with the same figures.

Two transients in one control block
-----------------------------------

The first run of the startup bench's second part (supply up, en low, then en rising) at tt measured nothing. A vector made by let before a tran command is not found after it, because the new transient's plot becomes the current one, so the second part gives its times as numbers. A source with both a dc value and a pwl also reports "dc value used for op instead of transient time=0 value" for the transient's operating point, so en's dc value is altered to 0 together with its pwl. The bench then read 1.27 uA of detector off current, out and ref at 1.20 V, and a start of 47 ns at tt.

Model bench with the detector's enable
--------------------------------------

The model bench at tt stopped with "incomplete or empty netlist" in its run of the detector alone (commit a1571d8), whose instance still had the detector's port list from before en. The instance now ties en to the detector's supply, as the detector bench does, and the bench reads 0.569 degrees RMS of model phase at tt (commit f951ddb).

Longer trapezoidal steps in the testmode pass
---------------------------------------------

The testmode bench takes about 10 CPU minutes a corner, nearly all of it in its 91 ns transient. At tt that transient took 46227 accepted points and rejected none, 3.0 Newton iterations a point, 13.8 ms a point and 85% of its 637 s in device evaluation (signoff sim of the testmode bench at tt, commit 6e40141), so the 2 ps largest step held every step and the tolerances none. Trapezoidal integration lowers every resonance by about (ωh)²/12, 0.5% at 2 ps and 2% at 4 ps at 19.5 GHz, and the tanks of the path and of the detector lose gain with it. Against a 0.5 ps reference at tt (make testmode-convergence, commit 5e936bc), 3 ps recovered the phases within 1.76 degrees of the reference and read up to 7.9% low in 0.69 of the CPU of 2 ps, and 4 ps within 3.09 degrees and 15.5% low in 0.61. The 2 ps pass itself is 0.76 degrees and 3.1% away, and recovers 0.60 degrees RMS against the AC phases where the reference recovers 0.82. Over the first four readings the RF output fell by 0.25 to 0.39 dB from 2 to 4 ps (13 ns runs of the same deck), so most of the loss is in the path's tanks and not in the detector's. An abstol of 1 nA with a vntol of 10 uV left the iterations unchanged, and a reltol of 5e-3 saved 5% of the time. The pass keeps its 2 ps steps.

A pass of 1 ps steps on the same circuit, outside that record, recovered the phases within 0.14 degrees of the reference and read within 0.55% of it, at 1.9 times the CPU of the 2 ps pass run beside it.

Detector with a PTAT bias: floor and noise
------------------------------------------

The detector of commit 479c358 read a floor of 0.37 mV at ss_hot and 0.41 mV at ss_hot_fastrc against the 0.5 mV row, and a noise ratio of 9.7 to 24.6 against 30 (29.3 in the testmode bench at tt). A .noise run of the detector bench at tt with the contribution of each device put 74% of the output noise power (34.4 uV, 1 Hz to 10 kHz) in the pair's flicker noise, 19% in the replica's and 5% in the PTAT mirror's diode, so the ratio could only rise with the swing on the pair's gates and the pair's gate area. The swing runs into the square law at -40 C. Loads of about 1 kohm and 400 ohm on the two tanks alone gave 4.9 dB more RF gain, a floor of 1.04 mV and a noise ratio of 27.5 at ss_hot, and -18.1% of square law at ss_cold. A pair of 10.8/0.72 um on the same current read a law of +5.7% at ss_cold, so the longer channel expands where the 0.4 um pair compressed. With the PTAT tail the pair's current still fell by a third from tt to ss_cold, and at half that current and with the tanks' higher loads its law went to -20.3% at ss_cold.

The pair is now 10.8/0.72 um (7.8 um2 a device against 4.8 um2) against a replica of 43.2/0.72 um, with 3 kohm and 1.5 kohm loads. Its tail takes its reference from vdd through a 15 kohm rppd and a PMOS switch on en instead of the PTAT mirror, about 43 uA at tt, so that the pair's current no longer falls at -40 C. The two tanks have 1 kohm and 500 ohm shunts (loaded Q about 3) on 1.8 and 0.94 nH. Among the values tried (2.2 nH for the first tank, 0.88 to 0.96 nH for the second), these gave the smallest spread of RF gain that kept the law at ss_cold within about 11%. The detector bench with its mismatch samples (signoff sim of the detector bench at the five corners with -j 2, commit 5d68fe6, whose netlist is that of commit 4636fa4) gave:

=====================  ==================  =====================
Figure                 Five corners        30 mismatch samples
=====================  ==================  =====================
Floor                  0.77 to 1.22 mV     0.80 to 1.33 mV
Noise ratio            36.2 to 55.3        34.1 to 58.9
Square law             -10.8 to +4.4%      -17.1 to +6.5%
Settling               0.87 to 1.31 ns     0.92 to 1.16 ns
Current                2.53 to 4.99 mA     2.23 to 4.23 mA
RF gain                20.84 to 22.49 dB   19.53 to 21.93 dB
Dark                   -14.9 to -8.9 mV    -17.4 to -6.8 mV
=====================  ==================  =====================

The lowest floor and noise ratio are at ss_hot (0.77 mV, 36.2), and the law is -0.6% at tt. At ff, 85 C and 1.26 V with fast passives the detector draws 5.67 mA and reads a floor of 0.77 mV, a noise ratio of 33.0 and -2.1% of square law. The testmode bench recovered the phases within 0.82 degrees RMS at tt with a noise ratio of 80.5, and within 0.73 degrees at ss_hot with 40.6. The startup bench read an off current of 0.018 uA and a start of 3.1 ns at tt, and 0.87 uA and 553 ns at ff, 85 C, 1.26 V (commit 4636fa4). At that crossing the pair's drain sits 65 mV above its saturation voltage at dark, with a dark reading of -16.2 mV. The crossings (signoff sim of the detector bench on the crossings' configuration, commit 4636fa4) read a floor of 0.62 to 1.17 mV, the lowest at ff_hot_slowrc, where the noise ratio is 27.2. The law reads +20.1% at ff_cold_slowrc and -17.7% at ss_cold_fastrc, and the RF gain runs from 19.65 dB (ff_cold_slowrc) to 22.49 dB. Three figures stay open. The law at those two crossings and in one sample at ss_cold (-17.1%) lies outside the 15% that the test mode's inversion of the measured law can take. The RF gain spreads 1.64 dB over the five corners against 1.5 dB, because the npn corner alone moves it by 0.8 dB at ss, 85 C (the bipolar models' fast against slow corner, in a small-signal run of the detector before its last retuning), and the tanks at a loaded Q of about 3 respond to it more than those at 2 did. The row detector_rf_gain is set to 21.0 to 22.5 dB, which ss_cold misses by 0.16 dB.

Detector settling with the fundamental at its outputs
-----------------------------------------------------

With the detector above before its last retuning (tree of commit db0ab87 with the bench before that commit), the detector bench's settling read 3.9 ns, the end of its window, in 5 of the 10 mismatch samples at tt, and 1.03 to 1.21 ns in the others. In sample 10 the pair's mismatch leaves the 19.5 GHz fundamental on out minus ref at about 20 mV. ngspice's meas avg leaves out the part steps at the ends of a one-period window, which moved each window's average by up to 90 uV against a tolerance of 70 uV (0.1% of the step). The same waveform integrated over exact periods settles to within 6 uV 1.5 ns after the step. Filter capacitors of 38 and 150 fF on the pair's and replica's drains halved that error but slowed the settling at tt from 1.18 to 1.52 ns, so they were not kept. The bench now takes each window's average from the running integral at the window's two ends, and sample 10 reads 1.12 ns (commit db0ab87). On the final tree no sample settles later than 1.16 ns.

Detector core left dead by its start-up
---------------------------------------

The PTAT core's first start-up watched qb: a weak pull-up held a kick node high until an nmos on qb pulled it down, and the kick device poured current from the pmos diode into qb meanwhile. The nmos let go once qb reached its threshold, below the npn's conduction, and the startup bench (signoff sim at tt, ss_cold and ff_cold on commit f93329d, with the inputs at the supply) read the core at 0.0001 uA at ss_cold after both supply ramps and 0.0016 uA at ff_cold after the 100 ns ramp (row detector_startup_current). From en rising the detector settled within 3 to 7 ns, but on 0.21 to 0.36 mA, the pair's tail alone, and row detector_start passed because it compares the supply current with its own final value. The start-up now senses the core's current: a copy of the mirror feeds a node against a weak sink, and while the copy carries less than the sink a pmos pours current into the diode. The core then reads 13.95 to 20.43 uA after every ramp, and from en rising the detector reaches 2.53 to 4.01 mA within 80 to 100 ns at tt, ss_cold and ff_cold, and 4.37 to 5.68 mA within 79 to 90 ns at the crossings ff_hot, ff_hot_slowrc and ss_cold_fastrc (signoff sim of the startup bench on both configurations). Row detector_on_current holds the final current so that a dead core fails.

Detector law from readings in unit ratios
-----------------------------------------

The test-mode recovery first fitted the detector's law from three readings of state 0 that put the I array at 4, 15 and 19 units (ref_i alone, the shifter alone, both in phase), taking their powers to stand in the exact ratios 16 : 225 : 361. Without mismatch it helped where the law departs most (0.56 to 0.32 degrees RMS at ff_cold, testmode bench on the detector of commit 479c358), but on five fixed-seed mismatch samples at each of tt and ff_cold it recovered the phases within 0.79 to 3.22 degrees RMS against 0.81 to 1.93 degrees for the recovery that assumes a square law (make testmode-mismatch at commit 97c33c1). The switches' mismatch moves each unit's share of its buffer drain's current by a few percent, so ref_i and the shifter are not 4 and 15 units, and the fit took that error for a law of up to 27% at 19 units. The law is now measured without any ratio of the units: under a square law a state's cosine against ref_i and its cosine against ref_q, with the measured angle between the references, always give a point on the unit circle, so the recovery chooses the law r = u + a u^2 that puts every state's point closest to it. On the readings of the same ten runs this gives 0.74 to 1.76 degrees RMS, and 0.61 degrees at ff, 85 C, 1.26 V against 0.51 for the square law (thips/testmode.py applied to the runs' readings).

Gmin stepping of the mc samples with the PTAT detector
------------------------------------------------------

With the detector of the PTAT core merged, off in the mc deck, every one of the 40 samples at ss_cold failed Newton's 300 iterations at every word and then stepped gmin, and mc took 42.2 minutes summed over its runs in CI (CI run of commit ac65fd8) against 15.4 minutes before. The first stage's bases now sit at vdd through outp and outn even while the detector is off, and the core has two stable states. The mc deck again goes straight to gmin stepping (noopiter), which ends on the same operating point: three samples at ss_cold took 16 s each, in parallel (signoff sim of the mc bench with three samples).

Detector start-up stopping ngspice at 85 C
-------------------------------------------

The start-up that senses the core's current first used a 1 by 0.13 um pmos as its kick device, which poured about a milliampere into the core's unit npn13G2 when en rose. At ss_hot_fastrc the startup bench then stopped with "Timestep too small" in that npn 0.5 ns after en rose, after both supply ramps, so none of its rows had a value there (CI run of commit ac65fd8). The kick device is now 1 by 1 um, some tens of microamperes. The startup bench meets every row at the five corners, with the detector reaching its final current 85 to 107 ns after en rises (signoff sim of the startup bench at the five corners).

vga bench left behind by the drivers' new ports
-----------------------------------------------

When the drivers gained their test input and det_en output, every instance of the whole circuit was given the test pin, but the vga bench instantiates the drivers alone and kept their old port list. ngspice refused it ("Too few parameters for subcircuit type drivers") at all six crossings of make crossings at commit 97c33c1, and CI would have failed the same way at every corner. The bench now holds the drivers' test input low and leaves det_en unloaded; the vga bench meets its rows at tt (signoff sim) and ran at every crossing of make crossings at commit 1e24534.

Test mode oscillating into a port with no common-mode return
------------------------------------------------------------

With test high, the detector's first stage has its bases on outp and outn, its collectors on the 1.8 nH tanks and its emitters, through 78 ohm, on one tail that xt1's drain capacitance holds at an ac ground for the common mode. Each side is then a tuned-input, tuned-output stage, and its base-collector capacitance gave each input -2.2 to -2.7 mS of common-mode conductance at 19.5 GHz (ngspice on the detector alone at the five corners), which cancelled the outputs' own common-mode loss of 2.4 to 2.9 mS. The 4.95 kohm rppd across the outputs and the port damp only the differential mode, so only a ground return at the port damped the common mode, and every whole-circuit bench terminated rfout with 50 ohm from each side to ground. With the port open or loaded by a floating 100 ohm, the stability bench read a net common-mode conductance of -0.36 to -0.62 mS at the outputs' common-mode resonance near 20 GHz, and a swing at outp 3 to 4 ns after a kick of 236 to 281% of that of the first nanosecond (signoff sim at the five corners, commit a55b740). The testmode pass into a floating 100 ohm at tt read every one of its 42 readings between 189 and 242 mV, against a dark reading of -12.6 mV into the grounded port, and recovered no phase (make testmode-floating at commit a55b740).

A 1.5 nH inductor now sits between the stage's emitter resistors and xt1. It lifts the tail's common-mode impedance at 19.5 GHz and carries no differential current. The stage's common-mode input conductance becomes +0.28 to +0.63 mS at 19.5 GHz and stays positive from 15 to 25 GHz at the five corners and at ff_hot, ss_cold_fastrc, ff_cold_slowrc and ff_hot_slowrc; 1 nH left it at +0.02 to +0.05 mS at the edges of that band, and 0.8 nH negative there. The detector's differential figures moved by no more than 0.04 dB of RF gain, 0.01 mV of floor and 0.22 points of square law at any corner. Of the listed misses, the law at ss_cold went from -11.4 to -11.43%, the law under mismatch from 12 to 12 samples outside 5% (-17.7 to -17.6% at the worst), and the RF gain's spread over the corners from 1.64 to 1.63 dB (signoff sim of the detector bench at the five corners with 30 mismatch samples on the tree of commit 7e8b1af, against the CI run of commit cb11915). The stability bench now reads 2.41 to 3.38 mS and rings of 0.03 to 0.04% at the five corners, with the port open or floating (signoff sim, commit 7e8b1af).
