# ----------------------------------------------------------------------------
# lef.tcl : abstract view of one cell, written by Magic
# ----------------------------------------------------------------------------

set cell $env(LEF_CELL)
gds read $env(LEF_GDS)
load $cell
select top cell
lef write $env(LEF_OUT) -hide
quit -noprompt
