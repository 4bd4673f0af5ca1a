* planted probes
.include $ROOT/src/kahto_ota.spice

vsupply vdd 0 1.8
xdut vdd 0 inp inn outp outn vcm iref trim_sign trim4 trim3 trim2 trim1 trim0 kahto_ota
ecopy copy 0 xdut.xfold.sink_n 0 1
emissing missing 0 xdut.xpair.source 0 1
xreplica d g 0 0 sky130_fd_pr__nfet_01v8 l=1 w=1

.control
save xdut.fold_n xdut.xcmfb.nothing
op
print v(xdut.tail) v(xdut.xpair.tail)
print @m.xreplica.msky130_fd_pr__nfet_01v8[vds]
+ @m.xdut.xpair.xm1a_1.msky130_fd_pr__nfet_01v8[vds]
let drain_less = v(xdut.xquad.sense) - v(xdut.xfold.sink_q)
print @m.xdut.xfold.xm3a.msky130_fd_pr__pfet_01v8[vds]
meas ac gain find v(xnone.fold_n) at=1
echo "xdut.echoed is text"
.endc
.end
