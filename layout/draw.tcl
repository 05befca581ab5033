# Magic batch driver: draws each cell named on the command line into build/layout.
set root [file normalize [file join [file dirname [info script]] ..]]
source $root/layout/common.tcl
source $root/layout/doubled_common.tcl
foreach cell [lsearch -all -inline $argv lamina_*] {
    source $root/layout/$cell.tcl
    $cell $root/build/layout
}
quit -noprompt
