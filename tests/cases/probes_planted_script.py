# Planted probes in a deck writer

LINES = ["save outp xdut.ref", "print v(xdut.xfold.nowhere)", "let out = v(xdut.xquad.outp) * 2"]
LOG = "xschem.log"
