Design failures
===============

Each failure met while THIPS was designed is kept here with its cause and its fix.

Drivers left unpowered at the top level
---------------------------------------

The first whole-circuit run had every gate line at 0 V and no current in the arrays. ngspice 45 reads a node of an instance line with more than 100 nodes as the .param of the same name, and the drivers' instance has 122 nodes, so its ``vdd`` node became the parameter ``vdd`` and the drivers had no supply. Instance lines of 98 nodes plus supply and ground were read correctly, and 99 were not. The supply net inside ``cells/thips.sp`` is therefore named ``vdda``. The vga bench names its supply ``supply`` for the same reason.

Co-simulation of ctrl hung in Icarus
------------------------------------

The first d_cosim runs of ctrl through Icarus (``simulation="ivlng"``) never advanced past the first output change. Output ports wider than 32 bits and outputs driven by a constant both hung the bridge, where a 2-bit register and a 40-bit port fed from an input did not. ``rtl/ctrl_cosim.sv`` therefore splits the outputs into ports of 9, 20 and 20 bits and copies them in ``always @*`` blocks. The bridge maps a port's most significant bit to the first node of its list, which ``benches/ctrl_cosim.sp`` follows.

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
