# extract_c.tcl: flat C-only extraction of build/layout/$env(CELL).mag into build/ext/
set cell $::env(CELL)
cd build/layout
load $cell
select top cell
file mkdir ../ext
extract path ../ext
extract all
ext2spice lvs
ext2spice hierarchy off
ext2spice merge none
ext2spice cthresh 0
ext2spice -p ../ext -o ../ext/${cell}_c.spice
puts "extract_c: $cell extracted"
quit -noprompt
