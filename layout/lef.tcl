# CELL, GDS and LEF come from make's environment
gds read $::env(GDS)
load $::env(CELL)
select top cell
lef write $::env(LEF) -hide
quit -noprompt
