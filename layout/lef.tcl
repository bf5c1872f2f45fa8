# abstract of one drawn block, from its gds; the cell name comes from $CELL
set cell $env(CELL)

gds readonly true
gds read build/gds/$cell.gds
load $cell

# every label of the top cell becomes a pin
select top cell
port makeall

file mkdir build/lef
lef write build/lef/$cell.lef -hide
quit -noprompt
