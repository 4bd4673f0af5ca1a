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

A replica of M2 stacked with a replica of M4 does not define vbp_casc by
itself, because a saturated M2 replica carries its current at almost any
drain voltage, so the node between the replicas has no fixed level. vbp_casc
comes instead from a long lvt diode fed by one bias unit. Being lvt like M4,
its threshold tracks that of M4, and its extra overdrive sets the drain
margin of M2.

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

Output common-mode error over mismatch
--------------------------------------

The trim bench gives a worst common-mode error of 14.0 mV at ff_hot (sample
24) against 10 mV, with 11 of 90 samples over the limit. The common-mode
error has a sigma of about 4.3 mV and a mean of -2.3 to -5.4 mV, largest at
70 C. A nominal run with a 1 mV threshold shift on one device at a time shows
that the sense mirror (M6a and M8, in weak inversion at 700 nA) moves the
common mode by about 1.1 mV per mV, and the M10 diode, the M5a/b sinks and
the vbp diode of kahto_bias follow. The mean comes from M8 running at a
larger V_SD than the M6a diode. Three attempts were made, each judged by the
nominal common mode and by ``cmloop`` at tt:

1. A self-cascoding device above M10, to hold M10 at the V_DS of M5a/b. The
   body effect kept M10 at 0.23 V against 0.36 V for M5a/b even at W 40, and
   the common-mode error grew to -12 mV. Removed.
2. M6a, M6b and M8 at W 12 L 3 instead of W 8 L 2, for 1.5 times better
   matching and less channel-length modulation. The nominal error fell to
   -0.8 mV, but the sense pole moved down and the common-mode phase margin
   fell to 50.5 degrees, too close to the 50-degree limit. Reverted.
3. Feedforward capacitors of 35 fF from each output to cmfb, to lift the
   phase margin of attempt 2. The margin fell to 49.3 degrees and the loop
   speed ratio dropped. Removed.

The row stays open. The trade is between the area of the sense mirror and
the sense pole, and it needs a common-mode loop with more phase margin to
spare.

Loop speed at the ends of the output range
------------------------------------------

The quad runs in weak inversion, so the common-mode loop loses gain as the
differential output grows. At tt, ``cmloop`` with the output shifted gives a
speed ratio of 1.08 at 0.1 V, 0.48 at 0.2 V and 0.19 at 0.3 V, and the
common mode moves by 26 mV at 0.3 V. The usable range is therefore stated as
+-0.1 V, where ss_cold still falls just short at 0.990. Raising K or the quad
current speeds the common-mode loop up, but costs supply current and the
phase margin that the sense pole leaves.

Integrator window at ss_cold
----------------------------

The first integrator deck measured the slope from 0.05 V to 0.25 V of
differential output. At ss_cold with high resistors the ramp did not reach
0.25 V within 1.6 ms, so the measure failed. The window is now 0.01 V to
0.1 V, inside the usable range, and the largest common-mode excursion is
taken over the same window.

Input noise
-----------

The stretch goal of 150 nV/rtHz at 100 kHz is missed: 157 nV/rtHz at tt and
181 nV/rtHz at ff_hot. The contributions of the devices have not been broken
down yet. The stretch row gates nothing.

Start-up case that never settles
--------------------------------

With the planted quad fault the outputs stay at the rail, the common mode
never crosses its 10 mV band, and the settling measure found nothing, so the
run gave no value instead of a failing figure. The deck now checks the
common-mode error at the end of the window. A case that has not settled
prints the whole window (58 us) as its settling time, which fails the row.
