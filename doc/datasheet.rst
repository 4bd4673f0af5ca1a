KAHTO datasheet
===============

KAHTO is a trimmed, microwatt, fully differential folded-cascode OTA for
SKY130 at 1.8 V. It is the integrator of the offset-cancellation loop in the
receive chain of an optical link. There, a slow loop around the limiting
amplifier senses the DC difference of its outputs, integrates it and feeds a
correction back to its input, so that the limiting amplifier sees no offset.
The integrator's own input offset adds directly to the residual offset of
the receiver, which is why KAHTO is trimmed to below 0.4 mV. It draws 7 uA
from 1.8 V and drives the gate loads of the next stage.

An NMOS input pair in weak inversion folds into cascode branches fed by fixed
PMOS sources. A differential difference amplifier (DDA) compares both outputs
with the reference vcm and steers the NMOS sinks, so the output common mode
is set by matching rather than by process. A 6-bit sign-magnitude current
DAC moves a constant sink current between the two folding nodes, which
shifts the input-referred offset without moving the output common mode.

::

  iref --> [kahto_bias] -- vbn, vbp, vbn_casc, vbp_casc, vbn_dac --> all blocks

  inp, inn --> [kahto_pair] -- fold_n, fold_p --> [kahto_fold] --+--> outn, outp
                    | tail                           ^     ^      |
  trim_sign,   --> [kahto_trim] -- steers between ---+     | cmfb |
  trim4..trim0        |            fold_n and fold_p       |      |
                      +-- fixed sink on ref --------> [kahto_cmfb]|
                                    Ib -> ref -> M11 -> M10 ^ sense, ref, tail1, tail2
  vcm ----------------------------> [kahto_cmfb_quad] <-+-- outp, outn

Ports
-----

.. list-table::
   :header-rows: 1

   * - Port
     - Direction
     - Function
   * - vdd, vss
     - supply
     - 1.62 to 1.98 V, ground and substrate
   * - inp, inn
     - input
     - differential input, common mode 0.9 V
   * - outp, outn
     - output
     - differential output, common mode held at vcm
   * - vcm
     - input
     - 0.9 V common-mode reference, gate load only
   * - iref
     - input
     - 1 uA reference current, sunk into the macro from a source on vdd
   * - trim_sign
     - input
     - trim sign, CMOS levels of vdd: 0 gives a positive code, 1 a negative one
   * - trim4 .. trim0
     - input
     - trim magnitude, binary, CMOS levels of vdd

Operating conditions
--------------------

.. list-table::
   :header-rows: 1

   * - Condition
     - Min
     - Typ
     - Max
     - Unit
   * - Supply vdd
     - 1.62
     - 1.8
     - 1.98
     - V
   * - Temperature
     - 0
     - 27
     - 70
     - C
   * - Reference current into iref
     -
     - 1
     -
     - uA
   * - vcm and input common mode
     -
     - 0.9
     -
     - V
   * - Load on each output
     -
     - 1
     -
     - pF
   * - Differential output Vod
     - -0.1
     -
     - 0.1
     - V

The five sign-off corners are tt (27 C, 1.8 V), ss_cold (0 C, 1.62 V, high
passives), ff_hot (70 C, 1.98 V, low passives), fs_low_hot (70 C, 1.62 V, low
passives) and sf_low_cold (0 C, 1.62 V, high passives).

Electrical characteristics
--------------------------

The table below is filled by ``scripts/datasheet_table.py`` from the
``spec/values.csv`` of one ``signoff run signoff/kahto.toml``, the run that
CI makes. Min and Max are taken over the five corners, or over every
mismatch sample of the corners named. Typ is the tt figure, or the median of
the tt samples. Transistor rows simulate the extracted netlists of the drawn
pair and quad with the other four cells as schematics, and the model rows
compare the Verilog-A model with those transistors at each corner. Offset
and common-mode rows use 30 fixed-seed mismatch samples, and the trim bench
sweeps 1.62, 1.8 and 1.98 V at 0, 27 and 70 C with the code it found.

.. electrical table begins
.. electrical table ends

The stretch rows gate nothing. The input noise (stretch) misses 150 nV/rtHz,
and the sampled trim step misses 0.35 mV on one sample in thirty at most,
while the trim step without mismatch meets it. Both are listed with their
reasons in ``signoff/pending``.

Frequency response
------------------

.. image:: datasheet_open_loop.png

The open-loop differential gain and phase with 1 pF on each output (``ac``
bench, five corners, extracted pair and quad). The gain stays above 84 dB and
the phase margin above 73 deg. The unity-gain frequency scales with the
load, because the amplifier is a single stage.

.. image:: datasheet_cm_loop.png

The common-mode loop gain at tt beside the differential loop gain
(``cmloop`` bench, Vod = 0). The common-mode loop crosses unity about 1.6
times higher than the differential loop, so the output common mode settles
before the differential output moves.

Usable output range
-------------------

.. image:: datasheet_cm_speed.png

The DDA runs in weak inversion and steers fully within about 70 mV, so the
common-mode loop loses gain as the differential output grows (``cmloop``
bench at tt and ss_cold, nine points of Vod). At Vod = +-0.1 V the
common-mode loop is still faster than the differential one and its phase
margin stays above 60 deg at every corner, and the sampled common-mode error
stays under 10 mV. Beyond +-0.1 V the speed ratio falls below 1 (0.4 to 0.5
at +-0.2 V), and the common mode is held but slowly. Keep the integrator's
differential output within +-0.1 V in normal operation.

Start-up and power-up
---------------------

.. image:: datasheet_startup.png

With the bias settled, the outputs return from either rail within 2 us from
vss and 6.3 us from vdd (``startup`` bench, five corners). After a supply
ramp, the trim reference charges its unit gates with about 27 nA and needs up
to 82 us to settle within 1%, and the output common mode stays within 1 mV
of vcm only after 45 to 78 us (``power_up`` bench, five corners).

Use this reset sequence in the integrator at power-up:

1. Hold the reset switches across both feedback capacitors closed.
2. Apply the supply, vcm and the 1 uA reference.
3. Keep the reset closed for at least 100 us after the supply and the
   reference are settled.
4. Release the reset. The integrator then starts from zero differential
   output, within 1 mV of vcm in common mode.

With the reset closed, the integrator starts from either rail within 6.1 us
once the bias has settled (``startup`` bench, integrator cases).

Integrator
----------

.. image:: datasheet_integrator.png

The ramp of the integrator with the kit's passives (20 Mohm input arms of
res_xhigh_po, 50 x 50 um MIM feedback capacitors, nfet reset switches) after
a 20 mV differential step, against the same passives around an ideal
amplifier (``integrator`` bench at tt). The slope differs by 0.76% at tt and
by at most 1.02% over the corners.

Offset trim
-----------

.. image:: datasheet_trim.png

The code c = m for trim_sign = 0 and c = -m for trim_sign = 1, with m the
binary value of trim4 .. trim0, shifts the input-referred offset by about
c x 0.34 mV. The transfer covers 10.40 mV or more on each side at every
corner, in steps of at most 0.34 mV (``trim_dac`` bench, no mismatch,
27 C and 1.8 V, five corners). The LSB follows absolute temperature, from
about 0.31 mV at 0 C to 0.39 mV at 70 C, because the DAC current is a fixed
share of the bias while the pair's gm falls as 1/T.

A production tester trims each part at 27 C and 1.8 V, as
``scripts/trim.py`` does:

1. Close the amplifier in unity-gain feedback: outn to inp and outp to inn,
   each through 1 kohm, with vcm at 0.9 V and 1 uA into iref.
2. Measure the differential output at code 0, then at codes -31 and +31,
   which gives the direction of the DAC.
3. If the offset lies beyond an end of the range, keep that end code.
   Otherwise bisect on the sign of the offset between -31 and +31, which takes
   six more measurements at most.
4. Of the two adjacent codes on either side of the zero crossing, keep the
   one with the smaller offset, and store it in the part's trim memory, which
   drives the six pins.

On 30 mismatch samples at tt, ss_cold and ff_hot the trimmed offset is at
most 0.18 mV, and with the stored code it stays under
1.5 mV over 1.62 to 1.98 V and 0 to 70 C (rows ``offset_trimmed`` and
``offset_trimmed_pvt`` above).

.. image:: datasheet_offset.png

The offset before and after trim on the long trim statistics, which run the
same search on the Verilog-A model for 2,000 samples drawn from the
transistors' sigmas. The trim statistics page gives the command, the seed,
the yields and the codes.

Layout
------

The input pair and the DDA quad set the offset and the common-mode error,
so they are drawn. Each is a single row of the kit's nfet (W 10, L 3.2) with
a dummy of the same size at each end: ABBA for the pair and ABCDDCBA for the
quad. The second half of each row mirrors the first, and each half turns its
source outward. Gates are contacted on top and strapped to metal2 buses above
the row, sources and drains to metal2 buses below it, and a p+ ring with taps
carries vss. Both cells pass Magic's and KLayout's DRC and LVS through
``signoff``, and every bench simulates their capacitance-only extraction.

.. image:: kahto_pair_layout.png

.. image:: kahto_cmfb_quad_layout.png

.. list-table::
   :header-rows: 1

   * - Cell
     - Area
     - Wiring capacitance
     - Offset sigma alone, 30 samples, extracted
   * - kahto_pair
     - 565 um2
     - 26.8 fF
     - 0.64 mV (input)
   * - kahto_cmfb_quad
     - 989 um2
     - 63.4 fF
     - 0.36 mV (output common mode)

The other four cells (bias, fold, CMFB and trim DAC) are schematics, with the
kit's junction areas.

Behavioural model
-----------------

``src/kahto_ota.va`` is a Verilog-A model with the ports of the macro,
compiled by OpenVAF. It carries the differential transconductance and
output resistance, a second pole, the common-mode loop with its own
transconductance, pole and reference input, the offset against the trim
code read from the six pins, soft output limits and the supply current. The
``model`` bench fits its parameters to the transistors at each corner and
runs it in the same open-loop deck. Its unity-gain frequency is within 1.7 to
2.7% of the transistors', its DC gain within 0.03 dB, and its phase margin
0.5 to 1 deg higher (``signoff sim`` of the ``model`` bench at five corners).
Its common-mode loop is 3 to 4% slower than the transistors' with 4 to 5 deg
more phase margin, so judge the common-mode stability on the transistors.
The README lists the parameters and their fit.
