# Controller co-simulation: time reversal in the Icarus shim

With the d_cosim output delay at 100 ps, every CLK edge that changed an output printed `Error: time reversal ... in Icarus Shim VPI!` and `XSPICE time is behind vtime` (66 times in a 300 us run). The waveforms were still right, but a log full of errors hides real ones.

The controller answers a CLK edge in zero Verilog time, so its output is timed at the input event. When the analog step that carries the edge is longer than the d_cosim delay, the output lies in the past and d_cosim truncates the step to a point just after it. ngspice then accepted a point a few picoseconds earlier, behind the time Icarus had already reached.

We set `delay=1n` on the d_cosim model. The output is then always ahead of the analog step and goes out directly, and the tt, ss (1.62 V, -20 C) and ff (1.98 V, 85 C) runs are free of these messages. The extra nanosecond is nothing against a 4.17 us CLK period. 300 ps also cleared them, but with less margin.
