# Comparator: SR latch load gave the StrongARM a memory

Figures of the failing design or attempt below come from its runs at the time, not repeated.

The first comparator netlist drove the NAND SR latch straight from the
StrongARM outputs. On the offset ramp of benches/comp.sp (tt, no mismatch)
dec never rose, even at +6 mV.

Cause: a NAND input's capacitance depends on the state of the gate it feeds,
so out_p and out_n carried different loads whenever dec was held at 0 or 1.
The comparator then favoured the held decision by more than 6 mV.

Fix: each output drives two minimum inverters before the latch. In reset both
inverters are in the same state, so both outputs see the same load whatever
the latch holds. With the buffers the ramp switches at +0.025 mV rising and
-0.025 mV falling (one 50 uV ramp step; the same at ss_cold, ff_hot,
ss_lowrc and ff_highrc in `benches/corner.sh comp CORNER`, 2026-12-24,
notes/crossings.md).

The two outputs still dip together by about 1 V before they regenerate (read
off the design runs of the fix, not repeated), so
both buffers can fire for well under 1 ns after the clock edge and dec can
glitch high while it holds 0. The SAR reads dec on the falling edge, 25 ns
later, so the glitch is harmless there; the bench takes the switching point
as the first rise of dec after its last fall.
