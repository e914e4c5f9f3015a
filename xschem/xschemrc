# ------------------------------------------------------------------------------
# xschemrc    kit set-up plus the project's symbols
# ------------------------------------------------------------------------------
set krimar_xschem [file dirname [file normalize [info script]]]
source $env(PDK_ROOT)/ihp-sg13g2/libs.tech/xschem/xschemrc
append XSCHEM_LIBRARY_PATH :$krimar_xschem
