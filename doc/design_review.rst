Plan review findings
====================

The plan of KAHTO was reviewed against the specification before any circuit
was drawn. Each finding below was a concrete failing case worked by hand from
the kit's model files. The table gives the fix that the circuit carries and the
bench of this project that covers it. A second reading of the plan added cases
C1 and C2.

.. list-table::
   :header-rows: 1
   :widths: 5 32 14 27 22

   * - Item
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R1
     - With the common-mode control on the PMOS sources, a pfet_01v8 diode
       load (about 1.38 V of source-gate voltage at ss, 1.62 V, 0 C) holds the
       DDA drains near 0.24 V, below the DDA tails near 0.31 V.
     - breaks the common-mode, start-up and integrator rows at ss_cold
     - The control is on the NMOS sinks. M6a senses, M8 mirrors into the
       diode M10, which drives M5a/b with ratio K = 1.5. The DDA loads are lvt
       diodes in weak inversion, so the DDA drains sit near vdd - 0.5 V.
     - ``ac`` and ``cmloop`` print ``m9_margin_v`` at every corner
       (0.66 V at ss_cold in the first schematic run)
   * - R2
     - The control node carried M2a/b and M6b, about 93 um2 of gate, and its
       pole fell near 1.3 MHz, giving 41 to 47 degrees of common-mode phase
       margin.
     - breaks ``cm_loop_phase_margin``
     - The cmfb node carries only M10 and M5a/b (26 um2). M2a/b have a
       static gate from kahto_bias.
     - ``cmloop`` at every corner
   * - R3
     - Folding nodes planned at vdd less V_DSsat2 left M2 at its knee, and
       the DC gain came to 72 to 79 dB.
     - breaks ``dc_gain``
     - vbp_casc comes from a long lvt diode whose source-gate voltage sits
       about 0.45 V above that of M4, so M2 keeps more than 0.15 V over its
       V_DSsat. Cascodes are long (M4 L 4, M3 L 4).
     - ``ac`` prints ``m2a_margin_v`` and ``m2b_margin_v`` at every corner
   * - R4
     - A start-up bench that ramps vdd from 0 V cannot start the outputs at
       vdd, so the high case repeats the low one.
     - a bench passes without its case
     - Outputs are held at a rail by kit switches on a settled supply and
       released by a 10 ns edge. A held level more than 50 mV from its rail
       voids the case. The ramp from 0 V is a third, printed case.
     - ``startup``, and the planted fault ``quad_drains_swapped``
   * - R5
     - The quad runs in weak inversion and steers fully within about 70 mV,
       so the common-mode loop loses its gain at large differential output.
     - risk to the integrator rows and the stated swing
     - The usable range is stated as 0.1 V of differential output either
       side of zero (see C1). The integrator prints its largest common-mode
       excursion.
     - ``integrator`` (``cm_excursion_mv``), ``cmloop`` swing rows
   * - R6
     - With R = 2 Mohm the OTA's own slope error (1 + C_L/C_f)/(gm1 R) is
       about 6%.
     - breaks the integrator rows
     - R is 20 Mohm of res_xhigh_po and C_f is 5 pF of cap_mim_m3_1, so
       gm1 R is near 168.
     - ``integrator`` at every corner
   * - R7
     - A narrow 0.42 um DAC unit has about 27% current sigma and shifts its
       threshold 1.55 times as far as the wide iref diode across process.
     - risk to the trim rows
     - The iref diode, the DAC reference and every DAC unit are the same
       nfet_01v8 W 2 L 5 unit (10 um2), scaled by unit counts only.
     - ``trim_dac`` at every corner, ``trim`` on 30 samples
   * - R8
     - The noise budget left out flicker noise of M1 and M5.
     - stretch row only
     - The budget was restated. The first schematic gives 157 nV/rtHz at
       tt, above the 150 nV/rtHz stretch goal.
     - ``noise`` at every corner
   * - C1
     - At a differential output of 0.3 V the quad keeps about 7% of its
       gain. The common-mode loop falls to 0.19 times the speed of the
       differential loop and the output common mode moves by 26 mV
       (``cmloop`` with the output shifted, tt, schematic).
     - breaks the loop rows inside the planned 0.3 V range
     - Linearising the quad needs about four times the quad current, which
       the 8 uA supply limit does not allow. The usable range is therefore
       stated as +-0.1 V of differential output, and both loops are gated
       there as well as at zero.
     - rows ``cm_loop_speed_swing`` and ``cm_loop_phase_margin_swing``
       (``cmloop``), and ``cm_error_swing`` on 30 samples (``trim``)
   * - C2
     - With the reference arriving late, an integrator whose outputs start at
       a rail can drag its inputs through C_f and cut off the input pair for
       about 100 us.
     - risk to the integrator at power-up
     - The reset switches across C_f must stay closed until the supply, the
       reference and the bias have settled. With reset closed the
       integrator starts from either rail like the unity-gain amplifier.
     - rows ``integrator_startup_from_low`` and
       ``integrator_startup_from_high`` (``startup``)
