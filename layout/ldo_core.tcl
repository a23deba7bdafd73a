# Draws ldo_core and writes build/layout/ldo_core.gds; run from the project root (make layout)
set root [file dirname [file dirname [file normalize [info script]]]]
foreach part {pass caps amp} {
    source $root/layout/parts/$part.tcl
}
source $root/layout/top.tcl

ldo_core
select top cell
file mkdir $root/build/layout
gds write $root/build/layout/ldo_core.gds
quit -noprompt
