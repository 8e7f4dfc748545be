set CHATRIM_ROOT [file normalize [file join [file dirname [info script]] .. ..]]

# the kit's settings, read as ihp-sg13g2 whatever kit the shell was set up for
if {![info exists env(PDK_ROOT)] || ![file isfile $env(PDK_ROOT)/ihp-sg13g2/libs.tech/xschem/xschemrc]} {
  puts stderr "error: PDK_ROOT must point at a kit with ihp-sg13g2/libs.tech/xschem/xschemrc"
  exit 1
}
set env(PDK) ihp-sg13g2
source $env(PDK_ROOT)/ihp-sg13g2/libs.tech/xschem/xschemrc

append XSCHEM_LIBRARY_PATH :$CHATRIM_ROOT/views/xschem
