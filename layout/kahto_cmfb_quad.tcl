# KAHTO CMFB quad layout

source [file join [file dirname [file normalize [info script]]] row.tcl]
load kahto_cmfb_quad -silent
snap internal

# Draw the ABCDDCBA row between end dummies
# The second half of the row mirrors the first, sources outward, as in the input pair.
set devices {
    {MD1   vss  vss   vss}
    {M9a_1 outp tail1 sense}
    {M9b_1 vcm  tail1 ref}
    {M9c_1 vcm  tail2 ref}
    {M9d_1 outn tail2 sense}
    {M9d_2 outn sense tail2}
    {M9c_2 vcm  ref   tail2}
    {M9b_2 vcm  ref   tail1}
    {M9a_2 outp sense tail1}
    {MD2   vss  vss   vss}
}
set gates {outp 6.6 vcm 7.4 outn 8.2}
set drains {tail1 -6.6 tail2 -7.4 sense -8.2 ref -9.0}
lassign [row_draw $devices 10 3.2 4.6 $gates $drains vss] bus_x0 bus_x1 ring_x0 ring_y0 ring_x1 ring_y1

# Label the ports in the schematic's order
row_ports {outp outn vcm sense ref tail1 tail2} [dict merge $gates $drains] vss $bus_x0 $ring_x0 $ring_y0

select top cell
writeall force
gds write kahto_cmfb_quad
quit -noprompt
