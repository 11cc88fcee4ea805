# mi_ota layout

source [file join [file dirname [file normalize [info script]]] ota.tcl]

if {[catch {
    set buildDir [file join $ota::repo build mi_ota]
    ota::draw mi_ota [file join $buildDir mi_ota.json]
    ota::finish [file join $buildDir mi_ota.gds]
} message options]} {
    puts stderr "mi_ota: $message"
    puts stderr [dict get $options -errorinfo]
    exit 1
}
exit 0
