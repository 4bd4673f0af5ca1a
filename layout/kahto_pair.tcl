# KAHTO input pair layout

source [file join [file dirname [file normalize [info script]]] row.tcl]
load kahto_pair -silent
snap internal

# Draw the ABBA row between end dummies
# Each half turns its source outward, so both halves of a side carry current in opposite directions.
set devices {
    {MD1   vss vss    vss}
    {M1a_1 inp tail   fold_n}
    {M1b_1 inn tail   fold_p}
    {M1b_2 inn fold_p tail}
    {M1a_2 inp fold_n tail}
    {MD2   vss vss    vss}
}
set gates {inp 6.6 inn 7.4}
set drains {tail -6.6 fold_n -7.4 fold_p -8.2}
lassign [row_draw $devices 10 3.2 4.6 $gates $drains vss] bus_x0 bus_x1 ring_x0 ring_y0 ring_x1 ring_y1

# Label the ports in the schematic's order
row_ports {inp inn fold_n fold_p tail} [dict merge $gates $drains] vss $bus_x0 $ring_x0 $ring_y0

select top cell
writeall force
gds write kahto_pair
quit -noprompt
