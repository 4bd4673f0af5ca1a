* kahto_fold folding source mismatch
.include $ROOT/build/kahto_fold.spice

vvdd vdd 0 {vdd}

* vbp from one M2 unit as a diode on a 190 nA feed, so the line has the diode's impedance
xdiode vbp vbp vdd vdd sky130_fd_pr__pfet_01v8 L=14 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145 sa=0 sb=0 sd=0 mult=1
ifeed vbp 0 190n

* folding nodes at the ac bench's level, vdd less 0.35 V
vfold_n fold_n 0 {vdd - 0.35}
vfold_p fold_p 0 {vdd - 0.35}

* cascodes, sinks and tail off, outputs at the common mode of the next stage
voutn outn 0 0.9
voutp outp 0 0.9

xfold vdd 0 fold_n fold_p outn outp 0 0 0 vbp 0 vdd kahto_fold

.control
save vdd vbp vfold_n#branch vfold_p#branch
op

* Preset both currents to a flag, because a failed operating point leaves no branch to read.
let missing = -1e30
let i_n = missing
let i_p = missing

* The sources push current into the folding nodes, so it enters each holding source at its plus end.
let i_n = vfold_n#branch
let i_p = vfold_p#branch

* check seven units a side against the diode's 190 nA, where one unit missing is 14% short
let expected = 7 * 190e-9
if i_n lt 0.9 * expected or i_n gt 1.1 * expected or i_p lt 0.9 * expected or i_p gt 1.1 * expected
  echo "Error: fold_sources: a side's current is not seven times the 190 nA feed"
  quit 1
end

* figures: current difference, each side and the diode's gate drive
let fold_delta_na = (i_n - i_p) * 1e9
let fold_n_ua = i_n * 1e6
let fold_p_ua = i_p * 1e6
let vsg_v = v(vdd) - v(vbp)
print fold_delta_na fold_n_ua fold_p_ua vsg_v
.endc
.end
