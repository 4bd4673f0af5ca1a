# KAHTO

KAHTO is a trimmed, microwatt, fully differential folded-cascode OTA hard macro
for the SkyWater SKY130 process at 1.8 V. It is the offset-cancellation
integrator of an optical receiver, where a slow loop around the limiting
amplifier nulls the DC offset on a few microamps. An NMOS input pair in weak
inversion folds into cascode branches. A differential difference amplifier
(DDA) compares both outputs with the 0.9 V reference. Its reference halves
draw from a fold node fed by a fixed source, and the rest of that source flows
through an lvt cascode into the diode M10, which drives the NMOS sinks with a
ratio K near 1.6. The output common mode is therefore set by matching rather
than by process, and the common-mode loop stays faster than the differential
one at the ends of the usable range. A 6-bit sign-magnitude current DAC steers
a constant sink current between the two folding nodes, so a production trim
nulls the input offset to well under 0.4 mV without moving the output common
mode.

```
  iref --> [kahto_bias] -- vbn, vbp, vbn_casc, vbp_casc, vbn_dac --> all blocks

  inp, inn --> [kahto_pair] -- fold_n, fold_p --> [kahto_fold] --+--> outn, outp
                    | tail                           ^     ^      |
  trim_sign,   --> [kahto_trim] -- steers between ---+     | cmfb |
  trim4..trim0        |            fold_n and fold_p       |      |
                      +-- fixed sink on ref --------> [kahto_cmfb]|
                                    Ib -> ref -> M11 -> M10 ^ sense, ref, tail1, tail2
  vcm ----------------------------> [kahto_cmfb_quad] <-+-- outp, outn
```

## Results

All figures below come from the last run of `.ci/run` on a clean clone, which
runs `signoff run signoff/kahto.toml` (`make test`). Every bench simulates
the capacitance-only netlists that `signoff` extracts from the six drawn leaf
cells, connected by the schematic top level `src/kahto_ota.spice` ("six
extracted cells" below). The macro that places the cells is not drawn yet, so
no figure carries the wiring between the cells.
The model rows compare the Verilog-A model, fitted at each corner, with those
transistors. Unsampled rows are judged at all five corners: tt (tt, 27 C,
1.8 V), ss_cold (ss, 0 C, 1.62 V, high passives), ff_hot (ff, 70 C, 1.98 V,
low passives), fs_low_hot (fs, 70 C, 1.62 V, low passives) and sf_low_cold
(sf, 0 C, 1.62 V, high passives). Sampled rows use 30 fixed-seed mismatch
samples (5 for the search with pd toggled) at the corners named, and the
trim bench sweeps 1.62, 1.8 and 1.98 V at 0, 27 and 70 C itself. That run
(commit a4aab4a) ended in SIGNOFF OPEN for
`signoff/kahto.toml`, whose only failed rows are listed in `signoff/pending`,
and in SIGNOFF PASS for the configurations of the six leaf cells. The CI
run of commit 444dc17, which changed only documents, gave the same figures
and verdicts in 36 minutes on eight cores. The
datasheet (`doc/datasheet.rst`) gives the minimum, typical and maximum of
every row, with the plots and the user guide.

| Figure | Limit | Worst | Where | View |
|---|---|---|---|---|
| DC gain | at least 80 dB | 85.1 dB | fs_low_hot | six extracted cells |
| Unity-gain frequency, 1 pF per output | at least 0.8 MHz | 0.930 MHz | fs_low_hot | six extracted cells |
| Phase margin | at least 60 deg | 72.0 deg | fs_low_hot | six extracted cells |
| Common-mode over differential loop speed | at least 1.0 | 1.53 | sf_low_cold | six extracted cells |
| Common-mode phase margin | at least 50 deg | 50.8 deg | ss_cold | six extracted cells |
| Loop speed at Vod = +-0.1 V | at least 1.0 | 1.07 | sf_low_cold | six extracted cells |
| Common-mode phase margin at Vod = +-0.1 V | at least 50 deg | 62.2 deg | ss_cold | six extracted cells |
| Start-up from the low rail | at most 20 us | 2.3 us | ss_cold | six extracted cells |
| Start-up from the high rail | at most 20 us | 6.3 us | ff_hot | six extracted cells |
| Integrator start-up, reset closed, from either rail | at most 20 us | 6.0 us | ff_hot | six extracted cells |
| Power-up from a supply ramp, common mode within 1 mV | at most 100 us | 45 us | ss_cold | six extracted cells |
| Offset after trim, 27 C, 1.8 V | at most 0.4 mV | 0.18 mV | ss_cold, sample 3 | six extracted cells |
| Offset over supply and temperature | at most 1.5 mV | 0.56 mV | ss_cold, sample 22 | six extracted cells |
| Output common-mode error | at most 10 mV | 2.5 mV | ff_hot, sample 8 | six extracted cells |
| Output common-mode error at Vod = +-0.1 V | at most 10 mV | 4.1 mV | ff_hot, sample 8 | six extracted cells |
| Output common-mode error without mismatch, codes -31, 0, +31 | at most 2 mV | 0.18 mV | sf_low_cold | six extracted cells |
| Output common-mode error, sigma | at most 2.5 mV | 1.29 mV | ff_hot | six extracted cells |
| Output common-mode error, mean | reported | -0.25 to -0.18 mV | tt, ss_cold, ff_hot | six extracted cells |
| Untrimmed offset, sigma | reported | 1.77 to 1.94 mV | tt, ss_cold, ff_hot | six extracted cells |
| Trim range | at least 10 mV | 10.57 mV | ff_hot | six extracted cells |
| Trim step | at most 0.35 mV | 0.347 mV | ss_cold | six extracted cells |
| Trim range on samples (reported) | at least 10 mV | 10.27 mV | tt, sample 26 | six extracted cells |
| Trim step on samples (reported) | at most 0.35 mV | **0.499 mV (missed)** | tt, sample 9 | six extracted cells |
| Worst saturation margin (M1 to M5, M9, Ib, M11) | at least 0.1 V | 0.157 V | ss_cold | six extracted cells |
| Supply current with the reference | at most 8 uA | 7.00 uA | tt | six extracted cells |
| Integrator ramp error | at most 2% | 0.75% / 1.02% | tt / fs_low_hot | six extracted cells |
| Input noise at 100 kHz (stretch) | at most 150 nV/rtHz | 148.0 nV/rtHz | fs_low_hot | six extracted cells |
| vbp diode loop phase margin, boost off / on | at least 45 deg | 92.8 / 91.2 deg | ff_hot | six extracted cells |
| Supply current in power-down, reference excluded | at most 20 nA | 0.32 nA | ff_hot | six extracted cells |
| Drift of the held integrator over 700 us of power-down | at most 1 mV | 0.50 mV | tt | six extracted cells |
| Kick of the held integrator at a power-down edge | at most 1 mV | **2.62 mV (missed)** | fs_low_hot | six extracted cells |
| Wake-up to within 1 mV of the held state | at most 20 us | **never, held error up to 4.7 mV (missed)** | every corner | six extracted cells |
| Wake-up to within 1 mV of the final state | at most 100 us | 26.7 us | fs_low_hot | six extracted cells |
| Wake-up to within 1 mV of the held state, 30 samples, code +31 | at most 20 us | **28.3 us (missed)** | tt, sample 22 | six extracted cells |
| Unity-gain offset change across power-down | at most 0.05 mV | 0.00023 mV | fs_low_hot | six extracted cells |
| Unity-gain offset change across power-down, 30 samples | at most 0.05 mV | 0.00009 mV | tt, sample 18 | six extracted cells |
| Offset change at each code of a trim search with pd toggled between measurements | at most 0.05 mV | 0.00026 mV | fs_low_hot | six extracted cells |
| The same, 5 samples | at most 0.05 mV | 0.00010 mV | tt, sample 2 | six extracted cells |
| Model unity-gain frequency against the transistors | at most 10% | 7.6% | fs_low_hot | model and six extracted cells |
| Model DC gain | at least 80 dB | 84.6 dB | fs_low_hot | model |

The sampled trim step is a report beside the locked trim rows, which judge
the DAC without mismatch, and it gates nothing. The missed stretch rows and
every part not built yet are listed in `signoff/pending`, which CI prints. The
reasons and the attempts are in `doc/design_notes.rst`, and the findings of
the plan reviews in `doc/design_review.rst`. The crossings of the ranges
(`make crossings`, `doc/crossings.rst`) and the noise of each device group
(`make noise-breakdown`, `doc/noise_breakdown.rst`) are runs outside CI.

## Ports

| Port | Direction | Function |
|---|---|---|
| vdd, vss | supply | 1.62 to 1.98 V, ground and substrate |
| inp, inn | input | differential input, common mode 0.9 V |
| outp, outn | output | differential output, common mode held at vcm |
| vcm | input | 0.9 V common-mode reference, gate load only |
| iref | input | 1 uA reference current sunk into the macro from a source on vdd |
| trim_sign | input | 0 steers the set bits to fold_n (positive shift), 1 to fold_p |
| trim4 .. trim0 | input | trim magnitude, binary, CMOS levels of vdd |
| pd | input | power-down, CMOS levels of vdd, 1 powers down and holds the integrator's state; tie low through about 1 kohm when unused |

Code c = m for trim_sign = 0 and c = -m for trim_sign = 1 shifts the
input-referred offset by about c times 0.34 mV.

## Using the macro

- The usable differential output range is +-0.1 V. The DDA runs in weak
  inversion, so the common-mode loop loses speed beyond it (see the design
  review, item C1).
- In the integrator, keep the reset switches across the feedback capacitors
  closed for at least 100 us after the supply and the 1 uA reference are
  applied. The trim reference charges its unit gates with about 27 nA, and
  with the wake-up boost on its feed it settles within 1% in 42 to 47 us
  after a supply ramp (`power_up` at five corners, six extracted cells,
  last CI run). With reset closed the macro
  starts from either rail within a few microseconds once the bias has
  settled. The datasheet gives the whole reset sequence.
- Raise pd to power the macro down with the integrator's state held; it then
  draws well under 1 nA besides the reference current, which its pin keeps
  sinking. After a power-down of at most 1 ms that followed normal
  operation, allow 30 us after pd falls before you use the integrator's
  output, which is then within 1 mV of its final value. In unity-gain
  feedback after a 1 ms hold, after longer holds, and when pd was high from
  power-up, 30 us is too short. The held differential output comes back
  within a few millivolts (`power_down` at five corners); the datasheet gives
  the figures and the sequence.
- The common-mode loop needs the 1 pF on each output for its phase margin,
  which falls below 50 deg with a lighter load, so add capacitance where the
  next stage's gates load less.
- The trim code is found at 27 C and 1.8 V by `scripts/trim.py`, which works
  as a production tester would (bisection on operating points in unity-gain
  feedback). The datasheet describes the procedure step by step, and the
  trim statistics page gives its yield on 2,000 model samples.

## Verilog-A model

`src/kahto_ota.va` is a behavioural model of `kahto_ota` with the same ports
in the same order, for system simulations and long trim statistics. After
`make model`, you load it in ngspice with `pre_osdi build/kahto_ota.osdi` in
the `.control` block and place it with an N line that names a `.model` card
of the module `kahto_ota`:

```
.model kahto_fit kahto_ota gm_dm=8.34u r_out=2.95g c_out=0.251p p2=3.76meg
n1 vdd 0 inp inn outp outn vcm iref trim_sign trim4 trim3 trim2 trim1 trim0 pd kahto_fit
```

The differential input plus the offset of the trim code passes a second pole
and drives a transconductance that saturates at the tail current. Half of its
current goes into each output, against an output resistance and capacitance
per side, so the gain and the unity-gain frequency follow the load as those
of the transistors do. The common-mode loop senses each output against vcm
through a tanh, as the weak-inversion DDA quad does, and returns an equal
current into both outputs through its own pole, so it slows down as the
differential output grows. The output current fades as an output nears
either rail. The trim pins are read against half the supply with a smooth
threshold, the supply draws a fixed current, the iref pin is a conductance to
a fixed level and vcm draws no current.

| Parameter | Unit | tt fit | Meaning |
|---|---|---|---|
| gm_dm | A/V | 8.34u | differential transconductance |
| i_max | A | 0.69u | largest differential output current |
| r_out | ohm | 2.95g | output resistance of each side |
| c_out | F | 0.251p | own capacitance of each output, beside the load |
| p2 | Hz | 3.76meg | second pole of the differential path |
| gm_cm | A/V | 14.4u | common-mode error to the current into each output |
| p_cm | Hz | 2.40meg | pole of the common-mode loop |
| v_sense | V | 0.084 | width of the tanh sense of each output |
| cm_error, cm_per_code | V | 0.07m, 0 | output common mode less vcm at code 0, and its change per code |
| vos, lsb | V | 0, 0.342m | input offset at code 0, and its change per code |
| tc_vos, sv_vos | V/K, V/V | 0, 0 | drift of vos with temperature and supply from 27 C and 1.8 V |
| tc_lsb, sv_lsb | 1/K, 1/V | 0, 0 | relative drift of lsb with temperature and supply |
| vout_high, vout_low, v_soft | V | 1.238, 0.630, 0.069 | edges and width of the output fade |
| idd | A | 6.00u | supply current without the reference |
| v_iref, r_iref | V, ohm | 0.552, 44.6k | iref pin voltage at 1 uA and its resistance |

The `model` bench (`scripts/model.py`) fits every parameter at the corner of
its run, at the corner's own temperature and supply, with the drifts left at
zero. It simulates the open loop of the `ac` bench at 1 pF and 2 pF per
output and fits two poles to each response up to twice the unity-gain
frequency. The common-mode probe of the `cmloop` bench at Vod = 0 and 0.1 V
gives gm_cm, p_cm and v_sense, the end codes in unity-gain feedback give the
offset and common-mode parameters, and the outputs held at 0.9 V with the
pair steered by 0.3 V give i_max. The fade is fitted to the open-loop outputs
at inputs of 20 and 100 times vdd over the gain. The bench then runs the
model on the same benches in `model.sp`, a plain deck in its run folder that
you can also run by hand, and writes the fitted values to
`model_parameters.txt`. The row `model_agreement` holds the model's
unity-gain frequency within 10% of the transistors', and `model_dc_gain`
holds the model's DC gain to 80 dB.

Figures of the `model` bench at each corner on the six extracted cells, in the CI run of commit a4aab4a:

| Corner | UGF, transistors / model | Error | DC gain, transistors / model | Phase margin, transistors / model | CM over DM speed, transistors / model | CM phase margin, transistors / model |
|---|---|---|---|---|---|---|
| tt | 1.047 / 1.024 MHz | 2.2% | 87.83 / 87.83 dB | 73.9 / 74.7 deg | 1.56 / 1.51 | 52.9 / 57.3 deg |
| ss_cold | 1.119 / 1.097 MHz | 2.0% | 86.63 / 86.63 dB | 74.9 / 75.6 deg | 1.52 / 1.49 | 50.8 / 54.6 deg |
| ff_hot | 0.944 / 0.921 MHz | 2.4% | 87.97 / 87.97 dB | 72.8 / 73.8 deg | 1.59 / 1.54 | 55.6 / 59.7 deg |
| fs_low_hot | 0.930 / 0.860 MHz | 7.6% | 85.05 / 84.56 dB | 72.0 / 74.0 deg | 1.58 / 1.56 | 54.9 / 59.7 deg |
| sf_low_cold | 1.134 / 1.113 MHz | 1.9% | 86.62 / 86.62 dB | 75.4 / 76.0 deg | 1.52 / 1.48 | 51.2 / 55.5 deg |

Note these limits of the model:

- The transistors' feedforward zero keeps their magnitude up near the
  unity-gain frequency while the phase falls, which two poles cannot follow.
  The model's unity-gain frequency is therefore about 2% low and its phase
  margin 0.7 to 1 deg high at four corners.
- The single common-mode pole cannot follow the sense and fold nodes either,
  so the model's common-mode loop is 1 to 4% slow and has 4 to 5 deg more
  phase margin than the transistors. Judge the common-mode stability on the
  transistors.
- The fade is fitted deep in clipping. At fs_low_hot, where the low supply
  and the hot corner leave the least headroom, its upper edge lies only
  0.065 V above the output common mode with a width of 0.082 V, so the fade
  already acts at rest: the model's DC gain is 0.5 dB low, its unity-gain
  frequency 7.6% low and its phase margin 1.9 deg high there.
- The LSB follows absolute temperature (0.313 mV at ss_cold, 0 C, to
  0.391 mV at ff_hot, 70 C), which tc_lsb near 3.3e-3 per kelvin describes
  around 27 C. Its fit at 27 C and 1.8 V is 0.342 mV.

## Building and testing

The project needs xschem, ngspice (with its shared library), Magic, OpenVAF,
Python 3 with pytest and matplotlib, and the SKY130 PDK under `$PDK_ROOT`, as
well as `signoff`, the sign-off command of this machine, which judges every
row against the locked limits. Only a run
whose last line is SIGNOFF PASS is signed off. SIGNOFF OPEN means that all
that failed is listed in `signoff/pending`.

| Command | What it does |
|---|---|
| `make` | netlists the six leaf cells into `build/`, draws them, compiles the model and runs the integrator bench at tt with `signoff sim` |
| `make model` | compiles `src/kahto_ota.va` with OpenVAF into `build/kahto_ota.osdi` |
| `make layout` | draws the six leaf cells with Magic into `build/layout/` and their pictures into `doc/` |
| `make test` | builds the netlists, the model and the layouts, runs the pytest cases in `tests/`, then `signoff run` on every configuration in `signoff/` |
| `make crossings` | runs every short bench once at each of the five crossings and writes the crossings page in `doc/` |
| `make noise-breakdown` | lists the input-referred noise of each device group at tt and ff_hot on the noise breakdown page in `doc/` |
| `make datasheet` | draws the datasheet plots into `doc/` from copies of the benches |
| `make datasheet-table` | fills the electrical table of `doc/datasheet.rst` from the last `signoff run signoff/kahto.toml` in `build/signoff/kahto` |
| `make trim-statistics` | trims 2,000 samples of the Verilog-A model, drawn from transistor trim runs, and writes the trim statistics page in `doc/` |

The last five are reports outside CI. The crossing corners and the noise
breakdown bench are defined in `reports/kahto.toml`, which includes
`signoff/kahto.toml`, so CI never signs them off. Each exits non-zero when a
run fails. Give `CROSSINGS_RUNS=`, `NOISE_RUNS=` or `DATASHEET_RUNS=` to keep
the runs outside `build/`, and `CROSSINGS_JOBS=` (1 to 8, default 2) for the
number of ngspice runs of `make crossings` at a time.

`.ci/run` installs the Python packages it needs (pytest, klayout for the
layout pictures and matplotlib for the tests of the plot script), prints the
pending list and runs `make test` from a clean build.

`make trim-statistics` is outside CI as well. It runs the trim bench on 30
mismatch samples at tt and without mismatch at the nine supply and
temperature points, fits the offset, LSB and drift parameters of the model
to them, and trims the model on samples drawn from those distributions. Give
`STATISTICS_SAMPLES=` and `STATISTICS_SEED=` to change the count and the
seed, and `STATISTICS_JOBS=` to set the cores of `signoff sim`. It exits
non-zero when a run or a sample fails to simulate, and lists every failed
sample on the page.

## Datasheet plots

`make datasheet` runs `scripts/datasheet_plots.py`, which draws the plots
below into `doc/` from the sign-off benches. The committed benches print
figures only, so the script writes a copy of each deck into `build/datasheet/`
with `wrdata` lines added, and a configuration there that includes
`signoff/kahto.toml` and adds the copies as benches of their own. Each copy
runs beside its bench at the same corner (`signoff sim`, one ngspice thread per
run and two runs at a time), and the script stops unless both print the same
figures. It also checks that the written waveforms give the bench's own
measures (unity-gain frequency, settling time, ramp slope, trim range and
step), so every plot shows what the bench judges. The `trim_dac` bench is the
`--transfer` mode of `scripts/trim.py` and writes its table of the 63 codes
(`trim_dac.csv`) into its own run folder, so the trim plot runs that bench
alone and reads the table, checked against the printed range and step.

| Plot | Bench | Corners |
|---|---|---|
| `doc/datasheet_open_loop.png`, open-loop gain and phase | `ac` | all five |
| `doc/datasheet_cm_loop.png`, common-mode and differential loop gain at Vod = 0 | `cmloop` | tt |
| `doc/datasheet_startup.png`, outputs released from either rail | `startup` | tt |
| `doc/datasheet_integrator.png`, integrator ramp against the ideal amplifier | `integrator` | tt |
| `doc/datasheet_trim.png`, offset shift and step of the 63 codes, without mismatch | `trim_dac`, 27 C and 1.8 V | all five |
| `doc/datasheet_cm_speed.png`, common-mode over differential speed against Vod | `cmloop`, Vod from -0.2 to +0.2 V | tt, ss_cold |
| `doc/datasheet_offset.png`, offset before and after trim | `build/trim_statistics/samples.csv` | model samples |

The `cmloop` copy runs the bench's three points (0, +0.1 and -0.1 V) first and
six more after them, so its figures stay those of the bench. The histogram is
read from `build/trim_statistics/samples.csv`, with the columns `sample`,
`offset_untrimmed_mv`, `code`, `offset_trimmed_mv` and `offset_pvt_worst_mv`.
While that file is missing, `make datasheet` stops before any simulation, so
run `make trim-statistics` first. You can draw the other plots alone with
`python3 scripts/datasheet_plots.py --only
open_loop,cm_loop,startup,integrator,trim,cm_speed`.

![open-loop gain](doc/datasheet_open_loop.png)

![loop gains](doc/datasheet_cm_loop.png)

![start-up](doc/datasheet_startup.png)

![integrator ramp](doc/datasheet_integrator.png)

![trim transfer](doc/datasheet_trim.png)

![common-mode speed](doc/datasheet_cm_speed.png)

![offset before and after trim](doc/datasheet_offset.png)

## Layout of the leaf cells

All six leaf cells are drawn. Each has a short Magic Tcl script in `layout/`
that places the kit's device generators in rows and straps the nets by
coordinates. The shared row procedures are in `layout/row.tcl`: NMOS rows in
a p+ ring, PMOS rows in an n-well with an n+ ring, rows of unequal devices at
given centres, metal2 buses and tracks, via risers, segmented poly resistors
and labels. There is no general router. `make layout` runs Magic in batch,
writes the GDS into `build/layout/` and draws the pictures below with
`scripts/layout_png.py`.

| Cell | Script | Arrangement |
|---|---|---|
| kahto_pair | `layout/kahto_pair.tcl` | one NMOS row ABBA (W 10, L 3.2), a dummy at each end, each half mirrored with its sources outward |
| kahto_cmfb_quad | `layout/kahto_cmfb_quad.tcl` | one NMOS row ABCDDCBA, dummies at the ends |
| kahto_fold | `layout/kahto_fold.tcl` | folding sources ABABAB B ABABABA in one PMOS row between dummies; PMOS and NMOS cascodes as mirrored pairs; sinks ABABBA between dummies beside their degeneration resistors; tail units above the NMOS rows |
| kahto_cmfb | `layout/kahto_cmfb.tcl` | DDA source units (seven Ib, five balance) in one PMOS row between dummies; M12 and M11 side by side; the M10 pair mirrored beside its segmented resistors (M10 stays in this cell, next to the M11 branch that feeds it); DDA tail units interleaved between dummies |
| kahto_bias | `layout/kahto_bias.tcl` | matched rows of the reference, DAC and M2-unit diodes in common centroid between dummies; cascodes, the level follower in its own well, Rnc in 32 segments; logic row at the bottom edge; a column of metal3 risers on the side facing the core |
| kahto_trim | `layout/kahto_trim.tcl` | DAC half-units in a common-centroid array of five rows of 25, point-symmetric and mirrored about the centre column, with dummy rows above and below; cascode row above; decoder logic in two rows at the bottom edge |

![kahto_pair layout](doc/kahto_pair_layout.png)

![kahto_cmfb_quad layout](doc/kahto_cmfb_quad_layout.png)

![kahto_fold layout](doc/kahto_fold_layout.png)

![kahto_cmfb layout](doc/kahto_cmfb_layout.png)

![kahto_bias layout](doc/kahto_bias_layout.png)

![kahto_trim layout](doc/kahto_trim_layout.png)

Every bench of `signoff/kahto.toml` simulates the capacitance-only netlists
that `signoff` extracts from the six drawn cells ("six extracted cells"
below); the top level `src/kahto_ota.spice` connects them. Each cell also has
a configuration of its own, which runs DRC (Magic and KLayout), LVS, the
extraction, one row on the cell alone and (all but the quad) a planted
layout fault that LVS must catch. The rows take 30 mismatch samples at each of the five corners,
which the configurations include from `signoff/kahto_cells.corners.toml`
(`make test` does not run that file as a configuration).

| Configuration | Bench | Row and limit | Planted fault |
|---|---|---|---|
| `signoff/kahto_pair.toml` | `pair_offset`: 700 nA from an ideal source into the tail, both drains at vdd less 0.35 V | `pair_offset_sigma`, sigma of the input offset, at most 0.75 mV | a finger of M1a strapped to fold_p |
| `signoff/kahto_cmfb_quad.toml` | `quad_balance`: 700 nA into each tail, sense and ref at vdd less 0.38 V, vcm at 0.9 V | `quad_offset_sigma`, sigma of the output common mode at which sense and ref balance, at most 0.75 mV | none of its own; `signoff/kahto.toml` swaps the quad's drains in table, schematic and layout |
| `signoff/kahto_fold.toml` | `fold_sources`: vbp from a bench M2 unit on 190 nA, folding nodes at vdd less 0.35 V | `fold_mismatch_sigma`, sigma of the fold_n less fold_p source current, at most 11 nA | the fold_n riser lands on the fold_p track |
| `signoff/kahto_cmfb.toml` | `dda_offset`: the quad, bias diodes and an M10 replica on the bench with a hundredth of their mismatch | `dda_offset_sigma`, sigma of the output common mode at which cmfb reaches an M10 half's level, at most 1.38 mV | the M12 source riser lands on the ref track |
| `signoff/kahto_bias.toml` | `bias_replicas`: wakes the cell from power-down into tail, source, cascode and DAC replicas | `bias_copy_error`, larger error of the tail and source unit currents, at most 10% | the middle vbp diode unit drains into nc_feed |
| `signoff/kahto_trim.toml` | `trim_dnl`: the 62 adjacent-code steps of the fold_n less fold_p current | `trim_dnl`, largest step error, at most 1 LSB | the ref cascode strapped to fold_n |

The figures of each cell come from its own `signoff run` in the last CI run,
on its extracted netlist; the row is the worst of the five corners on 30
samples, and the wiring capacitance is the sum of the capacitors in the
cell's capacitance-only extraction.

| Cell | Area | Wiring capacitance | Row on the cell alone, worst of five corners |
|---|---|---|---|
| kahto_pair | 565 um2 | 26.8 fF | 0.64 mV (at most 0.75 mV) |
| kahto_cmfb_quad | 989 um2 | 63.4 fF | 0.36 mV (at most 0.75 mV) |
| kahto_fold | 17,462 um2 | 897.0 fF | 6.57 nA at sf_low_cold (at most 11 nA) |
| kahto_cmfb | 17,123 um2 | 566.5 fF | 0.99 mV at fs_low_hot (at most 1.38 mV) |
| kahto_bias | 14,259 um2 | 1,202.6 fF | 4.91% at ff_hot, sample 13 (at most 10%) |
| kahto_trim | 17,100 um2 | 1,806.3 fF | 0.462 LSB at ss_cold, sample 18 (at most 1 LSB) |

Extraction renumbers the devices inside a drawn cell, so the benches read
every saturation margin from a replica at the top level. Each is a device of
the same type and size whose gate, drain and bulk are held at the real unit's
V_GS, V_DS and V_BS by ideal sources, taken from named nets, with its source
at ground, so it loads no node of the macro. A PMOS replica sees the same
negative V_GS and V_DS as its unit. Without mismatch a replica's V_DS and
V_DSsat equal those of its unit to well under a microvolt, and under mismatch
each replica takes its own draw. The vbp loop bench breaks the vbp node of
kahto_bias: `scripts/split_vbp.py` moves the drivers of that node in the
extracted bias (found by gate net and kit device) to a net of their own.

Every net and device that a bench of `signoff/kahto.toml` probes must resolve
in the netlists the benches simulate (`tests/test_probes.py`). The test
extracts each cell that has a `layout` key with Magic from its GDS in
`build/layout/`, and accepts a net inside a drawn cell only where a label of
that cell names it. A port of a cell is probed under the name of the net it
is connected to one level up (`xdut.tail`, not `xdut.xpair.tail`), because
ngspice knows it only by that name. You can run the same check with
`python3 scripts/probes.py`.

## Layout of the tree

| Folder | Contents |
|---|---|
| `cells/` | xschem leaf cells, typed out by `cells/table_to_schematic.py` from the device tables in `cells/tables/` (the tables carry the reason for each size and are hand-written, except `kahto_trim.tbl`, which `cells/trim_table.py` generates) |
| `src/` | the hand-written top level `kahto_ota.spice` and its hand-written Verilog-A model `kahto_ota.va` |
| `layout/` | Magic Tcl scripts of the six drawn leaf cells and their shared row procedures (`row.tcl`) |
| `benches/` | ngspice decks of the sign-off benches (the `trim` and `trim_dac` benches are `scripts/trim.py`) |
| `scripts/` | the trim tester and DAC transfer bench, the two report scripts, the layout pictures, the datasheet plots, the bench probe check and the split of kahto_bias for the vbp loop bench |
| `reports/` | the configuration of the reports outside CI |
| `signoff/` | sign-off configurations of the macro and of each drawn leaf cell, their shared corners, the locked limits and the pending list |
| `tests/` | pytest cases, their inputs in `tests/cases/`, planted faults in `tests/faults/` |
| `doc/` | design review table, design notes, the generated crossings and noise breakdown pages, the layout pictures that `make layout` draws and the datasheet plots that `make datasheet` draws |
