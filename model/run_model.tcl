set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root model model.tcl]

if {[llength $argv] < 1} {
    puts stderr "usage: tclsh model/run_model.tcl PARAMETERS ?+duty=0.38 +wait_us=1000 +preset_mhz=0.8 ...?"
    exit 2
}
set program [::model::compile [file join $root build model]]
if {[catch {::model::run $program {*}$argv} figures]} {
    puts stderr $figures
    exit 1
}
dict for {name value} $figures {
    puts "$name = $value"
}
