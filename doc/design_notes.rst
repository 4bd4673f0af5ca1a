Design notes
============

These notes keep each failure met while the first schematic was built, with
its cause and its fix. Figures are from schematic simulations at tt unless a
corner is named.

Sinks in triode, 16 mV of common-mode error
-------------------------------------------

The first operating point put the outputs at 0.916 V against a 0.9 V
reference. M5a/b had 0.135 V across them with a V_DSsat of 0.21 V, because a
single W 0.42 L 10 diode set vbn_casc to only 0.75 V. In triode the sinks no
longer copied M10 with ratio K, so the quad settled off balance. The vbn_casc
diode is now four W 0.42 L 10 devices in series, which puts vbn_casc near
1.0 V and leaves M5a/b about 0.2 V above V_DSsat. The common-mode error fell
to 2.3 mV.

M2 at its knee
--------------

With vbp_casc from a W 0.5 L 20 lvt diode the folding nodes sat at 1.48 V and
M2 had only 0.06 V over its V_DSsat. The diode is now two such devices in
series (W 0.5 L 40), which gives 0.18 V of margin at tt, 0.17 V at ss_cold and
0.20 V at ff_hot.

DC gain 71 dB
-------------

The first cut had M4 at L 1, M3 at L 1 and the pair at L 1.6, and gave 71 dB.
The output resistance was limited by gm4 r_o4 near 50 and by r_o1 in parallel
with r_o2. The pair and quad halves are now W 10 L 3.2, M4 is W 32 L 4 and M3
is W 16 L 4, with the same W/L as before so the bias voltages hardly moved.
The gain is 84.4 dB at tt, 82.3 dB at ss_cold and 84.7 dB at ff_hot, and the
phase margin fell from 88 to 81 degrees.

DAC LSB 10% high
----------------

The series stack of four bias units gives 31 nA, not a quarter of 100 nA,
because the upper devices in a stack see less body effect than expected in
weak inversion. Into a nine-unit DAC diode that made the LSB 3.1 nA, or
0.37 mV. The DAC diode has ten units, and the LSB current is 2.78 nA at tt,
2.76 nA at ss and 2.81 nA at ff (27 C), near 0.334 mV against gm1.

No model for nfet_01v8 W 0.42 L 20 at ss
----------------------------------------

The ss corner stops with "Pclm is not positive" for this size. Long narrow
NMOS diodes are therefore built from L 10 devices in series.

Bench mechanics
---------------

ngspice's ``min`` and ``max`` take no list, ``meas`` does not work on a
noise plot, ``<`` inside a control expression is read as a file redirection,
and a vector made with ``let`` belongs to the plot that was current. The
benches use (a + b - |a - b|)/2 for a minimum, a single-frequency noise
analysis, the ``lt`` operator, and pass loop results to the ``const`` plot as
variables. The first start-up deck used ``uic``, which started the bias from
zero as well as the outputs; the held case now starts from a computed
operating point with the supply settled.
