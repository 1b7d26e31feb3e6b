# ------------------------------------------------------------------------------
# lef.tcl   LEF abstract of a drawn block from its GDS
# ------------------------------------------------------------------------------
# Run by Magic from build/lef with CELL and GDS set (make layout).

gds readonly true
gds read $::env(GDS)
load $::env(CELL)
select top cell
lef write $::env(CELL).lef -hide
quit -noprompt
