Plan review findings
====================

The plan of KAHTO was reviewed against the specification before any circuit
was drawn. Each finding below was a concrete failing case worked by hand from
the kit's model files. The table gives the fix that the circuit carries and the
bench of this project that covers it. A second reading of the plan added cases
C1 and C2. The plan was read again after the first schematic (R9 to R13) and
once more with the folded sense current (R14 to R18). A last reading of the
plan as built on the schematic, with single-device and sub-circuit runs,
added R19 to R22. The plan for power-down, the degenerated sinks and the drawn
macro added R23 to R28, and a reading of the power-down as built, from its
description alone, added P1 to P5. A later reading of the documents added P6.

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
     - vbp_casc is a level set by an M2-unit replica and a follower, plus
       the source-gate voltage of an lvt diode at the density of M4 (see
       R13 and R16). M4 is W 48 L 6.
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
   * - R9
     - A strong-inversion lvt sense mirror at the same sense pole matches no
       better than the weak-inversion one, and a longer mirror costs the
       common-mode phase margin, so the sense mirror alone kept the common-
       mode sigma at 3.4 mV or more.
     - breaks ``cm_error`` or ``cm_loop_phase_margin``
     - The sense current is folded: M9b and M9c drain from the node ref, fed
       by a fixed source Ib of seven M2 units, and the lvt cascode M11 passes
       the rest into M10. The lvt mirror is gone.
     - ``cm_sigma`` (30 samples, 2.1 mV at tt on the ``ac`` operating point),
       ``cmloop`` at five corners
   * - R10
     - A strong-inversion sense diode put the sense node below cmfb at
       sf_low_cold, so the mirror output could not be cascoded to the diode's
       V_SD.
     - breaks the 1 mV mean
     - Removed with R9. The fold node sits near the folding nodes of the
       core, and M11 keeps more than 0.3 V over its V_DSsat.
     - ``ac`` prints ``m11_margin_v`` at every corner
   * - R11
     - A common-mode step moves the sense current by gm9, so each 1% of I2
       costs about 1.1 mV. The DAC only added sink current (-0.11 mV per
       code), and M2 copied 0.995 of its vbp diode because their V_SD
       differed.
     - breaks the 1 mV mean at tt
     - The DAC sinks a constant 31 LSB (R14, R15). The vbp diode is three M2
       units whose drain is cascoded to the V_SD of M2, and Ib runs at the
       same V_SD.
     - ``cm_nominal`` (codes -31, 0, +31 over the trim sweep), ``cm_mean``
       and ``cm_sigma``
   * - R12
     - At Vod = +-0.1 V the speed ratio was 0.990 at ss_cold and 0.988 at
       sf_low_cold, and the fold lowered it to 0.95.
     - breaks ``cm_loop_speed_swing``
     - K is raised to about 1.6 by a two-unit stack that sinks about 51 nA
       from ref and by M10 halves of L 7.3 against the M5 units of L 6.5. M11
       at L 1 and M3 at L 3 give back the phase margin.
     - ``cm_loop_speed_swing`` and ``cm_loop_phase_margin`` at five corners
   * - R13
     - At fs, 1.62 V and 70 C the strong-inversion vbp_casc diode gave M2
       0.22 V over V_DSsat and M4 only 0.06 V at 0.95 V of output, which cost
       the DC gain (75.2 dB).
     - breaks ``dc_gain`` at fs_low_hot
     - vbp_casc is built as R16 describes. The M2 unit is W 2 L 14, which
       lowers V_DSsat2 to about 0.18 V, and M4 is W 48 L 6.
     - ``dc_gain`` at five corners (84.0 dB worst, sf_low_cold), ``ac``
       prints every saturation margin and ``margin_worst_v``
   * - R14
     - With a constant total DAC sink, every code sits where code +-31 sat
       before, 3 to 4 mV below the reference.
     - breaks the mean budget
     - The constant sink of 43 nA per side is part of the current balance
       that sets the fixed sink on ref and the length of M10.
     - ``cm_nominal`` at five corners
   * - R15
     - A single LSB unit cannot be split evenly between both sides, so either
       the steps alternate between 0 and 2 LSB or the split adds DNL.
     - breaks ``trim_step`` or risks ``offset_trimmed``
     - Every bit is two equal halves on their own cascodes, the LSB is two
       half-current units, and the DAC diode is twenty units.
     - ``trim_dac`` (all 63 codes, ``cm_span_mv``) at five corners, ``trim``
       on 30 samples
   * - R16
     - A vbp_casc diode at the density of M4 alone lifts the folding nodes to
       vdd and leaves M2 and Ib no drain voltage.
     - breaks ``dc_gain`` and the common-mode rows
     - An M2-unit replica on vbp feeds a follower on vbp, whose VSG sits
       V_DSsat2 plus about 0.15 V below that of the vbp diode. The lvt diode
       at the density of M4 hangs from that level, so the folding nodes sit
       at it.
     - ``ac`` prints ``m2a_margin_v``, ``m4a_margin_v`` and ``ib_margin_v``
       at five corners
   * - R17
     - The diode M6a held the M9a and M9d drains up to 0.33 V away from the
       fold node, which moved the common mode by up to 1.6 mV.
     - takes most of the mean budget at the cold corners
     - The balance node sense is a copy of the fold: five M2 units feed it
       and an lvt device on vbp_casc takes what M9a and M9d leave.
     - ``ac`` prints ``sense_less_ref_v`` at every corner (within 30 mV)
   * - R18
     - The bias units that feed the vbp diode had their drains on vbp, which
       follows vdd, so I2 and Ib rose about 4% from 1.62 to 1.98 V and the
       common mode fell 5.8 mV per volt.
     - breaks the mean budget
     - The six units hang under one wide lvt cascode whose gate is vbn, so
       their V_DS stays near 0.16 V. The supply slope fell to about 0.2 mV
       per volt.
     - ``cm_nominal`` over 1.62, 1.8 and 1.98 V at five corners
   * - R19
     - The LSB current is a fixed share of the reference while gm1 falls as
       1/T, so the input-referred LSB moves by about -9% at 0 C and +13% at
       70 C against a window of about +-4% between 10 mV/31 and 0.35 mV.
     - breaks ``trim_range`` or ``trim_step`` if they were judged away from
       the trim condition
     - None in the circuit. Range and step are the specification's trim
       figures at the trim condition, 27 C and 1.8 V, where the locked rows
       judge them at every process corner. The offset over temperature with
       the recorded code is judged by ``offset_trimmed_pvt``.
     - ``trim_range`` and ``trim_step`` at five corners (10.40 to 10.44 mV,
       at most 0.340 mV), ``offset_trimmed_pvt`` on 30 samples, and the
       crossings page, which prints the DAC at each crossing's own
       temperature
   * - R20
     - The weak-inversion lvt mirror of the DAC reference spread the LSB by 4
       to 11%, so samples covered less than 10 mV, and unit mismatch makes
       the carry into bit 4 step by more than 0.35 mV on most samples.
     - risks the trim range on samples, and the step on samples
     - The DAC reference is seven M2 units in series on vbp into a nineteen-
       unit diode, which cut the sigma of the range from 0.52 to 0.17 mV (all
       30 samples at 10.04 mV or more). The per-sample step (0.341 to 0.466
       mV) stays above 0.35 mV; a thermometer-coded MSB with larger units
       would be needed. The trimmed offset stays under 0.2 mV.
     - ``trim_range_sampled`` and ``trim_step_sampled`` (30 samples, reported
       only), ``offset_trimmed`` on 30 samples at three corners
   * - R21
     - The DAC reference charges about 140 unit gates with about 27 nA, so
       after a supply ramp the trim current and the compensating sink need 50
       to 80 us to settle, far longer than the 2 to 6 us of the held start-up
       cases.
     - risks the integrator at power-up
     - The integrator reset stays closed for at least 100 us after supply and
       reference are applied; the README and the ports table say so.
     - ``power_up_settled`` (at most 100 us, 42 to 45 us at five corners in the last CI run),
       which also prints ``dac_settle_us``
   * - R22
     - The M5 sinks, M1 and M2 alone give about 160 nV/rtHz at 100 kHz at tt
       and 180 at ff_hot.
     - stretch row only
     - None. Longer M5 and M10 would cut it to about 140 nV/rtHz but move the
       cmfb pole down by almost three times, which the common-mode phase
       margin cannot absorb.
     - ``input_noise`` (stretch) and the noise breakdown page
   * - R23
     - A 0.15 V res_high_po_0p35 drop under each M5 unit and M10 half, measured
       on a copy, cut the noise to 147.3 nV/rtHz at fs_low_hot with M5 at L 4
       and M10 at L 4.49, but left 55.0 deg of common-mode phase margin at
       ss_cold, no room for the wiring of the drawn macro.
     - the input_noise stretch row is reachable, at the cost of the margin
     - The sinks and the diode are degenerated at 0.15 V, vbn_casc is lifted
       by the same drop, M5 is at L 3.6 and M10 at L 4.04, and R10 at L 527
       centres the output common mode. The noise-breakdown script files a
       resistor's noise under its cell's device group.
     - ``input_noise`` and ``cmloop`` at five corners, ``trim_dac``, the
       noise breakdown page
   * - R24
     - A parked vbp_casc would slew back on one 100 nA unit through 1.6 pF,
       about 15 us before the core has bias.
     - breaks the wake-up goal
     - The cascode lines are not parked. The vbn_casc diode and its feed open
       until the bias is ready, and the vbp_casc diode's link opens until
       ready. In power-down the vbp_casc diode lifts its line by about
       0.27 V from the floating pc_level (see P1), which costs about 6 us.
     - ``pd_wake_settled`` (``power_down``, five corners)
   * - R25
     - A floating DAC line with the DAC diode still on it droops, and a DAC
       diode switched off the line takes charge from it at reconnection, so
       the DAC current restarts low and the trimmed offset moves.
     - breaks the held state and the recorded trim code
     - The DAC diode's gates stay on the held line. Its sources and its feed
       open in power-down and reclose on ready, a condition, and the DAC
       unit sources open in power-down as well.
     - ``pd_offset_return`` (followers at codes -31 and +31, five corners),
       ``pd_offset_return_sampled`` (code +31, 30 samples at tt), and the trim
       search with pd toggled: ``pd_toggle_search`` (five corners) and
       ``pd_toggle_search_sampled`` (5 samples at tt), where
       ``scripts/trim.py --toggled`` measures the search's codes again in one
       transient with pd high for 100 us between two measurements.
   * - R26
     - A follower driving a long gate line inside a mirror loop is a
       two-pole loop with about 11 deg of phase margin.
     - breaks the stability showing and the wake-up
     - No follower is used. The wake-up boost adds twelve bias units to the
       vbp diode's feed and ends on ready, and that diode loop is shown with
       the boost off and on.
     - ``vbp_loop_phase_margin`` and ``vbp_loop_phase_margin_boost`` at five
       corners (91.6 deg or more, design notes)
   * - R27
     - A flat extraction renumbers the devices, so the ac bench's reads of
       M2, M3, M4, M5, Ib and M11 inside the cells find nothing.
     - breaks saturation_margin on the drawn macro
     - Every operating-point read of ``ac`` is a top-level replica driven from
       the nets of its device, and the M5 replica takes its source from the
       node over its resistor.
     - ``tests/test_probes.py`` resolves every bench's probes in the netlists
       that the benches run, drawn cells from their extraction
   * - R28
     - A wake-up band of 1 mV around vcm is tighter than the static common
       mode on samples, so most samples would never enter it.
     - the wake-up could not be measured on samples
     - The wake-up is measured against the values held before power-down.
     - ``pd_wake_up`` at five corners and ``pd_wake_up_sampled``
   * - P1
     - At fs, 1.62 V, 70 C the held outputs lose charge through M4, whose
       folding node falls to about 0.46 V in power-down while vbp_casc is
       held near 1.0 V. The leak follows the output, so it empties the held
       differential output.
     - broke ``pd_hold`` (2.72 mV at fs_low_hot)
     - The vbp_casc diode closes in power-down and lifts its line to about
       1.13 V, and M4 leaks 30 times less. The DAC switches went to L 0.5 and
       the compensating units got their own source switch, with no effect on
       M4 but less leakage elsewhere.
     - ``pd_hold`` at five corners (0.26 mV at fs_low_hot)
   * - P2
     - The collapse of the folding nodes in power-down couples through the
       pair into the inputs, and the input arms keep part of it.
     - breaks ``pd_kick`` and ``pd_wake_up``
     - A switch tying the folding nodes together in power-down made the kick
       larger (2.73 to 3.28 mV at fs_low_hot) and was not kept. The rows stay
       in the pending list with seven recorded attempts.
     - ``pd_kick`` at five corners
   * - P3
     - The DAC diode's source switch leaks from the held vbn_dac line, so a
       long power-down lowers the DAC current at wake-up.
     - risks the offset after long holds at 70 C
     - The switch is L 0.5. Holds of 1 ms run at five corners; longer holds
       are not run here, and the datasheet states the 30 us wait only after
       holds of at most 1 ms.
     - ``pd_offset_return`` at five corners after 1 ms
   * - P4
     - ngspice's gmin across every junction is the size of the leakage
       budget, so a hold result could come from the simulator.
     - could falsify ``pd_hold``
     - A run of ``power_down_short`` at fs_low_hot with gmin at 1e-15 gave
       the same M4 leakage (21.2 against 21.1 pA) as the default. Every deck
       starts from an operating point with pd low.
     - that run, recorded in the design notes
   * - P5
     - ready rises slowly, and its switches close at different levels, so a
       held line could be drained by its diode before its feed returns.
     - risks the offset just after wake-up
     - None. The dips on vbn_dac and vbn_casc across the ready edge are not
       measured by themselves.
     - ``pd_offset_return`` 100 us after pd falls and ``pd_wake_settled``
       cover the state after the edge, not the dip
   * - P6
     - The 30 us wake-up wait lacked its conditions; the 1 pF load that the
       common-mode margin needs was not stated as required.
     - misleads a user
     - The datasheet and README state both.
     - ``power_down`` (1 ms hold), ``cmloop`` (1 pF); lighter loads and other
       holds are not run here

The last reading also checked and found consistent: the supply-current sum
(7.0 uA with the reference), the vbp generator over 1.5 to 2.0 V at five
corners, the saturation margins of M2, M3, M4 and M5 with the outputs at
0.85 and 0.95 V, K across the corners (1.62 to 1.63), the DDA and pair-tail
headroom, the absence of a zero-current state in the bias, the sign of the
common-mode start-up from either rail, and the on-resistance of the reset
switch against 20 Mohm.
