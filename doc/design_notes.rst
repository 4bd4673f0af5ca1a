Design notes
============

These notes keep each failure met while the schematic was built and then
closed at five corners, with its cause and its fix. Figures are from schematic simulations at tt unless a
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

The trade was between the area of the sense mirror and the sense pole. It
was removed by folding the sense current, see the next notes.

Loop speed at the ends of the output range
------------------------------------------

The quad runs in weak inversion, so the common-mode loop loses gain as the
differential output grows. At tt, ``cmloop`` with the output shifted gave a
speed ratio of 1.08 at 0.1 V, 0.48 at 0.2 V and 0.19 at 0.3 V with K = 1.5,
and the common mode moved by 26 mV at 0.3 V. The usable range is therefore
+-0.1 V. The folded sense lowered the ratio at 0.1 V to 0.95 at ss_cold,
which the change of K below fixed.

Integrator window at ss_cold
----------------------------

The first integrator deck measured the slope from 0.05 V to 0.25 V of
differential output. At ss_cold with high resistors the ramp did not reach
0.25 V within 1.6 ms, so the measure failed. The window is now 0.01 V to
0.1 V, inside the usable range, and the largest common-mode excursion is
taken over the same window.

Input noise
-----------

Before the sinks were degenerated, the stretch goal of 150 nV/rtHz at
100 kHz was missed. The noise breakdown then gave the M5 sinks 54% of the
noise power, because their gm per side is about 1.1 times gm1 and a third
of their noise is still flicker at 100 kHz, M1 23%, M2 20% and the trim DAC
3% (160.5 nV/rtHz at tt and 183.4 nV/rtHz at ff_hot, ``make
noise-breakdown`` on the schematic). With the degenerated sinks described
below, the page gives 125.95 nV/rtHz at tt and 146.22 at ff_hot, with M1 at
38%, M2 at 33%, the M5 sinks at 25% and the trim DAC at 4% of the power at
tt (``make noise-breakdown``, schematic with the drawn pair and quad
extracted). The stretch row gates nothing.

With the extracted pair and quad the worst case is 184.1 nV/rtHz at
fs_low_hot (CI run). The input-referred noise of the sinks falls with their
gm over gm1, so either M5 must run at a lower gm per current or the pair at a
higher current. Three attempts were made in a scratch copy, each run with
``signoff sim`` of ``noise`` at fs_low_hot and tt, ``ac`` at fs_low_hot and
sf_low_cold, ``cmloop`` at ss_cold and sf_low_cold and ``supply`` at tt:

1. M5a/b and M10 at 1.5 times their length (L 9.75 and L 10.95), which
   lowers gm5 at the same current and keeps K. The noise fell to
   167.9 nV/rtHz at fs_low_hot (145.9 at tt), the saturation margin fell to
   0.113 V at sf_low_cold, and the larger cmfb node cut the common-mode
   phase margin to 43.9 deg at ss_cold, under its 50 deg row.
2. The pair tail from seven to nine bias units (900 nA), which raises gm1 by
   about a quarter. The noise fell to 147.5 nV/rtHz at fs_low_hot (128.8 at
   tt), the gain rose to 86.4 dB and the unity-gain frequency to 1.20 MHz,
   but the common-mode loop kept its speed, so its speed ratio at Vod =
   +-0.1 V fell to 0.85 at ss_cold, under its row of 1.0. The LSB, a fixed
   current over a larger gm1, fell with it, so the trim range fell to
   8.20 mV at tt (``trim_dac``), under the locked 10 mV, and the output
   common mode moved to -8.1 mV at fs_low_hot (ac operating point).
3. Attempt 2 with the DDA tails, Ib and the balance source scaled by the
   same share (nine units each for M7a/b, eight for Ib, six for the balance
   source). The noise stayed at 147.5 nV/rtHz and the swing speed ratio came
   back to 1.07, but the common-mode phase margin fell to 47.0 deg at ss_cold
   and 48.4 deg at sf_low_cold, the supply current rose to 7.37 uA, and the
   trim range stayed at 8.20 mV.

Attempts 2 and 3 meet the stretch row at the cost of binding rows (the
common-mode speed or phase margin, and the trim range), so none was adopted.
Meeting all of them with the pair or with longer sinks would need a faster
common-mode loop, a larger DAC current and a new balance at M10 together.
Source degeneration of the sinks, described next, meets the row instead.

Degenerated sinks
-----------------

Each M5 unit and each M10 half now sits on its own res_high_po_0p35 with a
drop of about 0.15 V: L 470 under a 320 nA sink unit and L 527 under a
290 nA diode half. The resistor divides the device's own noise current by
(1 + gm R) squared and adds its own 4kT/R. Equal drops keep K, and the
resistors carry most of the matching. The drop comes out of the margin of
M3, so vbn_casc is lifted by the same drop through a res_high_po_0p35 of
L 780 under its diode stack, which one 190 nA source unit feeds. The
resistors lower the conductance of the M10 diode and with it the cmfb pole,
which shorter M5 and M10 at the same ratio buy back. The table gives each setting, with the
extracted pair and quad (``signoff sim`` of ``noise``, ``cmloop`` and the
other binding benches at five corners, each with one core).

.. list-table::
   :header-rows: 1

   * - Setting
     - Noise, fs_low_hot / ff_hot / tt (nV/rtHz)
     - Common-mode phase margin, ss_cold (deg)
     - Speed ratio at Vod = +-0.1 V, worst
   * - 1: M5 L 4, M10 L 4.49, R10 L 520
     - 147.3 / 145.4 / 125.3
     - 55.0
     - 1.056 (sf_low_cold)
   * - 2: M5 L 3.6, M10 L 4.04, R10 L 520
     - 148.2 / 146.2 / 125.9
     - 56.4
     - 1.061 (sf_low_cold)
   * - 3: setting 2 with R10 at L 527
     - 148.2 / 146.2 / 126.0
     - 56.0
     - 1.073 (sf_low_cold)

Every binding row held at five corners in each setting (setting 2 ran
``trim_dac`` at four, leaving out tt). Setting 1 left no
room over 55 deg, the margin kept for the wiring of the drawn macro, so the
sinks were shortened in setting 2 for 1.4 deg at a cost of 0.9 nV/rtHz.
With the resistors in, the nominal output common mode sat 0.63 mV above vcm
at tt on the ac operating point (0.12 mV before) and 0.76 mV at the trim
condition (``trim`` at tt), because the resistor ratio now sets part of K.
R10 at L 527, 2% over its equal-drop length, brings the ac operating point
to -0.02 mV at tt and within 0.06 mV of vcm at every corner, and the trim
condition to 0.09 mV, at a cost of 0.4 deg of common-mode phase margin.
Setting 3 is the design.

At fs_low_hot, setting 1 split the noise power between M1 (36%), the M2
sources (33%), the M5 sinks (27%, of which the resistors 9% and flicker of
the devices 8.5%) and the trim DAC (4%) (``noise_breakdown`` deck on the
schematic, outside CI). The poly resistors make their thermal noise in
``.noise`` like any kit resistor. Their noise vectors are named after the
resistors inside the kit's subcircuit (``onoise_r.xdut.xfold.xr5a_1.x0.rbody``
and ``rhead``), which the breakdown script first filed under the bench. It
now takes the cell and the device from the first three instance names and
counts each instance once.

The M2 sources are the next lever if the noise needs more margin. They would
need a resistor under every unit on vbp (32 of them), and the drop would come
out of the margin of M4, 0.24 V at fs_low_hot.

Trim LSB after the degeneration
-------------------------------

The raised vbn_casc gives the DAC half-units 0.15 V more V_DS, which moved
the LSB (range over 31 codes) from 0.336 to 0.342 mV at tt. The nominal range
is now 10.58 to 10.65 mV and the largest nominal step 0.345 to 0.347 mV over
the five corners (``trim_dac``), the step sitting 1.1% above the mean LSB.
That is the LSB the window between the range and step rows asks for. The
range has a sigma of 0.19 mV on 30 samples at tt, so it holds 10 mV at about
3.1 sigma, while the step keeps 0.7% below 0.35 mV at ss_cold. A smaller LSB
would lose the 3-sigma range and a larger one the step margin, so the DAC
reference was left as it is.

On 30 samples at tt (``trim_dac``, with the power-down circuits in), the
smallest range is 10.29 mV on CI's draw (sample 16, from the CI run of
``.ci/run``) and 10.28 mV on seed 2 (sample 20028, sigma 0.18 mV, ``signoff sim
signoff/kahto.toml trim_dac --corner tt --seed 2``), so trim_range_sampled
holds on both draws. The largest sampled step reads 0.480 mV on CI's draw
(sample 4) and 0.490 mV on seed 2, with every sample over 0.35 mV, against
0.466 mV in the CI run before the degeneration. It stays a stretch report.

Start-up case that never settles
--------------------------------

With the planted quad fault the outputs stay at the rail, the common mode
never crosses its 10 mV band, and the settling measure found nothing, so the
run gave no value instead of a failing figure. The deck now checks the
common-mode error at the end of the window. A case that has not settled
prints the whole window (58 us) as its settling time, which fails the row.

Folded sense current
--------------------

The sense mirror was replaced by a fold, so M9b and M9c drain from the node
ref, which seven M2 units feed, and the lvt cascode M11 passes the rest into
M10. On the ``ac`` operating point with 30 samples the common-mode sigma fell
from 4.1 to 2.3 mV at tt, and the common-mode phase margin rose to 58 to
60 deg. The diode M6a held the M9a and M9d drains up to 0.3 V away from ref,
so the balance node is now a copy of the fold (five M2 units and an lvt
device on vbp_casc), and ``sense_less_ref_v`` stays within 30 mV at every
corner.

DC gain 75.2 dB at fs_low_hot
-----------------------------

At fs, 1.62 V and 70 C the old vbp_casc diode gave M2 0.23 V over its
V_DSsat and left M4 at 0.11 V, where r_o4 had fallen from 12 to 2.8 Mohm.
vbp_casc is now a level plus a source-gate voltage: an M2-unit replica on
vbp feeds pc_level, a pfet follower with its gate on vbp and its body on its
source sets pc_level, and an lvt diode at the density of M4 hangs from it.
The first follower (W 32 L 2) ran at too high a VSG and left M2 only 0.075 V
of margin, where r_o2 collapsed and the gain fell to 78 dB at tt. At W 48 L 2
the margin of M2 is 0.13 to 0.14 V at every corner, which still gave only
78.5 dB at fs_low_hot because M2 and M4 shared 0.72 V. The M2 unit was then
widened to W 2 L 14, which lowers V_DSsat2 from 0.28 to 0.18 V, and M4 was
lengthened to W 48 L 6. The gain is now 84.0 dB or more at all five
corners, with a differential phase margin of 74 to 78 deg.

Speed ratio 0.95 at the ends of the range
-----------------------------------------

With K = 1.5 the common-mode loop reached only 0.954 times the speed of the
differential loop at Vod = +-0.1 V at ss_cold. K cannot change in whole sink
units without making the cmfb node far larger, so the control diode M10 is
now two W 0.5 halves of L 7.3 against the W 0.5 L 6.5 units of M5 (L 4.04
and L 3.6 since the sinks were degenerated), and a
fixed sink on ref leaves M10 the current that balances the sinks. Three
settings were tried:

1. One cascoded bias unit (100 nA) on ref and M10 at L 7.9. The ratio at the
   ends rose to 1.15 at ss_cold, but the common-mode phase margin fell to
   51.7 deg.
2. A stack of two bias units (51 nA) on ref and M10 at L 7.3, with M11 at
   L 1 and M3 at W 12 L 3. The ratio was 1.07 and the margin 55.8 deg at
   ss_cold.
3. The constant-sink DAC added 43 nA per side to the balance, so the fixed
   sink moved into kahto_trim as 59 always-on half-units (about 83 nA) on
   ref. Their cascode coupled into vbn_casc and the margin fell to 53.6 deg,
   which bypass capacitors of about 0.9 pF on vbn_casc and vbp_casc brought
   back to 54.8 deg. The ratio is now 1.07 to 1.22 and the margin 54.8 to
   58.6 deg at Vod = 0.

Common mode falling 5.8 mV per volt of supply
---------------------------------------------

The nominal common-mode error fell from +1.0 mV at 1.62 V to -1.1 mV at
1.98 V. The six bias units that feed the vbp diode had their drains on vbp,
which follows vdd, so their current rose about 4% over the supply range and
every PMOS source followed. An NMOS cascode on vbn_casc was ruled out,
because vbn_casc is made from vbp and would give the bias a zero-current
state. The units now hang under one wide nfet_01v8_lvt cascode (W 40 L 1)
whose gate is vbn, so they keep about 0.16 V of V_DS, and the slope fell to
about 0.2 mV per volt.

Common-mode sigma over the bias
-------------------------------

A nominal run with a 1 mV threshold shift on each device in turn, weighted
by the kit's matching constants, put most of the common-mode variance in the
two bias units that fed the vbp diode, in M10 and in the single vbp diode
unit. Note that the kit multiplies the threshold mismatch of an nfet_01v8 by
a width factor, 1.46 at W 0.5, so the narrow M10 and M5 count twice their
Pelgrom share. The vbp diode is now three M2 units fed by six bias units.
The sigma on 30 samples is 1.76 to 1.87 mV at the trim condition (CI run, tt, ss_cold and ff_hot).

Trim range spread by the DAC mirror
-----------------------------------

The weak-inversion lvt PMOS mirror of the DAC reference spread the range
with a sigma of 0.52 mV on 30 samples, and one sample reached only 9.38 mV.
The reference is now seven M2 units in series on vbp into a nineteen-unit
DAC diode. The sigma fell to 0.17 mV and every sample covers 10.04 mV or
more, while the nominal range is 10.40 to 10.44 mV and the step 0.340 mV at
every corner. The largest step on a sample is still 0.47 mV, from the unit
mismatch at the carry into bit 4, and it is reported by
``trim_step_sampled``.

Slow power-up of the trim reference
-----------------------------------

The DAC reference charges about 140 unit gates with 27 nA, so after a supply
ramp vbn_dac needs 50 to 82 us to settle within 1%, and the output common
mode needs 45 to 78 us to stay within 1 mV (``power_up`` at five corners).
The held start-up cases start from a settled bias and do not show it. The
integrator reset must therefore stay closed for 100 us after power-up, which
the row ``power_up_settled`` holds.

Common-mode loop measures that kept old values
----------------------------------------------

A ``meas`` that finds nothing in the ``cmloop`` loop took the value of a
vector of the same name from the const plot, so a lost crossing at one end
of the range printed the figure of the other end. Each measure is now preset
to a flag value in its own plot, and the deck stops with an error when the
flag is still there. The trim DAC bench guards its op loop the same way.

Layout of the pair and the quad
-------------------------------

The pair and the quad are single rows of the kit's nfet generator at W 10
L 3.2, with a gate contact on top only, the sources of each half turned
outward and the second half of each row mirroring the first. Both cells met
Magic's full rules, the kit's KLayout deck and LVS at the first run of
``signoff run`` on ``signoff/kahto_pair.toml`` and
``signoff/kahto_cmfb_quad.toml``, so no DRC, LVS or extraction failure was
met in the cells themselves. The planted finger on fold_p is caught by LVS as
a short of fold_n and fold_p.

The first CI run with the drawn quad missed the planted quad fault, because
its patch swapped the drains only in the device table while the benches
simulate the quad's layout. The patch now swaps them in the layout script
too. The next run of the fault stopped without a figure. The fault's copy of
the project kept the built folder, Magic loaded the quad left there and
painted the swapped row over it, and the extraction found sense and ref
shorted. ``make`` now empties a cell's layout folder before Magic draws it.

The capacitance-only extraction gives 26.8 fF of wiring in the pair and
63.4 fF in the quad, two to four times the 2 to 5 fF per net that the
schematic carried as estimated loads. Most of it is bus and ring capacitance
to vss. The drain buses lie below the row in the order tail, fold_n, fold_p,
so fold_n carries 7.9 fF and fold_p 5.8 fF. Both are small against the M4
gates on the folding nodes. Against the schematic without loads (``signoff
sim --schematic``), the extracted cells lower the unity-gain frequency by
about 1% and the phase margin by less than 0.2 deg at each of the five
corners (ac bench), and the common-mode phase margin by about 1 deg (cmloop
bench), to 54.0 deg at ss_cold against 55.0 deg. The schematic with the
estimated loads gave 54.8 deg there.

The cell benches judge the offset of each cell alone on 30 samples. On the
extracted netlists the sigma is 0.64 mV for the pair and 0.36 mV for the
quad, against 0.71 and 0.54 mV on the schematic. Extraction changes the
order of the devices and so the draw of each fixed seed. On 300 samples at
tt the quad gives 0.40 mV extracted and 0.44 mV on the schematic, so the
difference is mostly sampling.

Layout of the fold, the DDA amplifier, the bias generator and the trim DAC
--------------------------------------------------------------------------

The four cells are drawn with the row procedures of the pair and the quad,
extended for PMOS rows in an n-well, rows of unequal devices at given
centres, metal3 risers and segmented poly resistors. Each cell met Magic's
and KLayout's DRC, LVS and the extraction in its own configuration, and
each has one row on the cell alone, judged on its extraction at five corners
on 30 samples, with the limit derived in its configuration from the
macro's budget: the fold's source current mismatch (at most 11 nA, a share of
the 17 nA that five sigma of the trim range allows at the folding nodes), the
DDA amplifier's common-mode offset (at most 1.38 mV, a share of the 2.5 mV of
cm_sigma), the bias generator's copy error (at most 10%) and the trim DAC's
step error (at most 1 LSB). In the CI run of commit a4aab4a the worst
figures are 6.57 nA, 0.99 mV, 4.91% and 0.462 LSB, and all four cells sign
off (README, layout of the leaf cells).

Common-mode phase margin 48.9 deg. The first run with all six cells
extracted (``signoff run`` of ``signoff/kahto.toml`` at commit 4a38143)
met at five corners every row that is not in ``signoff/pending`` but the
common-mode phase margin: 48.9 deg at
ss_cold, 49.3 deg at sf_low_cold and 50.9 deg at tt, where the schematic
without wire loads gives 60.0, 60.6 and 62.1 deg. The extraction added 531.5
fF of wiring in the DDA amplifier (566.5 fF after the mend below) and 897 fF
in the fold, and the cmloop bench
at ss_cold with 20 fF added on one net at a time found the nets that take the
margin: 3.6 deg on cmfb, 1.0 deg on ref, 0.5 deg on the tails and none on
sense. The cmfb tracks ran at the 0.5 um width of the other tracks through
the DDA amplifier and along the M5 rows of the fold, with the sense track
beside ref. The cmfb runs are now drawn 0.2 um
wide in both cells and the sense track sits 2.4 um from ref (commit
ec0438e). The cmloop bench on that commit gives 52.9, 50.8, 55.6, 54.9 and
51.2 deg at tt, ss_cold, ff_hot, fs_low_hot and sf_low_cold, with the
circuit unchanged. If the wiring between the cells takes the margin again,
the next lever is a capacitor across R10.

Trim slow on extraction. A trim sample took 131 s on the six extracted
cells. The warm start of each search step set a nodeset on every node of the
previous operating point, 288 of them on the extracted macro, and every
nodeset costs each Newton iteration a search of its matrix row. Inside the
drawn cells the warm start now sets only the labelled nets; the nets that the
extraction names by position (resistor segments, stacked units) and the inner
nodes of the kit's device subcircuits follow their neighbours. The 63
nodesets left bring a sample to 69 s with the same figures (commit c918e83).

Probed nets. Extraction renumbers the devices and the inner nets of a drawn
cell, so every net that a bench reads is now labelled in the layout: sink_n,
sink_p, deg5a_1 and deg5b_1 in the fold for the saturation replicas of the ac
bench, and ready, boost_en, pd_mid and vbp_sink in the bias generator for the
power-down benches and the vbp loop bench, which now finds the drivers of
the loop by gate net and kit device. The bias_lines report bench reads
devices by their schematic names and so runs on the schematic.

Stale planted faults. Two planted faults of ``signoff/kahto.toml`` changed
only the device tables and schematics of cells that are now drawn, while the
benches simulate the layouts, so the extraction carried the good circuit:
the NMOS cascode gates on cmfb (fold) and vbn left on in power-down (bias).
Both patches now change the layout scripts as well, and their builds draw
the patched cell. The layout fault of the DDA amplifier, the M12 riser on
ref, no longer applied after its tracks moved and was remade against the
current layout.
``signoff run --only faults`` on commit a1d7304 then caught each of them: the
model bench gave 67.97 dB of transistor DC gain at tt with the cascode gates
on cmfb, the short power-down bench 574 to 584 nA of supply current with vbn
left on, and LVS of the DDA amplifier the riser on ref.

CI time. ``.ci/run`` on a clean clone of commit 444dc17 took 36 minutes on
eight cores, against the 30 minutes it should take (46 minutes for commit
a4aab4a, whose first 18 minutes shared the machine with two other ngspice
runs). The benches of
``signoff/kahto.toml`` on six extracted cells add up to about 18,700 s, of
which the trim bench takes 6,300 s (95 runs, a third of each sample in the
code sweep at -31, 0 and +31 that only the row without mismatch reads),
power_down_short 3,800 s (35 runs) and power_down 2,000 s, and the planted
faults follow for 300 s. Leaving that code sweep out of the mismatch samples
would save about 2,000 s, which alone does not reach 30 minutes, and has not
been done; the time stays open in ``signoff/pending``.

``make crossings`` on the six extracted cells (commit a4aab4a) misses what
it missed on the extracted pair and quad, the trim DAC's range or step at
each crossing and the power-down kick and wake-up, and meets every other
figure at all five crossings (``doc/crossings.rst``).

A second draw of every sampled row (``signoff sim --seed 2`` of the six
cell benches and of the trim, trim_dac, power_down_short and trim_toggle
benches on commit 444dc17) meets every row that the CI run meets: pair 0.66
mV, quad 0.35 mV, fold 8.68 nA, DDA amplifier 1.09 mV, bias 3.75%, trim DAC
0.388 LSB, offset after trim 0.19 mV, over supply and temperature 0.43 mV,
cm_error 2.93 mV, cm_error_swing 4.69 mV, cm_sigma 1.34 mV, sampled trim
range 10.24 mV and the pd rows. It misses the two rows that the CI run
misses, the sampled trim step (0.544 mV) and the sampled wake-up (22.7 to
25.0 us), which stay in ``signoff/pending``.

The table gives the figures at each corner on the schematic without wire
loads and on the six extracted cells. The schematic figures come from
``signoff sim --schematic`` of the ac, cmloop and power_up benches, and of
the trim bench on 30 samples at tt, ss_cold and ff_hot (the rows of
cm_sigma), on circuits that no commit since 4a38143 has changed. The
extracted figures come from the CI run of commit a4aab4a. cm_sigma is a row
of those three corners only, so fs_low_hot and sf_low_cold have no figure.

.. list-table::
   :header-rows: 1

   * - Corner
     - Unity-gain frequency (MHz), schematic / extracted
     - Phase margin (deg), schematic / extracted
     - Common-mode phase margin (deg), schematic / extracted
     - Speed ratio, schematic / extracted
     - Common-mode sigma (mV), schematic / extracted
     - Power-up (us), schematic / extracted
   * - tt
     - 1.093 / 1.048
     - 75.9 / 73.9
     - 62.1 / 52.9
     - 1.60 / 1.56
     - 1.33 / 1.26
     - 42.9 / 41.0
   * - ss_cold
     - 1.167 / 1.119
     - 76.9 / 74.9
     - 60.0 / 50.8
     - 1.58 / 1.53
     - 1.30 / 1.24
     - 45.0 / 45.0
   * - ff_hot
     - 0.985 / 0.944
     - 74.7 / 72.8
     - 64.5 / 55.6
     - 1.62 / 1.59
     - 1.37 / 1.29
     - 41.8 / 37.0
   * - fs_low_hot
     - 0.971 / 0.930
     - 73.9 / 72.0
     - 63.5 / 54.9
     - 1.61 / 1.58
     - not run
     - 43.9 / 43.3
   * - sf_low_cold
     - 1.182 / 1.134
     - 77.4 / 75.4
     - 60.6 / 51.2
     - 1.58 / 1.53
     - not run
     - 44.5 / 43.5

The wiring lowers the unity-gain frequency by 4 to 5% and the phase margin by
about 2 deg, and takes 9 to 10 deg of common-mode phase margin, the figure
with the least room (50.8 deg at ss_cold against 50). Power-up moves by
less than 5 us. The common-mode
sigma is lower on the extraction, because extraction reorders the devices
and so the draw of each fixed seed; the 30 samples of each view differ by
about the sampling spread of a sigma on 30 samples (13%).

Verilog-A model fit
-------------------

Three problems were met while the model bench was brought up, each judged by
``model`` at the five corners:

1. With a linear common-mode sense the model held its output common mode at
   vcm while both outputs clipped, so it clipped symmetrically. At ss_cold its
   lower output stopped at 0.25 V against 0.115 V for the transistors, whose
   DDA lets go once both outputs are far from vcm. Each output is now sensed
   through a tanh whose width comes from the common-mode loop at
   Vod = 0.1 V (84 mV at tt), and the clipped outputs of the model agree with
   those of the transistors.
2. On the planted cascode fault (62 dB) the lower output had not clipped at
   an open-loop input of 10 mV, and the fade fit gave a negative width. The
   two fit inputs now scale with the gain, at 20 and 100 times vdd over the
   gain, and the model's input stage saturates at the tail current (i_max,
   0.69 uA, from the pair steered by 0.3 V), because the larger inputs of a
   low-gain amplifier steer the weak-inversion pair.
3. The first fade was a logistic step in the output voltage. Fitted deep in
   clipping at fs_low_hot, its upper edge lay 0.12 V above the output common
   mode, it took 8% of the drive at rest, and the model's unity-gain
   frequency fell 10.0% below that of the transistors. The fade is now
   1 - exp(-exp(x)), which keeps the logarithmic rise of a clipped output but
   leaves the drive whole to rounding a few widths inside the edge. The error
   at fs_low_hot fell to 2.7%.

Trim step on mismatch samples
-----------------------------

The locked rows need a range of at least 10 mV over 31 codes and a step of
at most 0.35 mV, so the LSB must lie between 0.323 and 0.35 mV. At the
nominal 0.340 mV, the worst of the 62 steps of a sample may exceed its LSB by
only 3%. The half-units (W 2 L 5 at 1.4 nA, in weak inversion) mismatch by a
few percent each, and at the carry into bit 4 the 32 half-units of bit 4
replace the 30 of the lower bits, so the largest step on a sample is 0.466 mV
and 29 of 30 samples exceed 0.35 mV (``trim_dac`` at tt, 30 samples, CI run).
Three attempts were made in a scratch copy, each run with ``signoff sim``
of ``trim_dac`` at tt on 30 samples with the extracted pair and quad:

1. Half-units, compensating units and the nineteen-unit DAC diode at W 4
   L 10, four times the area at the same W/L. The largest step fell to
   0.398 mV, with 23 of 30 samples over 0.35 mV. Range 10.42 mV and step
   0.340 mV without mismatch.
2. The same at W 8 L 20, sixteen times the area. The largest step fell to
   0.368 mV, with 18 of 30 samples over. The nominal range and step did not
   move. The vbn_dac node would carry sixteen times the gate area, so the
   power-up of the trim reference (82 us today) would grow far beyond the
   100 us that the power-up row allows. This was estimated from the charge
   and not simulated.
3. The units of attempt 2 with a twentieth DAC diode unit, which lowers the
   LSB by 5% to make room for the mismatch. The largest step fell to
   0.351 mV, with 1 of 30 samples over, but the range fell to 9.91 mV without
   mismatch and 9.55 mV on a sample, which breaks the locked trim range row.

The step on samples falls only with the square root of the unit area, while
the window between the range and step rows stays 8% of an LSB wide. A
unary-coded MSB would remove the large carry but not the spread of single
units across 62 steps. A separate run in another scratch copy measured it:
the top two bits coded as three thermometer segments of eight half-units
gave 0.430 mV (29 of 30 over) with the nominal range and step unchanged, and
the same with every vbn_dac device at W 4 L 10 gave 0.385 mV, but vbn_dac
then had not settled within 1% by 250 us after a supply ramp
(``power_up`` at fs_low_hot), so the power-up row failed. On the
unchanged DAC, a 1.7% spread of each sample's mean LSB alone fills most of
the window (sample 7 has a mean step of 0.352 mV). The row stays a stretch
report at 0.466 mV, and the
locked trim_step row, which judges the DAC without mismatch, is met.

Stability of the vbp diode loop
-------------------------------

The vbp line closes a local loop in kahto_bias. The gate line sets the
current of the three diode units, the lvt cascode Mp_casc passes it from
pd_mid into the vbp node, and the six bias units under Mp_sink_casc take it
out. Both sides of that node are cascoded, so the loop has a DC gain near
70 dB and its dominant pole on the gate line, which carries every M2 unit of
the macro. During wake-up, Mboost_switch adds the twelve boost units to the
sinks. They hang on a switch rather than a cascode, so the boost lowers the
resistance of the node while the diode runs at three times its current.

The ``vbp_loop`` bench measures the loop gain with a Tian probe, combined
after Middlebrook as in ``cmloop``. ``make cells`` writes
``build/kahto_bias_vbp_split.spice`` from the extracted kahto_bias
(``signoff extract signoff/kahto_bias.toml kahto_bias``) with
``scripts/split_vbp.py``. Extraction renumbers the devices and splits the
wide ones into fingers, so the script finds the drivers by their gate net and
kit device: the three lvt PMOS fingers of Mp_casc on vbp_casc, the eight lvt
NMOS fingers of Mp_sink_casc on vbn and the switch on boost_en. It moves
their vbp end to a driver net, vbp_drive, and leaves every gate and the
extracted wiring capacitance on vbp, so the split follows any change of the
table or the layout. The deck reads each device margin from a top-level
replica of one unit or finger whose gate, drain and bulk copy the real
unit's voltages from labelled nets (pd_mid, vbp_sink and boost are labelled
in the bias layout for this). The deck places
the probe between the two nets. For the boost case it moves the gate of
Mboost_switch from the NOR output to vdd and leaves boost_en on the NOR, so
the vbn_casc feed stays closed. The loop is then measured at the operating
point with the 1.2 uA boost flowing, a state that the product holds only
during wake-up. ``tests/test_benches.py`` keeps the split cell and the
deck's copy of kahto_ota equal to their sources apart from the split.

The table gives the loop gain at 0.1 Hz, the unity-gain frequency and the
phase margin on the schematic, each corner from its own run of
``signoff sim signoff/kahto.toml vbp_loop --corner CORNER --schematic``.

.. list-table::
   :header-rows: 1

   * - Corner
     - Gain, boost off (dB)
     - UGF, boost off (kHz)
     - Phase margin, boost off (deg)
     - Gain, boost on (dB)
     - UGF, boost on (kHz)
     - Phase margin, boost on (deg)
   * - tt
     - 71.4
     - 133.9
     - 93.7
     - 39.2
     - 174.3
     - 93.7
   * - ss_cold
     - 69.3
     - 136.5
     - 94.1
     - 35.6
     - 142.5
     - 96.1
   * - ff_hot
     - 72.5
     - 129.2
     - 93.2
     - 40.2
     - 190.8
     - 91.6
   * - fs_low_hot
     - 70.3
     - 127.1
     - 93.3
     - 38.7
     - 125.8
     - 99.0
   * - sf_low_cold
     - 69.1
     - 138.2
     - 94.1
     - 33.7
     - 134.3
     - 96.3

The phase at the crossover lies 81 to 88 deg behind, so the rows
``vbp_loop_phase_margin`` and ``vbp_loop_phase_margin_boost`` (at least
45 deg) hold at every corner with a wide margin. With the extracted pair and
quad, tt gives the same figures to within 0.01 deg.

On the split of the extracted bias, with the other five cells extracted too
(``signoff sim signoff/kahto.toml vbp_loop`` at the five corners), the
wiring of the vbp net (about 200 fF beside the gate line of every M2 unit)
moves the loop little: the unity-gain frequency with the boost off is 118.8
to 129.4 kHz and the phase margin 92.8 to 93.9 deg, with the boost on 120.7
to 179.9 kHz and 91.2 to 96.6 deg, the worst of both at ff_hot. The gain
at 0.1 Hz is 68.0 to 71.7 dB off and 33.8 to 40.2 dB on. Mp_sink_casc keeps
8 mV over V_DSsat at sf_low_cold with the boost on, as on the schematic.

With the boost off, every device of the loop keeps at least 0.099 V over its
V_DSsat, the sinks being the closest. With the boost on, the diode carries
1.73 to 1.80 uA and vbp falls by 0.15 to 0.17 V, to 0.20 V at sf_low_cold.
The diode units then keep only 36 to 52 mV over V_DSsat, and Mp_sink_casc,
whose drain is vbp, keeps 35 mV at ss_cold and 7 mV at sf_low_cold, where
its gm/gds falls to 15 and 4. Mboost_switch is a closed switch with less than
3 mV across it. The near-triode devices and the uncascoded boost units set
the boosted loop gain of 34 to 40 dB. The lower gain moves the dominant pole
up and costs no phase margin. The bench prints the smallest margin of the
loop devices as ``sat_margin_v`` and ``sat_margin_boost_v``, without a row.
If the boosted state needs full headroom, a smaller boost gives it. A
scratch copy with six boost units left Mp_sink_casc 68 mV and the diode
units 75 mV over V_DSsat at sf_low_cold (operating point only, the wake-up
time with the smaller boost was not simulated).

Power-down
----------

In power-down the current-setting lines are parked and the slow lines are
held, so the choice of lever starts from the charge of each line. The table
gives each line's capacitance and the conductance it sees (from the admittance
of the line alone, driven with an AC current), its feed, its level from the
rail it starts at, the time its feed takes to charge it from that rail
(C V / I) and its time constant C / g. The runs are ``signoff sim
reports/kahto.toml bias_lines`` at tt and ss_cold on the schematic with the
extracted pair and quad. cmfb sits inside the common-mode loop, so its C is
the gate capacitance of the sinks and the diode and its g the diode's gm.

.. list-table::
   :header-rows: 1

   * - Line
     - C (pF)
     - Feed (nA)
     - Level (V)
     - C V / I, tt / ss_cold (us)
     - C / g, tt / ss_cold (us)
   * - vbn
     - 2.72
     - 1000
     - 0.55
     - 1.5 / 1.6
     - 0.65 / 1.07
   * - vbp
     - 6.07
     - 577
     - 1.20 from vdd
     - 12.6 / 13.6
     - 1.16 / 1.15
   * - vbn_casc
     - 1.06
     - 193
     - 1.17
     - 6.4 / 6.8
     - 2.2 / 2.3
   * - vbp_casc
     - 1.61
     - 102
     - 0.93 from vdd
     - 14.6 / 17.4
     - 2.1 / 2.1
   * - vbn_dac
     - 4.75
     - 26.3
     - 0.37
     - 67 / 79
     - 7.1 / 6.7
   * - cmfb
     - 0.08
     - 576
     - 0.88
     - 0.12 / 0.13
     - 0.011 / 0.011

vbn_dac and the two cascode lines would take longest to charge, so they are
held. vbp is parked and comes back on a boost of twelve bias units (1.2 uA
added to its 600 nA feed), which ends when ``ready`` rises. vbn and cmfb
charge in about a microsecond and are parked. ``ready`` is a replica of the
DAC feed against a stack of eight bias units, so it rises once the vbp line
has brought the feed back to about 58%.

With every bench at pd low, the last CI run held every locked row at five
corners after the power-down circuits went in (README). The figures of the
mode, from ``power_down`` at five corners on the schematic with the extracted
pair and quad (worst of codes -31, 0 and +31, the CI run after the null
sample-and-hold below), are below.

.. list-table::
   :header-rows: 1

   * - Figure
     - tt
     - ss_cold
     - ff_hot
     - fs_low_hot
     - sf_low_cold
   * - Supply in power-down (nA)
     - 0.18
     - 0.15
     - 0.28
     - 0.19
     - 0.15
   * - Drift over 700 us (mV)
     - 0.07
     - 0.05
     - 0.22
     - 0.26
     - 0.06
   * - Kick at the entry edge (mV)
     - 1.73
     - 1.35
     - 2.46
     - 2.50
     - 1.40
   * - Bias settled after pd falls (us)
     - 24.4
     - 24.9
     - 23.8
     - 25.0
     - 24.1
   * - Offset return in unity gain (mV)
     - 0.00002
     - 0.00001
     - 0.00006
     - 0.00008
     - 0.00001

On 30 mismatch samples at tt, ``power_down_short`` (code +31, ideal input
arms) gives an offset change across power-down of 1.8e-5 to 3.0e-5 mV on
CI's draw and 1.9e-5 to 3.1e-5 mV on seed 2, and a wake-up of 21.1 to 24.4 us
and 21.3 to 24.5 us (``signoff sim signoff/kahto.toml power_down_short
--corner tt``, with ``--seed 2`` for the second draw). The next CI run gave
the same figures on CI's draw: 1.8e-5 to 3.0e-5 mV and 21.1 to 24.4 us.

NMOS feed switch on the lifted vbn_casc
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The vbn_casc feed first passed an NMOS switch on ``ready``. Once the
degeneration lifted vbn_casc to about 1.14 V, that switch needed more than
ready's 1.74 V on its gate. The feed source ran into triode with 75 mV across
it, vbn_casc fell to 1.00 V and M5 kept only 0.07 V of margin at tt
(``ac``). The switch is now a PMOS on boost_en, which is low both when the
bias is ready and in power-down, where the parked source feeds nothing.

An inverter on ready for that PMOS brought back true gmin stepping in every
operating point and made ``trim_dac`` at tt take 272 s instead of about 80 s.
boost_en already exists as a logic level, and with it the operating points
converge in dynamic gmin stepping again. The first cut had met the same
problem when a latch and a NOR drove the switches from ready, which is why
ready stays an analog level.

Drift of the held outputs at fs_low_hot
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The first full run drifted by 2.72 mV over 700 us at fs_low_hot, against
0.06 mV at tt. In power-down the folding nodes fall to about 0.46 V, where
the pair sits just off, while vbp_casc is held near 1.0 V. The lvt cascode M4
then leaks from each output into its folding node with V_SG near -0.07 V,
3 pA from the lower output and 21 pA from the higher one, so the difference
empties the held differential output at about 3 mV/ms. A run with gmin at
1e-15 gave the same currents, so the simulator's gmin does not set them.
Three levers were tried (``power_down_short`` at fs_low_hot with the M4
currents saved):

1. The DAC ground switch and the DAC diode's source switch went from L 0.15
   to L 0.5. The M4 currents did not change.
2. The compensating units of the DAC got their own source switch, so no path
   runs from the folding nodes through the code units into ref. The M4
   currents did not change.
3. A PMOS closes the vbp_casc diode in power-down only, so the diode lifts the
   held line from the floating pc_level to about 1.13 V. M4 then leaks 0.1
   and 0.7 pA, and the drift fell to 0.26 mV at fs_low_hot.

The lift is kept, and the first two stay because they cut real leakage paths
at no cost. The lifted line costs about 6 us of wake-up, because vbp_casc
comes back down on its 100 nA sink once ready closes its link.

Kick of the held state
~~~~~~~~~~~~~~~~~~~~~~

The entry edge moves the held differential output by 1.3 to 2.5 mV, and the
integrator comes back 0.5 to 4.3 mV from where it was held, larger at code +31
than at -31. In power-down the folding nodes, ref and sense collapse to the
tail level, so the channel charge of the pair and quad moves onto the inputs
and outputs. With the inputs opened in power-down, the held output shrank by
about 10% and came back at wake-up within 0.19 mV, so the step itself is
reversible. The 20 Mohm input arms bleed part of the displaced charge while
the loop is off, and that part stays. Seven levers were tried:

1. The trim code forced to zero in power-down with a faster vbp park: kick
   2.5 mV and held error about 1 mV, with vbn_casc drained at the edges.
2. The DAC unit sources opened in power-down: the best, with a kick of 1.4 mV
   and a held error of 1.0 mV at tt. This is the design.
3. The pair and quad tails pulled to vss in power-down: held error 1.85 to
   2.98 mV.
4. The tails pulled to vdd: about 30 mV.
5. The folding nodes tied together in power-down: kick 2.73 to 3.28 mV and
   held error 2.19 to 2.75 mV (``power_down_short`` at fs_low_hot).
6. The DAC sources reclosed on ready instead of pd_b: exit kick 1.07 to
   0.84 mV but held error 0.43 to 0.69 mV (``power_down_short`` at tt).
7. A vbn park device of W 4 instead of W 0.42, so the sinks stop within a
   few nanoseconds as the sources do: at tt the entry kick went from 1.54 to
   1.40 mV and the held error from 0.43 to 0.27 mV, but at fs_low_hot the
   operating point of the transient overflowed in the expression of a kit
   resistor of the input arm and the run gave no figures, so it was not
   kept.

Attempts 1 to 4 ran on the first cut, before the sinks were degenerated.
pd_kick, pd_wake_up and pd_wake_up_sampled stay in ``signoff/pending`` with
these figures. Code -31 returns within 1 mV in 21 to 23 us at tt, ss_cold and
sf_low_cold, and the bias itself settles within 25 us at every corner, so the
wake-up stays well under the 100 us of the power-up row.

Trim search with pd toggled
~~~~~~~~~~~~~~~~~~~~~~~~~~~

Review item R25 asks for the trim search with pd toggled between its
measurements, since a held DAC line that droops or is robbed at reconnection
would move the offset that a tester reads after each wake-up.
``scripts/trim.py --toggled`` (bench ``trim_toggle``) runs the search on
operating points, then measures the same codes in the same order in one
transient of the unity-gain bench: pd is high for 100 us between two
measurements, the code changes halfway through that pulse, and each offset is
read 100 us after pd falls. The largest change of a searched code's offset
was 0.079 uV at fs_low_hot and at most 0.025 uV on 5 samples at tt (0.016 to
0.025 uV on seed 2, ``--seed 2``), about
proportional to the code (0.078 uV at code +31 and -31, 0.0025 uV at +1),
against the 50 uV of the row (``signoff sim signoff/kahto.toml
trim_toggle``). The first code, read before any pulse, agrees with its
operating point within the 1 nV of the table, so the transient itself adds
nothing visible. A change this size cannot move any decision of the search
except at a code whose offset lies within it of zero.

Slower operating points
~~~~~~~~~~~~~~~~~~~~~~~

Every operating point of the trim bench at tt now takes about 1680 Newton
iterations in dynamic gmin stepping, against about 840 before the power-down
circuits, so the trim and DAC benches run about twice as long. The detector
closes a loop at DC: vbp and vbn set ready, ready sets boost_en, and boost_en
switches the boost onto vbp. With the ready switches and both boost_en loads
tied to fixed levels in a copy of the netlist, the count fell to about 820,
while tying either group alone left it above 1360. Nodesets on ready, boost_en
and pd_b saved less than 10%. The circuit was left as it is, and the CI run
took 149 min, over the 120 min that CI allows, 89 min of it in ``trim``.

The benches were changed instead. Runs of the trim bench deck at tt with
ngspice in batch mode showed:

- Plain Newton from the default start fails in the signal path (the
  differential and common-mode loops), so each cold operating point ends in
  gmin stepping, about 1700 iterations.
- ngspice's dc sweep does not continue from the last point here: a sweep of a
  source that is connected to nothing fell back to gmin stepping at every
  point, about 1700 iterations each.
- From nodesets on every node of a solution, Newton converges in 6 iterations,
  and in 17 to 25 after a change of trim code, supply or temperature, as long
  as the trim cell's logic and switch nodes and the trim pins get no nodeset
  (with them, the first change of code fell back to gmin stepping).
- Newton then stops as soon as no node moves by more than the tolerance: at
  ngspice's defaults the output came 55 uV from the cold answer after a code
  change, at reltol 1e-7 still 0.26 uV on a mismatch sample (the pair's tail
  node, held to vntol), and with vntol 1 nV as well warm and cold agree
  within 0.001 uV.

``scripts/trim.py`` now reloads its deck with nodesets from each operating
point that needed stepping and runs every point at reltol 1e-7 and vntol
1 nV. The ``trim_dac`` bench became its ``--transfer`` mode on the same
engine, because a plain deck cannot reload itself with nodesets. With
``signoff sim`` on the first three samples at tt, the codes, offsets and
common-mode errors agree with those of the CI run within the 0.001 uV of the
written tables; 2 of 62 operating points start cold, and a sample takes about
40 s instead of about 360 s. ``trim_dac`` at tt and ss_cold and two samples
gives the CI run's figures within the five digits the deck printed (step
0.34697 mV at ss_cold, printed 0.34700 by the deck).
A second mismatch draw at tt on the new engine (``--seed 2``, 30 samples)
gave, with ``trim``, a trimmed offset of at most 0.169 mV, 0.504 mV over
supply and temperature, and common-mode errors of at most 3.16 mV (4.48 mV at
the ends of the range, sigma 1.09 mV); with ``trim_dac``, a sampled range of
at least 10.28 mV and a sampled step of up to 0.490 mV, as the deck gave on
that draw.

Kit resistor out of range on mismatch samples
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

In the CI run, 3 of the 30 mismatch samples of ``power_down_short`` stopped
with an expression of the kit's res_xhigh_po in an input arm out of range
(a power of about 1e175) while ngspice searched the operating point, so
signoff voided the sampled rows. Rerun alone, one of those samples gave a
different null (-9.64 mV against -11.43 mV), so a run that meets the error
cannot be trusted even when it finishes. Starting the operating point in
gmin stepping avoided the error on those samples, but on another sample it
settled the integrator 1 V off its null. Nodesets at the common mode on the
integrator and follower nodes moved the error to yet another sample, inside
the gmin stepping. The short deck now uses ideal 20 Mohm arms, which are the
integrator's own resistors outside the macro. ``power_down`` keeps the kit's
passives. It met no error at the five corners, but at the crossing
ss_cold_high_vdd (``make crossings``) the same error stopped the operating
point of its second transient, which followed the ``alter`` of the null
sources.

``power_down`` now finds the null inside its one transient: a switch tracks
each integrator's input difference onto a hold capacitor while the reset is
closed, opens at 19 us, and behavioural sources shift the drive by the held
null from 19 us on, 1 us before the reset opens. The bench then needs only
the operating point that its first transient already passed. At tt it gives
the figures of the CI run (kick 1.7314 against 1.7315 mV, drift 0.0737 mV,
supply 0.180 nA, held error 2.617 against 2.610 mV, bias settled in 24.40
against 24.37 us; ``signoff sim signoff/kahto.toml power_down --corner
tt``), and at ss_cold_high_vdd it now runs through (``signoff sim
reports/kahto.toml power_down --corner ss_cold_high_vdd``, drift 0.44 mV,
supply 0.22 nA, kick 1.69 mV). ``make crossings`` then ran the bench through
at all five crossings: drift 0.10 to 0.44 mV, bias settled in 23.7 to
25.4 us, with the kick (1.39 to 2.52 mV) and the wake-up missed as at the
corners (``doc/crossings.rst``).

Ringing on the power-down edges
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

With the trapezoidal rule, the supply ammeter and the outputs rang on the
10 ns pd edges. Both power-down decks use Gear integration.
